# flit130_clkbuf: clock buffer, two inverters; the second has two fingers (2x).
# Lanes: 0 XB | 1 A | 2 rail | 3 XB (finger) | 4 X | 5 XB (finger) | 6 rail
source [file join [file dirname [info script]] .. tcl paint.tcl]

proc gen_flit130_clkbuf {dir} {
    set cell flit130_clkbuf
    set w [fp::cell_w 6]
    set r1 [fp::trk_y 1]; set r2 [fp::trk_y 2]; set r3 [fp::trk_y 3]
    set nudge 0.04
    set ny [paint::ny]; set py [paint::py]
    paint::row $w
    paint::strips 0 6
    foreach k {2 6} { paint::railcont [fp::lane_x $k] n; paint::railcont [fp::lane_x $k] p }
    foreach k {1 3 5} { paint::lanegate $k }
    # XB: inverter 1 output on lane 0 -> met1 r3 -> gate of finger lane 3; poly bar to lane 5
    set x0 [fp::lane_x 0]
    paint::dcont ndc $x0 $ny; paint::dcont pdc $x0 $py; paint::livert $x0 $ny $py
    paint::mcon $x0 $r3
    set x3 [expr {[fp::lane_x 3] - $nudge}]
    paint::pcont $x3 $r3; paint::mcon $x3 $r3
    paint::m1trk 3 [expr {$x0-$fp::licon/2-$fp::m1_enc_l}] [expr {$x3+$fp::licon/2+$fp::m1_enc_l}]
    set h [expr {$sizing::nl/2}]
    paint::rect poly [expr {[fp::lane_x 3]-$h}] [expr {$r1-$h}] [expr {[fp::lane_x 5]+$h}] [expr {$r1+$h}]
    # A: gate lane 1
    set x1 [expr {[fp::lane_x 1] + $nudge}]
    paint::pcont $x1 $r2; paint::mcon $x1 $r2
    paint::m1trk 2 [expr {$x1-$fp::m1_pad/2}] [expr {$x1+$fp::m1_pad/2}]
    # X: lane 4
    set x4 [fp::lane_x 4]
    paint::dcont ndc $x4 $ny; paint::dcont pdc $x4 $py; paint::livert $x4 $ny $py
    paint::mcon $x4 $r2
    paint::m1trk 2 [expr {$x4-$fp::m1_pad/2}] [expr {$x4+$fp::m1_pad/2}]
    paint::pin A    metal1 $x1 $r2 1 input signal
    paint::pin X    metal1 $x4 $r2 2 output signal
    paint::pin VPWR metal1 0.1 $fp::row_h 3 inout power
    paint::pin VGND metal1 0.1 0 4 inout ground
    paint::finish $cell $dir $w
}
