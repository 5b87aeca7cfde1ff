# flit130 views (issue 7): LEF, Liberty at 0.5 V tt/ss, datasheets, and the checks that keep them
# honest. Included by the top Makefile after TESTS and T are defined.
#   make views           regenerate the committed views from the leaf build (build/cells/):
#                        views/leaves/<leaf>.lef, views/leaves/flit130_leaves__{tt,ss}_0p50v_25c.lib,
#                        docs/datasheets/<cell>.md; and, once `make macro` has built it, the macro's
#                        views/flit130_ram32x16.lef, views/flit130_ram32x16__{tt,ss}_0p50v_25c.lib
#   make views-check     the views tests only (same as in make test)
# In make test (result files in build/test/): every committed LEF and Liberty file must equal the
# one regenerated from the sign-off's rebuild, byte for byte (the writers put no date, host or
# path in them, so no normalisation is applied); LEF pins on their GDS shapes and OBS over the
# drawn metal (tcl/lefcheck.tcl); OpenSTA reads each Liberty file and a small timing check runs
# (tcl/sta_check.tcl); one arc per cell re-simulated off-grid within 10 % and each latch's hold-state
# leakage against its settled (DC) value within 10 % (char/resim.tcl); datasheets regenerated and
# equal; planted faults views-lefpin, views-libhalf, views-libleak-state, views-libleak-mean and
# views-leakflat CAUGHT.
VW      := build/views
VT      := build/test/views
VIEWS_LEAVES := $(CELLS)
VIEWS_LIBCELLS := $(shell echo 'source char/cells.tcl; puts [dict keys $$char::cells]' | tclsh)
# the latches among them (char/resim.tcl gives each a second verdict, its hold-state leakage)
VIEWS_LIBLATCHES := $(shell echo 'source char/cells.tcl; puts [lmap c [dict keys $$char::cells] { if {[dict get $$char::cells $$c kind] ne "latch"} continue; set c }]' | tclsh)
VIEWS_CORNERS := tt ss
VIEWS_LIBNAME = flit130_leaves__$(1)_0p50v_25c.lib
VIEWS_MACRO := flit130_ram32x16
VIEWS_MACRO_DIR := build/macro/$(VIEWS_MACRO)
# LEF CLASS per leaf (default CORE)
views_class = $(or $(VIEWS_CLASS_$(1)),CORE)
VIEWS_CLASS_flit130_tap    := CORE WELLTAP
VIEWS_CLASS_flit130_tapwl  := CORE WELLTAP
VIEWS_CLASS_flit130_tiehi  := CORE TIEHIGH
VIEWS_CLASS_flit130_tielo  := CORE TIELOW
VIEWS_CLASS_flit130_edge   := ENDCAP PRE
VIEWS_CLASS_flit130_corner := ENDCAP PRE
VIEWS_CHAR := char/liberty.tcl char/cells.tcl char/leak.tcl
VIEWS_DS_ARGS = -signoff docs/reports/leaves.md -minvdd docs/reports/minvdd.md

.PHONY: views views-leaves views-macro views-check

# ---------------- build (make views) from build/cells/ ----------------
$(VW)/leaves/%.lef: build/cells/%/magic.txt tcl/views_lef.tcl tcl/views_lef_magic.tcl
	@echo "[views] LEF $* ..."
	@tclsh tcl/views_lef.tcl $* build/cells/$*/$*.mag $@ -class "$(call views_class,$*)" -mode toplayer

$(VW)/leaves/$(call VIEWS_LIBNAME,%): $(VIEWS_LIBCELLS:%=$(VW)/leaves/%.lef) $(VIEWS_CHAR)
	@echo "[views] Liberty $* (the latch leakage run, then one ngspice session) ..."
	@tclsh char/liberty.tcl $* $@ $(VW)/char_$* \
	  $(foreach c,$(VIEWS_LIBCELLS),-cell $(c) build/cells/$(c)/$(c)_pex.spice $(VW)/leaves/$(c).lef)

# checks of the built views (their result lines go into the datasheets)
$(VW)/checks/lef-%.txt: $(VW)/leaves/%.lef tcl/lefcheck.tcl tcl/gds_nets.rb
	@mkdir -p $(@D)
	@tclsh tcl/lefcheck.tcl $* $< build/cells/$*/$*.gds $(VW)/lefcheck/$* > $@ 2>&1 || true
