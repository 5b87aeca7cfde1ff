# flit130 floorplan: the one source of truth for every geometric number.
# All lengths in um. Generators, the tiler, checkers and docs read these values.
# docs/floorplan.md explains each number; tests check that the doc quotes these values.
source [file join [file dirname [info script]] sizing.tcl]

namespace eval fp {
    # ---- sky130 rules used by the generators (from the sky130 periphery rules) ----
    variable grid       0.005   ;# manufacturing grid (= Magic internal unit with the kit magicrc)
    variable lambda     0.01    ;# Magic lambda (unit of the FIXED_BBOX property)
    variable diff_sp    0.27    ;# difftap.3  diff to diff
    variable poly_sp    0.21    ;# poly.2
    variable poly_ext   0.13    ;# poly.8     gate extension past diff
    variable licon      0.17    ;# licon.1    contact cut
    variable licon_gate 0.055   ;# licon.11   diff contact to gate
    variable diff_enc   0.06    ;# licon.5    diff enclosure of contact (one direction)
    variable pc_diff    0.19    ;# licon.14   poly contact to diff
    variable pc_pdiff   0.235   ;# licon.9 + psdm.5a  poly contact to pdiff
    variable pc_enc_s   0.05    ;# licon.8    poly enclosure of contact
    variable pc_enc_l   0.08    ;# licon.8a   poly enclosure, one direction
    variable li_enc     0.08    ;# li.5       li enclosure of contact, one direction
    variable li_w       0.17    ;# li.1
    variable li_sp      0.17    ;# li.3
    variable m1_enc_s   0.03    ;# ct.4/via.4a  met1 enclosure of mcon/via1
    variable m1_enc_l   0.06    ;# met1.5 / via.5a one direction
    variable m1_w       0.14    ;# met1.1
    variable m1_sp      0.14    ;# met1.2
    variable m1_pad     0.40    ;# length of a met1 pin pad on a track (met1.6 area >= 0.083)
    variable via1       0.26    ;# Magic's via1 contact (0.15 cut + 0.055 each side)
    variable m2_w       0.14    ;# met2.1
    variable nw_enc     0.18    ;# nwell.5  nwell enclosure of pdiff
    variable nw_ndiff   0.34    ;# diff/tap.9  ndiff to nwell
    variable lu_max     15.0    ;# LU.2/LU.3 max distance from diffusion to a tap

    # ---- row and bitcell tile ----
    variable lane       0.30    ;# pitch of the lanes (gate / contact columns)
    # row_h (row height, all leaves) is derived below from the strips and tracks
    variable bit_lanes  10      ;# bitcell uses lanes 0..10; its width is fp::cell_w 10
    variable lane0      0.345   ;# x of lane 0 (first contact column) in a leaf
    variable rail_w     0.24    ;# met1 rail half-width: rails are 0.48 wide, centred on the row edges
    variable ndiff_y0   0.30    ;# bottom of ndiff strip
    variable nwell_y0   1.70    ;# nwell bottom edge inside a row; nwell runs to the top edge
    # channel track rows between the strips (met1 horizontal), bottom to top
    variable trk_pitch  0.48
    variable trk_h      0.23    ;# met1 track height (mcon + 0.03 each side)
    # word lines: met1 tracks r1 (WWL) and r4 (WWLB), full cell width
    # ---- column (bitline) tracks: met2 vertical ----
    variable m2_pitch   0.46
    variable m2_off     0.23    ;# first met2 track centre from the cell's left edge
    variable wbl_track  2       ;# WBL on met2 track 2 (x = m2_off + 2*m2_pitch)
    # ---- taps and power ----
    variable tap_w      0.92    ;# tap cell width
    variable tap_pitch  25.0    ;# max distance between tap cells in a row (each side < lu_max)
}

