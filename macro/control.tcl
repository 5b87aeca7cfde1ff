# flit130 macro control block (zone L, left of the array): clock buffer and delay chain, phase
# splitters, latch-clock predecoder, write predecoders, input latches, tie cells (docs/macro.md).
# Every control net is a vertical met2 line in zone B; every pin reaches its line by a "feed":
# via stack at the pin, met3 at one of the row's feed slots, via2 down onto the line.
namespace eval ctl {
    variable rows {}    ;# {y flip cells pins} ; cells: {leaf x}; pins: {leaf x pin net}
    variable gap 0.66   ;# between control rows that do not share rails (fp::grp_gap: rails apart)
    variable lw         ;# zone L width
    variable pin_clear 0.55 ;# met2 clearance of a left-edge pin's pad from other met2 (see ctl::inpin)
    variable pin_tracks {}  ;# met2 tracks taken by the left-edge pins
}

proc ctl::busnets {} {
    set aw $::mac::AW
    set n {tie_lo ck}
    # the delay chain breaks into rows of five buffers: the net at each break is a bus net
    for {set k 4} {$k < $sizing::ndly} {incr k 5} { lappend n dly$k }
    lappend n ckdel lopen web
    for {set i [expr {$aw - 1}]} {$i >= 0} {incr i -1} { lappend n wa$i }
    lappend n lo lob tie_hi ckp ckn
    for {set i [expr {$aw - 1}]} {$i >= 0} {incr i -1} { lappend n ra$i rab$i rq$i rqb$i }
    if {$::mac::W == 32} { lappend n pc1 }
    lappend n pc0 pb3 pb2 pb1 pb0 pa3 pa2 pa1 pa0
    return $n
}

# feed points of a leaf pin: {local_x layer {ymin ymax}} (the y range is for met2 line pins:
# the plain part of the line where a via2 fits)
proc ctl::pinfeed {leaf pin} {
    set w $tile::width($leaf)
    switch -- $leaf/$pin {
        flit130_addrlatch/Q    { return [list [expr {$w - 0.75}] metal1 {}] }
        flit130_addrlatch/QB   { return [list [expr {$w - 0.30}] metal1 {}] }
        flit130_addrlatch/D    { return [list 0.16 metal1 {}] }
        flit130_addrlatch/CLK  { return [list [mac::pinx $leaf CLK] metal2 {1.45 3.80}] }
        flit130_addrlatch/CLKB { return [list [mac::pinx $leaf CLKB] metal2 {0.20 2.00}] }
        flit130_predec2to4/A0  { return [list 1.00 metal1 {}] }
        flit130_predec2to4/EN  { return [list 2.20 metal1 {}] }
        flit130_predec2to4/A1  { return [list [expr {$w - 1.00}] metal1 {}] }
        flit130_predec2to4/Y0  { return [list [expr {[mac::pinx $leaf Y0] + 0.15}] metal1 {}] }
        flit130_predec2to4/Y1  { return [list 0.25 metal1 {}] }
        flit130_predec2to4/Y2  { return [list [expr {[mac::pinx $leaf Y2] - 0.15}] metal1 {}] }
        flit130_predec2to4/Y3  { return [list [expr {$w - 0.25}] metal1 {}] }
        flit130_clkbuf/A       { return [list [mac::pinx $leaf A] metal1 {}] }
        flit130_inv_x4/A - flit130_inv_x8/A - flit130_inv_x16/A -
        flit130_inv_x4/Y - flit130_inv_x8/Y - flit130_inv_x16/Y { return [list [mac::pinx $leaf $pin] metal1 {}] }
        flit130_clkbuf/X       { return [list [mac::pinx $leaf X] metal1 {}] }
        flit130_tiehi/HI       { return [list [expr {[mac::pinx $leaf HI] + 0.15}] metal1 {}] }
        flit130_tielo/LO       { return [list [expr {[mac::pinx $leaf LO] + 0.15}] metal1 {}] }
    }
    error "ctl::pinfeed: no feed point for $leaf/$pin"
}