$(VW)/checks/resim-%.txt: $(VW)/leaves/$(call VIEWS_LIBNAME,%) char/resim.tcl
	@mkdir -p $(@D)
	@echo "[views] arc re-simulation $* ..."
	@tclsh char/resim.tcl $* $< $(VW)/resim_$* $(foreach c,$(VIEWS_LIBCELLS),-cell $(c) build/cells/$(c)/$(c)_pex.spice) > $@ 2>&1 || true

views-leaves: $(VIEWS_LEAVES:%=$(VW)/leaves/%.lef) $(VIEWS_CORNERS:%=$(VW)/leaves/$(call VIEWS_LIBNAME,%)) \
              $(VIEWS_LEAVES:%=$(VW)/checks/lef-%.txt) $(VIEWS_CORNERS:%=$(VW)/checks/resim-%.txt)
	@mkdir -p views/leaves docs/datasheets
	@for c in $(VIEWS_LEAVES); do cp $(VW)/leaves/$$c.lef views/leaves/$$c.lef; done
	@for k in $(VIEWS_CORNERS); do cp $(VW)/leaves/flit130_leaves__$${k}_0p50v_25c.lib views/leaves/; done
	@for c in $(VIEWS_LEAVES); do \
	  libs=""; case " $(VIEWS_LIBCELLS) " in *" $$c "*) for k in $(VIEWS_CORNERS); do libs="$$libs -lib $$k=views/leaves/flit130_leaves__$${k}_0p50v_25c.lib"; done;; esac; \
	  sch=""; test -f sch/$$c.sch && sch="-sch sch/$$c.sch"; \
	  tclsh tcl/datasheet.tcl $$c docs/datasheets/$$c.md -lef views/leaves/$$c.lef $$libs $$sch \
	    -netlist build/cells/$$c/$${c}_lvs.spice $(VIEWS_DS_ARGS) \
	    -checks $(VW)/checks/lef-$$c.txt $(foreach k,$(VIEWS_CORNERS),-checks $(VW)/checks/resim-$(k).txt) || exit 1; \
	done
	@echo "[views] leaves: views/leaves/*.lef, views/leaves/flit130_leaves__{$(subst $() ,$(comma),$(VIEWS_CORNERS))}_0p50v_25c.lib, docs/datasheets/ written"
	@grep -h '^FAIL' $(VW)/checks/*.txt || true

comma := ,
views: views-leaves
	@if [ -f $(VIEWS_MACRO_DIR)/$(VIEWS_MACRO).mag ]; then $(MAKE) --no-print-directory views-macro; \
	  else echo "[views] $(VIEWS_MACRO_DIR)/$(VIEWS_MACRO).mag not built (make macro): macro views skipped"; fi

ALL_EXTRA += $(VIEWS_LEAVES:%=$(VW)/leaves/%.lef) $(VIEWS_CORNERS:%=$(VW)/leaves/$(call VIEWS_LIBNAME,%))

# ---------------- tests (make test) from the sign-off's rebuild in build/test/cells/ ----------------
# LEF of each leaf: regenerated equal to the committed one; the committed one checked against the GDS
# (lef-equal and tcl/lefcheck.tcl's lef-size, lef-pins, lef-obs; the macro adds lef-grid)
VIEWS_LEF_VERDICTS := 4
$(T)/views-lef-%.txt: $(T)/cell-%.txt
	@echo "[views] LEF $* ..."
	@mkdir -p $(VT)/leaves
	@{ tclsh tcl/views_lef.tcl $* build/test/cells/$*/$*.mag $(VT)/leaves/$*.lef -class "$(call views_class,$*)" -mode toplayer > /dev/null \
	    && if cmp -s $(VT)/leaves/$*.lef views/leaves/$*.lef; then echo "PASS $* lef-equal: views/leaves/$*.lef equals the regenerated LEF"; \
	       else echo "FAIL $* lef-equal: views/leaves/$*.lef differs from the regenerated $(VT)/leaves/$*.lef"; fi \
	    || echo "FAIL $* lef-equal: LEF not regenerated"; \
	  tclsh tcl/lefcheck.tcl $* views/leaves/$*.lef build/test/cells/$*/$*.gds $(VT)/lefcheck/$*; } > $@ 2>&1; $(call account,$(VIEWS_LEF_VERDICTS))
	@cat $@

