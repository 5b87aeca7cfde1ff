# flit130_predec2to4: 2-to-4 predecoder, row pitch (36 devices).
#   Y_i = EN & (A1A0 == i), active high: per output a NAND3 (A0x, A1x, EN) and an inverter;
#   input inverters A0 -> A0B, A1 -> A1B.
# Segments (lanes), each NAND3 + inverter in one diffusion strip, relative lanes 0..8:
#   0 nout | 1 A0x | 2 n mid, p VPWR | 3 A1x | 4 n mid, p nout | 5 EN | 6 rail | 7 nout | 8 Y_i
#   nfet stack, nout to VGND: A0x, A1x, EN. Mirrored segments count the relative lanes from the right.
#   lanes  0-8  Y1 (mirrored)  | 10-18 Y0 (mirrored) | 20-24 input inverters:
#   20 A1B | 21 A1 | 22 rail | 23 A0 | 24 A0B | 26-34 Y2 | 36-44 Y3   (9, 19, 25, 35: breaks)
# The NAND output (nout) is joined in li only: a horizontal li line at the height of track r1 (Y1,
#   Y3) or r4 (Y0, Y2) from the relative-lane-0 column to the inverter gate (relative lane 7), so
#   the four met1 tracks stay free for the buses; a segment's three gates tap the other tracks.
# Buses (met1): r1 A0B (lanes 17-27, from the inverter at 24 to Y0 and Y2) and the outputs;
#   r2 EN (full width); r3 A1B (lanes 5-19) and A1 (lane 21 to the right edge);
#   r4 A0 (left edge to lane 37, passing over the r4-level li of Y0 and Y2).
# Pins: A0 met1 r4 at the left edge, EN met1 r2 at both edges, A1 met1 r3 at the right edge;
#   Y1 (lane 0, to the left edge), Y0 (lane 10), Y2 (lane 34), Y3 (lane 44, to the right edge)
#   are met1 pads on r1 for a via1 from a vertical met2 predecode line. No met2 in the cell.
# Check: LVS vs sch/flit130_predec2to4.sch, extracted sim at 0.5 V tt/ss vs the Verilog model on
#   all 8 input combinations and the transitions between them.
source [file join [file dirname [info script]] .. tcl paint.tcl]

# li column joining the n and p contacts at x
proc flit130_predec2to4_col {x} {
    paint::dcont ndc $x [paint::ny]; paint::dcont pdc $x [paint::py]
    paint::livert $x [paint::ny] [paint::py]
}
# poly contact at x on track t with its mcon
proc flit130_predec2to4_pc {x t} {
    paint::pcont $x [fp::trk_y $t]; paint::mcon $x [fp::trk_y $t]
}

# one NAND3 + inverter segment starting at lane s; d = 1 (output on the right) or -1 (mirrored);
# lv = track whose height carries the nout li line; ta/tb/te = tracks of A0x, A1x, EN.
# Returns {x of the A0x contact, x of the A1x contact, x of the output column}.
proc flit130_predec2to4_seg {s d lv ta tb te} {
    set nudge 0.04   ;# poly-contact shift away from a neighbouring li column (li spacing)
    set X [list]
    for {set k 0} {$k <= 8} {incr k} {
        lappend X [fp::lane_x [expr {$d > 0 ? $s + $k : $s + 8 - $k}]]
    }
    paint::strips $s [expr {$s + 8}]
    paint::railcont [lindex $X 6] n; paint::railcont [lindex $X 6] p
    paint::railcont [lindex $X 2] p
    foreach k {1 3 5 7} { paint::lanegate [expr {$d > 0 ? $s + $k : $s + 8 - $k}] }
    set yl [fp::trk_y $lv]
    set h [expr {$fp::licon/2}]
    # nout: column at relative lane 0, p contact at 4 with a stub to the li line, line to lane 7
    flit130_predec2to4_col [lindex $X 0]
    paint::dcont pdc [lindex $X 4] [paint::py]
    paint::livert [lindex $X 4] [expr {$yl - $h}] [paint::py]
    set x7 [expr {[lindex $X 7] - $d*$nudge}]
    paint::pcont $x7 $yl
    set xa [expr {min([lindex $X 0], $x7) - $h}]
    set xb [expr {max([lindex $X 0], $x7) + $h}]
    paint::rect locali $xa [expr {$yl - $h}] $xb [expr {$yl + $h}]
    # gates: away from the nout column (1) and from the stub at 4 (3 and 5)
    set xa0 [expr {[lindex $X 1] + $d*$nudge}]; flit130_predec2to4_pc $xa0 $ta
    set xa1 [expr {[lindex $X 3] - $d*$nudge}]; flit130_predec2to4_pc $xa1 $tb
    flit130_predec2to4_pc [expr {[lindex $X 5] + $d*$nudge}] $te
    # output column with its mcon on r1
    set xo [lindex $X 8]
    flit130_predec2to4_col $xo
    paint::mcon $xo [fp::trk_y 1]
    return [list $xa0 $xa1 $xo]
}

