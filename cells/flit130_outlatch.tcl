# flit130_outlatch: output latch under the read path, width 2 * fp::bit_w (k = 2: the 12 devices
#   need 6 gate lanes = lanes 0..14 here, at least lanes 0..12 in any order; one bit column holds
#   lanes 0..10 only, so k = 1 does not fit). 14 fingers, 12 devices.
#   Transparent (Q follows D) when CLK=1, CLKB=0; holds when CLK=0, CLKB=1.
#   in : C2MOS tri-state D -> X (X = not D), clocked devices at the rail side: CLK (n), CLKB (p)
#   store: inverter X -> Y, C2MOS feedback Y -> X clocked by CLKB (n) / CLK (p)  (as the bitcell)
#   out: inverter X -> Q with two fingers (2x), so Q = D and the Q load stays off the storage loop
# Lanes (fp::lane pitch), n strip / p strip:
#   0 rail | 1 X | 2 Q | 3 X | 4 rail | 5 CLK/CLKB | 6 mid | 7 D | 8 X | 9 Y | 10 mid |
#   11 CLKB/CLK (dog-legged like bitcell lane 7) | 12 rail | 13 X (storage inverter) | 14 Y
# Channel tracks (met1): r1 CLK and r4 CLKB full width (a row of output latches shares them),
#   r2 X (lane 8 -> pads on lanes 1 and 13; lane 3 joined to lane 1 by a poly bar on r1 height),
#   r3 Q (lane 2 -> via1 -> met2), D (met2 -> via1 -> pad lane 7), Y (lane 14 -> pad lane 9).
# Met2: Q on track 2 from r3 down to the bottom edge; D on track 4 from r3 up to the top edge.
# Check: full sign-off (DRC between taps and in a 2x2 array, LVS, extracted sim tt/ss).
source [file join [file dirname [info script]] .. tcl paint.tcl]

proc gen_flit130_outlatch {dir} {
    set cell flit130_outlatch
    set w [expr {2 * [fp::bit_w]}]
    set L fp::lane_x
    set r1 [fp::trk_y 1]; set r2 [fp::trk_y 2]; set r3 [fp::trk_y 3]; set r4 [fp::trk_y 4]
    set ny [paint::ny]; set py [paint::py]
    set hc [expr {$fp::licon/2}]
    set m1e [expr {$fp::licon/2 + $fp::m1_enc_l}]   ;# half length of an mcon's met1 cover
    set nudge 0.04                                   ;# pad shift away from an li column
    set b 4                                          ;# first lane of the latch core

    paint::row $w
    paint::strips 0 [expr {$b+10}]
    foreach k [list 0 $b [expr {$b+8}]] { paint::railcont [$L $k] n; paint::railcont [$L $k] p }
    foreach k [list 1 3 [expr {$b+3}] [expr {$b+5}] [expr {$b+9}]] { paint::lanegate $k }
    paint::lanegate [expr {$b+1}] $r1 $r4
    paint::lanegate [expr {$b+7}] $r1 $r4
    # clocks: met1 r1 (CLK) and r4 (CLKB) full width
    paint::m1trk 1 0 $w
    paint::m1trk 4 0 $w
    # input stack clocks (lane b+1): n gate CLK on r1, p gate CLKB on r4
    set xc [$L [expr {$b+1}]]
    paint::pcont $xc $r1; paint::mcon $xc $r1
    paint::pcont $xc $r4; paint::mcon $xc $r4
    # feedback clocks (lane b+7), dog-legged li columns: n gate -> CLKB on r4, p gate -> CLK on r1
    set xf [$L [expr {$b+7}]]
    lassign [paint::dogleggate $xf] xa xb
    # X: tri-state drains (lane b+4) -> r2 -> pads on lane 1 (output inverter, poly bar to lane 3)
    # and lane b+9 (storage inverter)
    set xx [$L [expr {$b+4}]]
    paint::dcont ndc $xx $ny; paint::dcont pdc $xx $py; paint::livert $xx $ny $py
    paint::mcon $xx $r2
    set x1 [expr {[$L 1] - $nudge}]
    set x13 [expr {[$L [expr {$b+9}]] - $nudge}]
    foreach x [list $x1 $x13] { paint::pcont $x $r2; paint::mcon $x $r2 }
    paint::m1trk 2 [expr {$x1-$m1e}] [expr {$x13+$m1e}]
    set h [expr {$sizing::nl/2}]
    paint::rect poly [expr {[$L 1]-$h}] [expr {$r1-$h}] [expr {[$L 3]+$h}] [expr {$r1+$h}]
    # Y: storage inverter output (lane b+10) -> r3 -> feedback data gate (lane b+5)
    set xy [$L [expr {$b+10}]]
    paint::dcont ndc $xy $ny; paint::dcont pdc $xy $py; paint::livert $xy $ny $py
    paint::mcon $xy $r3
    set x9 [expr {[$L [expr {$b+5}]] + $nudge}]
    paint::pcont $x9 $r3; paint::mcon $x9 $r3
    paint::m1trk 3 [expr {$x9-$m1e}] [expr {$xy+$m1e}]
    # D: met2 track 4 from the top edge -> via1 on r3 -> pad on lane b+3
    set xd [fp::m2_x 4]
    set x7 [expr {[$L [expr {$b+3}]] - $nudge}]
    paint::pcont $x7 $r3; paint::mcon $x7 $r3
    paint::via1 $xd $r3
    paint::m1trk 3 [expr {$xd-$fp::via1/2-$fp::m1_enc_s}] [expr {$x7+$m1e}]
    paint::rect metal2 [expr {$xd-$fp::m2_w/2}] $r3 [expr {$xd+$fp::m2_w/2}] $fp::row_h
    # Q: output drains (lane 2) -> r3 -> via1 -> met2 track 2 down to the bottom edge
    set xq [$L 2]
    set xqm [fp::m2_x 2]
    paint::dcont ndc $xq $ny; paint::dcont pdc $xq $py; paint::livert $xq $ny $py
    paint::mcon $xq $r3
    paint::via1 $xqm $r3
    paint::m1trk 3 [expr {$xq-$m1e}] [expr {$xqm+$fp::via1/2+$fp::m1_enc_s}]
    paint::rect metal2 [expr {$xqm-$fp::m2_w/2}] 0 [expr {$xqm+$fp::m2_w/2}] $r3
    # ports (order = schematic pin order)
    paint::pin D    metal2 $xd [expr {($r3+$fp::row_h)/2}] 1 input signal
    paint::pin CLK  metal1 0.1 $r1 2 input signal
    paint::pin CLKB metal1 0.1 $r4 3 input signal
    paint::pin Q    metal2 $xqm [expr {$r3/2}] 4 output signal
    paint::pin VPWR metal1 0.1 $fp::row_h 5 inout power
    paint::pin VGND metal1 0.1 0 6 inout ground
    paint::finish $cell $dir $w
}
