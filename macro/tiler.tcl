# flit130 macro tiler (run inside Magic by macro/build.tcl): places the release-1 leaves by the
# floorplan rules and routes them into flit130_ram<WORDS>x<BITS>. Architecture, clocking and the
# netlist this layout must realise: docs/macro.md. Geometry: docs/floorplan.md ("Macro").
# Every number comes from tcl/floorplan.tcl / tcl/sizing.tcl or from the leaves' own pins.
source [file join [file dirname [info script]] .. tcl tile.tcl]
source [file join [file dirname [info script]] arch.tcl] ;# mac::check_params (the sizes it can build), mac::cell_holds_d

namespace eval mac {
    variable W; variable B; variable AW
    variable pin_len 0.50  ;# length of a signal pin's met2 shape at the macro edge
    variable name
    variable rows {}       ;# {kind y flip} bottom to top (kind: B A L2 L3 OL WD DL)
    variable chans         ;# channel name -> {y0 y1}
    array set chans {}
    variable x             ;# named x positions
    array set x {}
    variable bus           ;# bus net -> x of its met2 line in zone B
    array set bus {}
    variable busy          ;# bus net -> list of y where it is tapped (for the line extent)
    array set busy {}
    variable grp           ;# group g -> y of its mux4 row
    array set grp {}
    variable labels {}     ;# {name layer x y} top-level port labels
    variable stacks {}     ;# {x y} of every via stack (mac::stack)
}

proc mac::log2 {n} { set k 0; while {(1 << $k) < $n} { incr k }; return $k }

# pin {x y layer} of leaf c (cell coordinates)
proc mac::pin {c name} {
    foreach p $tile::pins($c) {
        if {[lindex $p 0] eq $name} { return [list [lindex $p 2] [lindex $p 3] [lindex $p 1]] }
    }
    error "mac::pin: leaf $c has no pin $name"
}
proc mac::piny {c name} { lindex [mac::pin $c $name] 1 }
proc mac::pinx {c name} { lindex [mac::pin $c $name] 0 }
# y of a leaf-local y in a row placed at y0 (flipped or not)
proc mac::ry {y0 flip ly} { expr {$flip ? $y0 + $fp::row_h - $ly : $y0 + $ly} }

# ---------------------------------------------------------------- x plan
proc mac::xplan {nbus} {
    variable x
    variable B
    set tw $fp::tap_w
    set sw [expr {$fp::slice_cols * [fp::bit_w]}]
    set stw [expr {$fp::strap_taps * $tw}]
    set x(edgeL) $x(x0)
    set x(tapL)  [expr {$x(x0) + $tw}]
    set x(busL)  [expr {$x(x0) + 2*$tw}]
    set x(nbus)  $nbus
    set nb [expr {int(ceil(($nbus + 1) * $fp::m2_pitch / $tw))}]
    set x(nbtaps) $nb
    set x(strapL) [expr {$x(busL) + $nb*$tw}]
    set x(W) [expr {$x(strapL) + $stw}]
    set x(S0) [expr {$x(W) + 2*[fp::bit_w]}]
    set x(straps) [list $x(strapL)]
    set xs $x(S0)
    for {set s 0} {$s < $B} {incr s} {
        if {$s > 0 && $s % $fp::strap_every == 0} { lappend x(straps) $xs; set xs [expr {$xs + $stw}] }
        set x(s,$s) $xs
        set xs [expr {$xs + $sw}]
    }
    set x(strapR) $xs
    lappend x(straps) $xs
    set x(tapR) [expr {$xs + $stw}]
    set x(edgeR) [expr {$x(tapR) + $tw}]
    set x(end) [expr {$x(edgeR) + $tw}]
    set x(sw) $sw
    set x(stw) $stw
}

# bus line x for net i (zone B)
proc mac::busx {i} {
    variable x
    fp::snap [expr {$x(busL) + $fp::m2_pitch * ($i + 1)}]
}

