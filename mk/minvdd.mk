# flit130 minimum-VDD study (issue 3).  Included from the top Makefile, or standalone
# (run from the repository root; every path is relative to it):
#   make -f mk/minvdd.mk minvdd         regenerate docs/reports/minvdd.md (+ build/minvdd/minvdd.png)
#   make -f mk/minvdd.mk minvdd-check   regenerate into build/minvdd/check/ and compare with the committed
#                                        report within the sweep step: PASS/FAIL minvdd report-matches
#   make minvdd-check MINVDD_PLANT=swapcorners   planted wrong-corner error (must FAIL); also =ttcorner
#   make minvdd-deps                     install gnuplot-nox, only when gnuplot is missing
# MINVDD_JOBS: concurrent ngspice sessions (default 2; each is single-threaded).
MINVDD_SAVED_GOAL := $(.DEFAULT_GOAL)

PDK_ROOT ?= /opt/pdk
PDK ?= sky130A
export PDK_ROOT PDK
MINVDD_PLANT ?=
MINVDD_JOBS ?= 2
MINVDD_OUT ?= build/minvdd
MINVDD_CHK := $(MINVDD_OUT)/check$(if $(MINVDD_PLANT),-$(MINVDD_PLANT))

.PHONY: minvdd minvdd-check minvdd-deps

minvdd-deps:
	@command -v gnuplot >/dev/null 2>&1 || { apt-get update -qq && apt-get install -y gnuplot-nox; }

minvdd: minvdd-deps
	@mkdir -p docs/reports $(MINVDD_OUT)
	@tclsh tcl/minvdd.tcl run -out $(MINVDD_OUT) -jobs $(MINVDD_JOBS) -report docs/reports/minvdd.md

minvdd-check:
	@rm -rf $(MINVDD_CHK) && mkdir -p $(MINVDD_OUT)
	@tclsh tcl/minvdd.tcl run -out $(MINVDD_CHK) -jobs $(MINVDD_JOBS) $(if $(MINVDD_PLANT),-plant $(MINVDD_PLANT)) > $(MINVDD_CHK).log 2>&1 \
	  || { cat $(MINVDD_CHK).log; echo "FAIL minvdd report-matches (regeneration failed)"; exit 1; }
	@tclsh tcl/minvdd.tcl check docs/reports/minvdd.md $(MINVDD_CHK)/minvdd.md

# do not change the including Makefile's default goal
.DEFAULT_GOAL := $(MINVDD_SAVED_GOAL)
