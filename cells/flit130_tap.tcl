# flit130_tap: well-tap strap. N-tap in the nwell tied to VPWR, P-tap tied to VGND.
# Placed in every row at most fp::tap_pitch apart (LU.2/LU.3: every diffusion < 15 um from a tap).
# Check: connectivity (the extracted nwell node is VPWR and the substrate node is VGND).
source [file join [file dirname [info script]] .. tcl paint.tcl]

# the taps and rails; returns the width
proc flit130_tap_body {} {
    set w $fp::tap_w
    set xc [expr {$w/2.0}]
    set hw [expr {$fp::licon/2 + $fp::diff_enc + 0.1}]
    paint::row $w
    # n-tap (nsubdiff) in the nwell at the pfet strip height, p-tap at the nfet strip
    paint::rect nsubdiff [expr {$xc-$hw}] [fp::pdiff_y0] [expr {$xc+$hw}] [fp::pdiff_y1]
    paint::rect psubdiff [expr {$xc-$hw}] $fp::ndiff_y0 [expr {$xc+$hw}] [fp::ndiff_y1]
    set rc 0.0
    paint::dcont nsc $xc [paint::py]
    paint::livert $xc [paint::py] [expr {$fp::row_h + $fp::licon/2}]
    paint::cut mcon $xc $fp::row_h
    paint::dcont psc $xc [paint::ny]
    paint::livert $xc [expr {$rc - $fp::licon/2}] [paint::ny]
    paint::cut mcon $xc $rc
    return $w
}

proc gen_flit130_tap {dir} {
    set w [flit130_tap_body]
    set xc [expr {$w/2.0}]
    paint::pin VPWR metal1 $xc $fp::row_h 1 inout power
    paint::pin VGND metal1 $xc 0 2 inout ground
    paint::finish flit130_tap $dir $w
}