# ---------------------------------------------------------------- rows
# list of {cell x ?id?} for a row of kind k (r: the word row of a bitcell row, whose cells are
# named bit_r<r>_b<bit>: the extraction's node names then say which word and bit a node is)
proc mac::row_cells {k {r ""}} {
    variable x
    variable B
    set tw $fp::tap_w
    set cells [list [list flit130_edge $x(edgeL)] [list flit130_tap $x(tapL)]]
    for {set i 0} {$i < $x(nbtaps)} {incr i} { lappend cells [list flit130_tap [expr {$x(busL) + $i*$tw}]] }
    set strapcell [expr {$k eq "B" ? "flit130_tapwl" : "flit130_tap"}]
    for {set i 0} {$i < $fp::strap_taps} {incr i} { lappend cells [list flit130_tap [expr {$x(strapL) + $i*$tw}]] }
    if {$k eq "B"} {
        lappend cells [list flit130_wldrv_x2 $x(W)]
    } else {
        set n [expr {int(round(2*[fp::bit_w]/$tw))}]
        for {set i 0} {$i < $n} {incr i} { lappend cells [list flit130_tap [expr {$x(W) + $i*$tw}]] }
    }
    set bw [fp::bit_w]
    set ctaps [expr {int(round($bw/$tw))}]
    foreach xs [lrange $x(straps) 1 end-1] {
        for {set i 0} {$i < $fp::strap_taps} {incr i} { lappend cells [list $strapcell [expr {$xs + $i*$tw}]] }
    }
    for {set s 0} {$s < $B} {incr s} {
        set xs $x(s,$s)
        switch -- $k {
            B  { lappend cells [list flit130_bitcell $xs [mac::bitname $r $s]]
                 for {set i 0} {$i < $ctaps} {incr i} { lappend cells [list flit130_tapwl [expr {$xs + $bw + $i*$tw}]] } }
            A - L2 { lappend cells [list flit130_mux4_tg $xs] }
            L3 { lappend cells [list flit130_mux2_tg $xs]
                 for {set i 0} {$i < $ctaps} {incr i} { lappend cells [list flit130_tap [expr {$xs + $bw + $i*$tw}]] } }
            OL { lappend cells [list flit130_outlatch $xs] }
            WD { lappend cells [list flit130_wdrv $xs]
                 for {set i 0} {$i < $ctaps} {incr i} { lappend cells [list flit130_tap [expr {$xs + $bw + $i*$tw}]] } }
            DL { lappend cells [list flit130_addrlatch $xs]
                 set wl $tile::width(flit130_addrlatch)
                 set n [expr {int(round(($x(sw) - $wl)/$tw))}]
                 for {set i 0} {$i < $n} {incr i} { lappend cells [list flit130_tap [expr {$xs + $wl + $i*$tw}]] } }
            default { error "mac::row_cells: unknown row kind $k" }
        }
    }
    for {set i 0} {$i < $fp::strap_taps} {incr i} { lappend cells [list flit130_tap [expr {$x(strapR) + $i*$tw}]] }
    lappend cells [list flit130_tap $x(tapR)] [list flit130_edge/h $x(edgeR)]
    return $cells
}

