* flit130_ram16x8 functional bench: the xschem schematic netlist (tcl/macro_schnet.tcl),
* not the layout.
* Run by tcl/macro_sim.tcl, which fills the placeholders (at-sign NAME at-sign):
*   LIB  kit combined model library     NETLIST  the netlist file (hierarchical, leaves inside)
*   VDD  supply (V)                     STIM     PWL sources for CLK WE WA D RA
*   TMAX TSTOP  step limit, stop time   SAVE     the nodes written out; WRDATA the output file
* Clocking per docs/macro.md: CLK high = write strobe, inputs change mid-low phase.
.lib "@LIB@" tt
.include "@NETLIST@"
.option gmin=1e-15 abstol=1e-15 vntol=1e-7 reltol=1e-4 method=gear
.temp 27
VDD vpwr 0 @VDD@
xram CLK WE WA3 WA2 WA1 WA0 D7 D6 D5 D4 D3 D2 D1 D0 RA3 RA2 RA1 RA0
+ Q7 Q6 Q5 Q4 Q3 Q2 Q1 Q0 vpwr 0 flit130_ram16x8
* 5 fF on each output
CQ0 Q0 0 5f
CQ1 Q1 0 5f
CQ2 Q2 0 5f
CQ3 Q3 0 5f
CQ4 Q4 0 5f
CQ5 Q5 0 5f
CQ6 Q6 0 5f
CQ7 Q7 0 5f
@STIM@
.control
set wr_singlescale
set wr_vecnames
option numdgt=6
tran @TMAX@ @TSTOP@
wrdata @WRDATA@ @SAVE@
quit
.endc
.end
