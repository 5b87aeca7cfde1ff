# flit130_inv_x<N>: inverter with N parallel fingers (N even), the select-line and latch-clock
# drivers of the macro. One generator for every size; cells/flit130_inv_x<N>.tcl call it.
# Lanes 0 .. 2N, the fingers sharing diffusion (as the second stage of cells/flit130_clkbuf.tcl):
#   0 rail | 1 A | 2 Y | 3 A | 4 rail | 5 A | 6 Y | 7 A | 8 rail | ... | 2N rail
#   rail lanes (0, 4, 8, ..., even as every leaf's rail contacts) hold a VGND contact in the
#   n strip and a VPWR contact in the p strip; Y lanes (2, 6, ...) an li column from the n to the
#   p contact; each Y lane is the drain of the two fingers either side of it (N/2 Y lanes).
# Gates: every finger's poly is joined by a poly bar on track r1 (first to last gate lane);
#   A's poly contact sits on the lane-1 gate on track r2, shifted 0.04 towards lane 0 (clear of
#   the lane-2 Y column's li), with an mcon and a met1 pad (fp::m1_pad).
# Output: an mcon on every Y column on track r3, joined by met1 along r3.
# Pins (metal1): A at (lane 1 - 0.04, r2), Y at (lane 6, r3) in every size; a via1
#   (paint::via1) fits at each pin's label position (no met2 in the leaf; the two landings are
#   1.1 um apart in x, so both may carry a via1).
source [file join [file dirname [info script]] paint.tcl]
namespace eval inv {}

proc inv::gen {cell n dir} {
    if {![string is integer -strict $n] || $n < 2 || $n % 2} {
        error "inv::gen $cell: finger count '$n' must be an even integer >= 2"
    }
    set last [expr {2*$n}]
    set w [fp::cell_w $last]
    set r1 [fp::trk_y 1]; set r2 [fp::trk_y 2]; set r3 [fp::trk_y 3]
    set nudge 0.04                                   ;# pad shift away from an li column
    set ny [paint::ny]; set py [paint::py]
    set hc [expr {$fp::licon/2}]
    paint::row $w
    paint::strips 0 $last
    for {set k 0} {$k <= $last} {incr k 4} {
        paint::railcont [fp::lane_x $k] n; paint::railcont [fp::lane_x $k] p
    }
    for {set k 1} {$k < $last} {incr k 2} { paint::lanegate $k }
    # gates: poly bar on r1 from the first to the last gate lane
    set h [expr {$sizing::nl/2}]
    paint::rect poly [expr {[fp::lane_x 1]-$h}] [expr {$r1-$h}] [expr {[fp::lane_x [expr {$last-1}]]+$h}] [expr {$r1+$h}]
    # A: poly contact on the lane-1 gate, track r2
    set xa [expr {[fp::lane_x 1] - $nudge}]
    paint::pcont $xa $r2; paint::mcon $xa $r2
    paint::m1trk 2 [expr {$xa-$fp::m1_pad/2}] [expr {$xa+$fp::m1_pad/2}]
    # Y: drain columns, joined on r3
    for {set k 2} {$k < $last} {incr k 4} {
        set x [fp::lane_x $k]
        paint::dcont ndc $x $ny; paint::dcont pdc $x $py; paint::livert $x $ny $py
        paint::mcon $x $r3
    }
    set ye [expr {$hc + $fp::m1_enc_l}]
    paint::m1trk 3 [expr {[fp::lane_x 2]-$ye}] [expr {[fp::lane_x [expr {$last-2}]]+$ye}]
    paint::pin A    metal1 $xa $r2 1 input signal
    paint::pin Y    metal1 [fp::lane_x 6] $r3 2 output signal
    paint::pin VPWR metal1 0.1 $fp::row_h 3 inout power
    paint::pin VGND metal1 0.1 0 4 inout ground
    paint::finish $cell $dir $w
}
