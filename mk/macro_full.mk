# flit130 macro: the whole vector set on the extracted macro in ngspice (macro/full.tcl).
#   make macro-full   every cycle of tests/cases/flit130_ram32x16.vec at tt and ss, as segments of
#                     FULL_SEG cycles run in parallel (hours of CPU), then docs/reports/macro_full.md
# make test does not re-run it: it checks that the committed report was made from the current
# build and sources (macro-full-report below) and that it passed.
FULL_CELL := flit130_ram32x16
FULL_VEC  := tests/cases/$(FULL_CELL).vec
FULL_SEG  ?= 20
FULL_OUT  := build/macro/full
FULL_PEX  := $(MACRO_OUT)/$(FULL_CELL)/$(FULL_CELL)_pex.spice

.PHONY: macro-full
ifneq ($(filter macro-full,$(MAKECMDGOALS)),)
FULL_STARTS := $(shell tclsh macro/full.tcl starts $(FULL_VEC) $(FULL_SEG))
FULL_RES := $(foreach c,tt ss,$(foreach s,$(FULL_STARTS),$(FULL_OUT)/$(c)/seg$(s).txt))
FULL_INPUTS := $(shell tclsh macro/full.tcl inputs)
macro-full: $(FULL_RES)
	@tclsh macro/full.tcl report $(FULL_CELL) $(FULL_VEC) $(FULL_SEG) $(FULL_OUT) docs/reports/macro_full.md
# one segment: $(*D) is the corner, $(*F) seg<first cycle>; it depends on what the report's digest
# covers (macro/full.tcl inputs), so that a changed input re-runs every segment
$(FULL_OUT)/%.txt: $(MACRO_GDS) build/cells/flit130_bitcell/magic.txt $(FULL_VEC) $(FULL_INPUTS)
	@mkdir -p $(@D)
	@f=$(patsubst seg%,%,$(*F)); \
	 echo "[macro-full] $(*D) cycles $$f.. ($(FULL_SEG)) ..."; \
	 tclsh macro/simcheck.tcl $(FULL_CELL) $(*D) $(FULL_PEX) $(FULL_OUT)/$(*D)/$$f $(FULL_VEC) -cycles $$f \
	   $$(tclsh macro/full.tcl count $(FULL_VEC) $(FULL_SEG) $$f) > $@ 2>&1 || true; \
	 grep -E '^(PASS|FAIL) ' $@ || echo "FAIL $(FULL_CELL) sim-$(*D) cycles $$f: no verdict (see $@)"
endif

# make test: the committed report belongs to this build (the inputs' digest) and every cycle passed
$(T)/macro-full-report.txt: $(T)/macro-32x16-sim-tt.txt macro/full.tcl
	@tclsh macro/full.tcl check $(FULL_CELL) $(FULL_VEC) docs/reports/macro_full.md $(MACRO_OUT)/$(FULL_CELL)/sim_tt > $@ 2>&1; $(call account,1)
	@cat $@

# planted: word 20 starts inverted in a two-cycle segment (40-41, which neither reads nor writes
# it): the state check must fail on it
$(T)/mutant-macro-full-flipword.txt: $(T)/macro-32x16.txt build/cells/flit130_bitcell/magic.txt
	@echo "[mutant] macro-full-flipword ..."
	@SIMCHECK_PLANT=flipword:20 tclsh macro/simcheck.tcl $(FULL_CELL) tt $(FULL_PEX) build/test/mutants/macro-full-flipword \
	   $(FULL_VEC) -cycles 40 2 > $@.log 2>&1 || true
	@if grep -q "^FAIL .*state check.*word 20 " $@.log; then echo "CAUGHT macro-full-flipword: $$(grep '^FAIL' $@.log | cut -c1-160)" > $@; \
	 else echo "MISSED macro-full-flipword: $$(grep -E '^(PASS|FAIL)' $@.log | head -1 | cut -c1-200)" > $@; fi; $(call account,1)
	@cat $@
