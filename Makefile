# flit130 — Magic Tcl generator for a low-voltage latch-array memory on sky130A.
#   make        build every leaf (GDS, between-taps and array layouts, extraction) into build/
#   make test   full sign-off of every leaf + mutants; ends with "N passed, N failed"
#   make signoff CELL=<name> [OUT=<dir>]   one leaf (default OUT=build/cells/<name>);  make mutants   the planted faults only
# The kit is $(PDK_ROOT)/$(PDK); flit130 is drawn for sky130A only, and every script refuses any
# other PDK (or a PDK_ROOT without it) by name before it writes or starts a tool (tcl/pdk.tcl).
NPROC := $(shell nproc 2>/dev/null || echo 2)
MAKEFLAGS += -j$(NPROC) --output-sync=line
export PDK_ROOT ?= /opt/pdk
export PDK ?= sky130A
export TMPDIR := /tmp

CELLS   := flit130_bitcell flit130_tap flit130_tiehi flit130_tielo flit130_clkbuf \
           flit130_edge flit130_corner flit130_dummy flit130_wdrv flit130_outlatch flit130_addrlatch flit130_tapwl \
           flit130_mux2_tg flit130_mux4_tg flit130_wldrv_x1 flit130_wldrv_x2 flit130_predec2to4 \
           flit130_inv_x4 flit130_inv_x8 flit130_inv_x16