# derived values (computed, never typed twice)
proc fp::ndiff_y1 {} { expr {$fp::ndiff_y0 + $sizing::nw} }
proc fp::pdiff_y1 {} { expr {$fp::row_h - $fp::ndiff_y0} }
proc fp::pdiff_y0 {} { expr {[fp::pdiff_y1] - $sizing::pw} }
proc fp::trk_y {k} {
    # centre of channel track row k (1..4)
    set r1 [expr {[fp::ndiff_y1] + $fp::pc_diff + $fp::licon/2.0}]
    return [fp::snap [expr {$r1 + ($k-1)*$fp::trk_pitch}]]
}
proc fp::lane_x {k} { fp::snap [expr {$fp::lane0 + $k*$fp::lane}] }
proc fp::m2_x {k} { fp::snap [expr {$fp::m2_off + $k*$fp::m2_pitch}] }
# width of a leaf whose last lane is k: diffusion edge + half diff spacing, rounded up to met2 tracks
proc fp::cell_w {k} {
    set edge [expr {[fp::lane_x $k] + $fp::licon/2 + $fp::diff_enc + $fp::diff_sp/2}]
    fp::snap [expr {ceil($edge/$fp::m2_pitch - 1e-9)*$fp::m2_pitch}]
}
proc fp::bit_w {} { fp::cell_w $fp::bit_lanes }
proc fp::snap {v} { expr {round($v/$fp::grid)*$fp::grid} }

# row height: ndiff strip, tracks r1..r4, poly-contact clearance to pdiff, pdiff strip, and the
# same margin to the top edge as at the bottom; rounded up to 0.01 um
proc fp::derive_row_h {} {
    set top [expr {[fp::trk_y 4] + $fp::licon/2 + $fp::pc_pdiff + $sizing::pw + $fp::ndiff_y0}]
    expr {ceil($top*100 - 1e-6)/100.0}
}
set fp::row_h [fp::derive_row_h]
if {$fp::nwell_y0 < [fp::ndiff_y1] + $fp::nw_ndiff || $fp::nwell_y0 > [fp::pdiff_y0] - $fp::nw_enc} {
    error "floorplan: nwell edge $fp::nwell_y0 violates the ndiff/pdiff spacing for these device widths"
}

# ---- upper metals and the macro (docs/macro.md, docs/floorplan.md "Macro") ----
namespace eval fp {
    variable via2       0.28    ;# Magic's via2 contact (0.20 cut + 0.04 met2 enclosure each side)
    variable via2_m2x   0.045   ;# via2.4a: extra met2 on one pair of opposite sides
    variable via2_m3    0.025   ;# met3.4: met3 around the via2 contact
    variable via3       0.32    ;# Magic's via3 contact (0.20 cut + 0.06 met3 enclosure)
    variable via3_m3x   0.03    ;# via3.5: extra met3 on one pair of opposite sides
    variable via3_m4    0.005   ;# met4.3: met4 around the via3 contact
    variable m3_w       0.30    ;# met3.1
    variable m3_sp      0.30    ;# met3.2
    variable m3_area    0.24    ;# met3.6 minimum area (um^2)
    variable m4_w       0.30    ;# met4.1
    variable m4_sp      0.30    ;# met4.2
    variable m2_sp      0.14    ;# met2.2
    # macro tiler
    variable grp_rows   4       ;# word rows per level-1 read group (the mux4's fan-in)
    variable grp_gap    0.66    ;# gap between read groups: VPWR rail of the group below vs VGND
                                 # rail of the next mux4 row (2 x rail_w + met1 spacing, rounded up)
    variable rail_split 0.40    ;# rows that share a rail but not a contact grid (mux4 over tapwl, taps
                                 # over a wldrv) sit this far apart: their rail contacts 0.40 apart
                                 # (mcon 0.17 + mcon.2 0.19), the rails still overlap, nwell joined
    variable lane3      0.65    ;# pitch of the met3 read trunks in a bit slice (0.33 via2 pad + met3 spacing)
    variable chan_lvl   0.50    ;# pitch of the met2 jog levels in a routing channel
    variable slice_cols 2       ;# bit slice = bitcell column + one column of tapwl (the mux4 is 2 columns)
    variable strap_every 4      ;# a strap column after every 4 bit slices
    variable strap_taps 4       ;# strap column = 4 tap cells; a VPWR and a VGND met4 strap, 1.59 wide (a via4 lands on each)
}

# pitch of the met4 strap columns in the macro: four 2-column bit slices and the strap column
proc fp::strap_pitch {} {
    fp::snap [expr {$fp::strap_every * $fp::slice_cols * [fp::bit_w] + $fp::strap_taps * $fp::tap_w}]
}