# vertical plan: rows and channels, bottom to top
proc mac::yplan {} {
    variable W
    variable rows
    variable chans
    variable grp
    set H $fp::row_h
    set ngrp [expr {$W / $fp::grp_rows}]
    set nl2 [expr {$ngrp / 4}]
    set y 0.0
    set rows {}
    lappend rows [list OL $y 0]; set y [expr {$y + $H}]
    if {$W == 32} {
        set chans(cd) [list $y [expr {$y + $fp::grp_gap}]]; set y [lindex $chans(cd) 1]
        lappend rows [list L3 $y 0]; set y [expr {$y + $H}]
        set chans(cc) [list $y [expr {$y + 1.0}]]; set y [lindex $chans(cc) 1]
    } else {
        set chans(cd) [list $y [expr {$y + $fp::grp_gap}]]; set y [lindex $chans(cd) 1]
    }
    for {set h 0} {$h < $nl2} {incr h} {
        lappend rows [list L2 $y 0 $h]; set y [expr {$y + $H}]
        # channel above L2[h]: its four inputs (and, for h=0 of two, the Y of L2[1] going down)
        set hc [expr {0.35 + $fp::chan_lvl * 5 + 0.3}]
        set chans(c$h) [list $y [expr {$y + $hc}]]; set y [lindex $chans(c$h) 1]
    }
    for {set g 0} {$g < $ngrp} {incr g} {
        if {$g > 0} { set y [expr {$y + $fp::grp_gap}] }
        set grp($g) $y
        lappend rows [list A $y 0 $g]; set y [expr {$y + $H + $fp::rail_split}]
        for {set k 0} {$k < $fp::grp_rows} {incr k} {
            lappend rows [list B $y [expr {($k + 1) % 2}] $g $k]; set y [expr {$y + $H}]
        }
    }
    set y [expr {$y + $fp::rail_split}]
    lappend rows [list WD $y 1]; set y [expr {$y + $H}]
    lappend rows [list DL $y 0]; set y [expr {$y + $H}]
    return $y
}

# ---------------------------------------------------------------- placement
proc mac::bitname {r b} { return "bit_r${r}_b$b" }
proc mac::place {} {
    variable rows
    variable name
    load $name -silent
    foreach r $rows {
        lassign $r k y flip g kk
        set word [expr {$k eq "B" ? $g * $fp::grp_rows + $kk : ""}]
        foreach c [mac::row_cells $k $word] {
            lassign $c cn cx id
            lassign [split $cn /] cc m
            tile::place $cc $cx $y $flip [expr {$m eq "h"}] $id
        }
    }
}

# ---------------------------------------------------------------- routing primitives
# met1 track at absolute y from x0 to x1 (the leaves' track height)
proc mac::m1 {y x0 x1} {
    paint::rect metal1 $x0 [expr {$y - $fp::trk_h/2}] $x1 [expr {$y + $fp::trk_h/2}]
}
proc mac::m2 {x0 y0 x1 y1} { paint::wire metal2 $fp::m2_w $x0 $y0 $x1 $y1 }
proc mac::m3 {x0 y0 x1 y1} { paint::wire metal3 $fp::m3_w $x0 $y0 $x1 $y1 }
# record a bus tap: net at y (the line is drawn over the span of its taps at the end)
proc mac::bustap {net y} {
    variable busy
    lappend busy($net) $y
}
# connect a met1 track at y to bus line net, running right to x1
proc mac::sel {net y x1} {
    variable bus
    set xl $bus($net)
    paint::via1 $xl $y
    mac::m1 $y [expr {$xl - $fp::via1/2 - $fp::m1_enc_s}] $x1
    mac::bustap $net $y
}
proc mac::draw_bus {} {
    variable bus
    variable busy
    foreach net [array names busy] {
        set ys [lsort -real $busy($net)]
        if {[llength $ys] < 2} { error "mac::draw_bus: bus line $net has [llength $ys] connection(s)" }
        mac::m2 $bus($net) [lindex $ys 0] $bus($net) [lindex $ys end]
    }
}

