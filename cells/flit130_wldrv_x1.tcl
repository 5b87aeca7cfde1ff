# flit130_wldrv_x1: word-line driver, row pitch. WWL = A & B & C, WWLB = !WWL (12 devices).
#   NAND3 (A B C -> Y), inverter Y -> WWL, buffer Y -> YB -> WWLB (two inverters).
#   WWLB is taken from the NAND through a buffer, not from WWL through an inverter: both word
#   lines are then one and two stages from Y with a lightly loaded middle node (with the first
#   sizing, pre-layout, WWLB = inv(WWL) gave about 3 us of skew at ss). Measured slopes and skew
#   with 16 extracted bitcells: docs/reports/wldrv.md (tcl/wldrv_report.tcl).
# Lanes (n strip / p strip), one finger per stage:
#   0 Y | 1 A | 2 n mid, p VPWR | 3 B | 4 n mid, p Y | 5 C | 6 rail | 7 Y | 8 WWL | 9 break |
#   10 YB | 11 Y | 12 rail | 13 YB | 14 WWLB
#   NAND nfet stack, Y to VGND: A (lane 1), B (lane 3), C (lane 5).
# flit130_wldrv_x2 (same proc, f = 2): two NAND3 stacks sharing Y, two fingers in the WWL and
#   WWLB inverters, no diffusion break:
#   0 rail | 1 C | 2 n mid, p Y | 3 B | 4 n mid, p VPWR | 5 A | 6 Y | 7 A | 8 | 9 B | 10 | 11 C |
#   12 rail | 13 Y | 14 WWL | 15 Y | 16 rail | 17 YB | 18 WWLB | 19 YB | 20 rail | 21 Y | 22 YB
#   each NAND nfet stack, Y to VGND: A, B, C.
# Tracks: inputs A r1, B r2, C r3 (met1 from the left edge x = 0 to their last gate); Y r4 (x2:
#   then r3 from lane 15 to 21); YB r2 near the output stages; WWL r1 and WWLB r4 from their output
#   columns to the right edge x = w, abutting a bitcell row's r1/r4 word lines.
#   No met2 in the cell: vertical met2 predecode lines may cross it anywhere. The tiler drops a
#   via1 (paint::via1) on A at (fp::m2_x 0, r1), B at (fp::m2_x 1, r2), C at (fp::m2_x 2, r3);
#   DRC-checked with full-height met2 lines there, between taps, rows mirrored. (Any x along a
#   track works if via pads on adjacent tracks do not share an x.)
# Check: LVS vs sch/<cell>.sch, extracted sim at 0.5 V tt/ss vs views/verilog (full truth table).
source [file join [file dirname [info script]] .. tcl paint.tcl]

proc gen_flit130_wldrv_x1 {dir} { flit130_wldrv_x1_gen flit130_wldrv_x1 1 $dir }

# li column joining the n and p contacts of lane k (an output node)
proc flit130_wldrv_x1_col {k} {
    set x [fp::lane_x $k]
    paint::dcont ndc $x [paint::ny]; paint::dcont pdc $x [paint::py]
    paint::livert $x [paint::ny] [paint::py]
    return $x
}
# p contact of lane k with an li stub down to track t and an mcon there
proc flit130_wldrv_x1_pstub {k t} {
    set x [fp::lane_x $k]
    paint::dcont pdc $x [paint::py]
    paint::livert $x [expr {[fp::trk_y $t] - $fp::licon/2}] [paint::py]
    paint::mcon $x [fp::trk_y $t]
    return $x
}
# poly contact of the gate at lane k shifted by s (away from a neighbouring li column) on track t,
# with an mcon onto that track; returns its x
proc flit130_wldrv_x1_pc {k s t} {
    set x [expr {[fp::lane_x $k] + $s}]
    paint::pcont $x [fp::trk_y $t]; paint::mcon $x [fp::trk_y $t]
    return $x
}
# met1 on track t between the centres of two contacts xa < xb (mcon covers included)
proc flit130_wldrv_x1_run {t xa xb} {
    set e [expr {$fp::licon/2 + $fp::m1_enc_l}]
    paint::m1trk $t [expr {$xa - $e}] [expr {$xb + $e}]
}

