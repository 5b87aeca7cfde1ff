# flit130 macro schematics (sch/flit130_ram32x16.sch, sch/flit130_ram16x8.sch; drawn from
# docs/macro.md). Included from the top Makefile; not part of TESTS (LVS wiring is separate).
#   make macro-sch        netlist both macros with xschem + check counts/connectivity
#                         -> build/macro_sch/<cell>.spice
#   make macro-sch-self   netgen: ram16x8 netlist vs its own flattening (+ negative control)
#   make macro-sim        ngspice functional transient of the ram16x8 schematic, 0.5 V tt (~15 min on one core)
MACRO_SCH_CELLS := flit130_ram32x16 flit130_ram16x8

.PHONY: macro-sch macro-sch-self macro-sim

macro-sch:
	@for c in $(MACRO_SCH_CELLS); do tclsh tcl/macro_schnet.tcl $$c build/macro_sch || exit 1; done

macro-sch-self:
	@tclsh tcl/macro_netgen_self.tcl flit130_ram16x8 build/macro_netgen

macro-sim:
	@tclsh tcl/macro_sim.tcl build/macro_sim
