# flit130 paint procedures, run inside Magic 8.3 with the sky130A tech.
# Lengths in um. Layer names are Magic's sky130A names (ndiff pdiff nfetlvt pfet poly
# ndc pdc pc locali mcon metal1 via1 metal2 nwell nsubdiff psubdiff nsc psc).
source [file join [file dirname [info script]] floorplan.tcl]

namespace eval paint {
    # pins painted by the last generator: {name layer x y index dir use} each
    variable pins {}
}

# device name (kit) -> Magic channel layer
proc paint::fetlayer {dev} {
    switch -- $dev {
        sky130_fd_pr__nfet_01v8     { return nfet }
        sky130_fd_pr__nfet_01v8_lvt { return nfetlvt }
        sky130_fd_pr__pfet_01v8     { return pfet }
        sky130_fd_pr__pfet_01v8_lvt { return pfetlvt }
        sky130_fd_pr__pfet_01v8_hvt { return pfethvt }
        default { error "paint::fetlayer: no Magic layer known for device '$dev'" }
    }
}

proc paint::rect {layer x0 y0 x1 y1} {
    foreach v [list $x0 $y0 $x1 $y1] {
        if {![string is double -strict $v]} { error "paint::rect $layer: bad coordinate '$v'" }
    }
    if {$x1 <= $x0 || $y1 <= $y0} { error "paint::rect $layer: empty box $x0 $y0 $x1 $y1" }
    set c {}
    foreach v [list $x0 $y0 $x1 $y1] { lappend c "[fp::snap $v]um" }
    box values {*}$c
    paint $layer
}

# a square contact of size s centred at (x,y)
proc paint::cut {layer x y {s 0.17}} {
    set h [expr {$s/2.0}]
    paint::rect $layer [expr {$x-$h}] [expr {$y-$h}] [expr {$x+$h}] [expr {$y+$h}]
}

# diffusion contact (ndc/pdc) with its li cover (li extends li_enc vertically)
proc paint::dcont {type x y} {
    paint::cut $type $x $y
    set h [expr {$fp::licon/2.0}]
    paint::rect locali [expr {$x-$h}] [expr {$y-$h-$fp::li_enc}] [expr {$x+$h}] [expr {$y+$h+$fp::li_enc}]
}

# poly contact centred at (x,y): poly pad (0.05 x, 0.08 y enclosure), pc, li (0.08 y)
proc paint::pcont {x y} {
    set h [expr {$fp::licon/2.0}]
    paint::rect poly [expr {$x-$h-$fp::pc_enc_s}] [expr {$y-$h-$fp::pc_enc_l}] \
                     [expr {$x+$h+$fp::pc_enc_s}] [expr {$y+$h+$fp::pc_enc_l}]
    paint::cut pc $x $y
    paint::rect locali [expr {$x-$h}] [expr {$y-$h-$fp::li_enc}] [expr {$x+$h}] [expr {$y+$h+$fp::li_enc}]
}

# mcon at (x,y) with a met1 cover (0.06 x, 0.03 y)
proc paint::mcon {x y} {
    set h [expr {$fp::licon/2.0}]
    paint::cut mcon $x $y
    paint::rect metal1 [expr {$x-$h-$fp::m1_enc_l}] [expr {$y-$h-$fp::m1_enc_s}] \
                       [expr {$x+$h+$fp::m1_enc_l}] [expr {$y+$h+$fp::m1_enc_s}]
}

# via1 at (x,y) with met1 and met2 covers (0.06 y, 0.03 x)
proc paint::via1 {x y} {
    set h [expr {$fp::via1/2.0}]
    paint::cut via1 $x $y $fp::via1
    foreach l {metal1 metal2} {
        paint::rect $l [expr {$x-$h-$fp::m1_enc_s}] [expr {$y-$h-$fp::m1_enc_l}] \
                       [expr {$x+$h+$fp::m1_enc_s}] [expr {$y+$h+$fp::m1_enc_l}]
    }
}

