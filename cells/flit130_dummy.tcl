# flit130_dummy: dummy bitcell for array-edge regularity (10 devices), exactly the bitcell's
# size ([fp::bit_w] x fp::row_h) and device geometry: the lanes, gates, diffusion and contacts of
# cells/flit130_bitcell.tcl (same lane plan, same poly contacts), with its inputs tied:
#   WWL = VPWR, WWLB = VGND (write always enabled, feedback off), WBL = VGND  =>  QB = 1, Q = 0.
# Lanes (as the bitcell): 0 rail | 1 WWL/WWLB | 2 mid | 3 WBL | 4 QB | 5 Q | 6 mid |
#   7 WWLB/WWL (dog-legged pads) | 8 rail | 9 QB (inverter) | 10 Q
# Tracks (met1, all INSIDE the cell, none reaches x = 0 or x = w):
#   r1 WWL net (lane-1 n gate, lane-7 p gate) -> via1 -> met2 column m2 track 4 -> VPWR rail
#   r2 QB, r3 Q (as the bitcell)
#   r4 WWLB net (lane-1 p gate, lane-7 n gate) -> via1 -> met2 column m2 track 3 -> VGND rail
#   WBL gate (lane 3 pad on r3): li straight down to the VGND rail (no WBL met2 column).
# The met2 columns stop at the rails inside the cell and stay off the WBL track (fp::wbl_track),
# so a dummy row abutting the array above or below touches no word line and no bitline.
# Check: LVS vs sch/flit130_dummy.sch; sim (tests/cases/flit130_dummy.vec, no inputs): Q = 0 DC.
source [file join [file dirname [info script]] .. tcl paint.tcl]

proc gen_flit130_dummy {dir} {
    set cell flit130_dummy
    set w [fp::bit_w]
    set L fp::lane_x
    set r1 [fp::trk_y 1]; set r2 [fp::trk_y 2]; set r3 [fp::trk_y 3]; set r4 [fp::trk_y 4]
    set nudge 0.04                                   ;# pad shift away from an li column (as the bitcell)
    set mhw [expr {$fp::licon/2 + $fp::m1_enc_l}]   ;# half length of a met1 cover of an mcon
    set vh  [expr {$fp::via1/2 + $fp::m1_enc_l}]    ;# half height of a via1 pad (paint::via1)
    set xww [fp::m2_x 4]                             ;# WWL -> VPWR met2 column
    set xwb [fp::m2_x 3]                             ;# WWLB -> VGND met2 column
    if {$xww == [fp::m2_x $fp::wbl_track] || $xwb == [fp::m2_x $fp::wbl_track]} { error "flit130_dummy: tie column on the WBL track" }

    paint::row $w
    paint::strips 0 10
    foreach k {0 8} { paint::railcont [$L $k] n; paint::railcont [$L $k] p }
    # gates (as the bitcell)
    paint::lanegate 1 $r1 $r4
    paint::lanegate 3
    paint::lanegate 5
    paint::lanegate 7 $r1 $r4
    paint::lanegate 9
    # lane 1: n gate (WWL) on r1, p gate (WWLB) on r4
    paint::pcont [$L 1] $r1; paint::mcon [$L 1] $r1
    paint::pcont [$L 1] $r4; paint::mcon [$L 1] $r4
    # lane 7: dog-legged pads as the bitcell (n -> r4 WWLB, p -> r1 WWL)
    set x7 [$L 7]
    lassign [paint::dogleggate $x7] xa xb
    # QB: lane 4 drains -> inverter gate (lane 9) on r2
    set x4 [$L 4]
    paint::dcont ndc $x4 [paint::ny]; paint::dcont pdc $x4 [paint::py]
    paint::livert $x4 [paint::ny] [paint::py]
    paint::mcon $x4 $r2
    set x9 [expr {[$L 9] - $nudge}]
    paint::pcont $x9 $r2; paint::mcon $x9 $r2
    paint::m1trk 2 [expr {$x4 - $mhw}] [expr {$x9 + $mhw}]
    # Q: inverter output (lane 10) -> feedback data gate (lane 5) on r3
    set x10 [$L 10]
    paint::dcont ndc $x10 [paint::ny]; paint::dcont pdc $x10 [paint::py]
    paint::livert $x10 [paint::ny] [paint::py]
    paint::mcon $x10 $r3
    set x5 [expr {[$L 5] + $nudge}]
    paint::pcont $x5 $r3; paint::mcon $x5 $r3
    paint::m1trk 3 [expr {$x5 - $mhw}] [expr {$x10 + $mhw}]
    # WBL gate (lane 3, pad on r3 as the bitcell) tied to VGND: li down to an mcon on the rail
    set x3 [expr {[$L 3] - $nudge}]
    paint::pcont $x3 $r3
    paint::livert $x3 [expr {-$fp::licon/2}] $r3
    paint::cut mcon $x3 0.0
    # WWL net: r1 track between its pads only, via1 -> met2 up to a via1 on the VPWR rail
    paint::m1trk 1 [expr {[$L 1] - $mhw}] [expr {$xb + $mhw}]
    paint::via1 $xww $r1
    paint::via1 $xww [expr {$fp::row_h - $vh}]
    paint::rect metal2 [expr {$xww-$fp::m2_w/2}] $r1 [expr {$xww+$fp::m2_w/2}] [expr {$fp::row_h - $vh}]
    # WWLB net: r4 track between its pads only, via1 -> met2 down to a via1 on the VGND rail
    paint::m1trk 4 [expr {[$L 1] - $mhw}] [expr {$xa + $mhw}]
    paint::via1 $xwb $r4
    paint::via1 $xwb $vh
    paint::rect metal2 [expr {$xwb-$fp::m2_w/2}] $vh [expr {$xwb+$fp::m2_w/2}] $r4
    # ports (order = schematic pin order)
    paint::pin Q    metal1 [expr {($x5+$x10)/2}] $r3 1 output signal
    paint::pin VPWR metal1 0.1 $fp::row_h 2 inout power
    paint::pin VGND metal1 0.1 0 3 inout ground
    paint::finish $cell $dir $w
}
