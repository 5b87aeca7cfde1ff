# flit130_addrlatch: address latch, row pitch (one row tall, stacks like the word-line drivers).
#   14 devices. Transparent (Q follows D) when CLK=1, CLKB=0; holds when CLK=0, CLKB=1.
#   in : C2MOS tri-state D -> X (X = not D), clocked devices at the rail side: CLK (n), CLKB (p)
#   store: inverter X -> Y, C2MOS feedback Y -> X clocked by CLKB (n) / CLK (p)  (as the bitcell)
#   out: inverter X -> Q and inverter Y -> QB (both outputs driven, off the storage loop)
# Lanes (fp::lane pitch), n strip / p strip:
#   0 rail | 1 CLK/CLKB | 2 mid | 3 D | 4 X | 5 Y | 6 mid | 7 CLKB/CLK (dog-legged like bitcell
#   lane 7) | 8 rail | 9 X | 10 Y || diffusion break || 12 Q | 13 X | 14 rail | 15 Y | 16 QB
# Channel tracks (met1): r1 CLK (lane 1 n pad, lane 7 p column) and, past lane 11, Q to the right
#   edge; r2 X (lane 4 -> pads on lanes 9 and 13); r3 D from the left edge to the lane-3 pad and
#   Y (lane 10 -> pads on lanes 5 and 15); r4 CLKB (lane 1 p pad, lane 7 n column) and, past
#   lane 15, QB to the right edge.
# Met2: CLK on track 1 and CLKB on track 2, full height, so a stack of address latches shares
#   them (via1 to r1 / r4).
# Check: full sign-off (DRC between taps and in a 2x2 array, LVS, extracted sim tt/ss).
source [file join [file dirname [info script]] .. tcl paint.tcl]

proc gen_flit130_addrlatch {dir} {
    set cell flit130_addrlatch
    set w [fp::cell_w 16]
    set L fp::lane_x
    set r1 [fp::trk_y 1]; set r2 [fp::trk_y 2]; set r3 [fp::trk_y 3]; set r4 [fp::trk_y 4]
    set ny [paint::ny]; set py [paint::py]
    set hc [expr {$fp::licon/2}]
    set m1e [expr {$fp::licon/2 + $fp::m1_enc_l}]   ;# half length of an mcon's met1 cover
    set nudge 0.04                                   ;# pad shift away from an li column

    paint::row $w
    paint::strips 0 10
    paint::strips 12 16
    foreach k {0 8 14} { paint::railcont [$L $k] n; paint::railcont [$L $k] p }
    foreach k {3 5 9 13 15} { paint::lanegate $k }
    paint::lanegate 1 $r1 $r4
    paint::lanegate 7 $r1 $r4
    # input stack clocks (lane 1): n gate CLK on r1, p gate CLKB on r4
    set x1 [$L 1]
    paint::pcont $x1 $r1; paint::mcon $x1 $r1
    paint::pcont $x1 $r4; paint::mcon $x1 $r4
    # feedback clocks (lane 7), dog-legged li columns: n gate -> CLKB on r4, p gate -> CLK on r1
    set x7 [$L 7]
    lassign [paint::dogleggate $x7] xa xb
    # clock tracks: met1 r1 / r4 segments, via1 to the met2 clock columns (full height)
    set xck [fp::m2_x 1]; set xckb [fp::m2_x 2]
    paint::m1trk 1 [expr {$x1-$m1e}] [expr {$xb+$m1e}]
    paint::m1trk 4 [expr {$x1-$m1e}] [expr {$xa+$m1e}]
    paint::via1 $xck $r1
    paint::via1 $xckb $r4
    foreach x [list $xck $xckb] {
        paint::rect metal2 [expr {$x-$fp::m2_w/2}] 0 [expr {$x+$fp::m2_w/2}] $fp::row_h
    }
    # X: tri-state drains (lane 4) -> r2 -> pads on lane 9 (storage inverter), lane 13 (Q inverter)
    set x4 [$L 4]
    paint::dcont ndc $x4 $ny; paint::dcont pdc $x4 $py; paint::livert $x4 $ny $py
    paint::mcon $x4 $r2
    set x9 [expr {[$L 9] - $nudge}]
    set x13 [expr {[$L 13] + $nudge}]
    foreach x [list $x9 $x13] { paint::pcont $x $r2; paint::mcon $x $r2 }
    paint::m1trk 2 [expr {$x4-$m1e}] [expr {$x13+$m1e}]
    # Y: storage inverter output (lane 10) -> r3 -> pads on lane 5 (feedback) and lane 15 (QB inverter)
    set x10 [$L 10]
    paint::dcont ndc $x10 $ny; paint::dcont pdc $x10 $py; paint::livert $x10 $ny $py
    paint::mcon $x10 $r3
    set x5 [expr {[$L 5] + $nudge}]
    set x15 [expr {[$L 15] - $nudge}]
    foreach x [list $x5 $x15] { paint::pcont $x $r3; paint::mcon $x $r3 }
    paint::m1trk 3 [expr {$x5-$m1e}] [expr {$x15+$m1e}]
    # D: met1 r3 from the left edge -> pad on lane 3
    set x3 [expr {[$L 3] - $nudge}]
    paint::pcont $x3 $r3; paint::mcon $x3 $r3
    paint::m1trk 3 0 [expr {$x3+$m1e}]
    # Q (lane 12) on r1 and QB (lane 16) on r4, both to the right edge
    set x12 [$L 12]; set x16 [$L 16]
    foreach {x k} [list $x12 1 $x16 4] {
        paint::dcont ndc $x $ny; paint::dcont pdc $x $py; paint::livert $x $ny $py
        paint::mcon $x [fp::trk_y $k]
        paint::m1trk $k [expr {$x-$m1e}] $w
    }
    # ports (order = schematic pin order)
    paint::pin D    metal1 0.1 $r3 1 input signal
    paint::pin CLK  metal2 $xck [expr {($r1+$r2)/2}] 2 input signal
    paint::pin CLKB metal2 $xckb [expr {($r3+$r4)/2}] 3 input signal
    paint::pin Q    metal1 [expr {$w-0.1}] $r1 4 output signal
    paint::pin QB   metal1 [expr {$w-0.1}] $r4 5 output signal
    paint::pin VPWR metal1 0.1 $fp::row_h 6 inout power
    paint::pin VGND metal1 0.1 0 7 inout ground
    paint::finish $cell $dir $w
}
