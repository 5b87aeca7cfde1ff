# flit130_edge: row-pitch end cap of the bitcell array, placed outside the tap at both ends of
# every array row. No devices. It closes the array where it ends:
#   - met1 VPWR/VGND rails run to its outer edge (paint::row);
#   - nwell (top) and pwell (bottom) end at its outer edge, fp::nw_enc or more beyond its taps;
#   - its own n-tap (VPWR) and p-tap (VGND) at lane 0 tie the closing wells (nwell.*, LU.*);
#   - one dummy poly stripe at lane 1 (full row height, continues in the mirrored rows), tied to
#     VGND through a poly contact on track r2, for poly regularity at the array end.
# Orientation: the OUTER side is x = 0. Place it as drawn at the left end of a row and mirrored
# left-right (sideways) at the right end; it abuts a flit130_tap on its inner side (x = w).
# Lanes: 0 taps (nsc to VPWR, psc to VGND) | 1 dummy poly (pc on r2 -> li -> VGND)
# Check: connectivity (extracted nodes exactly VPWR, substrate VGND), Magic/KLayout DRC between taps
# and in the 2x2 array; no schematic devices (pins VPWR VGND), no vectors.
source [file join [file dirname [info script]] .. tcl paint.tcl]

# closing wells, rails and taps at lane 0 (shared with flit130_corner); width w
proc flit130_edge_body {w} {
    set x0 [fp::lane_x 0]
    set hw [expr {$fp::licon/2 + $fp::diff_enc}]      ;# half width of a tap strip
    if {$x0 - $hw < $fp::nw_enc - 1e-6} { error "flit130_edge: tap closer than nwell.5 to the outer edge" }
    paint::row $w
    paint::rect nsubdiff [expr {$x0-$hw}] [fp::pdiff_y0] [expr {$x0+$hw}] [fp::pdiff_y1]
    paint::rect psubdiff [expr {$x0-$hw}] $fp::ndiff_y0 [expr {$x0+$hw}] [fp::ndiff_y1]
    paint::dcont nsc $x0 [paint::py]
    paint::livert $x0 [paint::py] [expr {$fp::row_h + $fp::licon/2}]
    paint::cut mcon $x0 $fp::row_h
    paint::dcont psc $x0 [paint::ny]
    paint::livert $x0 [expr {-$fp::licon/2}] [paint::ny]
    paint::cut mcon $x0 0.0
}

# width: the last drawn feature (lane 1 poly) plus half the poly spacing, rounded up to met2 tracks
proc flit130_edge_w {} {
    set edge [expr {[fp::lane_x 1] + $sizing::nl/2 + $fp::poly_sp/2}]
    fp::snap [expr {ceil($edge/$fp::m2_pitch - 1e-9)*$fp::m2_pitch}]
}

proc gen_flit130_edge {dir} {
    set cell flit130_edge
    set w [flit130_edge_w]
    flit130_edge_body $w
    # dummy poly stripe at lane 1, full row height, tied to VGND on track r2
    set x1 [fp::lane_x 1]
    set r2 [fp::trk_y 2]
    paint::rect poly [expr {$x1-$sizing::nl/2}] 0 [expr {$x1+$sizing::nl/2}] $fp::row_h
    paint::pcont $x1 $r2
    # li from the poly contact down to the p-tap's li (one VGND li shape, no li gap < li.3)
    set x0 [fp::lane_x 0]
    paint::rect locali [expr {$x0-$fp::li_w/2}] [expr {-$fp::licon/2}] [expr {$x1+$fp::li_w/2}] $r2
    paint::pin VPWR metal1 [expr {$w/2}] $fp::row_h 1 inout power
    paint::pin VGND metal1 [expr {$w/2}] 0 2 inout ground
    paint::finish $cell $dir $w
}