# ---------------------------------------------------------------- read path, write path
proc mac::route_array {} {
    variable x
    variable B
    variable W
    variable grp
    variable rows
    set H $fp::row_h
    set ngrp [expr {$W / $fp::grp_rows}]
    set yq_local [mac::piny flit130_bitcell Q]
    set lane0 [fp::m2_x 4]
    set xwbl [fp::m2_x $fp::wbl_track]
    set ypad_off 0.18          ;# Y pad centre below the mux4's bottom edge (inside the gap)
    set hop_in 0.45            ;# WBL via2 distance inside the bitcell rows next to a gap
    for {set g 0} {$g < $ngrp} {incr g} {
        set yA $grp($g)
        mac::joinwell [expr {$yA + $H}]
        for {set s 0} {$s < $B} {incr s} {
            set xs $x(s,$s)
            # level-1 lines: row k's Q to input Ik on met2 track 4+k
            for {set k 0} {$k < $fp::grp_rows} {incr k} {
                set yB [expr {$yA + $fp::rail_split + ($k + 1) * $H}]
                set yq [mac::ry $yB [expr {($k + 1) % 2}] $yq_local]
                set xk [expr {$xs + [fp::m2_x [expr {4 + $k}]]}]
                mac::m2 $xk [expr {$yA + $H}] $xk $yq
                paint::via1h $xk $yq
            }
            # group output: Y stub -> via2 in the gap -> met3 jog to the group's trunk lane
            set xy [expr {$xs + $lane0}]
            set yp [expr {$yA - $ypad_off}]
            mac::m2 $xy $yA $xy $yp
            paint::via2 $xy $yp h
            set xg [expr {$xs + $lane0 + $fp::lane3 * $g}]
            if {$g > 0} { paint::m3wire $xy $yp $xg $yp }
            # WBL hop over the gap and the mux4 row
            if {$g > 0} {
                set xw [expr {$xs + $xwbl}]
                set ylo [expr {$yA - $fp::grp_gap - $hop_in}]
                set yhi [expr {$yA + $H + $fp::rail_split + $hop_in}]
                paint::via2 $xw $ylo v
                paint::via2 $xw $yhi v
                paint::m3wire $xw $ylo $xw $yhi
            }
        }
    }
}

# the rail split above a row ending at y: nwell joined across the whole width
proc mac::joinwell {y} {
    variable x
    paint::rect nwell $x(edgeL) [expr {$y - 0.1}] $x(end) [expr {$y + $fp::rail_split + 0.1}]
}

# trunk of group g in slice s from its pad down to y (met3)
proc mac::trunk {s g y} {
    variable x
    variable grp
    set xg [expr {$x(s,$s) + [fp::m2_x 4] + $fp::lane3 * $g}]
    paint::m3wire $xg [expr {$grp($g) - 0.18}] $xg $y
    return $xg
}

proc mac::route_periphery {} {
    variable x
    variable B
    variable W
    variable chans
    variable rows
    set H $fp::row_h
    set L $fp::chan_lvl
    set ngrp [expr {$W / $fp::grp_rows}]
    set nl2 [expr {$ngrp / 4}]
    for {set s 0} {$s < $B} {incr s} {
        set xs $x(s,$s)
        set stub0 [expr {$xs + [fp::m2_x 4]}]
        for {set h 0} {$h < $nl2} {incr h} {
            lassign $chans(c$h) bt T
            # levels below the top: the topmost channel starts under group 0's pad; the lower
            # channel first takes L2[1]'s Y across to its own lane
            if {$h == $nl2 - 1} {
                set ytop [expr {$T - 0.18}]
            } else {
                set yY [expr {$T - 0.35}]
                set xY [expr {$xs + [fp::m2_x 4] + $fp::lane3 * 5}]
                mac::m2 $stub0 $T $stub0 $yY
                mac::m2 $stub0 $yY $xY $yY
                paint::via2 $xY $yY h
                set x(Y,$s) $xY
                set x(Yy,$s) $yY
                set ytop $yY
            }
            for {set j 0} {$j < 4} {incr j} {
                set g [expr {4*$h + $j}]
                set yj [expr {$ytop - $L * ($j + 1)}]
                set xg [mac::trunk $s $g $yj]
                set xi [expr {$xs + [fp::m2_x [expr {4 + $j}]]}]
                paint::via2 $xg $yj v
                if {$xg != $xi} { mac::m2 $xg $yj $xi $yj }
                mac::m2 $xi $yj $xi $bt
            }
        }
        # below the level-2 rows
        if {$W == 32} {
            lassign $chans(cc) bt T
            mac::m2 $stub0 $T $stub0 $bt
            set yl [expr {$T - 0.5}]
            mac::m3 $x(Y,$s) $x(Yy,$s) $x(Y,$s) $yl
            paint::via2 $x(Y,$s) $yl h
            set x1 [expr {$xs + [fp::m2_x 5]}]
            mac::m2 $x(Y,$s) $yl $x1 $yl
            mac::m2 $x1 $yl $x1 $bt
        }
        lassign $chans(cd) bt T
        mac::m2 $stub0 $T $stub0 $bt
        # read data pin: the output latch's Q down to the macro's bottom edge
        set xq [expr {$xs + [mac::pinx flit130_outlatch Q]}]
        set r [list [expr {$xq - $fp::m2_w/2}] [expr {-$fp::rail_w}] [expr {$xq + $fp::m2_w/2}] $mac::pin_len]
        paint::rect metal2 {*}$r
        mac::pinlabel Q\[$s\] metal2 $xq [expr {-$fp::rail_w + 0.07}] $r
    }
}