# rows of the control block, bottom to top: {kind cells} with cells {leaf {pin net ...}};
# net "pin:NAME" is a macro input pin at the left edge, "chain" joins clkbufs by abutment
proc ctl::rowspec {} {
    set aw $::mac::AW
    set spec {}
    lappend spec [list row [list [list flit130_tiehi {HI tie_hi}] [list flit130_tielo {LO tie_lo}]]]
    # clock buffer and the delay chain, at most five buffers a row
    set bufs [list [list A pin:CLK X ck]]
    for {set i 0} {$i < $sizing::ndly} {incr i} { lappend bufs [list A dly$i X dly[expr {$i + 1}]] }
    set chunk {}
    set k 0
    foreach b $bufs {
        lappend chunk $b
        if {[llength $chunk] == 5 || $k == [llength $bufs] - 1} {
            set cells {}
            foreach c $chunk { lappend cells [list flit130_clkbuf $c] }
            lappend spec [list row $cells]
            set chunk {}
        }
        incr k
    }
    lappend spec [list row [list [list flit130_addrlatch {D ck CLK tie_hi CLKB tie_lo Q ckp QB ckn}]]]
    # the input latches' clocks (docs/macro.md "Drivers"): lob = !lopen, lo = !lob
    set ld flit130_inv_x$sizing::latchdrv
    lappend spec [list row [list [list $ld {A lopen Y lob}]]]
    lappend spec [list row [list [list $ld {A lob Y lo}]]]
    lappend spec [list row [list [list flit130_predec2to4 {A0 ck A1 ckdel EN tie_hi Y0 lopen}]]]
    set pc [list A0 [expr {$aw == 5 ? "wa4" : "tie_lo"}] A1 web EN ckp Y0 pc0]
    if {$::mac::W == 32} { lappend pc Y1 pc1 }
    lappend spec [list row [list [list flit130_predec2to4 $pc]]]
    lappend spec [list row [list [list flit130_predec2to4 {A0 wa2 A1 wa3 EN tie_hi Y0 pb0 Y1 pb1 Y2 pb2 Y3 pb3}]]]
    lappend spec [list row [list [list flit130_predec2to4 {A0 wa0 A1 wa1 EN tie_hi Y0 pa0 Y1 pa1 Y2 pa2 Y3 pa3}]]]
    # read-select drivers (sizing::seldrv): ra<i> = !rqb<i>, rab<i> = !rq<i>, packed into rows no
    # wider than a predecoder
    set drv {}
    for {set i 0} {$i < $aw} {incr i} {
        foreach n [sizing::seldrv $::mac::W $::mac::B $i] {
            lappend drv [list flit130_inv_x$n [list A rqb$i Y ra$i]] [list flit130_inv_x$n [list A rq$i Y rab$i]]
        }
    }
    foreach r [ctl::pack $drv $tile::width(flit130_predec2to4)] { lappend spec [list row $r] }
    set lat {}
    for {set i 0} {$i < $aw} {incr i} { lappend lat [list flit130_addrlatch [list D pin:RA\[$i\] Q rq$i QB rqb$i]] }
    for {set i 0} {$i < $aw} {incr i} { lappend lat [list flit130_addrlatch [list D pin:WA\[$i\] Q wa$i]] }
    lappend lat [list flit130_addrlatch {D pin:WE QB web}]
    lappend spec [list stack $lat]
    return $spec
}

# cells {leaf conn} in order into rows of at most width wmax (a wider cell takes a row alone)
proc ctl::pack {cells wmax} {
    set rows {}; set row {}; set w 0.0
    foreach c $cells {
        set cw $tile::width([lindex $c 0])
        if {[llength $row] && $w + $cw > $wmax + 1e-6} { lappend rows $row; set row {}; set w 0.0 }
        lappend row $c
        set w [expr {$w + $cw}]
    }
    if {[llength $row]} { lappend rows $row }
    return $rows
}

