# flit130_wdrv: write driver, one per bit column (width = fp::bit_w, k = 1). 8 fingers, 6 devices.
#   WBL = D AND WE: NAND2 (NB) then an inverter with two fingers (2x) driving the bitline.
#   NAND n stack, output side to rail: NB - [WE] - mid - [D] - VGND. The stack order is part of
#   the design (WE, the late input, next to the output) and the schematic draws the same order,
#   so LVS (netgen does not permute series devices) catches D and WE swapped.
# Lanes (fp::lane pitch), n strip / p strip:
#   0 NB / VPWR | 1 WE | 2 mid / NB | 3 D | 4 VGND / VPWR (rails) | 5 NB | 6 WBL | 7 NB | 8 rails
# Channel tracks (met1): r1 WE (full width, shared by a row of drivers), r2 D (from met2),
#   r3 NB (lane 0 n and lane 2 p drains -> inverter gates, lane 5 pad, poly bar to lane 7),
#   r4 WBL (lane 6 -> via1 -> met2 WBL column track, to the top edge).
# Met2: D on track 0 from the bottom edge up to r2; WBL on track fp::wbl_track from r4 to the top
#   edge, so it continues into the bitcell column above.
# Check: full sign-off (DRC between taps and in a 2x2 array, LVS, extracted sim tt/ss).
source [file join [file dirname [info script]] .. tcl paint.tcl]

proc gen_flit130_wdrv {dir} {
    set cell flit130_wdrv
    set w [fp::bit_w]
    set L fp::lane_x
    set r1 [fp::trk_y 1]; set r2 [fp::trk_y 2]; set r3 [fp::trk_y 3]; set r4 [fp::trk_y 4]
    set ny [paint::ny]; set py [paint::py]
    set hc [expr {$fp::licon/2}]
    set m1e [expr {$fp::licon/2 + $fp::m1_enc_l}]   ;# half length of an mcon's met1 cover
    set nudge 0.04                                   ;# pad shift away from the NB li column
    # NAND inputs: WE at the output side of the n stack (lane 1), D at the rail side (lane 3)
    set gWE 1; set gD 3
    # a pad on lane 1 sits beside the lane-0 NB li column: shift it right by nudge
    foreach s {WE D} { set x$s [expr {[$L [set g$s]] + ([set g$s] == 1 ? $nudge : 0.0)}] }

    paint::row $w
    paint::strips 0 8
    paint::railcont [$L 4] n; paint::railcont [$L 8] n
    foreach k {0 4 8} { paint::railcont [$L $k] p }
    foreach k {1 3 5 7} { paint::lanegate $k }
    # WE: met1 track r1, full width, pad on its gate
    paint::m1trk 1 0 $w
    paint::pcont $xWE $r1; paint::mcon $xWE $r1
    # D: met2 track 0 from the bottom edge -> via1 on r2 -> met1 -> pad on its gate
    set xd [fp::m2_x 0]
    paint::rect metal2 [expr {$xd-$fp::m2_w/2}] 0 [expr {$xd+$fp::m2_w/2}] $r2
    paint::via1 $xd $r2
    paint::pcont $xD $r2; paint::mcon $xD $r2
    paint::m1trk 2 [expr {$xd-$fp::via1/2-$fp::m1_enc_s}] [expr {$xD+$m1e}]
    # NB: n drain lane 0 and p drain lane 2 up/down to r3 -> inverter gates (lane 5 pad, lane 7 by
    # a poly bar on the r1 height, below the step of the shared gates)
    set x0 [$L 0]; set x2 [$L 2]
    paint::dcont ndc $x0 $ny; paint::livert $x0 $ny [expr {$r3+$hc}]; paint::mcon $x0 $r3
    paint::dcont pdc $x2 $py; paint::livert $x2 [expr {$r3-$hc}] $py; paint::mcon $x2 $r3
    set x5 [expr {[$L 5] - $nudge}]
    paint::pcont $x5 $r3; paint::mcon $x5 $r3
    paint::m1trk 3 [expr {$x0-$m1e}] [expr {$x5+$m1e}]
    set h [expr {$sizing::nl/2}]
    paint::rect poly [expr {[$L 5]-$h}] [expr {$r1-$h}] [expr {[$L 7]+$h}] [expr {$r1+$h}]
    # WBL: lane 6 drains -> r4 -> via1 -> met2 WBL track up to the top edge
    set x6 [$L 6]
    set xw [fp::m2_x $fp::wbl_track]
    paint::dcont ndc $x6 $ny; paint::dcont pdc $x6 $py; paint::livert $x6 $ny $py
    paint::mcon $x6 $r4
    paint::m1trk 4 [expr {$xw-$fp::via1/2-$fp::m1_enc_s}] [expr {$x6+$m1e}]
    paint::via1 $xw $r4
    paint::rect metal2 [expr {$xw-$fp::m2_w/2}] $r4 [expr {$xw+$fp::m2_w/2}] $fp::row_h
    # ports (order = schematic pin order)
    paint::pin D    metal2 $xd [expr {$r2/2}] 1 input signal
    paint::pin WE   metal1 0.1 $r1 2 input signal
    paint::pin WBL  metal2 $xw [expr {($r4+$fp::row_h)/2}] 3 output signal
    paint::pin VPWR metal1 0.1 $fp::row_h 4 inout power
    paint::pin VGND metal1 0.1 0 5 inout ground
    paint::finish $cell $dir $w
}
