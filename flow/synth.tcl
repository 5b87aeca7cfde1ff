# flit130 block: Yosys synthesis of the glue (flow/flit130_block.v) to sky130_fd_sc_hd.
#   yosys -c flow/synth.tcl        (from the repository root; TMPDIR=/tmp)
# Environment: PDK_ROOT (default /opt/pdk), PDK (sky130A: tcl/pdk.tcl); BLOCK_OUT (default build/block/synth).
# The macro flit130_ram32x16 is a blackbox (its ports from views/flit130_ram32x16.v).
# Liberty: the kit's sky130_fd_sc_hd__tt_025C_1v80 (1.8 V, 25 C).
# Output: $BLOCK_OUT/flit130_block.v (gate netlist), stat.txt (cell count and area).
yosys -import
# the kit (tcl/pdk.tcl): refused by name before anything is written
source tcl/pdk.tcl
pdk::require "synth: "
set out  [expr {[info exists ::env(BLOCK_OUT)] ? $::env(BLOCK_OUT) : "build/block/synth"}]
set lib  [pdk::ref sky130_fd_sc_hd lib sky130_fd_sc_hd__tt_025C_1v80.lib]
file mkdir $out

# cells the ORFS sky130hd platform keeps out (probe/lpflow), and the clock-gate/latch families
# (the glue has none); the Liberty marks its own dont_use cells too
set dont_use {}
foreach c {probe_p_8 probec_p_8 lpflow_* dlygate* dlymetal* clkdlybuf*} {
    lappend dont_use -dont_use sky130_fd_sc_hd__$c
}

read_liberty -lib $lib
read_verilog -lib views/flit130_ram32x16.v
read_verilog flow/flit130_block.v
hierarchy -check -top flit130_block
synth -top flit130_block -flatten
dfflibmap -liberty $lib {*}$dont_use
abc -liberty $lib {*}$dont_use
opt_clean -purge
# constants from tie cells; no undriven nets; one net per bit; outputs driven by buffers
hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
setundef -zero
splitnets
insbuf -buf sky130_fd_sc_hd__buf_2 A X
opt_clean -purge
check -assert
tee -o $out/stat.txt stat -liberty $lib
write_verilog -noattr -noexpr -nohex -nodec $out/flit130_block.v