# transistor channel: gate of length L centred at x over diff [y0,y1]; poly runs [py0,py1]
proc paint::gate {dev x y0 y1 L py0 py1} {
    set h [expr {$L/2.0}]
    if {$py0 > $y0 - $fp::poly_ext || $py1 < $y1 + $fp::poly_ext} {
        error "paint::gate: poly must extend $fp::poly_ext past the diffusion"
    }
    paint::rect poly [expr {$x-$h}] $py0 [expr {$x+$h}] $py1
    paint::rect [paint::fetlayer $dev] [expr {$x-$h}] $y0 [expr {$x+$h}] $y1
}

# a label that is a port; dir is input/output/inout, use signal/power/ground
proc paint::pin {name layer x y idx dir use} {
    lappend paint::pins [list $name $layer $x $y $idx $dir $use]
    # a speck of the pin's layer under the label (inside the pin shape) so the label
    # names the net in this cell even when the shape itself lives in a subcell
    paint::rect $layer [expr {$x-0.05}] [expr {$y-0.05}] [expr {$x+0.05}] [expr {$y+0.05}]
    set c [list "[fp::snap $x]um" "[fp::snap $y]um" "[fp::snap $x]um" "[fp::snap $y]um"]
    box values {*}$c
    # label on the layer under the point
    label $name c $layer
    select area label
    port make $idx
    port use $use
    if {$use eq "power" || $use eq "ground"} { port class bidirectional } \
    elseif {$dir eq "input"} { port class input } else { port class output }
    select clear
}

# standard row: rails (met1) centred on the row edges (shared by mirrored rows),
# nwell over the upper part, pwell under the lower; width w
proc paint::row {w} {
    paint::rect metal1 0 [expr {-$fp::rail_w}] $w $fp::rail_w
    paint::rect metal1 0 [expr {$fp::row_h-$fp::rail_w}] $w [expr {$fp::row_h+$fp::rail_w}]
    paint::rect nwell 0 $fp::nwell_y0 $w $fp::row_h
    paint::rect pwell 0 0 $w $fp::nwell_y0
}

# rail contact at lane x: diffusion contact in the strip, li to the rail, mcon on the row edge
proc paint::railcont {x side} {
    set rc 0.0
    if {$side eq "n"} {
        set yc [expr {($fp::ndiff_y0 + [fp::ndiff_y1])/2.0}]
        paint::dcont ndc $x $yc
        paint::rect locali [expr {$x-$fp::li_w/2}] [expr {$rc-$fp::licon/2}] [expr {$x+$fp::li_w/2}] $yc
        paint::cut mcon $x $rc
    } else {
        set yc [expr {([fp::pdiff_y0] + [fp::pdiff_y1])/2.0}]
        paint::dcont pdc $x $yc
        set yr $fp::row_h
        paint::rect locali [expr {$x-$fp::li_w/2}] $yc [expr {$x+$fp::li_w/2}] [expr {$yr+$fp::licon/2}]
        paint::cut mcon $x $yr
    }
}

# diffusion strips between lane a and lane b (contacts at both ends)
proc paint::strips {a b} {
    set x0 [expr {[fp::lane_x $a] - $fp::licon/2 - $fp::diff_enc}]
    set x1 [expr {[fp::lane_x $b] + $fp::licon/2 + $fp::diff_enc}]
    paint::rect ndiff $x0 $fp::ndiff_y0 $x1 [fp::ndiff_y1]
    paint::rect pdiff $x0 [fp::pdiff_y0] $x1 [fp::pdiff_y1]
}

proc paint::ny {} { expr {($fp::ndiff_y0 + [fp::ndiff_y1])/2.0} }
proc paint::py {} { expr {([fp::pdiff_y0] + [fp::pdiff_y1])/2.0} }

# vertical li strip at x between y0 and y1
proc paint::livert {x y0 y1} {
    paint::rect locali [expr {$x-$fp::li_w/2}] $y0 [expr {$x+$fp::li_w/2}] $y1
}
# horizontal met1 track at row k from x0 to x1
proc paint::m1trk {k x0 x1} {
    set y [fp::trk_y $k]
    paint::rect metal1 $x0 [expr {$y-$fp::trk_h/2}] $x1 [expr {$y+$fp::trk_h/2}]
}

