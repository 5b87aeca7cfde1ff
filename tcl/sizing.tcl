# flit130 device sizing: the single source of device choices and widths.
# Written from the minimum-VDD study (make minvdd, docs/reports/minvdd.md).
# Every generator, schematic check and bench reads these values; none repeats them.
namespace eval sizing {
    # pull-down device and size (um)
    variable ndev  sky130_fd_pr__nfet_01v8_lvt
    variable nw    0.42
    variable nl    0.15
    # pull-up device and size (um)
    variable pdev  sky130_fd_pr__pfet_01v8
    variable pw    0.96
    variable pl    0.19
}
namespace eval sizing {
    # clkbufs in the macro's latch-clock delay chain (docs/macro.md): the input latches stay
    # closed this many buffer delays after CLK falls, so the word line is shut before they reopen
    variable ndly  8
}
namespace eval sizing {
    # the input latches' clock drivers (docs/macro.md "Drivers"): lob = !lopen and lo = !lob, each a
    # flit130_inv_x<latchdrv>, so both sides of every input latch close within a driver delay
    variable latchdrv 16
    # read-select drivers: one inverter finger per selfan mux cells on the line, the smallest
    # flit130_inv_x<N> of seldrvs that has enough, several of the largest in parallel beyond it
    variable selfan  8
    variable seldrvs {4 8 16}
}
# mux cells on read-select line i (RA[i] and its complement) of a WORDS x BITS macro: the mux4
# levels take address bits in pairs (0 1, 2 3); a last odd bit selects the one mux2 per bit
proc sizing::selcells {words bits i} {
    set aw 0
    while {(1 << $aw) < $words} { incr aw }
    if {$i < 0 || $i >= $aw} { error "sizing::selcells: address bit $i of $words words" }
    set sh [expr {$i == $aw - 1 && $aw % 2 ? $aw : 2 * ($i / 2) + 2}]
    expr {($words * $bits) >> $sh}
}
# the driver leaves (finger counts) on read-select line i: a list, one entry per driver in parallel
proc sizing::seldrv {words bits i} {
    variable selfan
    variable seldrvs
    set need [expr {int(ceil([sizing::selcells $words $bits $i] / double($selfan)))}]
    foreach n $seldrvs { if {$n >= $need} { return [list $n] } }
    set big [lindex $seldrvs end]
    lrepeat [expr {int(ceil($need / double($big)))}] $big
}
namespace eval sizing {
    # what the drivers are held to on the extracted macro (macro/drivers.tcl), as fractions of the
    # clock's high phase: where the input latches close, lob and lo cross VDD/2 within lopair_fr
    # of each other; every read-select edge goes 10-90 % within selswing_fr
    variable lopair_fr   0.02
    variable selswing_fr 0.10
}
