# flit130 block (issue 8): a March C- BIST + register interface (flow/flit130_block.v) around
# the flit130_ram32x16 macro, synthesised by Yosys to sky130_fd_sc_hd, placed and routed by
# ORFS (sky130hd), merged GDS checked by Magic + KLayout DRC and netgen LVS.
# Included from the top Makefile (after TESTS and T are defined).
#   make block          everything, then docs/reports/block.md
#   make block-sim      the Icarus runs only (RTL and Yosys gate level)
# Test result files (in TESTS): $(T)/block-sim.txt (RTL + gate level, clean run, planted
# memory faults and schedule errors), $(T)/block-sim-routed.txt (the routed netlist),
# $(T)/block-signoff.txt (full route, DRC both decks, LVS, planted DRC/LVS errors).
# Macro views: views/flit130_ram32x16.lef (+ its GDS from `make macro`) when it exists, else
# stand-ins generated in build/block/standin/ (flow/standin_*.tcl, never committed); the macro
# Liberty likewise: views/flit130_ram32x16__tt_0p50v_25c.lib when it exists, else the stand-in.
FLOW_HOME       ?= /opt/orfs/flow
BLOCK           := build/block
BLOCK_RES       := $(BLOCK)/orfs/results/sky130hd/flit130_block/base
BLOCK_NUM_CORES ?= 2
BLOCK_HDV       := $(PDK_ROOT)/$(PDK)/libs.ref/sky130_fd_sc_hd/verilog
BLOCK_MAGIC     := magic -dnull -noconsole -rcfile $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc

ifneq ($(wildcard views/flit130_ram32x16.lef),)
  BLOCK_MLEF  := views/flit130_ram32x16.lef
  BLOCK_MGDS  := build/macro/flit130_ram32x16/flit130_ram32x16.gds
  BLOCK_MKIND := views/flit130_ram32x16.lef + build/macro/flit130_ram32x16/flit130_ram32x16.gds
else
  BLOCK_MLEF  := $(BLOCK)/standin/flit130_ram32x16.lef
  BLOCK_MGDS  := $(BLOCK)/standin/flit130_ram32x16.gds
  BLOCK_MKIND := STAND-IN (flow/standin_lef.tcl, flow/standin_gds.tcl)
endif
# the macro Liberty: the real tt 0.5 V one as soon as it is committed, else the stand-in
ifneq ($(wildcard views/flit130_ram32x16__tt_0p50v_25c.lib),)
  BLOCK_MLIB     := views/flit130_ram32x16__tt_0p50v_25c.lib
  BLOCK_MLIBKIND := views/flit130_ram32x16__tt_0p50v_25c.lib
else
  BLOCK_MLIB     := $(BLOCK)/standin/flit130_ram32x16.lib
  BLOCK_MLIBKIND := STAND-IN (flow/standin_lib.tcl; views/flit130_ram32x16__tt_0p50v_25c.lib does not exist yet)
endif

.PHONY: block block-sim
ALL_EXTRA += $(BLOCK)/synth/flit130_block.v
TESTS += $(T)/block-sim.txt $(T)/block-sim-routed.txt $(T)/block-signoff.txt

# ---- stand-in macro views (only used while views/ has none) ----
$(BLOCK)/standin/flit130_ram32x16.lef: flow/standin_lef.tcl
	@mkdir -p $(@D)
	@tclsh flow/standin_lef.tcl $@
$(BLOCK)/standin/noobs.lef: flow/standin_lef.tcl
	@mkdir -p $(@D)
	@tclsh flow/standin_lef.tcl $@ -noobs
$(BLOCK)/standin/flit130_ram32x16.gds: $(BLOCK)/standin/noobs.lef flow/standin_gds.tcl | deps
	@LEF=$< GDS=$@ $(BLOCK_MAGIC) flow/standin_gds.tcl < /dev/null > $@.log 2>&1 && test -f $@
	@echo "stand-in GDS: $@"
$(BLOCK)/standin/flit130_ram32x16.lib: flow/standin_lib.tcl views/flit130_ram32x16.v
	@mkdir -p $(@D)
	@tclsh flow/standin_lib.tcl $@

# ---- synthesis (macro = blackbox) ----
$(BLOCK)/synth/flit130_block.v: flow/synth.tcl flow/flit130_block.v views/flit130_ram32x16.v | deps
	@echo "[block] yosys synthesis ..."
	@mkdir -p $(@D)
	@BLOCK_OUT=$(@D) TMPDIR=/tmp yosys -q -l $(@D)/yosys.log -c flow/synth.tcl > /dev/null 2>&1 \
	  || { echo "[block] yosys FAILED (see $(@D)/yosys.log)"; exit 1; }
	@printf '%s\n' "[block] yosys done: $$(grep -E 'Chip area' $(@D)/stat.txt | tr -s ' ')"

