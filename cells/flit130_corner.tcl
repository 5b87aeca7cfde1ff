# flit130_corner: row-pitch corner piece of the bitcell array, at both ends of each dummy row
# (where the dummy rows above and below the array meet the edge column). No devices.
# Same width as flit130_edge and the same closing wells, rails and taps (flit130_edge_body):
# met1 rails to the outer edge, nwell/pwell ending fp::nw_enc or more beyond its n-/p-tap at lane 0.
# No dummy poly: the dummy row has no poly stripe to continue into the corner.
# Orientation: as flit130_edge (outer side x = 0; mirrored left-right at the right end).
# Check: connectivity (extracted nodes exactly VPWR, substrate VGND), Magic/KLayout DRC between taps
# and in the 2x2 array; no schematic devices (pins VPWR VGND), no vectors.
source [file join [file dirname [info script]] flit130_edge.tcl]

proc gen_flit130_corner {dir} {
    set cell flit130_corner
    set w [flit130_edge_w]
    flit130_edge_body $w
    paint::pin VPWR metal1 [expr {$w/2}] $fp::row_h 1 inout power
    paint::pin VGND metal1 [expr {$w/2}] 0 2 inout ground
    paint::finish $cell $dir $w
}