# a port label at (lx, ly); rect {x0 y0 x1 y1}, when given, is the pin's shape (the label covers it)
proc mac::pinlabel {name layer lx ly {rect {}}} {
    variable labels
    lappend labels [list $name $layer $lx $ly $rect]
}

# ---------------------------------------------------------------- row selects and top rows
# net on each met1 track pin of the row's leaves, and the fillers the track crosses
proc mac::route_selects {} {
    variable x
    variable B
    variable W
    variable rows
    set H $fp::row_h
    set bw [fp::bit_w]
    foreach r $rows {
        lassign $r k y flip a1 a2
        set c1 0
        switch -- $k {
            A  { set cell flit130_mux4_tg; set nets {S0 ra0 S0B rab0 S1 ra1 S1B rab1} }
            L2 { set cell flit130_mux4_tg; set nets {S0 ra2 S0B rab2 S1 ra3 S1B rab3} }
            L3 { set cell flit130_mux2_tg; set nets {S ra4 SB rab4}; set c1 1 }
            OL { set cell flit130_outlatch; set nets {CLK ckp CLKB ckn} }
            WD { set cell flit130_wdrv; set nets {WE tie_hi}; set c1 1 }
            B  {
                set row [expr {$fp::grp_rows * $a1 + $a2}]
                set cnet [expr {$W == 32 ? "pc[expr {$row >> 4}]" : "pc0"}]
                foreach {p net} [list A pa[expr {$row & 3}] B pb[expr {($row >> 2) & 3}] C $cnet] {
                    mac::sel $net [mac::ry $y $flip [mac::piny flit130_wldrv_x2 $p]] $x(W)
                }
                continue
            }
            default { continue }
        }
        foreach {p net} $nets {
            set yt [mac::ry $y $flip [mac::piny $cell $p]]
            mac::sel $net $yt $x(S0)
            foreach xs [lrange $x(straps) 1 end-1] { mac::m1 $yt $xs [expr {$xs + $x(stw)}] }
            if {$c1} {
                for {set s 0} {$s < $B} {incr s} {
                    mac::m1 $yt [expr {$x(s,$s) + $bw}] [expr {$x(s,$s) + $x(sw)}]
                }
            }
        }
    }
}