# ---- Icarus: RTL and gate level, clean + planted faults + schedule errors ----
BLOCK_SIM_MODES := CLEAN FAULT_SA0 FAULT_CF FAULT_AF MUT_SAMECLK MUT_SAMEADDR
# verdict lines per netlist: the clean run's (tests/cases/block_tb.v prints 7) and one per planted mode
BLOCK_SIM_VERDICTS := $(shell expr 7 + $(words $(BLOCK_SIM_MODES)) - 1)
# $(call block_sim,tag,design files,outfile)
define block_sim
for m in $(BLOCK_SIM_MODES); do \
  d=$$( [ $$m = CLEAN ] || echo -D$$m ); \
  if iverilog -g2012 -gspecify -DFUNCTIONAL -DUNIT_DELAY=#1 $$d -o $(BLOCK)/sim/$(1)-$$m.vvp \
       tests/cases/block_tb.v $(2) views/flit130_ram32x16.v > $(BLOCK)/sim/$(1)-$$m.log 2>&1; then \
    vvp -n $(BLOCK)/sim/$(1)-$$m.vvp +tag=$(1) >> $(BLOCK)/sim/$(1)-$$m.log 2>&1; \
    if [ $$m = CLEAN ]; then grep -E '^(PASS|FAIL) ' $(BLOCK)/sim/$(1)-$$m.log >> $(3) \
      || echo "FAIL $(1) $$m: no verdict (see $(BLOCK)/sim/$(1)-$$m.log)" >> $(3); \
    else grep -E '^(CAUGHT|MISSED|FAIL) ' $(BLOCK)/sim/$(1)-$$m.log >> $(3) \
      || echo "MISSED $(1) $$m: no verdict (see $(BLOCK)/sim/$(1)-$$m.log)" >> $(3); fi; \
  else echo "FAIL $(1) $$m: iverilog could not compile (see $(BLOCK)/sim/$(1)-$$m.log)" >> $(3); fi; \
done
endef

# (the block's steps run in sub-makes so that a failing step writes a FAIL line instead of
# stopping `make test`; they are chained: sim (with synthesis) -> sign-off (ORFS) -> routed sim)
$(T)/block-sim.txt: tests/cases/block_tb.v flow/flit130_block.v views/flit130_ram32x16.v flow/synth.tcl | deps
	@mkdir -p $(@D) $(BLOCK)/sim
	@rm -f $@
	@$(MAKE) --no-print-directory $(BLOCK)/synth/flit130_block.v \
	  || echo "FAIL gate synth: yosys failed (see $(BLOCK)/synth/yosys.log)" >> $@
	@echo "[block] icarus: RTL and gate level ..."
	@$(call block_sim,rtl,flow/flit130_block.v,$@)
	@$(call block_sim,gate,$(BLOCK)/synth/flit130_block.v $(BLOCK_HDV)/primitives.v $(BLOCK_HDV)/sky130_fd_sc_hd.v,$@); \
	  $(call account,$(shell expr 2 \* $(BLOCK_SIM_VERDICTS)))
	@cat $@

block-sim: $(T)/block-sim.txt

# ---- ORFS: floorplan .. route .. final (merged GDS) ----
# (the real macro GDS is the file target of `make macro`, mk/macro.mk)
BLOCK_ORFS_IN := $(BLOCK)/synth/flit130_block.v flow/config.mk flow/constraint.sdc flow/macro_place.tcl \
                 flow/pdn.tcl flow/block_floorplan.tcl $(BLOCK_MLEF) $(BLOCK_MLIB)
$(BLOCK_RES)/6_final.gds: $(BLOCK_ORFS_IN) $(BLOCK_MGDS)
	@test -f $(BLOCK_MGDS) || { echo "[block] make macro wrote no $(BLOCK_MGDS)"; exit 1; }
	@echo "[block] ORFS floorplan/place/cts/route/final with $(BLOCK_MKIND) ($(BLOCK_NUM_CORES) threads) ..."
	@rm -rf $(BLOCK)/orfs $(BLOCK)/check $(BLOCK)/check.out && mkdir -p $(BLOCK)/orfs
	@s=$$(date +%s); R=$(CURDIR); \
	  $(MAKE) -j1 --no-print-directory -C $(FLOW_HOME) DESIGN_CONFIG=$$R/flow/config.mk WORK_HOME=$$R/$(BLOCK)/orfs \
	    BLOCK_ROOT=$$R BLOCK_MACRO_LEF=$$R/$(BLOCK_MLEF) BLOCK_MACRO_LIB=$$R/$(BLOCK_MLIB) \
	    BLOCK_MACRO_GDS=$$R/$(BLOCK_MGDS) NUM_CORES=$(BLOCK_NUM_CORES) \
	    $$(tclsh flow/block_floorplan.tcl $(BLOCK_MLEF)) finish > $(BLOCK)/orfs.log 2>&1 \
	  || { echo "[block] ORFS FAILED (see $(BLOCK)/orfs.log)"; tail -5 $(BLOCK)/orfs.log; exit 1; }; \
	  echo "orfs_seconds $$(( $$(date +%s) - s ))" > $(BLOCK)/orfs_time.txt
	@echo "[block] ORFS done in $$(cut -d' ' -f2 $(BLOCK)/orfs_time.txt) s: $$(grep -o 'Number of violations = [0-9]*' $(BLOCK)/orfs/logs/sky130hd/flit130_block/base/5_2_route.log | tail -1)"