proc gen_flit130_predec2to4 {dir} {
    set cell flit130_predec2to4
    set L fp::lane_x
    set nudge 0.04
    set e [expr {$fp::licon/2 + $fp::m1_enc_l}]
    set h [expr {$fp::licon/2}]
    set w [fp::cell_w 44]
    paint::row $w
    #                                    s  d lv A0x A1x EN
    lassign [flit130_predec2to4_seg  0 -1 1 4 3 2] a0_1 a1_1 y1
    lassign [flit130_predec2to4_seg 10 -1 4 1 3 2] a0_0 a1_0 y0
    lassign [flit130_predec2to4_seg 26  1 4 1 3 2] a0_2 a1_2 y2
    lassign [flit130_predec2to4_seg 36  1 1 4 3 2] a0_3 a1_3 y3
    # ---- input inverters: 20 A1B | 21 A1 | 22 rail | 23 A0 | 24 A0B ----
    paint::strips 20 24
    paint::railcont [$L 22] n; paint::railcont [$L 22] p
    paint::lanegate 21; paint::lanegate 23
    flit130_predec2to4_col [$L 20]
    flit130_predec2to4_col [$L 24]
    # A1B leaves its column through an li stub into break lane 19 (r3 is A1 right of lane 21)
    set xb1 [expr {[$L 19] + $nudge}]
    paint::rect locali [expr {$xb1 - $h}] [expr {[fp::trk_y 3] - $h}] [$L 20] [expr {[fp::trk_y 3] + $h}]
    paint::mcon $xb1 [fp::trk_y 3]
    set xg1 [expr {[$L 21] + $nudge}]; flit130_predec2to4_pc $xg1 3
    set xg0 [expr {[$L 23] - $nudge}]; flit130_predec2to4_pc $xg0 4
    paint::mcon [$L 24] [fp::trk_y 1]
    # ---- buses ----
    paint::m1trk 1 [expr {$a0_0 - $e}] [expr {$a0_2 + $e}]         ;# A0B
    paint::m1trk 2 0 $w                                             ;# EN
    paint::m1trk 3 [expr {$a1_1 - $e}] [expr {$xb1 + $e}]          ;# A1B
    paint::m1trk 3 [expr {$xg1 - $e}] $w                            ;# A1
    paint::m1trk 4 0 [expr {$a0_3 + $e}]                            ;# A0
    # ---- output pads on r1 (met1 area: at least m1_pad long) ----
    set p [expr {$fp::m1_pad/2}]
    paint::m1trk 1 0 [expr {$y1 + $e}]
    paint::m1trk 1 [expr {$y0 - $p}] [expr {$y0 + $p}]
    paint::m1trk 1 [expr {$y2 - $p}] [expr {$y2 + $p}]
    paint::m1trk 1 [expr {$y3 - $e}] $w
    # ports (order = schematic pin order); labels beside the mcons
    set r1 [fp::trk_y 1]
    paint::pin A0   metal1 0.1 [fp::trk_y 4] 1 input signal
    paint::pin A1   metal1 [expr {$w - 0.1}] [fp::trk_y 3] 2 input signal
    paint::pin EN   metal1 0.1 [fp::trk_y 2] 3 input signal
    paint::pin Y0   metal1 [expr {$y0 - 0.15}] $r1 4 output signal
    paint::pin Y1   metal1 0.1 $r1 5 output signal
    paint::pin Y2   metal1 [expr {$y2 + 0.15}] $r1 6 output signal
    paint::pin Y3   metal1 [expr {$w - 0.1}] $r1 7 output signal
    paint::pin VPWR metal1 0.1 $fp::row_h 8 inout power
    paint::pin VGND metal1 0.1 0 9 inout ground
    paint::finish $cell $dir $w
}
