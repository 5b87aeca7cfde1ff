# flit130_mux4_tg: 4:1 transmission-gate read mux, two TG levels with an inverter between them
# (the paper's hierarchical read path: no precharge, no stacked devices), output inverter.
#   level 1: M0 = S0 ? I1 : I0, M1 = S0 ? I3 : I2          (TG pairs, strips L and R)
#   inverters: M0B = ~M0, M1B = ~M1
#   level 2: N = S1 ? M1B : M0B, Y = ~N  ->  Y = I[S1S0]    (strip A)
# Width 2 * fp::bit_w (k = 2): 23 lanes, the most a 2-column cell holds.
# Lanes (n strip / p strip; [x] = gate, | = diffusion break):
#   L  0 I1/I0 | 1 [S0] | 2 M0 | 3 [S0B] | 4 I0/I1                    (TG pair, p side crossed)
#   A  6 Y | 7 [N] | 8 rail | 9 [M0] | 10 M0B | 11 [S1B/S1] | 12 N | 13 [S1/S1B] | 14 M1B |
#      15 [M1] | 16 rail
#   R 18 I3/I2 | 19 [S0] | 20 M1 | 21 [S0B] | 22 I2/I3
# The level-1 pairs have their p-side inputs swapped so that each gate lane carries one select
# (shared poly, one pad); the inputs are joined on met2/met1 instead. Lane 13 is the crossed TG
# of level 2 (n gate S1, p gate S1B): dog-legged pads as in the bitcell's lane 7.
# Channel tracks (met1, full width): r1 S1B, r2 S0, r3 S1, r4 S0B.
# met2: I0..I3 on column tracks 4..7 from the top edge; Y on track 4 to the bottom edge.
#   Landings on diffusion contacts use one met1 row over each strip (y_nl, y_pl); met2 jogs use
#   the channel, one level above the p-strip landings (H1) and one below the n-strip ones (H0).
# Inner nodes: M0 and M1 reach their inverter gates on li (M0 then poly across Y and the split
#   N gate); N reaches the split output gate on li along r4; M0B, N, M1B join n/p on met2.
# Check: LVS against sch/flit130_mux4_tg.sch; extracted sim on tests/cases/flit130_mux4_tg.vec.
source [file join [file dirname [info script]] .. tcl paint.tcl]

# n-strip contact whose li is enclosed 0.08 along x (both sides) instead of along y, so that a
# pad on r1 next to it keeps li.3
proc flit130_mux4_tg_ndc_low {x} {
    set h [expr {$fp::licon/2.0}]
    set y [paint::ny]
    paint::cut ndc $x $y
    paint::rect locali [expr {$x-$h-$fp::li_enc}] [expr {$y-$h}] [expr {$x+$h+$fp::li_enc}] [expr {$y+$h}]
}
# a level-1 TG pair on lanes b..b+4: shared gates b+1 (S0, pad on r2) and b+3 (S0B, pad on r4),
# middle node on lane b+2 (li column); outer lanes b, b+4 have contacts only
proc flit130_mux4_tg_pair {b nudge} {
    set L fp::lane_x
    set ny [paint::ny]; set py [paint::py]
    paint::strips $b [expr {$b+4}]
    paint::widegate [expr {$b+1}]
    paint::widegate [expr {$b+3}]
    foreach k [list $b [expr {$b+2}] [expr {$b+4}]] {
        paint::dcont ndc [$L $k] $ny; paint::dcont pdc [$L $k] $py
    }
    paint::livert [$L [expr {$b+2}]] $ny $py
    set x1 [expr {[$L [expr {$b+1}]] - $nudge}]
    set x3 [expr {[$L [expr {$b+3}]] + $nudge}]
    paint::pcont $x1 [fp::trk_y 2]; paint::mcon $x1 [fp::trk_y 2]
    paint::pcont $x3 [fp::trk_y 4]; paint::mcon $x3 [fp::trk_y 4]
}

