# flit130 parallel-leakage study (issue 5). Included from the top Makefile (after TESTS, T).
#   make leakage         regenerate docs/reports/leakage.md (+ build/leakage/leakage.png)
#   make leakage-check   regenerate into build/leakage/check/ and compare with the committed report:
#                        PASS/FAIL leakage report-matches
#   make leakage-check LEAKAGE_PLANT=swapcorners   planted wrong-corner error (must FAIL)
# The study's own leaves (flit130_mux2_aoi, flit130_trinv) are signed off like every leaf.
LEAKAGE_OUT   ?= build/leakage
LEAKAGE_PLANT ?=
LEAKAGE_JOBS  ?= 2
LEAKAGE_CHK   := $(LEAKAGE_OUT)/check$(if $(LEAKAGE_PLANT),-$(LEAKAGE_PLANT))
LEAKAGE_SRC   := tcl/leakage.tcl tcl/signoff_magic.tcl tcl/paint.tcl tcl/floorplan.tcl tcl/sizing.tcl tcl/tile.tcl \
                 cells/flit130_bitcell.tcl cells/flit130_tap.tcl cells/flit130_mux2_tg.tcl cells/flit130_mux4_tg.tcl \
                 cells/flit130_mux2_aoi.tcl cells/flit130_trinv.tcl

.PHONY: leakage leakage-check

leakage: | deps
	@mkdir -p docs/reports $(LEAKAGE_OUT)
	@tclsh tcl/leakage.tcl run -out $(LEAKAGE_OUT) -jobs $(LEAKAGE_JOBS) -report docs/reports/leakage.md

# build product for `make`: the study into build/ only (the committed report is not touched)
$(LEAKAGE_OUT)/leakage.png: $(LEAKAGE_SRC) | deps
	@mkdir -p $(LEAKAGE_OUT)
	@tclsh tcl/leakage.tcl run -out $(LEAKAGE_OUT) -jobs $(LEAKAGE_JOBS)
ALL_EXTRA += $(LEAKAGE_OUT)/leakage.png

leakage-check:
	@rm -rf $(LEAKAGE_CHK) && mkdir -p $(LEAKAGE_CHK)
	@tclsh tcl/leakage.tcl run -out $(LEAKAGE_CHK) -jobs $(LEAKAGE_JOBS) $(if $(LEAKAGE_PLANT),-plant $(LEAKAGE_PLANT)) > $(LEAKAGE_CHK).log 2>&1 \
	  || { cat $(LEAKAGE_CHK).log; echo "FAIL leakage report-matches (regeneration failed)"; exit 1; }
	@tclsh tcl/leakage.tcl check docs/reports/leakage.md $(LEAKAGE_CHK)/leakage.md

# ---- tests ----
$(T)/leakage.txt: | deps
	@mkdir -p $(T)
	@echo "[leakage] regenerating the parallel-leakage study ..."
	@$(MAKE) --no-print-directory leakage-check > $@ 2>&1; $(call account,1)
	@grep -E '^(PASS|FAIL|STEP) ' $@

# the study run with the kit README's corner names (fs loaded where sf is meant) must not match
$(T)/mutant-leakage-swapcorners.txt: | deps
	@mkdir -p $(T)
	@echo "[mutant] leakage-swapcorners ..."
	@if $(MAKE) --no-print-directory leakage-check LEAKAGE_PLANT=swapcorners > $@.log 2>&1; \
	  then echo "MISSED leakage-swapcorners: the study run with sf and fs swapped still matched the report" > $@; \
	  else echo "CAUGHT leakage-swapcorners: $$(grep -E '^FAIL' $@.log | head -1 | cut -c1-200)" > $@; fi; $(call account,1)
	@cat $@

TESTS += $(T)/cell-flit130_mux2_aoi.txt $(T)/cell-flit130_trinv.txt \
         $(T)/leakage.txt $(T)/mutant-leakage-swapcorners.txt