# ---- sign-off of the routed block ----
$(BLOCK)/check/results.txt: $(BLOCK_RES)/6_final.gds flow/block_check.tcl flow/block_magic.tcl tcl/klayout_drc.tcl
	@echo "[block] DRC (Magic, KLayout), LVS, planted errors ..."
	@mkdir -p $(BLOCK)
	@s=$$(date +%s); tclsh flow/block_check.tcl $(BLOCK_RES) $(BLOCK_MLEF) $(BLOCK)/check > $(BLOCK)/check.out 2>&1; \
	  echo "check_seconds $$(( $$(date +%s) - s ))" >> $(BLOCK)/check.out; \
	  cp $(BLOCK)/check.out $@

# (the route line and flow/block_check.tcl's eight: DRC x2, LVS, power straps, four plants)
$(T)/block-signoff.txt: | deps $(T)/block-sim.txt
	@mkdir -p $(@D)
	@rm -f $@
	@{ $(MAKE) --no-print-directory $(BLOCK)/check/results.txt; echo $$? > $(BLOCK)/signoff.rc; } 2>&1 \
	  | tee $(BLOCK)/signoff.log | grep -E '^\[block\]'; \
	if [ "$$(cat $(BLOCK)/signoff.rc)" = 0 ]; then \
	  v=$$(grep -o 'Number of violations = [0-9]*' $(BLOCK)/orfs/logs/sky130hd/flit130_block/base/5_2_route.log | tail -1 | grep -o '[0-9]*$$'); \
	  if [ "$$v" = 0 ]; then echo "PASS block route: detailed route 0 violations, merged GDS written (macro: $(BLOCK_MKIND); Liberty: $(BLOCK_MLIBKIND))" >> $@; \
	  else echo "FAIL block route: detailed route violations '$$v'" >> $@; fi; \
	  grep -E '^(PASS|FAIL|CAUGHT|MISSED) ' $(BLOCK)/check/results.txt >> $@ \
	    || echo "FAIL block check: no sign-off results (see $(BLOCK)/check.out)" >> $@; \
	else echo "FAIL block orfs: the flow stopped (see $(BLOCK)/signoff.log, $(BLOCK)/orfs.log)" >> $@; fi; \
	$(call account,9)
	@cat $@

$(T)/block-sim-routed.txt: $(T)/block-signoff.txt
	@rm -f $@; mkdir -p $(BLOCK)/sim
	@if [ -f $(BLOCK_RES)/6_final.v ]; then \
	  $(call block_sim,routed,$(BLOCK_RES)/6_final.v $(BLOCK_HDV)/primitives.v $(BLOCK_HDV)/sky130_fd_sc_hd.v,$@) \
	  else echo "FAIL routed: no routed netlist $(BLOCK_RES)/6_final.v" > $@; fi; \
	  $(call account,$(BLOCK_SIM_VERDICTS))
	@cat $@

# ---- everything, and the report ----
# (the result files are remade every time; ORFS and the checks only when their inputs changed)
# docs/reports/block.md from this run's results (make test: regenerated into build/test/reports/ and
# compared; make block: rewritten)
$(RT)/block.md: $(T)/block-sim.txt $(T)/block-sim-routed.txt $(T)/block-signoff.txt flow/block_report.tcl
	@mkdir -p $(@D)
	@BLOCK_NUM_CORES_REPORT=$(BLOCK_NUM_CORES) BLOCK_MLIBKIND="$(BLOCK_MLIBKIND)" tclsh flow/block_report.tcl $(BLOCK) $(BLOCK_RES) "$(BLOCK_MKIND)" $(BLOCK_MLEF) $(BLOCK_MLIB) \
	  $(T)/block-sim.txt $(T)/block-sim-routed.txt $(T)/block-signoff.txt > $@
$(T)/report-block.txt: $(RT)/block.md
	@$(call report_equal,block) > $@; $(call account,1)
	@cat $@
TESTS += $(T)/report-block.txt

block:
	@rm -f $(T)/block-sim.txt $(T)/block-sim-routed.txt $(T)/block-signoff.txt
	@$(MAKE) --no-print-directory $(RT)/block.md
	@cp $(RT)/block.md docs/reports/block.md && echo "[block] docs/reports/block.md written"
	@tclsh tcl/summary.tcl $(T)/block-sim.txt $(T)/block-sim-routed.txt $(T)/block-signoff.txt