# write data: D pin at the top edge -> data latch (addrlatch) -> its QB -> write driver D;
# the data latches' clocks lo/lob on two met3 lines across the row
proc mac::route_top {ytop} {
    variable x
    variable B
    variable W
    variable rows
    variable bus
    set H $fp::row_h
    foreach r $rows {
        lassign $r k y flip
        if {$k eq "WD"} { set ywd $y }
        if {$k eq "DL"} { set ydl $y }
    }
    set lat flit130_addrlatch
    set ylo  [expr {$ydl + 3.0}]
    set ylob [expr {$ydl + 0.9}]
    set xend [expr {$x(s,[expr {$B-1}]) + $x(sw)}]
    foreach {net yl} [list lo $ylo lob $ylob] {
        paint::via2 $bus($net) $yl h
        mac::bustap $net $yl
        mac::m3 $bus($net) $yl $xend $yl
    }
    set dout [expr {[mac::cell_holds_d $W] ? "Q" : "QB"}]
    mac::joinwell [expr {$ywd - $fp::rail_split}]
    for {set s 0} {$s < $B} {incr s} {
        set xw [expr {$x(s,$s) + [fp::m2_x $fp::wbl_track]}]
        paint::rect metal2 [expr {$xw - $fp::m2_w/2}] [expr {$ywd - $fp::rail_split}] [expr {$xw + $fp::m2_w/2}] $ywd
    }
    for {set s 0} {$s < $B} {incr s} {
        set xs $x(s,$s)
        paint::via2 [expr {$xs + [mac::pinx $lat CLK]}] $ylo v
        paint::via2 [expr {$xs + [mac::pinx $lat CLKB]}] $ylob v
        # D pin: met2 from the top edge down to the latch's D track, met1 into the latch
        set yd [mac::ry $ydl 0 [mac::piny $lat D]]
        set xd [expr {$xs - $fp::m2_off}]   ;# on the met2 track grid, left of the latch
        paint::via1 $xd $yd
        mac::m1 $yd [expr {$xd - 0.16}] [expr {$xs + 0.2}]
        paint::rect metal2 [expr {$xd - $fp::m2_w/2}] $yd [expr {$xd + $fp::m2_w/2}] $ytop
        # planted fault for the checkers' self-test: D[0] and D[1] pins swapped
        set dn $s
        if {[info exists ::env(MACRO_PLANT)] && $::env(MACRO_PLANT) eq "dswap" && $s < 2} { set dn [expr {1 - $s}] }
        mac::pinlabel D\[$dn\] metal2 $xd [expr {$ytop - 0.07}] \
            [list [expr {$xd - $fp::m2_w/2}] [expr {$ytop - $mac::pin_len - $fp::rail_w}] [expr {$xd + $fp::m2_w/2}] $ytop]
        # latch output (QB: the cells store not D) -> write driver D (met2 track 0 at the WD top)
        set yo [mac::ry $ydl 0 [mac::piny $lat $dout]]
        set xo [expr {$xs + $tile::width($lat) + 0.38}]
        paint::via1 $xo $yo
        mac::m1 $yo [expr {$xs + $tile::width($lat) - 0.2}] [expr {$xo + 0.16}]
        set yj [expr {$ywd + $H - 0.5}]
        set xw [expr {$xs + [mac::pinx flit130_wdrv D]}]
        mac::m2 $xo $yo $xo $yj
        mac::m2 $xo $yj $xw $yj
        mac::m2 $xw $yj $xw [expr {$ywd + $H}]
    }
}

