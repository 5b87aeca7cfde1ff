# flit130_bitcell: static latch bitcell (10 devices).
#   write : C2MOS tri-state inverter WBL -> QB, clocked by WWL (n) / WWLB (p)
#   store : inverter QB -> Q, C2MOS feedback Q -> QB clocked by WWLB (n) / WWL (p)
# Lanes (fp::lane pitch), left to right, n strip / p strip:
#   0 rail | 1 WWL/WWLB (write clock) | 2 mid | 3 WBL | 4 QB | 5 Q | 6 mid |
#   7 WWLB/WWL (feedback clock) | 8 rail | 9 QB (inverter) | 10 Q
# Channel tracks (met1): r1 WWL, r2 QB, r3 Q (+WBL drop), r4 WWLB. WBL is a met2 column track.
# Usage: magic ... cells/flit130_bitcell.tcl  (writes build/cells/flit130_bitcell/)
source [file join [file dirname [info script]] .. tcl paint.tcl]

proc gen_flit130_bitcell {dir} {
    set cell flit130_bitcell
    set w [fp::bit_w]
    set L fp::lane_x
    set r1 [fp::trk_y 1]; set r2 [fp::trk_y 2]; set r3 [fp::trk_y 3]; set r4 [fp::trk_y 4]
    set nudge 0.04                                   ;# pad shift away from an li column

    if {[fp::pdiff_y0] - ($r4 + $fp::licon/2) < $fp::pc_pdiff - 1e-6} { error "flit130_bitcell: track r4 too close to pdiff (row_h too small for the pfet width)" }
    paint::row $w
    paint::strips 0 10
    # rail contacts
    foreach k {0 8} { paint::railcont [$L $k] n; paint::railcont [$L $k] p }
    # gates
    paint::lanegate 1 $r1 $r4
    paint::lanegate 3
    paint::lanegate 5
    paint::lanegate 7 $r1 $r4
    paint::lanegate 9
    # lane 1: write clocks, straight to the word-line tracks
    paint::pcont [$L 1] $r1; paint::mcon [$L 1] $r1
    paint::pcont [$L 1] $r4; paint::mcon [$L 1] $r4
    # lane 7: feedback clocks, dog-legged li columns (n -> WWLB on r4, p -> WWL on r1)
    set x7 [$L 7]
    lassign [paint::dogleggate $x7] xa xb
    # QB: drains of both tri-states (lane 4) -> inverter gate (lane 9) on track r2
    set x4 [$L 4]
    paint::dcont ndc $x4 [paint::ny]; paint::dcont pdc $x4 [paint::py]
    paint::livert $x4 [paint::ny] [paint::py]
    paint::mcon $x4 $r2
    set x9 [expr {[$L 9] - $nudge}]
    paint::pcont $x9 $r2; paint::mcon $x9 $r2
    paint::m1trk 2 [expr {$x4 - $fp::licon/2 - $fp::m1_enc_l}] [expr {$x9 + $fp::licon/2 + $fp::m1_enc_l}]
    # Q: inverter output (lane 10) -> feedback data gate (lane 5) on track r3
    set x10 [$L 10]
    paint::dcont ndc $x10 [paint::ny]; paint::dcont pdc $x10 [paint::py]
    paint::livert $x10 [paint::ny] [paint::py]
    paint::mcon $x10 $r3
    set x5 [expr {[$L 5] + $nudge}]
    paint::pcont $x5 $r3; paint::mcon $x5 $r3
    paint::m1trk 3 [expr {$x5 - $fp::licon/2 - $fp::m1_enc_l}] [expr {$x10 + $fp::licon/2 + $fp::m1_enc_l}]
    # WBL: met2 column track -> via1 -> met1 -> write data gate (lane 3) on row r3
    set x3 [expr {[$L 3] - $nudge}]
    set xw [fp::m2_x $fp::wbl_track]
    paint::pcont $x3 $r3; paint::mcon $x3 $r3
    paint::via1 $xw $r3
    paint::rect metal1 [expr {min($xw,$x3) - 0.16}] [expr {$r3-0.16}] [expr {max($xw,$x3) + $fp::licon/2 + $fp::m1_enc_l}] [expr {$r3+0.16}]
    paint::rect metal2 [expr {$xw-$fp::m2_w/2}] 0 [expr {$xw+$fp::m2_w/2}] $fp::row_h
    # word lines
    paint::m1trk 1 0 $w
    paint::m1trk 4 0 $w
    # ports (order = schematic pin order)
    paint::pin WBL  metal2 $xw [expr {$fp::row_h/2}] 1 input signal
    paint::pin WWL  metal1 0.1 $r1 2 input signal
    paint::pin WWLB metal1 0.1 $r4 3 input signal
    paint::pin Q    metal1 [expr {($x5+$x10)/2}] $r3 4 output signal
    paint::pin VPWR metal1 0.1 $fp::row_h 5 inout power
    paint::pin VGND metal1 0.1 0 6 inout ground
    paint::finish $cell $dir $w
}
