# flit130 macro Liberty (issue 7): views/flit130_ram32x16__{tt,ss}_0p50v_25c.lib are written by
# char/macro_liberty.tcl from the numbers of the macro's extracted transient at that corner
# (macro/simcheck.tcl -meas, run by the make test target macro-32x16-sim-<corner>: one ngspice
# session per corner serves both the vector check and the Liberty).
#   make views-macro-lib   write both corners into views/ (runs the two transients if needed)
# make test regenerates both into build/test/views/ and compares them byte for byte with views/.
MLIB_CELL := flit130_ram32x16
MLIB_NAME = $(MLIB_CELL)__$(1)_0p50v_25c.lib
MLIB_MEAS = $(MACRO_OUT)/$(MLIB_CELL)/sim_$(1)/meas.txt

.PHONY: views-macro-lib
$(VT)/$(call MLIB_NAME,%): $(T)/macro-32x16-sim-%.txt char/macro_liberty.tcl char/cells.tcl char/libparse.tcl
	@mkdir -p $(@D)
	@rm -f $@
	@if grep -q "^PASS $(MLIB_CELL) sim-$* " $<; then \
	   echo "[views] Liberty $(MLIB_CELL) $* from $(call MLIB_MEAS,$*) ..."; \
	   tclsh char/macro_liberty.tcl $* $@ $(call MLIB_MEAS,$*) -cell $(MLIB_CELL) views/$(MLIB_CELL).lef \
	     views/$(MLIB_CELL).v -leaflib views/leaves/$(call VIEWS_LIBNAME,$*) || true; \
	 else echo "[views] Liberty $(MLIB_CELL) $*: not written, the macro simulation at $* did not pass"; fi

$(T)/macro-lib-%.txt: $(VT)/$(call MLIB_NAME,%)
	@{ if [ ! -f $< ]; then echo "FAIL $(MLIB_CELL) lib-equal-$*: the Liberty was not regenerated (see macro-32x16-sim-$*)"; \
	   elif cmp -s $< views/$(call MLIB_NAME,$*); then echo "PASS $(MLIB_CELL) lib-equal-$*: views/$(call MLIB_NAME,$*) equals the regenerated Liberty"; \
	   else echo "FAIL $(MLIB_CELL) lib-equal-$*: views/$(call MLIB_NAME,$*) differs from the regenerated $<"; fi; } > $@
	@cat $@

views-macro-lib: $(VIEWS_CORNERS:%=$(VT)/$(call MLIB_NAME,%))
	@for k in $(VIEWS_CORNERS); do test -f $(VT)/$(MLIB_CELL)__$${k}_0p50v_25c.lib || { echo "no $$k Liberty written"; exit 1; }; \
	  cp $(VT)/$(MLIB_CELL)__$${k}_0p50v_25c.lib views/; done
	@echo "[views] views/$(MLIB_CELL) Liberty written for: $(VIEWS_CORNERS)"

TESTS += $(VIEWS_CORNERS:%=$(T)/macro-lib-%.txt)