# Liberty per corner: regenerated (the latch leakage run, one ngspice session) equal to the committed file; OpenSTA reads it
# (lib-equal and tcl/sta_check.tcl's four checks of the leaves' Liberty)
$(T)/views-lib-%.txt: $(VIEWS_LIBCELLS:%=$(T)/views-lef-%.txt)
	@echo "[views] Liberty $* (the latch leakage run, then one ngspice session; several minutes) ..."
	@{ tclsh char/liberty.tcl $* $(VT)/leaves/$(call VIEWS_LIBNAME,$*) $(VT)/char_$* \
	    $(foreach c,$(VIEWS_LIBCELLS),-cell $(c) build/test/cells/$(c)/$(c)_pex.spice $(VT)/leaves/$(c).lef) \
	    && if cmp -s $(VT)/leaves/$(call VIEWS_LIBNAME,$*) views/leaves/$(call VIEWS_LIBNAME,$*); \
	       then echo "PASS views lib-equal-$*: views/leaves/$(call VIEWS_LIBNAME,$*) equals the regenerated file ($$(cat $(VT)/char_$*/char_$*.time) s of ngspice)"; \
	       else echo "FAIL views lib-equal-$*: views/leaves/$(call VIEWS_LIBNAME,$*) differs from $(VT)/leaves/$(call VIEWS_LIBNAME,$*)"; fi \
	    || echo "FAIL views lib-equal-$*: characterisation failed"; \
	  tclsh tcl/sta_check.tcl leaves views-lib-$* views/leaves/$(call VIEWS_LIBNAME,$*) $(VT)/sta_$*; } > $@ 2>&1; $(call account,5)
	@grep -E '^(PASS|FAIL|STEP)' $@

# one arc per cell re-simulated on its extracted netlist, off-grid, within 10 % of the committed table
# (one verdict per cell), and each latch's hold-state leakage within 10 % of its settled value (one more)
$(T)/views-resim-%.txt: $(VIEWS_LIBCELLS:%=$(T)/cell-%.txt)
	@echo "[views] arc and latch leakage re-simulation $* ..."
	@tclsh char/resim.tcl $* views/leaves/$(call VIEWS_LIBNAME,$*) $(VT)/resim_$* \
	  $(foreach c,$(VIEWS_LIBCELLS),-cell $(c) build/test/cells/$(c)/$(c)_pex.spice) > $@ 2>&1; $(call account,$(words $(VIEWS_LIBCELLS) $(VIEWS_LIBLATCHES)))
	@cat $@

# datasheets regenerated from the committed views and this run's check results, equal to the committed ones
$(T)/views-datasheets.txt: $(VIEWS_LEAVES:%=$(T)/views-lef-%.txt) $(VIEWS_CORNERS:%=$(T)/views-resim-%.txt)
	@echo "[views] datasheets ..."
	@mkdir -p $(VT)/datasheets
	@for c in $(VIEWS_LEAVES); do \
	  libs=""; case " $(VIEWS_LIBCELLS) " in *" $$c "*) for k in $(VIEWS_CORNERS); do libs="$$libs -lib $$k=views/leaves/flit130_leaves__$${k}_0p50v_25c.lib"; done;; esac; \
	  sch=""; test -f sch/$$c.sch && sch="-sch sch/$$c.sch"; \
	  tclsh tcl/datasheet.tcl $$c $(VT)/datasheets/$$c.md -lef views/leaves/$$c.lef $$libs $$sch \
	    -netlist build/test/cells/$$c/$${c}_lvs.spice $(VIEWS_DS_ARGS) \
	    -checks $(T)/views-lef-$$c.txt $(foreach k,$(VIEWS_CORNERS),-checks $(T)/views-resim-$(k).txt) 2>&1 \
	  && if cmp -s $(VT)/datasheets/$$c.md docs/datasheets/$$c.md; then echo "PASS $$c datasheet-equal"; \
	     else echo "FAIL $$c datasheet-equal: docs/datasheets/$$c.md differs from $(VT)/datasheets/$$c.md"; fi \
	  || echo "FAIL $$c datasheet-equal: not regenerated"; \
	done > $@ 2>&1; $(call account,$(words $(VIEWS_LEAVES)))
	@cat $@