# ---------------------------------------------------------------- power
# in every strap column a VPWR and a VGND met4 strap, via stacks at every rail of every row
proc mac::route_power {ybot ytop} {
    variable x
    variable rows
    if {[info exists x(ctl_vpwr)]} {
        foreach xs [list $x(ctl_vpwr) $x(ctl_vgnd)] net {VPWR VGND} {
            set r [list [expr {$xs - $x(ctl_ws)/2}] $ybot [expr {$xs + $x(ctl_ws)/2}] $ytop]
            paint::rect metal4 {*}$r
            mac::pinlabel $net metal4 $xs [expr {$ytop - 0.5}] $r
        }
    }
    set H $fp::row_h
    set ws [expr {($x(stw) - 2*0.1 - $fp::m4_sp) / 2.0}]
    set first 1
    foreach xs $x(straps) {
        set xp [expr {$xs + 0.1 + $ws/2}]
        set xg [expr {$xs + $x(stw) - 0.1 - $ws/2}]
        set x(vpwr,$xs) $xp
        set x(vgnd,$xs) $xg
        mac::pinlabel VPWR metal4 $xp [expr {$ytop - 0.5}] [list [expr {$xp - $ws/2}] $ybot [expr {$xp + $ws/2}] $ytop]
        mac::pinlabel VGND metal4 $xg [expr {$ytop - 0.5}] [list [expr {$xg - $ws/2}] $ybot [expr {$xg + $ws/2}] $ytop]
        paint::rect metal4 [expr {$xp - $ws/2}] $ybot [expr {$xp + $ws/2}] $ytop
        paint::rect metal4 [expr {$xg - $ws/2}] $ybot [expr {$xg + $ws/2}] $ytop
        # one stack per rail; rails of rows split by fp::rail_split overlap and take one stack
        set rails {}
        foreach r $rows {
            lassign $r k y flip
            foreach yr [list $y [expr {$y + $H}]] {
                set top [expr {$yr > $y}]
                lappend rails [list $yr [expr {$top != $flip}]]
            }
        }
        set last -1e9
        foreach rl [lsort -real -index 0 $rails] {
            lassign $rl yr isp
            if {$yr - $last < 2*$fp::rail_w + $fp::m1_sp} { continue }
            mac::stack [expr {$isp ? $xp : $xg}] $yr
            set last $yr
        }
    }
}
# horizontal met3 straps (a VGND and a VPWR) across the whole macro over the output-latch row and
# the write-driver row (rows without met3 of their own), via3 onto every met4 strap of their net
proc mac::hstraps {} {
    variable x
    variable rows
    set xs_p {}; set xs_g {}
    if {[info exists x(ctl_vpwr)]} { lappend xs_p $x(ctl_vpwr); lappend xs_g $x(ctl_vgnd) }
    foreach xs $x(straps) { lappend xs_p $x(vpwr,$xs); lappend xs_g $x(vgnd,$xs) }
    foreach r $rows {
        lassign $r k y
        if {$k ni {OL WD}} continue
        foreach {net y0 y1 xl} [list VGND [expr {$y + 0.6}] [expr {$y + 1.6}] $xs_g VPWR [expr {$y + 2.4}] [expr {$y + 3.4}] $xs_p] {
            paint::rect metal3 0 $y0 $x(end) $y1
            mac::pinlabel $net metal3 0.5 [expr {($y0 + $y1)/2}] [list 0 $y0 $x(end) $y1]
            foreach xv $xl {
                foreach yv [list [expr {$y0 + 0.25}] [expr {$y1 - 0.25}]] {
                    # a rail's via stack on the same strap already joins it here (the control block
                    # reaches the write-driver row when it is taller than the array's lower part)
                    if {![mac::stacknear $xv $yv]} { paint::via3 $xv $yv h }
                }
            }
        }
    }
}

# half size of a via stack's met3 pad (the minimum area)
proc mac::stack_a {} { expr {sqrt($fp::m3_area) / 2.0 + 0.005} }
# the macro's bottom edge: its bounding box (no prBoundary), set by the bottom rail (y = 0) and
# the via stacks' met3 pads on it; the met2 track grid of the left-edge pins counts from here
proc mac::ybot {} { expr {-max($fp::rail_w, [mac::stack_a])} }

# is a via stack's via3 (mac::stack) on strap x within a via3 pitch of y?
proc mac::stacknear {x y} {
    variable stacks
    foreach s $stacks {
        lassign $s sx sy
        if {abs($sx - $x) < 1e-6 && abs($sy - $y) < $fp::via3 + 0.2} { return 1 }
    }
    return 0
}
# via1 + via2 + via3 stack at (x,y) with a met3 pad of the minimum area
proc mac::stack {x y} {
    variable stacks
    lappend stacks [list $x $y]
    paint::via1 $x $y
    paint::via2 $x $y v
    paint::via3 $x $y h
    set a [mac::stack_a]
    paint::rect metal3 [expr {$x-$a}] [expr {$y-$a}] [expr {$x+$a}] [expr {$y+$a}]
}

# the top-level port labels go to a file that macro/finish.tcl applies in a fresh Magic session
# (in the session that placed the leaves Magic's label command refused every box)
proc mac::write_ports {file} {
    variable labels
    set f [open $file w]
    foreach l $labels { puts $f $l }
    close $f
}
