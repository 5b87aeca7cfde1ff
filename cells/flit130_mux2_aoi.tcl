# flit130_mux2_aoi: 2:1 static AOI22 mux, Y = ~(I0 & SB | I1 & S) -- the same function, pins and
# fan-in as flit130_mux2_tg (Y = ~(S ? I1 : I0) with SB = ~S). Not used in the macro: it is the
# static-CMOS comparison of the parallel-leakage study (docs/reports/leakage.md, issue 5), with
# two-high stacks and parallel off devices where the TG mux has neither.
# Width fp::bit_w (one column). Lanes (n strip / p strip; [x] = gate, shared poly):
#   n  0 VGND | 1 [SB] | 2 x1 | 3 [I0] | 4 Y | 5 [I1] | 6 x2 | 7 [S] | 8 VGND
#   p  0 W    | 1 [SB] | 2 Y  | 3 [I0] | 4 W | 5 [I1] | 6 VPWR | 7 [S] | 8 W
# pull-down: VGND-SB-I0-Y and Y-I1-S-VGND (x1, x2: shared diffusion, no contact);
# pull-up: VPWR-(I1 || S)-W-(I0 || SB)-Y.
# The p strip has two contact rows: W (lanes 0, 4, 8) low, joined by one li strip along the
# strip; Y (lane 2) and VPWR (lane 6) high, li_sp above that strip.
# Gate pads: SB lane 1 on r4, I0 lane 3 on r1, I1 lane 5 on r3, S lane 7 on r2.
# Channel tracks (met1): r2 S, r4 SB edge to edge; r1 I0 and r3 I1 stubs to their met2 columns.
# met2: I0 on column track 4, I1 on track 5, both from the top edge (as flit130_mux2_tg);
#   Y on track 3 from the bottom edge up to the high p contact row (flit130_mux2_tg: track 4).
# Check: LVS against sch/flit130_mux2_aoi.sch; extracted sim on tests/cases/flit130_mux2_aoi.vec.
source [file join [file dirname [info script]] .. tcl paint.tcl]

proc gen_flit130_mux2_aoi {dir} {
    set cell flit130_mux2_aoi
    set w [fp::bit_w]
    set L fp::lane_x
    set r1 [fp::trk_y 1]; set r2 [fp::trk_y 2]; set r3 [fp::trk_y 3]; set r4 [fp::trk_y 4]
    set ny [paint::ny]
    set H $fp::row_h
    set hc [expr {$fp::licon/2.0}]
    set hv [expr {$fp::via1/2.0}]
    set ynl $ny                                               ;# n landing row: strip centre
    # p contact rows: W at the strip bottom, Y/VPWR li_sp above the W li strip
    set ylo [expr {[fp::pdiff_y0] + $fp::diff_enc + $hc}]
    set yhi [expr {$ylo + $fp::licon + $fp::li_sp + $fp::li_enc}]
    if {$yhi + $hc + $fp::diff_enc > [fp::pdiff_y1] + 1e-9} { error "$cell: two p contact rows do not fit the p strip" }
    if {$yhi + $hv + $fp::m1_sp > $H - $fp::rail_w + 1e-9} { error "$cell: Y landing too close to the VPWR rail" }
    set x3 [fp::m2_x 3]; set x4 [fp::m2_x 4]; set x5 [fp::m2_x 5]
    if {[fp::cell_w 8] > $w + 1e-9} { error "$cell: lanes 0..8 do not fit one bit column" }

    paint::row $w
    paint::strips 0 8
    foreach k {1 3 5 7} { paint::lanegate $k }
    # n strip: VGND at both ends, Y in the middle
    foreach k {0 8} { paint::railcont [$L $k] n }
    paint::dcont ndc [$L 4] $ny
    # p strip, low row: W on lanes 0, 4, 8, one li strip (li enclosure along x)
    foreach k {0 4 8} { paint::cut pdc [$L $k] $ylo }
    paint::rect locali [expr {[$L 0]-$hc-$fp::li_enc}] [expr {$ylo-$hc}] [expr {[$L 8]+$hc+$fp::li_enc}] [expr {$ylo+$hc}]
    # p strip, high row: Y (lane 2), VPWR (lane 6, li up to the rail)
    paint::dcont pdc [$L 2] $yhi
    paint::dcont pdc [$L 6] $yhi
    paint::livert [$L 6] $yhi [expr {$H+$hc}]
    paint::cut mcon [$L 6] $H
    # gate pads
    foreach {k r} [list 1 $r4 3 $r1 5 $r3 7 $r2] {
        paint::pcont [$L $k] $r; paint::mcon [$L $k] $r
    }
    paint::m1trk 2 0 $w
    paint::m1trk 4 0 $w
    # I0: r1 stub from the lane-3 pad to met2 track 4, up to the top edge
    paint::rect metal1 [$L 3] [expr {$r1-$fp::trk_h/2}] $x4 [expr {$r1+$fp::trk_h/2}]
    paint::via1h $x4 $r1
    paint::m2wire $x4 $r1 $x4 [expr {$H-$fp::m2_w/2}]
    # I1: r3 stub from the lane-5 pad to met2 track 5, up to the top edge
    paint::rect metal1 [$L 5] [expr {$r3-$fp::trk_h/2}] $x5 [expr {$r3+$fp::trk_h/2}]
    paint::via1h $x5 $r3
    paint::m2wire $x5 $r3 $x5 [expr {$H-$fp::m2_w/2}]
    # Y: n contact (lane 4) and p contact (lane 2) to met2 track 3, down to the bottom edge
    paint::mcon [$L 4] $ynl
    paint::rect metal1 [$L 4] [expr {$ynl-$hv}] $x3 [expr {$ynl+$hv}]
    paint::via1h $x3 $ynl
    paint::mcon [$L 2] $yhi
    paint::rect metal1 [$L 2] [expr {$yhi-$hv}] $x3 [expr {$yhi+$hv}]
    paint::via1h $x3 $yhi
    paint::m2wire $x3 [expr {$fp::m2_w/2}] $x3 $yhi
    # ports (order = schematic pin order, as flit130_mux2_tg)
    set yt [expr {$H - 0.1}]
    paint::pin I0  metal2 $x4 $yt 1 input signal
    paint::pin I1  metal2 $x5 $yt 2 input signal
    paint::pin S   metal1 0.1 $r2 3 input signal
    paint::pin SB  metal1 0.1 $r4 4 input signal
    paint::pin Y   metal2 $x3 0.1 5 output signal
    paint::pin VPWR metal1 0.1 $H 6 inout power
    paint::pin VGND metal1 0.1 0 7 inout ground
    paint::finish $cell $dir $w
}
