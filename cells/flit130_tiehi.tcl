# flit130_tiehi: tie-high. MN (diode, gate=drain=tn) holds tn low; MP (gate tn) drives HI.
# Check (DC, stated): HI >= 0.9*VDD with its load, at 0.5 V tt and ss.
# Lanes: 0 rail | 1 shared gate tn | 2 n: tn (to the gate), p: HI
source [file join [file dirname [info script]] .. tcl paint.tcl]

proc gen_flit130_tiehi {dir} { gen_tie flit130_tiehi HI $dir }

# shared by tiehi and tielo: the diode side ties the gate, the other side is the output
proc gen_tie {cell out dir} {
    set w [fp::cell_w 2]
    set x1 [fp::lane_x 1]; set x2 [fp::lane_x 2]
    if {$out eq "HI"} {
        set dside n; set oside p; set dtrk 1; set otrk 3
    } else {
        set dside p; set oside n; set dtrk 4; set otrk 2
    }
    paint::row $w
    paint::strips 0 2
    paint::railcont [fp::lane_x 0] n; paint::railcont [fp::lane_x 0] p
    paint::lanegate 1
    set yd [fp::trk_y $dtrk]; set yo [fp::trk_y $otrk]
    set ny [paint::ny]; set py [paint::py]
    # diode: drain contact on lane 2 tied to the gate's poly contact on lane 1
    if {$dside eq "n"} {
        paint::dcont ndc $x2 $ny; paint::livert $x2 $ny $yd
        paint::dcont pdc $x2 $py; paint::livert $x2 $yo $py
    } else {
        paint::dcont pdc $x2 $py; paint::livert $x2 $yd $py
        paint::dcont ndc $x2 $ny; paint::livert $x2 $ny $yo
    }
    paint::pcont $x1 $yd
    set hh [expr {$fp::licon/2 + $fp::li_enc}]
    paint::rect locali $x1 [expr {$yd-$hh}] [expr {$x2+$fp::li_w/2}] [expr {$yd+$hh}]
    # output on met1
    paint::mcon $x2 $yo
    paint::m1trk $otrk [expr {$x1-0.1}] [expr {$x2+$fp::licon/2+$fp::m1_enc_l}]
    paint::pin $out  metal1 $x1 $yo 1 output signal
    paint::pin VPWR metal1 0.1 $fp::row_h 2 inout power
    paint::pin VGND metal1 0.1 0 3 inout ground
    paint::finish $cell $dir $w
}