# gate at lane k: shared (poly through the channel) or split (n and p with own poly ends)
# nend/pend: y where the n/p poly ends in the channel (pad centre); {} = shared.
# A shared gate is nl wide over ndiff and pl wide over pdiff; where they differ the step
# between the two widths is at y = step (default: the top of a poly-contact pad on track r2,
# so that pads on r1/r2 meet the narrow part and pads on r3/r4 the wide part, leaving no notch).
proc paint::lanegate {k {nend {}} {pend {}} {step {}}} {
    set x [fp::lane_x $k]
    set ny0 $fp::ndiff_y0; set ny1 [fp::ndiff_y1]
    set py0 [fp::pdiff_y0]; set py1 [fp::pdiff_y1]
    set e $fp::poly_ext
    if {$step eq ""} { set step [expr {[fp::trk_y 2] + $fp::licon/2 + $fp::pc_enc_l}] }
    if {$nend eq ""} {
        paint::gate $sizing::ndev $x $ny0 $ny1 $sizing::nl [expr {$ny0-$e}] $step
        paint::gate $sizing::pdev $x $py0 $py1 $sizing::pl $step [expr {$py1+$e}]
    } else {
        paint::gate $sizing::ndev $x $ny0 $ny1 $sizing::nl [expr {$ny0-$e}] $nend
        paint::gate $sizing::pdev $x $py0 $py1 $sizing::pl $pend [expr {$py1+$e}]
    }
}

# via1 with met1/met2 covers 0.32 x 0.26 (0.085 / 0.055 enclosure, long side along x), for
# landings that must fit a single met1 row over a strip
proc paint::via1h {x y} {
    set h [expr {$fp::via1/2.0}]
    set e [expr {$h + $fp::m1_enc_s}]
    paint::cut via1 $x $y $fp::via1
    foreach l {metal1 metal2} { paint::rect $l [expr {$x-$e}] [expr {$y-$h}] [expr {$x+$e}] [expr {$y+$h}] }
}

# met2 wire between two points (horizontal or vertical), ends squared by half a width
proc paint::m2wire {x0 y0 x1 y1} {
    set h [expr {$fp::m2_w/2.0}]
    paint::rect metal2 [expr {min($x0,$x1)-$h}] [expr {min($y0,$y1)-$h}] [expr {max($x0,$x1)+$h}] [expr {max($y0,$y1)+$h}]
}

# shared gate at lane k (paint::lanegate) whose channel part is as wide as the wider of the
# two device lengths from poly.4 above the n strip up to the nwell edge, so that a pad or a poly
# branch below the n/p length step leaves no poly notch
proc paint::widegate {k} {
    set poly_diff 0.075                              ;# poly.4 poly to diffusion
    paint::lanegate $k
    set x [fp::lane_x $k]
    set h [expr {max($sizing::nl, $sizing::pl)/2.0}]
    set y0 [expr {[fp::ndiff_y1] + $poly_diff}]
    if {$fp::nwell_y0 > $y0} { paint::rect poly [expr {$x-$h}] $y0 [expr {$x+$h}] $fp::nwell_y0 }
}

# dog-leg of a split clock gate's two pads (C2MOS feedback, as in the bitcell's lane 7):
# the two li columns li_sp apart; the p pad kept poly_sp from the shared gate two lanes to the
# right (its width set by pl); the n pad takes the rest. Returns {offa offb}: the n pad at
# x - offa, the p pad at x + offb.
proc paint::dogleg {} {
    set offb [expr {$fp::lane*2 - $sizing::pl/2 - $fp::poly_sp - $fp::licon/2 - $fp::pc_enc_s}]
    set offb [expr {min($offb, ($fp::li_w + $fp::li_sp)/2.0)}]
    return [list [expr {$fp::li_w + $fp::li_sp - $offb}] $offb]
}

