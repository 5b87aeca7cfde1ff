# flit130_mux2_tg: 2:1 transmission-gate read mux with output inverter, Y = ~(S ? I1 : I0)
# (one level of the paper's hierarchical read path: TGs onto an inner node Z, then an inverter;
# no precharge, no stacked devices). Width fp::bit_w (k = 1).
# Lanes (n strip / p strip; [x] = gate, | = diffusion break):
#   0 I1/I0 | 1 [S] | 2 Z | 3 [SB] | 4 I0/I1 || 6 rail | 7 [Z] | 8 Y
# The TG pair has its p-side inputs swapped so that each gate lane carries one select (shared
# poly, one pad): n(S) I1-Z and p(S) I0-Z on lane 1, n(SB) Z-I0 and p(SB) Z-I1 on lane 3.
# The inputs join their n and p contacts on met2/met1 instead.
# Channel tracks (met1, full width): r2 S, r4 SB (r1, r3 free). Z reaches the inverter gate on li
# along r2.
# met2: I0 on column track 4, I1 on track 5, both from the top edge (where a bitcell's Q met1 on
#   r3 spans tracks 4..7); Y on track 4 down to the bottom edge. Landings on diffusion contacts
#   use the met1 row over each strip (y_nl, y_pl); I0's p contact is reached by a met2 jog above
#   the p landings (H1), I1's n contact by a jog in the channel.
# Check: LVS against sch/flit130_mux2_tg.sch; extracted sim on tests/cases/flit130_mux2_tg.vec.
source [file join [file dirname [info script]] .. tcl paint.tcl]

proc gen_flit130_mux2_tg {dir} {
    set cell flit130_mux2_tg
    set w [fp::bit_w]
    set L fp::lane_x
    set r1 [fp::trk_y 1]; set r2 [fp::trk_y 2]; set r3 [fp::trk_y 3]; set r4 [fp::trk_y 4]
    set ny [paint::ny]; set py [paint::py]
    set H $fp::row_h
    set nudge 0.04                                   ;# pad shift away from an li column
    set m2_sp 0.14                                   ;# met2.2 spacing
    set hv [expr {$fp::via1/2.0}]                    ;# half height of a landing via
    set ynl $ny                                      ;# n landing row: strip centre
    set ypl [expr {$py - $fp::li_enc}]               ;# p landing row: mcon just inside the contact li
    set yH1 [expr {$ypl + $hv + $m2_sp + $fp::m2_w/2.0}]
    if {$yH1 > $H - $fp::m2_w/2.0 - $m2_sp/2.0} { error "$cell: no room for the met2 jog above the p landings" }
    set x4 [fp::m2_x 4]; set x5 [fp::m2_x 5]
    if {[fp::cell_w 8] > $w + 1e-9} { error "$cell: lanes 0..8 do not fit one bit column" }

    paint::row $w
    # TG pair, lanes 0..4
    paint::strips 0 4
    paint::widegate 1
    paint::widegate 3
    foreach k {0 2 4} { paint::dcont ndc [$L $k] $ny; paint::dcont pdc [$L $k] $py }
    paint::livert [$L 2] $ny $py
    set x1 [expr {[$L 1] - $nudge}]; set x3 [expr {[$L 3] + $nudge}]
    paint::pcont $x1 $r2; paint::mcon $x1 $r2
    paint::pcont $x3 $r4; paint::mcon $x3 $r4
    # inverter, lanes 6..8
    paint::strips 6 8
    paint::railcont [$L 6] n; paint::railcont [$L 6] p
    paint::widegate 7
    set x [$L 8]
    paint::dcont ndc $x $ny; paint::dcont pdc $x $py; paint::livert $x $ny $py
    # Z -> inverter gate: li along r2 from the Z column to the lane-7 pad
    set xz [expr {[$L 7] - $nudge}]
    paint::rect locali [$L 2] [expr {$r2-$fp::li_w/2}] $xz [expr {$r2+$fp::li_w/2}]
    paint::pcont $xz $r2
    # Y: n landing, met1 to met2 track 4, down to the bottom edge
    paint::mcon $x $ynl
    paint::rect metal1 $x4 [expr {$ynl-$hv}] $x [expr {$ynl+$hv}]
    paint::via1h $x4 $ynl
    paint::rect metal2 [expr {$x4-$fp::m2_w/2}] 0 [expr {$x4+$fp::m2_w/2}] $ynl
    # I0 (track 4): n contact lane 4 via a channel jog; p contact lane 0 via H1
    set yd $r1   ;# I0 jog level (channel)
    set yc $r3   ;# I1 jog level (channel)
    paint::rect metal2 [expr {$x4-$fp::m2_w/2}] [expr {$yd-$fp::m2_w/2}] [expr {$x4+$fp::m2_w/2}] $H
    paint::m2wire $x4 $yd [$L 4] $yd
    paint::m2wire [$L 4] $yd [$L 4] $ynl
    paint::mcon [$L 4] $ynl; paint::via1h [$L 4] $ynl
    paint::m2wire $x4 $yH1 [$L 0] $yH1
    paint::m2wire [$L 0] $yH1 [$L 0] $ypl
    paint::mcon [$L 0] $ypl; paint::via1h [$L 0] $ypl
    # I1 (track 5): p contact lane 4 on the p landing row; n contact lane 0 via a channel jog
    paint::rect metal2 [expr {$x5-$fp::m2_w/2}] $ypl [expr {$x5+$fp::m2_w/2}] $H
    paint::via1h $x5 $ypl
    paint::rect metal1 [$L 4] [expr {$ypl-$hv}] $x5 [expr {$ypl+$hv}]
    paint::mcon [$L 4] $ypl; paint::via1h [$L 4] $ypl
    paint::m2wire [$L 4] $ypl [$L 4] $yc
    paint::m2wire [$L 4] $yc [$L 0] $yc
    paint::m2wire [$L 0] $yc [$L 0] $ynl
    paint::mcon [$L 0] $ynl; paint::via1h [$L 0] $ynl
    # select tracks
    paint::m1trk 2 0 $w
    paint::m1trk 4 0 $w
    # ports (order = schematic pin order)
    set yt [expr {$H - 0.1}]
    paint::pin I0  metal2 $x4 $yt 1 input signal
    paint::pin I1  metal2 $x5 $yt 2 input signal
    paint::pin S   metal1 0.1 $r2 3 input signal
    paint::pin SB  metal1 0.1 $r4 4 input signal
    paint::pin Y   metal2 $x4 0.1 5 output signal
    paint::pin VPWR metal1 0.1 $H 6 inout power
    paint::pin VGND metal1 0.1 0 7 inout ground
    paint::finish $cell $dir $w
}
