# flit130 macro (issue 6): the Tcl tiler (macro/), its sign-off and report.
#   make macro        build flit130_ram32x16 (GDS, extractions) into build/macro/flit130_ram32x16/
#   make macro-signoff  build + DRC (Magic, KLayout) + LVS of 32x16 and 16x8
# Included from the top Makefile (TESTS, T, ALL_EXTRA defined there).
MACRO_OUT := build/macro

.PHONY: macro macro-signoff macro-lowv
# the same extracted transient at 0.3 V at the kit's sf and fs sections (on the way to the
# min-VDD goal, tests/goals.tcl; reported in docs/reports/macro_lowv.md, not required to pass).
# make test runs both and compares the regenerated report with the committed one; make macro-lowv
# runs them and rewrites the report.
$(T)/macro-lowv-%.txt: $(T)/macro-32x16.txt
	@echo "[macro-lowv] $* at 0.3 V ..."
	@tclsh macro/simcheck.tcl flit130_ram32x16 $* $(MACRO_OUT)/flit130_ram32x16/flit130_ram32x16_pex.spice \
	  $(MACRO_OUT)/lowv_$* tests/cases/flit130_ram32x16_analog.vec 0.3 > $@ 2>&1; $(call account,1)
	@cat $@
$(RT)/macro_lowv.md: $(T)/macro-lowv-sf.txt $(T)/macro-lowv-fs.txt macro/report_lowv.tcl
	@mkdir -p $(@D)
	@tclsh macro/report_lowv.tcl $(T)/macro-lowv-sf.txt $(T)/macro-lowv-fs.txt $@
$(T)/report-macro_lowv.txt: $(RT)/macro_lowv.md
	@$(call report_equal,macro_lowv) > $@; $(call account,1)
	@cat $@
macro-lowv:
	@rm -f $(T)/macro-lowv-sf.txt $(T)/macro-lowv-fs.txt
	@$(MAKE) --no-print-directory $(RT)/macro_lowv.md
	@cp $(RT)/macro_lowv.md docs/reports/macro_lowv.md && echo "docs/reports/macro_lowv.md written"

