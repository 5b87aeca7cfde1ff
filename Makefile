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
           flit130_mux2_tg flit130_mux4_tg flit130_wldrv_x1 flit130_wldrv_x2 flit130_predec2to4
MUTANTS := $(shell tclsh tcl/mutants.tcl)
ABUTS   := $(basename $(notdir $(wildcard tests/cases/abut/*.txt)))
MAGIC   := magic -dnull -noconsole -rcfile $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc
T       := build/test

.PHONY: all deps test mutants signoff clean
all: deps $(CELLS:%=build/cells/%/magic.txt)

include mk/minvdd.mk

# Debian packages beyond the image (gnuplot, for the sizing plot), then the tool check
deps: minvdd-deps
	@tclsh tcl/deps.tcl

# (the folder is cleared first: leftovers of an earlier run, e.g. cells saved by a Magic that
# started without the kit's tech, must not be loaded into this one)
build/cells/%/magic.txt: cells/%.tcl tcl/paint.tcl tcl/floorplan.tcl tcl/sizing.tcl tcl/signoff_magic.tcl | deps
	@echo "[build] $* ..."
	@rm -rf $(@D) && mkdir -p $(@D)
	@CELL=$* OUT=$(@D) $(MAGIC) tcl/signoff_magic.tcl < /dev/null > $(@D)/magic.log 2>&1 \
	  || { echo "[build] $* FAILED (see $(@D)/magic.log)"; exit 1; }
	@test -f $@ && echo "[build] $* done: $$(tr '\n' ' ' < $@)"

# ---- tests: each writes its verdict lines to build/test/<name>.txt; never stops make ----
$(T)/cell-%.txt: | deps
	@mkdir -p $(T)
	@echo "[signoff] $* ..."
	@tclsh tcl/signoff.tcl $* build/test/cells/$* > $@ 2>&1 || true
	@cat $@

$(T)/mutant-%.txt: | deps
	@mkdir -p $(T)
	@echo "[mutant] $* ..."
	@tclsh tcl/mutants.tcl $* build/test/mutants/$* > $@ 2>&1 || true
	@cat $@

$(T)/abut-%.txt: tests/cases/abut/%.txt | deps
	@mkdir -p $(T)
	@echo "[abut] $* ..."
	@tclsh tcl/abut.tcl $< build/test/abut/$* > $@ 2>&1 || true
	@cat $@

# no leaf equals a kit cell (KLayout XOR against sc_hd, sc_hdll, bd_sram), and the XOR's self-test
$(T)/kitxor.txt: $(CELLS:%=$(T)/cell-%.txt)
	@echo "[kitxor] ..."
	@tclsh tcl/kitxor.tcl --work build/test/kitxor $(foreach c,$(CELLS),build/test/cells/$(c)/$(c).gds) > $@ 2>&1 || true
	@tclsh tcl/kitxor.tcl --selftest build/test/kitxor-selftest >> $@ 2>&1 || true
	@cat $@

# the sizing study regenerated and compared with the committed report; and a planted
# wrong-corner error (the kit README's corner names instead of the measured ones) must be caught
$(T)/minvdd.txt: | deps
	@mkdir -p $(T)
	@echo "[minvdd] regenerating the sizing study ..."
	@$(MAKE) --no-print-directory minvdd-check > $@ 2>&1 || true
	@grep -E '^(PASS|FAIL) ' $@ || echo "FAIL minvdd report-matches: no verdict (see $@)" | tee -a $@

$(T)/mutant-minvdd-swapcorners.txt: | deps
	@mkdir -p $(T)
	@echo "[mutant] minvdd-swapcorners ..."
	@if $(MAKE) --no-print-directory minvdd-check MINVDD_PLANT=swapcorners > $@.log 2>&1; \
	  then echo "MISSED minvdd-swapcorners: the study run on the kit README's corner names still matched the report" > $@; \
	  else echo "CAUGHT minvdd-swapcorners: $$(grep -E '^FAIL' $@.log | head -1)" > $@; fi
	@cat $@

# word-line driver slopes with 16 extracted bitcells: the committed report must be regenerated
# (same choice, numbers within 5 %); the ss column run at tt must be caught
$(T)/wldrv.txt: | deps
	@mkdir -p $(T)
	@echo "[wldrv] slope report ..."
	@tclsh tcl/wldrv_report.tcl --check > $@ 2>&1 || true
	@grep -E '^(PASS|FAIL) ' $@ || echo "FAIL wldrv report-matches: no verdict (see $@)" | tee -a $@

# (after the clean check: both regenerate into build/wldrv/)
$(T)/mutant-wldrv-ttonly.txt: $(T)/wldrv.txt
	@echo "[mutant] wldrv-ttonly ..."
	@if WLDRV_PLANT=ttonly tclsh tcl/wldrv_report.tcl --check > $@.log 2>&1; \
	  then echo "MISSED wldrv-ttonly: the ss column run at tt still matched the report" > $@; \
	  else echo "CAUGHT wldrv-ttonly: $$(grep -E '^FAIL' $@.log | head -1 | cut -c1-160)" > $@; fi
	@cat $@

$(T)/floorplan.txt: | deps
	@mkdir -p $(T)
	@tclsh tcl/check_floorplan_doc.tcl > $@ 2>&1 || true
	@cat $@

TESTS := $(CELLS:%=$(T)/cell-%.txt) $(MUTANTS:%=$(T)/mutant-%.txt) $(ABUTS:%=$(T)/abut-%.txt) \
         $(T)/floorplan.txt $(T)/kitxor.txt $(T)/minvdd.txt $(T)/mutant-minvdd-swapcorners.txt \
         $(T)/wldrv.txt $(T)/mutant-wldrv-ttonly.txt

# one mk/<concern>.mk per later concern (macro, leakage, views, block): each appends its
# result files to TESTS (TESTS += ...) and its products to ALL_EXTRA. TESTS_FIRST: the goals of
# the longest chains (the macro build, then its transients), started first so that on few cores
# the other tests fill the time they take
ALL_EXTRA :=
TESTS_FIRST :=
include $(sort $(filter-out mk/minvdd.mk,$(wildcard mk/*.mk)))
all: $(ALL_EXTRA)

test:
	@rm -rf $(T)
	@$(MAKE) --no-print-directory $(TESTS_FIRST) $(TESTS)
	@tclsh tcl/leaves_report.tcl build/test/cells $(CELLS)
	@tclsh macro/report.tcl $(T) docs/reports/macro.md
	@tclsh tcl/summary.tcl $(TESTS)

mutants:
	@rm -f $(MUTANTS:%=$(T)/mutant-%.txt)
	@$(MAKE) --no-print-directory $(MUTANTS:%=$(T)/mutant-%.txt)
	@tclsh tcl/summary.tcl $(MUTANTS:%=$(T)/mutant-%.txt)

signoff:
	@test -n "$(CELL)" || { echo "usage: make signoff CELL=<leaf> [OUT=<dir>]"; exit 2; }
	@tclsh tcl/signoff.tcl $(CELL) $(or $(OUT),build/cells/$(CELL))

clean:
	rm -rf build