# planted faults (also in make mutants)
$(T)/mutant-views-lefpin.txt: build/cells/flit130_mux2_tg/magic.txt
	@mkdir -p $(T)
	@echo "[mutant] views-lefpin ..."
	@tclsh tcl/views_mutants.tcl lefpin views/leaves/flit130_mux2_tg.lef flit130_mux2_tg Y \
	  build/cells/flit130_mux2_tg/flit130_mux2_tg.gds build/test/mutants/views-lefpin > $@ 2>&1; $(call account,1)
	@cat $@
$(T)/mutant-views-libhalf.txt: build/cells/flit130_clkbuf/magic.txt
	@mkdir -p $(T)
	@echo "[mutant] views-libhalf ..."
	@tclsh tcl/views_mutants.tcl libhalf views/leaves/$(call VIEWS_LIBNAME,tt) flit130_clkbuf \
	  build/cells/flit130_clkbuf/flit130_clkbuf_pex.spice tt build/test/mutants/views-libhalf > $@ 2>&1; $(call account,1)
	@cat $@
# the latch leakage check of char/resim.tcl (limit 10 %), planted just past it on the bitcell at tt:
# one hold state's leakage_power, then cell_leakage_power alone, times VIEWS_LEAKPLANT
VIEWS_LEAKPLANT := 1.12
$(T)/mutant-views-libleak-state.txt $(T)/mutant-views-libleak-mean.txt: $(T)/mutant-views-libleak-%.txt: build/cells/flit130_bitcell/magic.txt
	@mkdir -p $(T)
	@echo "[mutant] views-libleak-$* ..."
	@tclsh tcl/views_mutants.tcl libleak views/leaves/$(call VIEWS_LIBNAME,tt) flit130_bitcell \
	  build/cells/flit130_bitcell/flit130_bitcell_pex.spice tt build/test/mutants/views-libleak-$* $* $(VIEWS_LEAKPLANT) > $@ 2>&1; $(call account,1)
	@cat $@
# the writer's flatness limit (char/leak.tcl, 2 %), planted just past it: the tt settle time cut from
# 1 ms to 280 us, where the two windows of the worst state are 2.07 % apart (at 300 us: 1.82 %, accepted)
VIEWS_LEAKFLAT_SETTLE := 280e-6
$(T)/mutant-views-leakflat.txt: $(VIEWS_LIBLATCHES:%=build/cells/%/magic.txt)
	@mkdir -p $(T)
	@echo "[mutant] views-leakflat ..."
	@tclsh tcl/views_mutants.tcl leakflat tt $(VIEWS_LEAKFLAT_SETTLE) build/test/mutants/views-leakflat \
	  $(foreach c,$(VIEWS_LIBLATCHES),-cell $(c) build/cells/$(c)/$(c)_pex.spice views/leaves/$(c).lef) > $@ 2>&1; $(call account,1)
	@cat $@
MUTANTS += views-lefpin views-libhalf views-libleak-state views-libleak-mean views-leakflat

VIEWS_TESTS := $(VIEWS_LEAVES:%=$(T)/views-lef-%.txt) $(VIEWS_CORNERS:%=$(T)/views-lib-%.txt) \
               $(VIEWS_CORNERS:%=$(T)/views-resim-%.txt) $(T)/views-datasheets.txt \
               $(T)/mutant-views-lefpin.txt $(T)/mutant-views-libhalf.txt \
               $(T)/mutant-views-libleak-state.txt $(T)/mutant-views-libleak-mean.txt $(T)/mutant-views-leakflat.txt

# ---------------- the macro (once make macro has built it) ----------------
include mk/views_macro.inc

TESTS += $(VIEWS_TESTS)

views-check:
	@rm -f $(VIEWS_TESTS)
	@$(MAKE) --no-print-directory $(VIEWS_TESTS)
	@tclsh tcl/summary.tcl $(VIEWS_TESTS)