proc gen_flit130_mux4_tg {dir} {
    set cell flit130_mux4_tg
    set w [expr {2 * [fp::bit_w]}]
    set L fp::lane_x
    set r1 [fp::trk_y 1]; set r2 [fp::trk_y 2]; set r3 [fp::trk_y 3]; set r4 [fp::trk_y 4]
    set ny [paint::ny]; set py [paint::py]
    set H $fp::row_h
    set nudge 0.04                                   ;# pad shift away from an li column
    set m2_sp 0.14                                   ;# met2.2 spacing
    set hv [expr {$fp::via1/2.0}]                    ;# half height of a landing via
    set wv [expr {$hv + $fp::m1_enc_s}]              ;# half width of a landing via
    set pcs [expr {$fp::licon/2 + $fp::pc_enc_s}]   ;# half-width of a poly pad
    set nhw [expr {$sizing::nl/2.0}]
    set phw [expr {$sizing::pl/2.0}]
    set e $fp::poly_ext
    # landing rows: n strip at its centre, p strip with the mcon just inside the contact's li
    set ynl $ny
    set ypl [expr {$py - $fp::li_enc}]
    # met2 jog levels: H1 above the p landings, H0 below the n landings
    set yH1 [expr {$ypl + $hv + $m2_sp + $fp::m2_w/2.0}]
    set yH0 [expr {$ynl - $hv - $m2_sp - $fp::m2_w/2.0}]
    if {$yH0 < $fp::m2_w/2.0 || $yH1 > $H - $fp::m2_w/2.0 - $m2_sp/2.0} { error "$cell: no room for the met2 jog levels" }
    set x4 [fp::m2_x 4]; set x5 [fp::m2_x 5]; set x6 [fp::m2_x 6]; set x7 [fp::m2_x 7]
    if {[fp::cell_w 22] > $w + 1e-9} { error "$cell: 23 lanes do not fit 2 bit columns" }

    paint::row $w
    # ---------------- level 1: L (I0, I1 -> M0) and R (I2, I3 -> M1) ----------------
    flit130_mux4_tg_pair 0 $nudge
    flit130_mux4_tg_pair 18 $nudge
    # ---------------- strip A ----------------
    paint::strips 6 16
    foreach k {8 16} { paint::railcont [$L $k] n; paint::railcont [$L $k] p }
    paint::widegate 9
    paint::widegate 15
    # Y (lane 6): li column, output on met2 track 4 down to the bottom edge
    set x [$L 6]
    paint::dcont ndc $x $ny; paint::dcont pdc $x $py; paint::livert $x $ny $py
    paint::mcon $x $ynl
    paint::via1h $x4 $ynl
    paint::rect metal2 [expr {$x4-$fp::m2_w/2}] 0 [expr {$x4+$fp::m2_w/2}] $ynl
    # output gate N (lane 7): split, so that M0's poly passes between the halves; halves joined on li
    set x [$L 7]; set xg [expr {$x + $nudge}]
    paint::gate $sizing::ndev $x $fp::ndiff_y0 [fp::ndiff_y1] $sizing::nl [expr {$fp::ndiff_y0-$e}] $r1
    paint::gate $sizing::pdev $x [fp::pdiff_y0] [fp::pdiff_y1] $sizing::pl $r4 [expr {[fp::pdiff_y1]+$e}]
    paint::pcont $xg $r1; paint::pcont $xg $r4
    paint::livert $xg $r1 $r4
    # M0 -> its inverter gate (lane 9): li along r2 from the M0 column to a pad at lane 5, poly on
    set xm0 [expr {[$L 5] - $nudge}]
    paint::rect locali [$L 2] [expr {$r2-$fp::li_w/2}] $xm0 [expr {$r2+$fp::li_w/2}]
    paint::pcont $xm0 $r2   ;# M0 pad: the only join of M0 to the M0 inverter
    paint::rect poly $xm0 [expr {$r2-$nhw}] [$L 9] [expr {$r2+$nhw}]
    # M0B (lane 10), N (lane 12), M1B (lane 14): n/p joined by a met2 bar between the two landings
    set xb10 [expr {max([$L 10], $x6 + $fp::m2_w/2 + $m2_sp + $wv)}]
    foreach {k xv} [list 10 $xb10 12 [$L 12] 14 [$L 14]] {
        set x [$L $k]
        if {$k == 14} { paint::dcont ndc $x $ny } else { flit130_mux4_tg_ndc_low $x }
        paint::dcont pdc $x $py
        foreach y [list $ynl $ypl] { paint::mcon $x $y; paint::via1h $xv $y }
        paint::m2wire $xv $ynl $xv $ypl
    }
    # N -> output gate: li from the N p-contact down to r4, along r4 to the upper N pad
    set x [$L 12]
    paint::livert $x [expr {$r4-$fp::li_w/2}] $py
    paint::rect locali $xg [expr {$r4-$fp::li_w/2}] $x [expr {$r4+$fp::li_w/2}]
    # lane 11: TG M0B <-> N, n gate S1B (pad on r1, moved off the lane-13 pad), p gate S1 (r3)
    set x [$L 11]
    # lane-13 pads: the n pad as close to the lane-11 n poly as poly.2 allows, the p pad one li
    # pitch to its right; it must keep poly.2 to the lane-15 gate
    set xa [expr {$x + $sizing::nl/2 + $fp::poly_sp + $pcs}]
    set xb [expr {$xa + $fp::li_w + $fp::li_sp}]
    if {$xb + $pcs + $fp::poly_sp > [$L 15] - max($sizing::nl, $sizing::pl)/2 + 1e-9} { error "$cell: no room for the lane-13 dog-leg" }
    set xn11 [expr {min($x, $xa - 2*$pcs - $fp::poly_sp)}]
    paint::gate $sizing::ndev $x $fp::ndiff_y0 [fp::ndiff_y1] $sizing::nl [expr {$fp::ndiff_y0-$e}] [expr {$r1+$fp::licon/2+$fp::pc_enc_l}]
    paint::gate $sizing::pdev $x [fp::pdiff_y0] [fp::pdiff_y1] $sizing::pl [expr {$r3-$fp::licon/2-$fp::pc_enc_l}] [expr {[fp::pdiff_y1]+$e}]
    paint::pcont $xn11 $r1; paint::mcon $xn11 $r1
    paint::pcont $x $r3; paint::mcon $x $r3
    # lane 13: TG N <-> M1B, n gate S1, p gate S1B: crossed, dog-legged pads (n left on r1 with
    # li up to r3, p right on r3 with li down to r1)
    set x [$L 13]
    paint::gate $sizing::ndev $x $fp::ndiff_y0 [fp::ndiff_y1] $sizing::nl [expr {$fp::ndiff_y0-$e}] [expr {$r1+$nhw}]
    paint::rect poly $xa [expr {$r1-$nhw}] [expr {$x+$nhw}] [expr {$r1+$nhw}]
    paint::gate $sizing::pdev $x [fp::pdiff_y0] [fp::pdiff_y1] $sizing::pl [expr {$r3-$phw}] [expr {[fp::pdiff_y1]+$e}]
    paint::rect poly [expr {$x-$phw}] [expr {$r3-$phw}] $xb [expr {$r3+$phw}]
    paint::pcont $xa $r1; paint::livert $xa $r1 $r3; paint::mcon $xa $r3
    paint::pcont $xb $r3; paint::livert $xb $r1 $r3; paint::mcon $xb $r1
    # M1 -> its inverter gate (lane 15): li along r4 from the M1 column to a pad on lane 15
    set xm1 [expr {[$L 15] + $nudge}]
    paint::pcont $xm1 $r4
    paint::rect locali $xm1 [expr {$r4-$fp::li_w/2}] [$L 20] [expr {$r4+$fp::li_w/2}]
    # ---------------- inputs ----------------
    set yd $r1   ;# I0 jog level (channel)
    set yc $r3   ;# I1 jog level (channel)
    # I0 (track 4): n contact lane 4 via a channel jog; p contact lane 0 via H1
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
    # I3 (track 7): H1 to lane 22 (p contact) with a branch down to lane 18 (n contact)
    paint::rect metal2 [expr {$x7-$fp::m2_w/2}] [expr {$yH1-$fp::m2_w/2}] [expr {$x7+$fp::m2_w/2}] $H
    paint::m2wire $x7 $yH1 [$L 22] $yH1
    paint::m2wire [$L 22] $yH1 [$L 22] $ypl
    paint::mcon [$L 22] $ypl; paint::via1h [$L 22] $ypl
    paint::m2wire [$L 18] $yH1 [$L 18] $ynl
    paint::mcon [$L 18] $ynl; paint::via1h [$L 18] $ynl
    # I2 (track 6): H0 to lane 22 (n contact) with a branch up to the p landing row for lane 18
    set xb2 [expr {[$L 18] + $fp::m2_w/2 + $m2_sp + $wv}]
    paint::rect metal2 [expr {$x6-$fp::m2_w/2}] [expr {$yH0-$fp::m2_w/2}] [expr {$x6+$fp::m2_w/2}] $H
    paint::m2wire $x6 $yH0 [$L 22] $yH0
    paint::m2wire [$L 22] $yH0 [$L 22] $ynl
    paint::mcon [$L 22] $ynl; paint::via1h [$L 22] $ynl
    paint::m2wire $xb2 $yH0 $xb2 $ypl
    paint::via1h $xb2 $ypl
    paint::rect metal1 [$L 18] [expr {$ypl-$hv}] $xb2 [expr {$ypl+$hv}]
    paint::mcon [$L 18] $ypl
    # ---------------- select tracks ----------------
    foreach k {1 2 3 4} { paint::m1trk $k 0 $w }
    # ports (order = schematic pin order)
    set yt [expr {$H - 0.1}]
    paint::pin I0  metal2 $x4 $yt 1 input signal
    paint::pin I1  metal2 $x5 $yt 2 input signal
    paint::pin I2  metal2 $x6 $yt 3 input signal
    paint::pin I3  metal2 $x7 $yt 4 input signal
    paint::pin S0  metal1 0.1 $r2 5 input signal
    paint::pin S0B metal1 0.1 $r4 6 input signal
    paint::pin S1  metal1 0.1 $r3 7 input signal
    paint::pin S1B metal1 0.1 $r1 8 input signal
    paint::pin Y   metal2 $x4 0.1 9 output signal
    paint::pin VPWR metal1 0.1 $H 10 inout power
    paint::pin VGND metal1 0.1 0 11 inout ground
    paint::finish $cell $dir $w
}
