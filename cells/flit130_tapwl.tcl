# flit130_tapwl: the well tap for bitcell rows. Same taps as flit130_tap, plus the word lines
# WWL (met1 track r1) and WWLB (met1 track r4) running through edge to edge, so taps can sit
# between bitcells of a row (every fp::tap_pitch) without cutting the word lines.
# Check: connectivity (nodes exactly VPWR, WWL, WWLB; substrate VGND).
source [file join [file dirname [info script]] flit130_tap.tcl]

proc gen_flit130_tapwl {dir} {
    set w [flit130_tap_body]
    paint::m1trk 1 0 $w
    paint::m1trk 4 0 $w
    paint::pin WWL  metal1 [expr {$w/2}] [fp::trk_y 1] 1 inout signal
    paint::pin WWLB metal1 [expr {$w/2}] [fp::trk_y 4] 2 inout signal
    paint::pin VPWR metal1 [expr {$w/2}] $fp::row_h 3 inout power
    paint::pin VGND metal1 [expr {$w/2}] 0 4 inout ground
    paint::finish flit130_tapwl $dir $w
}