# the chain's internal nets dly1..dly(n-1) except dly4 (a row break) stay inside their rows;
# dly0 is ck and dly<ndly> is ckdel
proc ctl::netmap {net} {
    if {$net eq "dly0"} { return ck }
    if {$net eq "dly$sizing::ndly"} { return ckdel }
    return $net
}

proc ctl::plan {} {
    variable rows
    variable gap
    variable lw
    set H $fp::row_h
    set tw $fp::tap_w
    # cells start after the strap column and one more tap (feed pads clear of the strap stacks)
    set xc [expr {($fp::strap_taps + 1) * $tw}]
    # the control block starts above the output-latch row, whose height carries the met3 straps
    set y [expr {$H + $gap}]
    set rows {}
    set wmax 0.0
    foreach r [ctl::rowspec] {
        lassign $r kind cells
        if {$kind eq "row"} {
            set x $xc
            set placed {}
            foreach c $cells {
                lassign $c leaf conn
                lappend placed [list $leaf $x $conn]
                set x [expr {$x + $tile::width($leaf)}]
            }
            set wmax [expr {max($wmax, $x)}]
            # feed slots: two more than the row's feeds, so that every feed finds one clear of
            # the bus taps next to its line; the row pitch grows to hold them
            set nf 0
            foreach c $cells { foreach {p n} [lindex $c 1] { if {![string match pin:* $n]} { incr nf } } }
            set ns [expr {max(7, $nf + 2)}]
            lappend rows [list $y 0 $placed row $ns]
            set y [expr {$y + max($H + $gap, $fp::lane3 * $ns)}]
        } else {
            set f 0
            foreach c $cells {
                lassign $c leaf conn
                lappend rows [list $y $f [list [list $leaf $xc $conn]] stack]
                set wmax [expr {max($wmax, $xc + $tile::width($leaf))}]
                set f [expr {1 - $f}]
                set y [expr {$y + $H}]
            }
            set y [expr {$y + $gap}]
        }
    }
    set lw [expr {$wmax + $tw}]
    # array rows start after zone L and a gap wider than nwell.2 (1.27), on the met2 track grid
    set p [expr {2 * $fp::m2_pitch}]
    set ::mac::x(x0) [expr {ceil(($lw + 1.3) / $p - 1e-9) * $p}]
    set ::mac::x(ctl_top) $y
}