# planted: the report with another digest (stale), and with one segment failed: the check must
# fail on each
$(T)/mutant-macro-full-report.txt: $(T)/macro-32x16-sim-tt.txt macro/full.tcl
	@echo "[mutant] macro-full-report ..."
	@mkdir -p build/test/mutants/macro-full-report
	@d=build/test/mutants/macro-full-report; \
	 sed 's/^inputs-digest: \(.\)/inputs-digest: 0\1/' docs/reports/macro_full.md > $$d/stale.md; \
	 awk '/^## ss/{s=1} s && /^\| [0-9]+-[0-9]+ \| PASS/ && !done {sub(/\| PASS \|/, "| FAIL |"); done=1} {print}' docs/reports/macro_full.md > $$d/failed.md; \
	 a=$$(tclsh macro/full.tcl check $(FULL_CELL) $(FULL_VEC) $$d/stale.md $(MACRO_OUT)/$(FULL_CELL)/sim_tt); \
	 b=$$(tclsh macro/full.tcl check $(FULL_CELL) $(FULL_VEC) $$d/failed.md $(MACRO_OUT)/$(FULL_CELL)/sim_tt); \
	 if echo "$$a" | grep -q "^FAIL .*stale" && echo "$$b" | grep -q "^FAIL .*ss cycles"; \
	 then echo "CAUGHT macro-full-report: a stale digest and a failed ss segment both fail the check" > $@; \
	 else echo "MISSED macro-full-report: stale: $$a / failed: $$b" > $@; fi; $(call account,1)
	@cat $@
# planted: the transient's bound (a count of ngspice time points, never seconds) at the limit:
# the leaf bench with a bound of exactly the points its sign-off run stored must pass, one fewer
# must stop and FAIL with that count; the macro bench with a bound far below its need must too
$(T)/mutant-sim-bound.txt: $(T)/cell-flit130_clkbuf.txt $(T)/macro-32x16.txt build/cells/flit130_bitcell/magic.txt
	@mkdir -p build/test/mutants/sim-bound
	@echo "[mutant] sim-bound ..."
	@n=$$(grep -o 'tran_points=[0-9]*' build/test/cells/flit130_clkbuf/sim_tt/result.txt | cut -d= -f2); \
	 SIMCHECK_PLANT=bound:$$n tclsh tcl/simcheck.tcl flit130_clkbuf tt build/test/cells/flit130_clkbuf/flit130_clkbuf_pex.spice \
	   build/test/mutants/sim-bound/leaf-at > $@.log 2>&1; \
	 SIMCHECK_PLANT=bound:$$((n - 1)) tclsh tcl/simcheck.tcl flit130_clkbuf tt build/test/cells/flit130_clkbuf/flit130_clkbuf_pex.spice \
	   build/test/mutants/sim-bound/leaf-under >> $@.log 2>&1; \
	 SIMCHECK_PLANT=bound:50 tclsh macro/simcheck.tcl $(FULL_CELL) tt $(FULL_PEX) build/test/mutants/sim-bound/macro \
	   $(FULL_VEC) -cycles 40 2 >> $@.log 2>&1; \
	 if [ -n "$$n" ] && grep -q '^PASS flit130_clkbuf sim-tt' $@.log && \
	    grep -q "^FAIL flit130_clkbuf sim-tt: ngspice stopped at its bound of $$((n - 1)) time points" $@.log && \
	    grep -q '^FAIL $(FULL_CELL) sim-tt cycles 40-41: ngspice stopped at its bound of 50 time points' $@.log; \
	 then echo "CAUGHT sim-bound: clkbuf passes at a bound of its $$n points and stops at $$((n - 1)); $$(grep '^FAIL' $@.log | sed 's/ (planted.*//' | cut -c1-110 | paste -sd ';' -)" > $@; \
	 else echo "MISSED sim-bound: points '$$n': $$(grep -E '^(PASS|FAIL)' $@.log | cut -c1-160 | paste -sd ';' -)" > $@; fi; $(call account,1)
	@cat $@
TESTS += $(T)/macro-full-report.txt $(T)/mutant-macro-full-flipword.txt $(T)/mutant-macro-full-report.txt $(T)/mutant-sim-bound.txt
