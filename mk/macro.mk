# flit130 macro (issue 6): the Tcl tiler (macro/), its sign-off and report.
#   make macro        build flit130_ram32x16 (GDS, extractions) into build/macro/flit130_ram32x16/
#   make macro-signoff  build + DRC (Magic, KLayout) + LVS of 32x16 and 16x8
# Included from the top Makefile (TESTS, T, ALL_EXTRA defined there).
MACRO_OUT := build/macro

.PHONY: macro macro-signoff macro-deps macro-lowv
# the same extracted transient at 0.3 V at the kit's sf and fs sections (on the way to the
# min-VDD goal; reported in docs/reports/macro_lowv.md, not required to pass)
macro-lowv: macro
	@for c in sf fs; do \
	  echo "[macro-lowv] $$c at 0.3 V ..."; \
	  tclsh macro/simcheck.tcl flit130_ram32x16 $$c $(MACRO_OUT)/flit130_ram32x16/flit130_ram32x16_pex.spice \
	    $(MACRO_OUT)/lowv_$$c tests/cases/flit130_ram32x16_analog.vec 0.3 > $(MACRO_OUT)/lowv_$$c.txt 2>&1 & \
	done; wait
	@tclsh macro/report_lowv.tcl $(MACRO_OUT)/lowv_sf.txt $(MACRO_OUT)/lowv_fs.txt docs/reports/macro_lowv.md

# IRSIM (switch-level check) and the X server it needs to start, from Debian, when missing;
# after minvdd-deps (two apt-get at once under make -j: the second fails on the dpkg lock)
macro-deps: minvdd-deps
	@command -v irsim >/dev/null 2>&1 && command -v xvfb-run >/dev/null 2>&1 || \
	  { apt-get update -qq && apt-get install -y irsim xvfb; }
deps: macro-deps

# one build of the product, used by the sign-off, the views and the block
MACRO_GDS := $(MACRO_OUT)/flit130_ram32x16/flit130_ram32x16.gds
$(MACRO_GDS): macro/tiler.tcl macro/arch.tcl macro/control.tcl macro/build.tcl macro/finish.tcl macro/run.tcl $(wildcard cells/*.tcl) tcl/paint.tcl tcl/tile.tcl tcl/floorplan.tcl tcl/sizing.tcl | deps
	@mkdir -p $(MACRO_OUT)
	@tclsh macro/run.tcl 32 16 $(MACRO_OUT)/flit130_ram32x16 build > $(MACRO_OUT)/flit130_ram32x16.build.txt 2>&1 || true
	@cat $(MACRO_OUT)/flit130_ram32x16.build.txt
macro: $(MACRO_GDS)

macro-signoff: $(T)/macro-32x16.txt $(T)/macro-16x8.txt $(T)/macro-refuse.txt

$(T)/macro-32x16.txt: $(MACRO_GDS)
	@mkdir -p $(T)
	@{ grep -E '^(PASS|FAIL) ' $(MACRO_OUT)/flit130_ram32x16.build.txt || echo "FAIL flit130_ram32x16 build: no result"; \
	   tclsh macro/run.tcl 32 16 $(MACRO_OUT)/flit130_ram32x16 drc-magic drc-klayout lvs switch; } > $@ 2>&1 || true
	@cat $@

# the extracted transient at 0.5 V, one corner a job (about 5 min each on a free core); the same
# session measures what the macro Liberty is written from (sim_<corner>/meas.txt, mk/views_macro.inc),
# for which it finds the latch clocks through the leaves' extractions
$(T)/macro-32x16-sim-%.txt: $(T)/macro-32x16.txt build/cells/flit130_addrlatch/magic.txt build/cells/flit130_outlatch/magic.txt
	@tclsh macro/run.tcl 32 16 $(MACRO_OUT)/flit130_ram32x16 sim-$* > $@ 2>&1 || true
	@cat $@

$(T)/macro-16x8.txt: | deps
	@mkdir -p $(T)
	@tclsh macro/run.tcl 16 8 build/test/macro/flit130_ram16x8 build drc-magic drc-klayout lvs switch > $@ 2>&1 || true
	@cat $@

# the tiler must refuse sizes it cannot build, with a message naming the rule
$(T)/macro-refuse.txt: | deps
	@mkdir -p $(T)
	@tclsh macro/run.tcl 24 16 build/test/macro/refuse build > $@.log 2>&1 || true
	@if grep -q "FAIL flit130_ram24x16 build: .*WORDS must be 16 or 32" $@.log; \
	  then echo "PASS macro refuses WORDS=24: $$(grep -o 'WORDS=24 cannot be built[^;]*' $@.log | head -1)" > $@; \
	  else echo "FAIL macro refuses WORDS=24: the tiler did not refuse it with the rule (see $@.log)" > $@; fi
	@cat $@

# planted fault: D[0] and D[1] pins swapped in a 16x8; LVS and the switch-level check must both fail
$(T)/mutant-macro-dswap.txt: | deps
	@mkdir -p $(T)
	@echo "[mutant] macro-dswap ..."
	@MACRO_PLANT=dswap tclsh macro/run.tcl 16 8 build/test/mutants/macro-dswap build lvs switch > $@.log 2>&1 || true
	@if grep -q "^FAIL flit130_ram16x8 lvs" $@.log && grep -q "^FAIL flit130_ram16x8 switch-level" $@.log; \
	  then echo "CAUGHT macro-dswap: LVS and the switch-level check both fail" > $@; \
	  else echo "MISSED macro-dswap: $$(grep -E '^(PASS|FAIL)' $@.log | tr '\n' ' ')" > $@; fi
	@cat $@

TESTS_FIRST += $(T)/macro-32x16-sim-ss.txt $(T)/macro-32x16-sim-tt.txt
TESTS += $(T)/macro-32x16.txt $(T)/macro-32x16-sim-tt.txt $(T)/macro-32x16-sim-ss.txt $(T)/macro-16x8.txt $(T)/macro-refuse.txt $(T)/mutant-macro-dswap.txt
ALL_EXTRA += macro