# place the control rows and route their feeds
proc ctl::place_route {} {
    variable rows
    variable lw
    set H $fp::row_h
    set tw $fp::tap_w
    set name $::mac::name
    # cells
    foreach r $rows {
        lassign $r y flip cells
        set xs {}
        for {set i 0} {$i <= $fp::strap_taps} {incr i} { tile::place flit130_tap [expr {$i * $tw}] $y $flip }
        foreach c $cells {
            lassign $c leaf x
            tile::place $leaf $x $y $flip
        }
        set last [lindex $cells end]
        set xe [expr {[lindex $last 1] + $tile::width([lindex $last 0])}]
        tile::place flit130_tap $xe $y $flip
    }
    # feeds
    set stacktop -1
    foreach r $rows { if {[lindex $r 3] eq "stack"} { set stacktop [lindex $r 0]; set stackflip [lindex $r 1] } }
    foreach r $rows {
        lassign $r y flip cells kind ns
        set slots {}
        if {$kind eq "row"} {
            for {set k 0} {$k < $ns} {incr k} { lappend slots [expr {$y - 0.2 + $fp::lane3 * $k}] }
        } else {
            for {set k 0} {$k < 5} {incr k} { lappend slots [expr {$y + 0.45 + $fp::lane3 * $k}] }
        }
        set used {}
        set prevx {}
        foreach c $cells {
            lassign $c leaf x conn
            foreach {pin net} $conn {
                if {$net eq "chain" || $net eq "-"} continue
                if {[string match pin:* $net]} {
                    ctl::inpin [string range $net 4 end] $leaf $x $y $flip $pin
                    continue
                }
                set net [ctl::netmap $net]
                if {$leaf eq "flit130_clkbuf" && ![info exists ::mac::bus($net)]} {
                    # a chain net inside the row: X of the previous buffer to A of this one
                    if {$pin eq "A"} {
                        set yy [mac::ry $y $flip [mac::piny $leaf A]]
                        mac::m1 $yy $prevx [expr {$x + [mac::pinx $leaf A] + 0.1}]
                    }
                    if {$pin eq "X"} { set prevx [expr {$x + [mac::pinx $leaf X] - 0.1}] }
                    continue
                }
                if {$leaf eq "flit130_clkbuf" && $pin eq "X"} { set prevx [expr {$x + [mac::pinx $leaf X] - 0.1}] }
                lassign [ctl::pinfeed $leaf $pin] lx layer yr
                set px [expr {$x + $lx}]
                if {$layer eq "metal1"} {
                    set py [mac::ry $y $flip [mac::piny $leaf $pin]]
                } else {
                    set py [mac::ry $y $flip [expr {([lindex $yr 0] + [lindex $yr 1]) / 2.0}]]
                    set ylo [mac::ry $y $flip [lindex $yr [expr {$flip ? 1 : 0}]]]
                    set yhi [mac::ry $y $flip [lindex $yr [expr {$flip ? 0 : 1}]]]
                }
                # the nearest free slot that keeps the via2 on the bus line clear of its neighbours
                set best {}
                foreach s $slots {
                    if {$s in $used} continue
                    if {$layer eq "metal2" && ($s < $ylo || $s > $yhi)} continue
                    if {![ctl::busfree $net $s]} continue
                    if {$best eq "" || abs($s - $py) < abs($best - $py)} { set best $s }
                }
                if {$best eq ""} { error "ctl: no feed slot for $leaf/$pin ($net) in the row at y=$y" }
                lappend used $best
                ctl::feed $layer $px $py $best $net
            }
        }
        # the latch stack's shared CLK/CLKB lines: feed them in the top latch
        if {$kind eq "stack" && $y == $stacktop} {
            foreach {pin net} {CLK lo CLKB lob} {
                lassign [ctl::pinfeed flit130_addrlatch $pin] lx layer yr
                set px [expr {[lindex $cells 0 1] + $lx}]
                set ylo [mac::ry $y $flip [lindex $yr [expr {$flip ? 1 : 0}]]]
                set yhi [mac::ry $y $flip [lindex $yr [expr {$flip ? 0 : 1}]]]
                set best {}
                foreach s $slots {
                    if {$s in $used || $s < $ylo || $s > $yhi || ![ctl::busfree $net $s]} continue
                    if {$best eq ""} { set best $s }
                }
                if {$best eq ""} { error "ctl: no feed slot for the latch stack's $pin" }
                lappend used $best
                ctl::feed metal2 $px $best $best $net
            }
        }
    }
    # power: a VPWR and a VGND strap over the left tap column, stacks at every rail
    set stw [expr {$fp::strap_taps * $tw}]
    set ws [expr {($stw - 2*0.1 - $fp::m4_sp) / 2.0}]
    set xp [expr {0.1 + $ws/2}]
    set xg [expr {$stw - 0.1 - $ws/2}]
    set ::mac::x(ctl_vpwr) $xp
    set ::mac::x(ctl_vgnd) $xg
    set ::mac::x(ctl_ws) $ws
    set rails {}
    foreach r $rows {
        lassign $r y flip
        lappend rails [list $y [expr {$flip ? 1 : 0}]] [list [expr {$y + $H}] [expr {$flip ? 0 : 1}]]
    }
    set last -1e9
    foreach rl [lsort -real -index 0 $rails] {
        lassign $rl yr isp
        if {$yr - $last < 2*$fp::rail_w + $fp::m1_sp} continue
        mac::stack [expr {$isp ? $xp : $xg}] $yr
        set last $yr
    }
}