MUTANTS := $(shell tclsh tcl/mutants.tcl)
ABUTS   := $(basename $(notdir $(wildcard tests/cases/abut/*.txt)))
MAGIC   := magic -dnull -noconsole -rcfile $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc
T       := build/test

.PHONY: all deps test mutants signoff clean release reports
all: deps $(CELLS:%=build/cells/%/magic.txt)

# Verdict accounting (tcl/summary.tcl): the last line of every result file of make test names the
# step, the number of verdict lines it must print and the exit status of its command. Call it right
# after that command, in the same shell:   cmd > $@ 2>&1; $(call account,N)
# A missing or extra verdict, a crash (error trace) or a non-zero exit without a FAIL line is a FAIL
# of the step; a result file without this line is a step that did not finish.
account = r=$$?; echo "STEP $(basename $(notdir $@)) expect=$(1) exit=$$r" >> $@

include mk/minvdd.mk

# Debian packages beyond the image, installed when missing (one apt-get update, non-interactive):
# gnuplot-nox (the sizing study's plot), irsim and xvfb (the macro's switch-level check; IRSIM's Tcl
# front end needs an X display); then the tool and kit check (tcl/deps.tcl)
DEBS := gnuplot:gnuplot-nox irsim:irsim xvfb-run:xvfb
deps:
	@need=""; for p in $(DEBS); do command -v $${p%%:*} >/dev/null 2>&1 || need="$$need $${p#*:}"; done; \
	  if [ -n "$$need" ]; then echo "[deps] apt-get install$$need"; export DEBIAN_FRONTEND=noninteractive; \
	    apt-get update -qq && apt-get install -y -qq $$need; fi
	@tclsh tcl/deps.tcl

# (the folder is cleared first: leftovers of an earlier run, e.g. cells saved by a Magic that
# started without the kit's tech, must not be loaded into this one)
build/cells/%/magic.txt: cells/%.tcl tcl/paint.tcl tcl/floorplan.tcl tcl/sizing.tcl tcl/signoff_magic.tcl | deps
	@echo "[build] $* ..."
	@rm -rf $(@D) && mkdir -p $(@D)
	@CELL=$* OUT=$(@D) $(MAGIC) tcl/signoff_magic.tcl < /dev/null > $(@D)/magic.log 2>&1 \
	  || { echo "[build] $* FAILED (see $(@D)/magic.log)"; exit 1; }
	@test -f $@ && echo "[build] $* done: $$(tr '\n' ' ' < $@)"
# the inverter sizes share one generator
$(foreach n,4 8 16,build/cells/flit130_inv_x$(n)/magic.txt): tcl/inv.tcl

# ---- tests: each writes its verdict lines to build/test/<name>.txt; never stops make ----
# (one verdict per step of the leaf's plan: tcl/signoff.tcl -steps)
$(T)/cell-%.txt: | deps
	@mkdir -p $(T)
	@echo "[signoff] $* ..."
	@tclsh tcl/signoff.tcl $* build/test/cells/$* > $@ 2>&1; $(call account,$$(tclsh tcl/signoff.tcl -steps $* | wc -w))
	@cat $@

$(T)/mutant-%.txt: | deps
	@mkdir -p $(T)
	@echo "[mutant] $* ..."
	@tclsh tcl/mutants.tcl $* build/test/mutants/$* > $@ 2>&1; $(call account,1)
	@cat $@

$(T)/abut-%.txt: tests/cases/abut/%.txt | deps
	@mkdir -p $(T)
	@echo "[abut] $* ..."
	@tclsh tcl/abut.tcl $< build/test/abut/$* > $@ 2>&1; $(call account,2)
	@cat $@

# no leaf equals a kit cell (KLayout XOR against sc_hd, sc_hdll, bd_sram: one line per kit library
# and one per leaf), and the XOR's self-test (one line)
KITXOR_LIBS := 3
$(T)/kitxor.txt: $(CELLS:%=$(T)/cell-%.txt)
	@echo "[kitxor] ..."
	@tclsh tcl/kitxor.tcl --work build/test/kitxor $(foreach c,$(CELLS),build/test/cells/$(c)/$(c).gds) > $@ 2>&1; a=$$?; \
	  tclsh tcl/kitxor.tcl --selftest build/test/kitxor-selftest >> $@ 2>&1 && (exit $$a); \
	  $(call account,$(shell expr $(KITXOR_LIBS) + $(words $(CELLS)) + 1))
	@cat $@

# the sizing study regenerated and compared with the committed report; and a planted
# wrong-corner error (the kit README's corner names instead of the measured ones) must be caught
$(T)/minvdd.txt: | deps
	@mkdir -p $(T)
	@echo "[minvdd] regenerating the sizing study ..."
	@$(MAKE) --no-print-directory minvdd-check > $@ 2>&1; $(call account,1)
	@grep -E '^(PASS|FAIL|STEP) ' $@

$(T)/mutant-minvdd-swapcorners.txt: | deps
	@mkdir -p $(T)
	@echo "[mutant] minvdd-swapcorners ..."
	@if $(MAKE) --no-print-directory minvdd-check MINVDD_PLANT=swapcorners > $@.log 2>&1; \
	  then echo "MISSED minvdd-swapcorners: the study run on the kit README's corner names still matched the report" > $@; \
	  else echo "CAUGHT minvdd-swapcorners: $$(grep -E '^FAIL' $@.log | head -1)" > $@; fi; $(call account,1)
	@cat $@

# word-line driver slopes with 16 extracted bitcells: the committed report must be regenerated
# (same choice, numbers within 5 %); the ss column run at tt must be caught
$(T)/wldrv.txt: | deps
	@mkdir -p $(T)
	@echo "[wldrv] slope report ..."
	@tclsh tcl/wldrv_report.tcl --check > $@ 2>&1; $(call account,1)
	@grep -E '^(PASS|FAIL|STEP) ' $@

# (after the clean check: both regenerate into build/wldrv/)
$(T)/mutant-wldrv-ttonly.txt: $(T)/wldrv.txt
	@echo "[mutant] wldrv-ttonly ..."
	@if WLDRV_PLANT=ttonly tclsh tcl/wldrv_report.tcl --check > $@.log 2>&1; \
	  then echo "MISSED wldrv-ttonly: the ss column run at tt still matched the report" > $@; \
	  else echo "CAUGHT wldrv-ttonly: $$(grep -E '^FAIL' $@.log | head -1 | cut -c1-160)" > $@; fi; $(call account,1)
	@cat $@

$(T)/floorplan.txt: | deps
	@mkdir -p $(T)
	@tclsh tcl/check_floorplan_doc.tcl > $@ 2>&1; $(call account,1)
	@cat $@

# the committed reports are regenerated into build/test/reports/ and compared with docs/reports/,
# never rewritten by make test; `make reports` copies this run's regenerated ones over them
RT := $(T)/reports
# $(call report_equal,name): one verdict, docs/reports/<name>.md equal to $(RT)/<name>.md
report_equal = if cmp -s $(RT)/$(1).md docs/reports/$(1).md; then echo "PASS reports $(1)-equal: docs/reports/$(1).md equals the regenerated report"; \
  else echo "FAIL reports $(1)-equal: docs/reports/$(1).md differs from the regenerated $(RT)/$(1).md (make reports copies it)"; fi
$(T)/report-leaves.txt: $(CELLS:%=$(T)/cell-%.txt)
	@mkdir -p $(RT)
	@{ tclsh tcl/leaves_report.tcl build/test/cells $(RT)/leaves.md $(CELLS) && $(call report_equal,leaves); } > $@ 2>&1; $(call account,1)
	@cat $@

# planted steps (tests/cases/verdicts/*.tcl, each accounted for two verdicts): one that prints a
# PASS and then crashes, one whose crash trace was swallowed, too few and too many verdicts, a
# non-zero exit without a FAIL line; and one that never wrote its account line (unfinished).
# The summary must fail each, and pass the control (good).
PLANTS := $(filter-out good,$(basename $(notdir $(wildcard tests/cases/verdicts/*.tcl))))
$(T)/plant/%.txt: tests/cases/verdicts/%.tcl
	@mkdir -p $(@D)
	@tclsh $< > $@ 2>&1; $(call account,2)
$(T)/mutant-verdicts.txt: $(PLANTS:%=$(T)/plant/%.txt) $(T)/plant/good.txt tcl/summary.tcl
	@echo "[mutant] verdicts ..."
	@printf 'PASS plant-unfinished first\nPASS plant-unfinished second\n' > $(T)/plant/unfinished.txt
	@for p in $(PLANTS) unfinished; do \
	  tclsh tcl/summary.tcl $(T)/plant/$$p.txt > $(T)/plant/$$p.summary 2>&1 \
	    && echo "missed $$p: $$(tail -1 $(T)/plant/$$p.summary)" || echo "caught $$p: $$(grep -m1 'verdicts:' $(T)/plant/$$p.summary | cut -d: -f2-)"; \
	done > $@.log; \
	tclsh tcl/summary.tcl $(T)/plant/good.txt > $(T)/plant/good.summary 2>&1 || echo "missed good: the control failed: $$(head -1 $(T)/plant/good.summary)" >> $@.log; \
	if grep -q '^missed' $@.log; then echo "MISSED verdicts: $$(grep '^missed' $@.log | tr '\n' ' ')" > $@; \
	else echo "CAUGHT verdicts: the summary fails each planted step ($$(cut -d: -f1 $@.log | sed 's/^caught //' | tr '\n' ' '| sed 's/ $$//')) and passes the control" > $@; fi; \
	$(call account,1)
	@cat $@

# the list of what is not met (tests/goals.tcl): its own gate planted just past each limit
$(T)/mutant-goals.txt: tests/goals.tcl tcl/summary.tcl
	@mkdir -p $(T)
	@tclsh tests/goals.tcl selftest build/test/mutants/goals > $@ 2>&1; $(call account,1)
	@cat $@

# bad input (tests/cases/bad/*.txt): each refused with its message, nothing written
BADCASES := $(wildcard tests/cases/bad/*.txt)
$(T)/bad.txt: | deps
	@mkdir -p $(T)
	@echo "[bad] $(words $(BADCASES)) bad-input cases ..."
	@tclsh tcl/badcases.tcl build/test/bad $(BADCASES) > $@ 2>&1; $(call account,$(words $(BADCASES)))
	@cat $@

TESTS := $(CELLS:%=$(T)/cell-%.txt) $(MUTANTS:%=$(T)/mutant-%.txt) $(ABUTS:%=$(T)/abut-%.txt) \
         $(T)/floorplan.txt $(T)/kitxor.txt $(T)/minvdd.txt $(T)/mutant-minvdd-swapcorners.txt \
         $(T)/wldrv.txt $(T)/mutant-wldrv-ttonly.txt $(T)/report-leaves.txt $(T)/mutant-verdicts.txt $(T)/mutant-goals.txt $(T)/bad.txt

# one mk/<concern>.mk per later concern (macro, leakage, views, block): each appends its
# result files to TESTS (TESTS += ...) and its products to ALL_EXTRA. TESTS_FIRST: the goals of
# the longest chains (the macro build, then its transients), started first so that on few cores
# the other tests fill the time they take
ALL_EXTRA :=
TESTS_FIRST :=
include $(sort $(filter-out mk/minvdd.mk,$(wildcard mk/*.mk)))
all: $(ALL_EXTRA)

# the summary: failures, then the list of what is not met (tests/goals.tcl), then "N passed, N failed"
test:
	@rm -rf $(T)
	@$(MAKE) --no-print-directory $(TESTS_FIRST) $(TESTS)
	@tclsh tcl/summary.tcl -goals $(T) $(TESTS) > $(T)/summary.txt; r=$$?; cat $(T)/summary.txt; exit $$r

mutants:
	@rm -f $(MUTANTS:%=$(T)/mutant-%.txt)
	@$(MAKE) --no-print-directory $(MUTANTS:%=$(T)/mutant-%.txt)
	@tclsh tcl/summary.tcl $(MUTANTS:%=$(T)/mutant-%.txt)

# the committed reports and datasheets from the last make test's regenerated ones (after a change
# that moves them; make test compares them byte for byte)
reports:
	@test -f $(T)/summary.txt || { echo "make reports: no make test run in $(T)"; exit 2; }
	@for f in $(RT)/*.md; do cmp -s $$f docs/reports/$$(basename $$f) || { cp $$f docs/reports/; echo "docs/reports/$$(basename $$f) written"; }; done
	@for f in $(T)/views/datasheets/*.md; do cmp -s $$f docs/datasheets/$$(basename $$f) || { cp $$f docs/datasheets/; echo "docs/datasheets/$$(basename $$f) written"; }; done

# a release: refused while the last make test failed or the list of what is not met holds a row
release:
	@tclsh tests/goals.tcl release $(T)

signoff:
	@test -n "$(CELL)" || { echo "usage: make signoff CELL=<leaf> [OUT=<dir>]"; exit 2; }
	@tclsh tcl/signoff.tcl $(CELL) $(or $(OUT),build/cells/$(CELL))

clean:
	rm -rf build
