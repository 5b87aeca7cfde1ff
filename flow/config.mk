# flit130_block: ORFS design configuration (platform sky130hd). Used by mk/block.mk:
#   make -C $FLOW_HOME DESIGN_CONFIG=<this> WORK_HOME=<repo>/build/block/orfs BLOCK_ROOT=<repo> ...
# The netlist comes from our own Yosys script (flow/synth.tcl), not from ORFS's synthesis.
# The macro views: BLOCK_MACRO_LEF/LIB/GDS, set by mk/block.mk (views/ when they exist, else
# the stand-ins generated in build/block/standin/).
export DESIGN_NAME     = flit130_block
export DESIGN_NICKNAME = flit130_block
export PLATFORM        = sky130hd

export SYNTH_NETLIST_FILES = $(BLOCK_ROOT)/build/block/synth/flit130_block.v
export SDC_FILE            = $(BLOCK_ROOT)/flow/constraint.sdc

export ADDITIONAL_LEFS = $(BLOCK_MACRO_LEF)
export ADDITIONAL_LIBS = $(BLOCK_MACRO_LIB)
export ADDITIONAL_GDS  = $(BLOCK_MACRO_GDS)

# die, core and macro location: from the macro LEF's SIZE (flow/block_floorplan.tcl, run by
# mk/block.mk): channels of 30 um left of the macro, 25 below and above, none on its right
export DIE_AREA  = 0 0 $(BLOCK_DIE_W) $(BLOCK_DIE_H)
export CORE_AREA = $(BLOCK_CORE_X0) $(BLOCK_CORE_Y0) $(BLOCK_CORE_X1) $(BLOCK_CORE_Y1)
export MACRO_PLACEMENT_TCL = $(BLOCK_ROOT)/flow/macro_place.tcl
export MACRO_PLACE_HALO    = 5 5
export PDN_TCL             = $(BLOCK_ROOT)/flow/pdn.tcl

export PLACE_DENSITY = 0.55
export TNS_END_PERCENT = 100
# the glue is tiny: no timing-driven repair beyond ORFS defaults is needed at a 16 us clock
export SKIP_LAST_GASP = 1
# IR-drop estimate in the final report: the supply named as in flow/pdn.tcl, at the hd
# Liberty's 1.8 V (the only voltage the hd cells are characterised at here)
export PWR_NETS_VOLTAGES = VPWR 1.8
export GND_NETS_VOLTAGES = VGND 0.0
# delay cells out (ORFS otherwise picks clkdlybuf4s50 as port buffers); the glue has no hold
# problem at this clock (the macro's inputs change half a period from its edge)
export DONT_USE_CELLS += sky130_fd_sc_hd__clkdlybuf4s* sky130_fd_sc_hd__dlygate* sky130_fd_sc_hd__dlymetal*
# no repair_design/repair_timing after global route: the only violations left are the max-slew
# ones behind the macro's Q pins (a 0.5 V output slew seen by 1.8 V hd inputs), which no buffer
# can fix (the first buffer's input sees the same slew); repair spent ~1 min failing on them
export SKIP_INCREMENTAL_REPAIR = 1
# no timing-driven global placement: with the characterised macro Liberty (microsecond Q
# transitions at 0.5 V) the resizer inside timing-driven global placement ran 6 min and then
# OpenROAD died with signal 11 (3_3_place_gp, measured); the placement is routability-driven only.
# Timing is still analysed after placement and route (docs/reports/block.md).
export GPL_TIMING_DRIVEN = 0
# and repair_design leaves the macro's Q nets alone (flow/pre_resize.tcl says why)
export PRE_RESIZE_TCL = $(BLOCK_ROOT)/flow/pre_resize.tcl
export POST_RESIZE_TCL = $(BLOCK_ROOT)/flow/post_resize.tcl
# a fixed seed: OR_SEED is the flow's only seed (ORFS passes it to detailed_route as -or_seed;
# unset, the router takes its default -1). Measured: with 42 the routed block (6_final.def) is
# byte-identical to the run without it (detailed placement logs its own fixed seed, 1).
export OR_SEED = 42