# is a via2 on bus line net at y clear of the taps on it and its two neighbours?
proc ctl::busfree {net y} {
    set nets [ctl::busnets]
    set i [lsearch -exact $nets $net]
    if {$i < 0} { error "ctl: $net is not a bus net" }
    foreach j [list [expr {$i-1}] $i [expr {$i+1}]] {
        if {$j < 0 || $j >= [llength $nets]} continue
        set n [lindex $nets $j]
        if {![info exists ::mac::busy($n)]} continue
        foreach t $::mac::busy($n) { if {abs($t - $y) < 0.6} { return 0 } }
    }
    return 1
}

# via stack at the pin, met2 to the slot, met3 to the bus line, via2 down onto it
proc ctl::feed {layer px py ys net} {
    if {$layer eq "metal1"} {
        paint::via1 $px $py
        # a short rise is filled at the via1 pad's width: two pads a little apart would leave
        # met2 notches narrower than met2.2
        if {abs($ys - $py) < 0.6} {
            set h [expr {$fp::via1/2 + $fp::m1_enc_s}]
            paint::rect metal2 [expr {$px - $h}] [expr {min($ys,$py)}] [expr {$px + $h}] [expr {max($ys,$py)}]
        } else {
            mac::m2 $px $py $px $ys
        }
    }
    paint::via2 $px $ys v
    set xl $::mac::bus($net)
    mac::m3 $px $ys $xl $ys
    paint::via2 $xl $ys h
    mac::bustap $net $ys
}

# a macro input pin at the left edge: a met2 stub from x = 0 to a via1 on the met2 track grid
# (y = bottom edge + fp::m2_off + k * fp::m2_pitch, the kit's met2 tracks; tcl/lefcheck.tcl -grid),
# on the track nearest to the leaf pin's own track, and a met1 jog from the via1 down or up to the
# pin's track, which runs into the leaf. The stub and its pad stay ctl::pin_clear from every
# other met2 (the row's rail stacks): room for a router's via (the kit's M2M3_PR met2 pad is
# 0.37 tall) and met2.2 between it and the macro's own met2.
proc ctl::inpin {name leaf x y flip pin} {
    variable pin_tracks
    set py [mac::ry $y $flip [mac::piny $leaf $pin]]
    set px [expr {$x + [mac::pinx $leaf $pin]}]
    set xv $::mac::pin_len
    set yb [mac::ybot]
    set p $fp::m2_pitch
    variable pin_clear
    set h [expr {$fp::via1/2}]                   ;# via1h met2 pad half height
    set e [expr {$fp::via1/2 + $fp::m1_enc_s}]   ;# via1h pad half width
    # candidate tracks nearest first; free = not another pin's, pad clear of the row's rails
    # (rail stacks: met2 pad of half height via1/2 + m1_enc_l around the rail)
    set k0 [expr {round(($py - $yb - $fp::m2_off) / $p)}]
    set yg ""
    foreach dk {0 1 -1 2 -2} {
        set k [expr {$k0 + $dk}]
        set yt [expr {$yb + $fp::m2_off + $k * $p}]
        if {[info exists pin_tracks] && $k in $pin_tracks} continue
        set ok 1
        foreach yr [list $y [expr {$y + $fp::row_h}]] {
            if {abs($yt - $yr) < $h + $fp::via1/2 + $fp::m1_enc_l + $pin_clear} { set ok 0 }
        }
        if {!$ok} continue
        if {$yg eq "" || abs($yt - $py) < abs($yg - $py) - 1e-9} { set yg $yt; set kg $k }
    }
    if {$yg eq ""} { error "ctl::inpin: no free met2 track for pin $name near y=$py" }
    lappend pin_tracks $kg
    paint::via1h $xv $yg
    # met1 jog at the pad's width from the via1 to the pin's track, then the track into the leaf
    paint::rect metal1 [expr {$xv - $e}] [expr {min($yg, $py)}] [expr {$xv + $e}] [expr {max($yg, $py)}]
    mac::m1 $py [expr {$xv - $e}] [expr {$px + 0.1}]
    set r [list 0 [expr {$yg - $fp::m2_w/2}] $xv [expr {$yg + $fp::m2_w/2}]]
    paint::rect metal2 {*}$r
    mac::pinlabel $name metal2 0.07 $yg $r
}
