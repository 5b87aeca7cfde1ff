# flit130_trinv: C2MOS tri-state inverter, Y = EN ? ~A : Z (ENB = ~EN). Not used in the macro:
# it is the read driver of the paper's flat tri-state read bitline (Fig. 12), laid out for the
# parallel-leakage study (docs/reports/leakage.md, issue 5): 32 of them on one bitline against
# the hierarchical TG tree. Clocked devices on the output side of each stack.
# Width fp::cell_w 4. Lanes (n strip / p strip; [x] = gate):
#   n  0 VGND | 1 [A] | 2 xn | 3 [EN]  | 4 Y
#   p  0 VPWR | 1 [A] | 2 xp | 3 [ENB] | 4 Y
# Lane 3 is a split gate with dog-legged pads (paint::dogleggate, as the bitcell's lane 7): the
# n gate joins met1 r4 (EN), the p gate met1 r1 (ENB). A: pad on r2, met1 r2 edge to edge.
# Y: n and p contacts land on met1 and join on met2 column track 3, which runs the full cell
# height so that stacked rows form the bitline.
# Check: LVS against sch/flit130_trinv.sch; extracted sim on tests/cases/flit130_trinv.vec.
source [file join [file dirname [info script]] .. tcl paint.tcl]

proc gen_flit130_trinv {dir} {
    set cell flit130_trinv
    set w [fp::cell_w 4]
    set L fp::lane_x
    set r1 [fp::trk_y 1]; set r2 [fp::trk_y 2]; set r4 [fp::trk_y 4]
    set ny [paint::ny]; set py [paint::py]
    set H $fp::row_h
    set hv [expr {$fp::via1/2.0}]
    set ynl $ny                                      ;# n landing row: strip centre
    set ypl [expr {$py - $fp::li_enc}]               ;# p landing row: mcon just inside the contact li
    set x3 [fp::m2_x 3]
    if {$x3 + $hv + $fp::m1_enc_s > $w + 1e-9} { error "$cell: met2 track 3 landing leaves the cell" }

    paint::row $w
    paint::strips 0 4
    paint::railcont [$L 0] n; paint::railcont [$L 0] p
    paint::lanegate 1
    paint::lanegate 3 $r1 $r4
    paint::dogleggate [$L 3]
    # A: pad on r2
    paint::pcont [$L 1] $r2; paint::mcon [$L 1] $r2
    paint::m1trk 1 0 $w
    paint::m1trk 2 0 $w
    paint::m1trk 4 0 $w
    # Y: both contacts on lane 4, met1 to met2 track 3, met2 full height
    set x [$L 4]
    paint::dcont ndc $x $ny; paint::dcont pdc $x $py
    foreach y [list $ynl $ypl] {
        paint::mcon $x $y
        paint::rect metal1 $x [expr {$y-$hv}] $x3 [expr {$y+$hv}]
        paint::via1h $x3 $y
    }
    paint::rect metal2 [expr {$x3-$fp::m2_w/2}] 0 [expr {$x3+$fp::m2_w/2}] $H
    # ports (order = schematic pin order)
    paint::pin A    metal1 0.1 $r2 1 input signal
    paint::pin EN   metal1 0.1 $r4 2 input signal
    paint::pin ENB  metal1 0.1 $r1 3 input signal
    paint::pin Y    metal2 $x3 [expr {$H/2}] 4 output signal
    paint::pin VPWR metal1 0.1 $H 5 inout power
    paint::pin VGND metal1 0.1 0 6 inout ground
    paint::finish $cell $dir $w
}