# the split gate at x (painted by paint::lanegate k r1 r4) with dog-legged pads: the n gate's pad
# on r1 left of x with an li column up to an mcon on track r4, the p gate's pad on r4 right of x
# with an li column down to an mcon on track r1. So the n gate joins the r4 net, the p gate r1.
proc paint::dogleggate {x} {
    lassign [paint::dogleg] offa offb
    set r1 [fp::trk_y 1]; set r4 [fp::trk_y 4]
    set hc [expr {$fp::licon/2}]
    set pcs [expr {$hc + $fp::pc_enc_s}]
    set xa [expr {$x - $offa}]; set xb [expr {$x + $offb}]
    paint::pcont $xa $r1
    paint::rect poly [expr {$xa-$pcs}] [expr {$r1-$hc-$fp::pc_enc_l}] [expr {$x+$sizing::nl/2}] [expr {$r1+$hc+$fp::pc_enc_l}]
    paint::livert $xa $r1 [expr {$r4+$hc}]
    paint::mcon $xa $r4
    paint::pcont $xb $r4
    paint::rect poly [expr {$x-$sizing::pl/2}] [expr {$r4-$hc-$fp::pc_enc_l}] [expr {$xb+$pcs}] [expr {$r4+$hc+$fp::pc_enc_l}]
    paint::livert $xb [expr {$r1-$hc}] $r4
    paint::mcon $xb $r1
    return [list $xa $xb]
}

# write the cell: save .mag and GDS into dir; returns the cell width
proc paint::finish {cell dir w} {
    select top cell
    # FIXED_BBOX is given in lambda (0.01 um with the sky130A magicrc), not internal units
    set u [list 0 0 [expr {round($w/$fp::lambda)}] [expr {round($fp::row_h/$fp::lambda)}]]
    property FIXED_BBOX $u
    file mkdir $dir
    save [file join $dir $cell.mag]
    gds write [file join $dir $cell.gds]
    return $w
}

# via2 at (x,y): contact, met2 cover with the via2.4a extension along dir (h: x, v: y),
# met3 cover (met3.4); the met3 cover is square, callers give it area with a wire
proc paint::via2 {x y {dir h}} {
    set h [expr {$fp::via2/2.0}]
    set e [expr {$h + $fp::via2_m2x}]
    paint::cut via2 $x $y $fp::via2
    if {$dir eq "h"} {
        paint::rect metal2 [expr {$x-$e}] [expr {$y-$h}] [expr {$x+$e}] [expr {$y+$h}]
    } else {
        paint::rect metal2 [expr {$x-$h}] [expr {$y-$e}] [expr {$x+$h}] [expr {$y+$e}]
    }
    set m [expr {$h + $fp::via2_m3}]
    paint::rect metal3 [expr {$x-$m}] [expr {$y-$m}] [expr {$x+$m}] [expr {$y+$m}]
}
# via3 at (x,y): contact, met3 cover with the via3.5 extension along dir, met4 cover
proc paint::via3 {x y {dir h}} {
    set h [expr {$fp::via3/2.0}]
    set e [expr {$h + $fp::via3_m3x}]
    paint::cut via3 $x $y $fp::via3
    if {$dir eq "h"} {
        paint::rect metal3 [expr {$x-$e}] [expr {$y-$h}] [expr {$x+$e}] [expr {$y+$h}]
    } else {
        paint::rect metal3 [expr {$x-$h}] [expr {$y-$e}] [expr {$x+$h}] [expr {$y+$e}]
    }
    set m [expr {$h + $fp::via3_m4}]
    paint::rect metal4 [expr {$x-$m}] [expr {$y-$m}] [expr {$x+$m}] [expr {$y+$m}]
}
# wire of layer (metal2/metal3/metal4) and width wd between two points (one of x or y equal)
proc paint::wire {layer wd x0 y0 x1 y1} {
    set h [expr {$wd/2.0}]
    paint::rect $layer [expr {min($x0,$x1)-$h}] [expr {min($y0,$y1)-$h}] [expr {max($x0,$x1)+$h}] [expr {max($y0,$y1)+$h}]
}
proc paint::m3wire {x0 y0 x1 y1} { paint::wire metal3 [expr {$fp::via2 + 2*$fp::via2_m3}] $x0 $y0 $x1 $y1 }