proc flit130_wldrv_x1_gen {cell f dir} {
    set L fp::lane_x
    set nudge 0.04   ;# poly-contact shift away from a neighbouring li column (li spacing)
    set e [expr {$fp::licon/2 + $fp::m1_enc_l}]
    set last [expr {$f == 1 ? 14 : 22}]
    set w [fp::cell_w $last]
    set r3 [fp::trk_y 3]; set r4 [fp::trk_y 4]
    paint::row $w
    if {$f == 1} {
        paint::strips 0 8; paint::strips 10 14
        set rails {6 12}; set prails {2}; set gates {1 3 5 7 11 13}
    } else {
        paint::strips 0 22
        set rails {0 12 16 20}; set prails {4 8}; set gates {1 3 5 7 9 11 13 15 17 19 21}
    }
    foreach k $rails { paint::railcont [$L $k] n; paint::railcont [$L $k] p }
    foreach k $prails { paint::railcont [$L $k] p }
    foreach k $gates { paint::lanegate $k }
    if {$f == 1} {
        # ---- NAND3: Y on lane 0 (n and p) and lane 4 (p); Y on r4 ----
        set xy [flit130_wldrv_x1_col 0]; paint::mcon $xy $r4
        flit130_wldrv_x1_pstub 4 4
        set xa [flit130_wldrv_x1_pc 1 $nudge 1]
        set xb [flit130_wldrv_x1_pc 3 0 2]
        set xc [flit130_wldrv_x1_pc 5 0 3]
        # ---- WWL inverter lanes 7/8; buffer Y -> YB (lanes 10/11) -> WWLB (lanes 13/14) ----
        set xl [flit130_wldrv_x1_col 8]
        flit130_wldrv_x1_pc 7 -$nudge 4
        set x10 [flit130_wldrv_x1_col 10]; paint::mcon $x10 [fp::trk_y 2]
        set x11 [flit130_wldrv_x1_pc 11 $nudge 4]
        set x13 [flit130_wldrv_x1_pc 13 -$nudge 2]
        flit130_wldrv_x1_run 4 $xy $x11
        flit130_wldrv_x1_run 2 $x10 $x13
        set xo [flit130_wldrv_x1_col 14]
    } else {
        # ---- two NAND3 stacks mirrored about Y (lane 6); Y also on p lanes 2 and 10; Y on r4 ----
        set x6 [flit130_wldrv_x1_col 6]; paint::mcon $x6 $r4
        set xy [flit130_wldrv_x1_pstub 2 4]
        flit130_wldrv_x1_pstub 10 4
        flit130_wldrv_x1_pc 1 0 3
        flit130_wldrv_x1_pc 3 0 2
        flit130_wldrv_x1_pc 5 -$nudge 1
        set xa [flit130_wldrv_x1_pc 7 $nudge 1]
        set xb [flit130_wldrv_x1_pc 9 0 2]
        set xc [flit130_wldrv_x1_pc 11 0 3]
        # ---- WWL inverter: fingers lanes 13/15, output 14; Y drops from r4 to r3 at lane 15 ----
        set xl [flit130_wldrv_x1_col 14]
        flit130_wldrv_x1_pc 13 -$nudge 4
        set x15 [flit130_wldrv_x1_pc 15 $nudge 4]
        paint::livert $x15 [expr {$r3 - $fp::licon/2}] $r4
        paint::mcon $x15 $r3
        flit130_wldrv_x1_run 4 $xy $x15
        # ---- buffer: Y -> YB (lanes 21/22) -> WWLB fingers (lanes 17/19, output 18) ----
        set x21 [flit130_wldrv_x1_pc 21 -$nudge 3]
        flit130_wldrv_x1_run 3 $x15 $x21
        set x22 [flit130_wldrv_x1_col 22]; paint::mcon $x22 [fp::trk_y 2]
        set x17 [flit130_wldrv_x1_pc 17 -$nudge 2]
        flit130_wldrv_x1_pc 19 $nudge 2
        flit130_wldrv_x1_run 2 $x17 $x22
        set xo [flit130_wldrv_x1_col 18]
    }
    # inputs from the left edge
    paint::m1trk 1 0 [expr {$xa + $e}]
    paint::m1trk 2 0 [expr {$xb + $e}]
    paint::m1trk 3 0 [expr {$xc + $e}]
    # WWL r1 and WWLB r4 from their output columns to the right edge
    paint::mcon $xl [fp::trk_y 1]
    paint::m1trk 1 [expr {$xl - $e}] $w
    paint::mcon $xo $r4
    paint::m1trk 4 [expr {$xo - $e}] $w
    # ports (order = schematic pin order)
    paint::pin A    metal1 0.1 [fp::trk_y 1] 1 input signal
    paint::pin B    metal1 0.1 [fp::trk_y 2] 2 input signal
    paint::pin C    metal1 0.1 [fp::trk_y 3] 3 input signal
    paint::pin WWL  metal1 [expr {$w - 0.1}] [fp::trk_y 1] 4 output signal
    paint::pin WWLB metal1 [expr {$w - 0.1}] $r4 5 output signal
    paint::pin VPWR metal1 0.1 $fp::row_h 6 inout power
    paint::pin VGND metal1 0.1 0 7 inout ground
    paint::finish $cell $dir $w
}