# one build of the product, used by the sign-off, the views and the block
MACRO_GDS := $(MACRO_OUT)/flit130_ram32x16/flit130_ram32x16.gds
$(MACRO_GDS): macro/tiler.tcl macro/arch.tcl macro/control.tcl macro/build.tcl macro/finish.tcl macro/run.tcl $(wildcard cells/*.tcl) tcl/paint.tcl tcl/tile.tcl tcl/floorplan.tcl tcl/sizing.tcl | deps
	@mkdir -p $(MACRO_OUT)
	@tclsh macro/run.tcl 32 16 $(MACRO_OUT)/flit130_ram32x16 build > $(MACRO_OUT)/flit130_ram32x16.build.txt 2>&1 || true
	@cat $(MACRO_OUT)/flit130_ram32x16.build.txt
macro: $(MACRO_GDS)

macro-signoff: $(T)/macro-32x16.txt $(T)/macro-16x8.txt

# (five verdicts: build, drc-magic, drc-klayout, lvs, switch-level)
$(T)/macro-32x16.txt: $(MACRO_GDS)
	@mkdir -p $(T)
	@{ grep -E '^(PASS|FAIL) ' $(MACRO_OUT)/flit130_ram32x16.build.txt || echo "FAIL flit130_ram32x16 build: no result"; \
	   tclsh macro/run.tcl 32 16 $(MACRO_OUT)/flit130_ram32x16 drc-magic drc-klayout lvs switch; } > $@ 2>&1; $(call account,5)
	@cat $@

# the extracted transient at 0.5 V, one corner a job (about 5 min each on a free core); the same
# session measures what the macro Liberty is written from (sim_<corner>/meas.txt, mk/views_macro.inc),
# for which it finds the latch clocks through the leaves' extractions
$(T)/macro-32x16-sim-%.txt: $(T)/macro-32x16.txt build/cells/flit130_addrlatch/magic.txt build/cells/flit130_outlatch/magic.txt
	@tclsh macro/run.tcl 32 16 $(MACRO_OUT)/flit130_ram32x16 sim-$* > $@ 2>&1; $(call account,1)
	@cat $@

# (sizes the tiler cannot build are refused by the bad-input cases, tests/cases/bad/macro_*.txt)
$(T)/macro-16x8.txt: | deps
	@mkdir -p $(T)
	@tclsh macro/run.tcl 16 8 build/test/macro/flit130_ram16x8 build drc-magic drc-klayout lvs switch > $@ 2>&1; $(call account,5)
	@cat $@

# docs/reports/macro.md regenerated from this run and compared (make reports copies it)
$(T)/report-macro.txt: $(T)/macro-32x16.txt $(T)/macro-16x8.txt $(T)/macro-32x16-sim-tt.txt $(T)/macro-32x16-sim-ss.txt $(T)/macro-full-report.txt
	@mkdir -p $(RT)
	@{ tclsh macro/report.tcl $(T) $(RT)/macro.md > /dev/null && $(call report_equal,macro); } > $@ 2>&1; $(call account,1)
	@cat $@

# planted fault: D[0] and D[1] pins swapped in a 16x8; LVS and the switch-level check must both fail
$(T)/mutant-macro-dswap.txt: | deps
	@mkdir -p $(T)
	@echo "[mutant] macro-dswap ..."
	@MACRO_PLANT=dswap tclsh macro/run.tcl 16 8 build/test/mutants/macro-dswap build lvs switch > $@.log 2>&1 || true
	@if grep -q "^FAIL flit130_ram16x8 lvs" $@.log && grep -q "^FAIL flit130_ram16x8 switch-level" $@.log; \
	  then echo "CAUGHT macro-dswap: LVS and the switch-level check both fail" > $@; \
	  else echo "MISSED macro-dswap: $$(grep -E '^(PASS|FAIL)' $@.log | tr '\n' ' ')" > $@; fi; $(call account,1)
	@cat $@

# the latch-clock and read-select drivers on the extracted macro (docs/macro.md "Drivers"), from the
# sim runs' measurements: two verdicts a corner (macro/drivers.tcl, limits in tcl/sizing.tcl)
MEAS_TT := $(MACRO_OUT)/flit130_ram32x16/sim_tt/meas.txt
MEAS_SS := $(MACRO_OUT)/flit130_ram32x16/sim_ss/meas.txt
$(T)/macro-drivers.txt: $(T)/macro-32x16-sim-tt.txt $(T)/macro-32x16-sim-ss.txt macro/drivers.tcl tcl/sizing.tcl
	@tclsh macro/drivers.tcl flit130_ram32x16 $(MEAS_TT) $(MEAS_SS) > $@ 2>&1; $(call account,4)
	@cat $@
# planted: each limit one part in 1000 under the measured value (all four must fail) and over it
# (all four must pass)
$(T)/mutant-macro-drivers.txt: $(T)/macro-32x16-sim-tt.txt $(T)/macro-32x16-sim-ss.txt macro/drivers.tcl tcl/sizing.tcl
	@u=$$(DRIVERS_PLANT=under tclsh macro/drivers.tcl flit130_ram32x16 $(MEAS_TT) $(MEAS_SS)); \
	 o=$$(DRIVERS_PLANT=over tclsh macro/drivers.tcl flit130_ram32x16 $(MEAS_TT) $(MEAS_SS)); \
	 if [ "$$(echo "$$u" | grep -c '^FAIL .* drivers-')" = 4 ] && [ "$$(echo "$$o" | grep -c '^PASS .* drivers-')" = 4 ]; \
	 then echo "CAUGHT macro-drivers: limits 0.1 % under the measured skew and swing fail all four, 0.1 % over pass all four" > $@; \
	 else echo "MISSED macro-drivers: under: $$(echo "$$u" | cut -c1-60 | paste -sd ';' -) / over: $$(echo "$$o" | cut -c1-60 | paste -sd ';' -)" > $@; fi; $(call account,1)
	@cat $@

TESTS_FIRST += $(T)/macro-32x16-sim-ss.txt $(T)/macro-32x16-sim-tt.txt $(T)/macro-lowv-sf.txt $(T)/macro-lowv-fs.txt
TESTS += $(T)/macro-32x16.txt $(T)/macro-32x16-sim-tt.txt $(T)/macro-32x16-sim-ss.txt $(T)/macro-16x8.txt $(T)/mutant-macro-dswap.txt \
         $(T)/report-macro.txt $(T)/macro-lowv-sf.txt $(T)/macro-lowv-fs.txt $(T)/report-macro_lowv.txt \
         $(T)/macro-drivers.txt $(T)/mutant-macro-drivers.txt
ALL_EXTRA += macro
