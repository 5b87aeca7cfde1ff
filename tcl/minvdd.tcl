#!/usr/bin/env tclsh
# flit130 minimum-VDD study (issue 3, `make minvdd`).
#
# The paper's method (Wang & Chandrakasan, sec. IV.A): with the pull-down fixed,
# W_p(min) is the narrowest pull-up whose output (input low) reaches 0.9 VDD at the
# corner with the weak pull-up; W_p(max) is the widest pull-up whose output (input
# high) still reaches 0.1 VDD at the corner with the weak pull-down.  The inverter
# works where W_p(min) <= W_p(max); the crossing is its minimum VDD.
# Which kit section is the weak pull-up corner is measured, never assumed.
#
# usage:
#   tclsh tcl/minvdd.tcl run   ?-out DIR? ?-report FILE? ?-plant NAME? ?-jobs N?
#   tclsh tcl/minvdd.tcl check COMMITTED.md REGENERATED.md
# plants (for the mutant test; each must change the report):
#   swapcorners  use the section named by the kit README ("sf = slow N / fast P")
#                as the weak-pull-down corner, i.e. swap the measured roles
#   ttcorner     load section tt where sf is meant
#
# Build products go to build/minvdd/ (or -out).  The report is markdown; every
# number carries its unit so that `check` can compare within the sweep step.

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tcl sizing.tcl]

namespace eval mv {
    variable root $::root
    variable pdk_root [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}]
    variable pdk      [expr {[info exists ::env(PDK)] ? $::env(PDK) : "sky130A"}]
    # ---- study settings (all the numbers the report depends on) ----
    variable vstart 0.10
    variable vstop  0.50
    variable vstep  0.01
    # pull-up width grid: 0.42 um (kit minimum, model bin limit) times 1.15^k
    variable wmin0  0.42
    variable wratio 1.15
    variable nw     40
    # layout window for every device (single finger, cell height)
    variable wlo 0.42
    variable whi 1.00
    # pull-up candidates: device and the channel lengths examined
    variable cands {
        sky130_fd_pr__pfet_01v8     {0.15 0.16 0.17 0.18 0.19 0.20 0.22 0.25 0.30 0.35}
        sky130_fd_pr__pfet_01v8_lvt {0.35 0.50 1.00}
    }
    variable opts "gmin=1e-15 abstol=1e-15 vntol=1e-7 reltol=1e-4"
    # latch timing (us): write pulse, hold, edge; max step and the 5x finer check step
    variable tw 10.0
    variable th 20.0
    variable tr 0.1
    variable tmax 0.1
    variable cq 1f
    # retention and Monte Carlo
    variable vret 0.40
    variable temps {-40 27 125}
    variable dvin 0.002
    variable ret_corners {tt ss ff sf fs}
    variable mc_n 200
    variable mc_seed 130
    variable mc_corner tt_mm
    variable plant none
    variable jobs 2
}

# ------------------------------------------------------------------ helpers
proc mv::fmt2 {v} { format %.2f $v }
proc mv::vlist {} {
    variable vstart; variable vstop; variable vstep
    set l {}
    set n [expr {int(round(($vstop-$vstart)/$vstep))}]
    for {set i 0} {$i <= $n} {incr i} { lappend l [format %.2f [expr {$vstart + $i*$vstep}]] }
    return $l
}
proc mv::wgrid {} {
    variable wmin0; variable wratio; variable nw
    set l {}
    for {set k 0} {$k < $nw} {incr k} { lappend l [format %.4g [expr {$wmin0*pow($wratio,$k)}]] }
    return $l
}
proc mv::slurp {f} { set h [open $f]; set d [read $h]; close $h; return $d }
proc mv::spit {f d} { set h [open $f w]; puts -nonewline $h $d; close $h }
proc mv::tmpl {name map} {
    variable root
    return [string map $map [slurp [file join $root spice minvdd $name]]]
}
proc mv::lib {} { variable pdk_root; variable pdk; return $pdk_root/$pdk/libs.tech/combined/sky130.lib.spice }
proc mv::short {dev} { string map {sky130_fd_pr__ ""} $dev }
proc mv::tag {dev l} { return "[string map {sky130_fd_pr__pfet_ p} $dev]_[string map {. p} $l]" }

# section actually loaded for a corner name (the ttcorner plant lives here)
proc mv::section {c} {
    variable plant
    if {$plant eq "ttcorner" && $c eq "sf"} { return tt }
    return $c
}

# Run ngspice decks, at most $jobs at a time.  jobs: list of {dir deck log}
proc mv::run_decks {decks} {
    variable jobs
    variable q $decks
    variable running 0
    variable failed {}
    proc next {} {
        variable q; variable running; variable jobs
        while {$running < $jobs && [llength $q]} {
            lassign [lindex $q 0] dir deck log
            set q [lrange $q 1 end]
            set cmd [list sh -c "cd '$dir' && OMP_NUM_THREADS=1 exec ngspice -b '$deck' > '$log' 2>&1"]
            set f [open "|$cmd" r]
            fconfigure $f -blocking 0
            fileevent $f readable [list ::mv::done $f $dir/$log]
            incr running
        }
    }
    proc done {f log} {
        variable running; variable failed
        read $f
        if {![eof $f]} return
        fconfigure $f -blocking 1
        if {[catch {close $f} err]} { lappend failed $log }
        incr running -1
        next
        if {$running == 0} { set ::mv::alldone 1 }
    }
    next
    if {$running > 0} { vwait ::mv::alldone }
    foreach log $failed {
        puts stderr "minvdd: ngspice failed, see $log"
    }
    if {[llength $failed]} { exit 1 }
    # a deck that ran but reported an error is a failure too
    foreach d $decks {
        lassign $d dir deck log
        set t [slurp $dir/$log]
        if {[regexp -line {^(Error|ERROR)[: ].*$} $t m] || [string match "*simulation(s) aborted*" $t]} {
            puts stderr "minvdd: $dir/$deck: $m"; exit 1
        }
    }
}

# read a wrdata file (with vector names) into dict: column name -> list
proc mv::read_wr {f} {
    set lines [split [string trim [slurp $f]] \n]
    set hdr {}
    foreach h [lindex $lines 0] { lappend hdr [string map {v( "" i( "" ) ""} $h] }
    set cols [dict create]
    foreach h $hdr { dict set cols $h {} }
    foreach l [lrange $lines 1 end] {
        if {[string trim $l] eq ""} continue
        foreach h $hdr x $l { dict lappend cols $h $x }
    }
    return $cols
}

# meas results of "echo RES vdd V" blocks: returns dict V -> dict name -> value
proc mv::read_res {f} {
    set r [dict create]; set cur ""
    foreach l [split [slurp $f] \n] {
        if {[regexp {^RES vdd ([0-9.eE+-]+)} $l -> v]} { set cur [format %.2f $v]; dict set r $cur [dict create]; continue }
        if {$cur ne "" && [regexp {^(j[a-z0-9_]+)\s+=\s+([-0-9.eE+]+)} $l -> n x]} { dict set r $cur $n $x }
    }
    return $r
}

# ------------------------------------------------------------------ decks
proc mv::prepare {out} {
    variable pdk_root; variable pdk
    file mkdir $out
    file copy -force $pdk_root/$pdk/libs.tech/combined/spinit $out/.spiceinit
}

proc mv::bitcell {out} {
    set map [list @NDEV@ $::sizing::ndev @NW@ $::sizing::nw @NL@ $::sizing::nl \
                  @PDEV@ $::sizing::pdev @PW@ $::sizing::pw @PL@ $::sizing::pl]
    spit $out/bitcell.sp [tmpl bitcell.sp $map]
}

proc mv::inv_decks {out} {
    variable cands; variable opts; variable vstart; variable vstop; variable vstep
    set ws [wgrid]
    set a {}; set nodes {}
    foreach {dev ls} $cands {
        foreach l $ls {
            set t [tag $dev $l]
            foreach in {lo hi} {
                set k 0
                foreach w $ws {
                    set o o_${t}_${in}_$k
                    append a "xp_${t}_${in}_$k $o $in vdd vdd $dev w=$w l=$l\n"
                    append a "xn_${t}_${in}_$k $o $in 0 0 $::sizing::ndev w=$::sizing::nw l=$::sizing::nl\n"
                    lappend nodes "v($o)"
                    incr k
                }
            }
        }
    }
    spit $out/inv_array.inc $a
    # wrdata in chunks to keep control lines short
    set wr ""; set i 0
    for {set s 0} {$s < [llength $nodes]} {incr s 100} {
        append wr "wrdata inv_@C@_$i.txt [join [lrange $nodes $s [expr {$s+99}]]]\n"
        incr i
    }
    set decks {}
    foreach c {sf fs} {
        set d [tmpl inv.sp [list @LIB@ [lib] @CORNER@ [section $c] @OPTS@ $opts @ARRAY@ inv_array.inc \
                   @VSTART@ $vstart @VSTOP@ $vstop @VSTEP@ $vstep @WRDATA@ [string map [list @C@ $c] $wr]]]
        spit $out/inv_$c.sp $d
        lappend decks [list $out inv_$c.sp inv_$c.log]
    }
    return [list $decks $i]
}

proc mv::stim {out} {
    variable tw; variable th; variable tr
    # times in us
    set t1 $th; set t2 [expr {$th+$tw}]; set t3 [expr {2*$th+$tw}]; set t4 [expr {2*$th+2*$tw}]; set t5 [expr {3*$th+2*$tw}]
    set w [list 0 1 $tr 0  $t1 0 [expr {$t1+$tr}] 1  $t2 1 [expr {$t2+$tr}] 0  $t3 0 [expr {$t3+$tr}] 1  $t4 1 [expr {$t4+$tr}] 0]
    set h2 [expr {$th/2.0}]
    set b [list 0 0  $h2 0 [expr {$h2+$tr}] 1  [expr {$t2+$h2}] 1 [expr {$t2+$h2+$tr}] 0  [expr {$t4+$h2}] 0 [expr {$t4+$h2+$tr}] 1]
    set pw {}; foreach {t v} $w { lappend pw ${t}u $v }
    set pb {}; foreach {t v} $b { lappend pb ${t}u $v }
    spit $out/stim.sp [tmpl stim.sp [list @PWL_WWL@ [join $pw] @PWL_WBL@ [join $pb]]]
    # judge points: just before each WWL edge / the end
    set e 0.05
    return [list [list w1 [expr {$t2-$e}] 1 h1 [expr {$t3-$e}] 1 w0 [expr {$t4-$e}] 0 h0 [expr {$t5-$e}] 0] $t5]
}

proc mv::latch_decks {out corners vlist tmax name} {
    variable opts; variable cq
    lassign [stim $out] judge tstop
    set meas ""
    foreach {n t want} $judge { append meas "  meas tran j$n find v(q) at=${t}u\n" }
    set decks {}
    foreach c $corners {
        set d [tmpl latch.sp [list @LIB@ [lib] @CORNER@ [section $c] @OPTS@ $opts @BITCELL@ bitcell.sp \
                  @STIM@ stim.sp @CQ@ $cq @VLIST@ [join $vlist] @TSTEP@ [expr {$tmax/2.0}]u \
                  @TSTOP@ ${tstop}u @TMAX@ ${tmax}u @MEAS@ $meas]]
        spit $out/${name}_$c.sp $d
        lappend decks [list $out ${name}_$c.sp ${name}_$c.log]
    }
    return $decks
}

proc mv::iddev {out} {
    # W=1 um, |Vgs|=|Vds|=0.3 V
    set s "vidn idn 0 0.3\nxidn idn idn 0 0 $::sizing::ndev w=1 l=$::sizing::nl\n"
    set p {}
    set k 0
    foreach {dev l} [list sky130_fd_pr__pfet_01v8 0.15 sky130_fd_pr__pfet_01v8_lvt 0.35 $::sizing::pdev $::sizing::pl] {
        append s "vidp$k idp$k 0 -0.3\nxidp$k idp$k idp$k 0 0 $dev w=1 l=$l\n"
        lappend p "i(vidp$k)"
        incr k
    }
    spit $out/iddev.inc $s
    return "print i(vidn) [join $p]"
}

proc mv::hold_decks {out} {
    variable opts; variable vret; variable temps; variable dvin; variable ret_corners
    set pr [iddev $out]
    # temperatures unrolled (ngspice would read "$t.txt" as a variable name)
    set loop ""
    foreach t $temps {
        append loop "option temp = $t\ndc vin 0 $vret $dvin\nwrdata hold_@C@_$t.txt v(qa) v(qb0) v(qb1)\n"
    }
    set decks {}
    foreach c $ret_corners {
        set d [tmpl hold.sp [list @LIB@ [lib] @CORNER@ [section $c] @OPTS@ $opts @VDD@ $vret \
                  @BITCELL@ bitcell.sp @IDDEV@ iddev.inc @IDPRINT@ $pr \
                  @TEMPLOOP@ [string map [list @C@ $c] $loop]]]
        spit $out/hold_$c.sp $d
        lappend decks [list $out hold_$c.sp hold_$c.log]
    }
    return $decks
}

proc mv::mc_deck {out vdd name} {
    variable opts; variable mc_n; variable mc_seed; variable mc_corner; variable tmax; variable cq
    lassign [stim $out] judge tstop
    set a ""; set meas ""
    for {set i 0} {$i < $mc_n} {incr i} {
        append a "x$i wbl wwl wwlb q$i qb$i q$i vdd 0 minvdd_bitcell\ncq$i q$i 0 $cq\n"
        foreach {n t want} $judge { append meas "meas tran j${n}_$i find v(q$i) at=${t}u\n" }
    }
    spit $out/mc_array.inc $a
    set d [tmpl mc.sp [list @LIB@ [lib] @CORNER@ $mc_corner @OPTS@ $opts @SEED@ $mc_seed @BITCELL@ bitcell.sp \
              @STIM@ stim.sp @VDD@ $vdd @ARRAY@ mc_array.inc @N@ $mc_n @TSTEP@ [expr {$tmax/2.0}]u \
              @TSTOP@ ${tstop}u @TMAX@ ${tmax}u @MEAS@ $meas]]
    spit $out/$name.sp $d
    return [list $out $name.sp $name.log]
}

# ------------------------------------------------------------------ analysis
# corner identity from the hold decks' op (27 C)
proc mv::ids {out} {
    variable ret_corners
    set r [dict create]
    foreach c $ret_corners {
        set t [slurp $out/hold_$c.log]
        foreach n {vidn vidp0 vidp1 vidp2} {
            if {![regexp "i\\($n\\) = (\[-0-9.eE+\]+)" $t -> x]} { puts stderr "minvdd: no i($n) in hold_$c.log"; exit 1 }
            dict set r $c $n [expr {abs($x)}]
        }
    }
    return $r
}

# roles: weak pull-up corner (lowest Ip/In of the chosen p device) among sf, fs
proc mv::roles {id} {
    variable plant
    set rsf [expr {[dict get $id sf vidp2]/[dict get $id sf vidn]}]
    set rfs [expr {[dict get $id fs vidp2]/[dict get $id fs vidn]}]
    if {$rsf < $rfs} { set r [list sf fs] } else { set r [list fs sf] }
    if {$plant eq "swapcorners"} { set r [list [lindex $r 1] [lindex $r 0]] }
    return $r
}

proc mv::label {id c} {
    if {$c eq "tt"} { return "typical" }
    set n [expr {[dict get $id $c vidn] > [dict get $id tt vidn] ? "fast-n" : "slow-n"}]
    set p [expr {[dict get $id $c vidp2] > [dict get $id tt vidp2] ? "fast-p" : "slow-p"}]
    return "$n/$p"
}

# W_p(min)/(max) at one VDD from the node voltages (list over the W grid).
# Returns {kind value}: kind "lt" (below grid: any width passes / none passes),
# "gt" (above grid), "w" (interpolated in log W).
proc mv::wcross {vals vdd want} {
    set ws [wgrid]; set n [llength $ws]
    # margin m(k) >= 0 means pass
    set m {}
    foreach v $vals {
        if {$want eq "hi"} { lappend m [expr {$v/$vdd - 0.9}] } else { lappend m [expr {0.1 - $v/$vdd}] }
    }
    if {$want eq "hi"} {
        # pass for W >= W_p(min); find first pass
        for {set k 0} {$k < $n} {incr k} { if {[lindex $m $k] >= 0} break }
        if {$k == 0} { return {lt 0.42} }
        if {$k == $n} { return [list gt [lindex $ws end]] }
        set k0 [expr {$k-1}]
    } else {
        # pass for W <= W_p(max); find last pass
        for {set k [expr {$n-1}]} {$k >= 0} {incr k -1} { if {[lindex $m $k] >= 0} break }
        if {$k < 0} { return {lt 0.42} }
        if {$k == $n-1} { return [list gt [lindex $ws end]] }
        set k0 $k
    }
    set k1 [expr {$k0+1}]
    set m0 [lindex $m $k0]; set m1 [lindex $m $k1]
    set l0 [expr {log([lindex $ws $k0])}]; set l1 [expr {log([lindex $ws $k1])}]
    set f [expr {$m0/($m0-$m1)}]
    return [list w [expr {exp($l0 + $f*($l1-$l0))}]]
}

# numeric value for comparisons: lt -> just below 0.42, gt -> just above grid top
proc mv::wnum {kw} {
    lassign $kw k v
    switch $k { lt { return [expr {$v*0.999}] } gt { return [expr {$v*1.001}] } default { return $v } }
}
proc mv::wtxt {kw} {
    lassign $kw k v
    switch $k {
        lt { return "<[format %.2f $v] um" }
        gt { return ">[format %.0f $v] um" }
        default { return "[format %.3g $v] um" }
    }
}

proc mv::inv_results {out nchunks} {
    variable cands
    set ws [wgrid]; set nwk [llength $ws]
    set R [dict create]
    foreach c {sf fs} {
        set cols [dict create]
        for {set i 0} {$i < $nchunks} {incr i} {
            set cols [dict merge $cols [read_wr $out/inv_${c}_$i.txt]]
        }
        set vs [dict get $cols v-sweep]
        foreach {dev ls} $cands {
            foreach l $ls {
                set t [tag $dev $l]
                set j 0
                foreach v $vs {
                    set vdd [format %.2f $v]
                    foreach in {lo hi} want {hi lo} {
                        set vals {}
                        for {set k 0} {$k < $nwk} {incr k} { lappend vals [lindex [dict get $cols o_${t}_${in}_$k] $j] }
                        dict set R $c $t $vdd [expr {$in eq "lo" ? "wmin" : "wmax"}] [wcross $vals $vdd $want]
                    }
                    incr j
                }
            }
        }
    }
    return $R
}

# feasibility per VDD for a candidate: roles {weakP weakN}
# returns dict: vdd -> {wmin-kw wmax-kw lo hi} where lo..hi is the window clipped to [wlo,whi] ("" if empty)
proc mv::windows {R t roles} {
    variable wlo; variable whi
    lassign $roles cp cn
    set out [dict create]
    foreach vdd [vlist] {
        set a [dict get $R $cp $t $vdd wmin]; set b [dict get $R $cn $t $vdd wmax]
        set lo [expr {max([wnum $a], $wlo)}]; set hi [expr {min([wnum $b], $whi)}]
        # "<0.42" for wmin means 0.42 passes; for wmax it means 0.42 fails
        if {[lindex $a 0] eq "lt"} { set lo $wlo }
        if {[lindex $b 0] eq "lt"} { set hi -1 }
        if {[lindex $a 0] eq "gt"} { set lo 1e9 }
        dict set out $vdd [list $a $b $lo $hi]
    }
    return $out
}
# unconstrained feasibility (model range 0.42 um .. grid top)
proc mv::feasible_any {a b} {
    if {[lindex $a 0] eq "gt" || [lindex $b 0] eq "lt"} { return 0 }
    return [expr {[wnum $a] <= [wnum $b]}]
}
# lowest VDD of the grid from which every higher grid VDD passes
proc mv::vmin_of {passlist} {
    set best ""
    foreach {vdd ok} $passlist { if {$ok} { if {$best eq ""} { set best $vdd } } else { set best "" } }
    return $best
}
# paper-style crossing: VDD where log W_p(min) = log W_p(max), interpolated between grid
# points where both are inside the model range; "" if it is not inside the range
proc mv::crossing {win} {
    set prev ""
    foreach vdd [vlist] {
        lassign [dict get $win $vdd] a b
        set ok [expr {[lindex $a 0] eq "w" && [lindex $b 0] eq "w"}]
        if {$ok} {
            set d [expr {log([lindex $b 1]) - log([lindex $a 1])}]
            if {$prev ne "" && [lindex $prev 1] < 0 && $d >= 0} {
                lassign $prev v0 d0 la0 lb0
                set f [expr {$d0/($d0-$d)}]
                set v [expr {$v0 + $f*($vdd-$v0)}]
                set lw [expr {$la0 + $f*(log([lindex $a 1])-$la0)}]
                return [list $v [expr {exp($lw)}]]
            }
            set prev [list $vdd $d [expr {log([lindex $a 1])}] [expr {log([lindex $b 1])}]]
        } else { set prev "" }
    }
    return ""
}

proc mv::cand_summary {R roles} {
    variable cands; variable wlo; variable whi
    set S [dict create]
    foreach {dev ls} $cands {
        foreach l $ls {
            set t [tag $dev $l]
            set win [windows $R $t $roles]
            set pa {}; set pc {}
            foreach vdd [vlist] {
                lassign [dict get $win $vdd] a b lo hi
                lappend pa $vdd [feasible_any $a $b]
                lappend pc $vdd [expr {$lo <= $hi}]
            }
            set va [vmin_of $pa]; set vc [vmin_of $pc]
            # chosen width at the constrained min VDD: geometric middle of the window, 0.01 um grid
            set wch ""
            if {$vc ne ""} {
                lassign [dict get $win $vc] a b lo hi
                set wch [expr {round(100.0*sqrt($lo*$hi))/100.0}]
                if {$wch < $lo} { set wch [expr {ceil(100.0*$lo)/100.0}] }
                if {$wch > $hi} { set wch [expr {floor(100.0*$hi)/100.0}] }
            }
            dict set S $t [dict create dev $dev l $l win $win vany $va vcon $vc wch $wch x [crossing $win]]
        }
    }
    return $S
}

# min VDD of an inverter with a fixed pull-up width
proc mv::vmin_fixed {win w} {
    set p {}
    foreach vdd [vlist] {
        lassign [dict get $win $vdd] a b
        set ok [expr {([lindex $a 0] eq "lt" || ([lindex $a 0] eq "w" && [lindex $a 1] <= $w)) &&
                      ([lindex $b 0] eq "gt" || ([lindex $b 0] eq "w" && [lindex $b 1] >= $w))}]
        lappend p $vdd $ok
    }
    return [vmin_of $p]
}

proc mv::latch_pass {res} {
    # res: vdd -> {jw1 .. jh0}
    set p {}
    foreach vdd [vlist] {
        if {![dict exists $res $vdd]} { continue }
        lappend p $vdd [latch_ok [dict get $res $vdd] $vdd ""]
    }
    return $p
}
proc mv::latch_ok {d vdd sfx} {
    foreach {n want} {w1 1 h1 1 w0 0 h0 0} {
        set k j$n$sfx
        if {![dict exists $d $k]} { return 0 }
        set q [expr {[dict get $d $k]/$vdd}]
        if {$want && $q < 0.9} { return 0 }
        if {!$want && $q > 0.1} { return 0 }
    }
    return 1
}

# butterfly static noise margin of one lobe.  A: Q=fA(QB) (x=QB grid), B: QB=fB(Q).
# lobe 1 = the Q=1 lobe (QB<Q), lobe 0 = the Q=0 lobe.  0 when the lobe does not exist.
proc mv::snm_lobe {vin fa fb lobe vdd} {
    set n [llength $vin]
    # A: c = x - fA(x) increasing in x ; B: c = fB(y) - y decreasing in y
    set cA {}; set cB {}
    for {set i 0} {$i < $n} {incr i} {
        lappend cA [expr {[lindex $vin $i]-[lindex $fa $i]}]
        lappend cB [expr {[lindex $fb $i]-[lindex $vin $i]}]
    }
    set cmin [expr {max([tcl::mathfunc::min {*}$cA], [tcl::mathfunc::min {*}$cB])}]
    set cmax [expr {min([tcl::mathfunc::max {*}$cA], [tcl::mathfunc::max {*}$cB])}]
    set m 2000
    set s {}
    for {set j 0} {$j <= $m} {incr j} {
        set c [expr {$cmin + ($cmax-$cmin)*$j/double($m)}]
        set xa [interp_inv $cA $vin $c]
        set yb [interp_inv $cB $vin $c]
        set xb [interp $vin $fb $yb]
        lappend s [expr {$xa - $xb}]
    }
    # zero crossings of s
    set z {}
    for {set j 1} {$j <= $m} {incr j} {
        set a [lindex $s [expr {$j-1}]]; set b [lindex $s $j]
        if {($a > 0 && $b <= 0) || ($a < 0 && $b >= 0)} { lappend z $j }
    }
    if {[llength $z] < 3} { return 0.0 }
    # interior segments: [z0,z1] is the Q=1 lobe (smaller c = QB<Q), [z1,z2] the Q=0 lobe
    if {$lobe == 1} { set j0 [lindex $z 0]; set j1 [lindex $z 1] } else { set j0 [lindex $z end-1]; set j1 [lindex $z end] }
    set best 0.0
    for {set j $j0} {$j < $j1} {incr j} { set best [expr {max($best, abs([lindex $s $j]))}] }
    return $best
}
# x for y on a monotonic sampled (ys over xs); clamps at the ends
proc mv::interp_inv {ys xs y} {
    set n [llength $ys]
    set inc [expr {[lindex $ys end] > [lindex $ys 0]}]
    for {set i 1} {$i < $n} {incr i} {
        set y0 [lindex $ys [expr {$i-1}]]; set y1 [lindex $ys $i]
        if {($inc && $y >= $y0 && $y <= $y1) || (!$inc && $y <= $y0 && $y >= $y1)} {
            if {$y1 == $y0} { return [lindex $xs $i] }
            set x0 [lindex $xs [expr {$i-1}]]; set x1 [lindex $xs $i]
            return [expr {$x0 + ($y-$y0)*($x1-$x0)/($y1-$y0)}]
        }
    }
    # outside (non-monotonic tails): nearest end
    if {abs($y-[lindex $ys 0]) < abs($y-[lindex $ys end])} { return [lindex $xs 0] }
    return [lindex $xs end]
}
proc mv::interp {xs ys x} { return [interp_inv $xs $ys $x] }

proc mv::hold_results {out} {
    variable ret_corners; variable temps; variable vret
    set H [dict create]
    foreach c $ret_corners {
        foreach t $temps {
            set d [read_wr $out/hold_${c}_$t.txt]
            set vin [dict get $d v-sweep]
            set s1 [snm_lobe $vin [dict get $d qa] [dict get $d qb0] 1 $vret]
            set s0 [snm_lobe $vin [dict get $d qa] [dict get $d qb1] 0 $vret]
            dict set H $c $t [list $s1 $s0]
        }
    }
    return $H
}

proc mv::mc_fails {f vdd} {
    variable mc_n
    set r [read_res $f]
    set d [dict get $r [format %.2f $vdd]]
    set nf 0; set kinds [dict create w1 0 h1 0 w0 0 h0 0]
    for {set i 0} {$i < $mc_n} {incr i} {
        set bad 0
        foreach {n want} {w1 1 h1 1 w0 0 h0 0} {
            set k j${n}_$i
            if {![dict exists $d $k]} { puts stderr "minvdd: missing $k in $f"; exit 1 }
            set q [expr {[dict get $d $k]/$vdd}]
            if {($want && $q < 0.9) || (!$want && $q > 0.1)} { dict incr kinds $n; set bad 1 }
        }
        incr nf $bad
    }
    return [list $nf $kinds]
}

# ------------------------------------------------------------------ main: run
proc mv::run {args} {
    variable root; variable plant; variable jobs
    set out [file join $root build minvdd]
    set report ""
    foreach {k v} $args {
        switch -- $k {
            -out { set out [file normalize $v] }
            -report { set report [file normalize $v] }
            -plant { set plant $v }
            -jobs { set jobs $v }
            default { puts stderr "unknown option $k"; exit 2 }
        }
    }
    if {$plant ni {none "" swapcorners ttcorner}} { puts stderr "unknown plant $plant"; exit 2 }
    if {$plant eq ""} { set plant none }
    if {$report eq ""} { set report $out/minvdd.md }
    prepare $out
    bitcell $out
    set t0 [clock milliseconds]

    # phase 1: everything that does not need a result
    lassign [inv_decks $out] idecks nchunks
    set ldecks [latch_decks $out {sf fs tt} [vlist] $::mv::tmax latch]
    set hdecks [hold_decks $out]
    set mc1 [mc_deck $out $::mv::vret mc_v1]
    run_decks [concat [list $mc1] $idecks $ldecks $hdecks]
    set t1 [clock milliseconds]

    set id [ids $out]
    set roles [roles $id]
    set R [inv_results $out $nchunks]
    set S [cand_summary $R $roles]
    set L [dict create]
    foreach c {sf fs tt} { dict set L $c [read_res $out/latch_$c.log] }

    # min VDD of the latch per corner; design minimum = worst of the weak corners
    # and of the inverter at the sizes in tcl/sizing.tcl
    set lmin [dict create]
    foreach c {sf fs tt} { dict set lmin $c [vmin_of [latch_pass [dict get $L $c]]] }
    set tcur [tag $::sizing::pdev $::sizing::pl]
    set invmin ""
    if {[dict exists $S $tcur]} { set invmin [vmin_fixed [dict get $S $tcur win] $::sizing::pw] }
    set vdes ""
    foreach v [list [dict get $lmin sf] [dict get $lmin fs] $invmin] {
        if {$v eq ""} { set vdes ""; break }
        if {$vdes eq "" || $v > $vdes} { set vdes $v }
    }

    # phase 2: finer-step check of the latch result and Monte Carlo at the design minimum
    set d2 {}
    set fine {}
    foreach c {sf fs} {
        set v [dict get $lmin $c]
        if {$v ne ""} {
            set vl [list [format %.2f [expr {$v-$::mv::vstep}]] $v]
            set vl [lsearch -all -inline -not -exact $vl [format %.2f [expr {$::mv::vstart-$::mv::vstep}]]]
            dict set fine $c $vl
        }
    }
    set fcs [dict keys $fine]
    set vall {}
    foreach c $fcs { set vall [lsort -unique [concat $vall [dict get $fine $c]]] }
    if {[llength $fcs]} { set d2 [latch_decks $out $fcs $vall [expr {$::mv::tmax/5.0}] latchfine] }
    if {$vdes ne ""} { lappend d2 [mc_deck $out $vdes mc_v2] }
    if {[llength $d2]} { run_decks $d2 }
    set t2 [clock milliseconds]

    set H [hold_results $out]
    set M [dict create]
    dict set M [format %.2f $::mv::vret] [mc_fails $out/mc_v1.log $::mv::vret]
    if {$vdes ne ""} { dict set M $vdes [mc_fails $out/mc_v2.log $vdes] }
    set F [dict create]
    foreach c $fcs {
        set r [read_res $out/latchfine_$c.log]
        foreach v [dict get $fine $c] {
            set a [latch_ok [dict get $L $c $v] $v ""]
            set b [latch_ok [dict get $r $v] $v ""]
            dict set F $c $v [list $a $b]
        }
    }
    set md [report $id $roles $R $S $lmin $invmin $vdes $H $M $F]
    spit $report $md
    write_plot $out $S $roles
    puts "minvdd: report $report ([expr {($t2-$t0)/1000}] s of simulation)"
}

# ------------------------------------------------------------------ report
proc mv::sel {S} {
    # device choice: lowest constrained min VDD; ties -> wider window (log ratio) then shorter L
    variable wlo; variable whi
    set best ""; set bkey ""
    foreach t [dict keys $S] {
        set v [dict get $S $t vcon]
        if {$v eq ""} continue
        lassign [dict get $S $t win $v] a b lo hi
        set key [list $v [expr {-log($hi/$lo)}] [dict get $S $t l]]
        if {$best eq "" || [cmpkey $key $bkey] < 0} { set best $t; set bkey $key }
    }
    return $best
}
proc mv::cmpkey {a b} {
    foreach x $a y $b {
        if {$x < $y - 1e-9} { return -1 }
        if {$x > $y + 1e-9} { return 1 }
    }
    return 0
}
proc mv::v_txt {v} { expr {$v eq "" ? "none <= [format %.2f $::mv::vstop] V" : "[format %.2f $v] V"} }
proc mv::na {x} {
    # current in a readable unit
    if {$x >= 1e-6} { return "[format %.3g [expr {$x*1e6}]] uA" }
    if {$x >= 1e-9} { return "[format %.3g [expr {$x*1e9}]] nA" }
    return "[format %.3g [expr {$x*1e12}]] pA"
}

proc mv::report {id roles R S lmin invmin vdes H M F} {
    variable tw; variable th; variable tr; variable tmax; variable cq; variable vret; variable temps
    variable mc_n; variable mc_seed; variable mc_corner; variable plant; variable wlo; variable whi
    lassign $roles cp cn
    set lp [label $id $cp]; set ln [label $id $cn]
    set best [sel $S]
    set t015 [tag sky130_fd_pr__pfet_01v8 0.15]
    set tlvt [tag sky130_fd_pr__pfet_01v8_lvt 0.35]
    set show [list $t015]
    if {$best ne "" && $best ni $show} { lappend show $best }
    if {$tlvt ni $show} { lappend show $tlvt }
    set md ""
    append md "# Minimum-VDD sizing (issue 3)\n\n"
    append md "Generated by `make minvdd` (tcl/minvdd.tcl, benches in spice/minvdd/). Do not edit by hand:\n"
    append md "`make minvdd-check` regenerates it and compares every number within its sweep step.\n"
    append md "Method: Wang & Chandrakasan sec. IV.A. Pull-down $::sizing::ndev W=$::sizing::nw um L=$::sizing::nl um (fixed);\n"
    append md "pull-up width W_p swept on a grid 0.42 um x 1.15^k (0.42 to [format %.0f [lindex [wgrid] end]] um), VDD [format %.2f $::mv::vstart] to [format %.2f $::mv::vstop] V in [expr {round($::mv::vstep*1000)}] mV steps, 27 C, static (DC).\n"
    append md "W_p(min): narrowest W_p whose output reaches 0.9 VDD (input low); W_p(max): widest W_p whose output\n"
    append md "stays at or below 0.1 VDD (input high); values between grid points are interpolated in log W.\n"
    append md "Models: libs.tech/combined/sky130.lib.spice; options $::mv::opts.\n"
    if {$plant ne "none"} { append md "\n**PLANTED ERROR: $plant** (this report is for the mutant test only)\n" }

    append md "\n## Corner identity (measured, W=1 um, |Vgs|=|Vds|=0.3 V, 27 C)\n\n"
    append md "| section | nfet_01v8_lvt L=0.15 | pfet_01v8 L=0.15 | pfet_01v8_lvt L=0.35 | [short $::sizing::pdev] L=$::sizing::pl | identity |\n"
    append md "|---|---|---|---|---|---|\n"
    foreach c $::mv::ret_corners {
        append md "| $c | [na [dict get $id $c vidn]] | [na [dict get $id $c vidp0]] | [na [dict get $id $c vidp1]] | [na [dict get $id $c vidp2]] | [label $id $c] |\n"
    }
    append md "\nWeak pull-up corner (sets W_p(min)): section `$cp` = $lp. Weak pull-down corner (sets W_p(max)): section `$cn` = $ln.\n"
    append md "(The kit README calls `sf` \"slow N / fast P\"; the measured currents say otherwise, so roles follow the measurement.)\n"

    append md "\n## W_p(min) at `$cp` ($lp) and W_p(max) at `$cn` ($ln) per VDD\n\n"
    set h "| VDD |"; set hl "|---|"
    foreach t $show {
        set d [dict get $S $t]
        append h " [short [dict get $d dev]] L=[dict get $d l] W_p(min) | W_p(max) |"; append hl "---|---|"
    }
    append md "$h\n$hl\n"
    foreach vdd [vlist] {
        set row "| $vdd V |"
        foreach t $show {
            lassign [dict get $S $t win $vdd] a b
            append row " [wtxt $a] | [wtxt $b] |"
        }
        append md "$row\n"
    }
    append md "\nThe other corner never binds (shown for the chosen pull-up, every 50 mV): "
    set parts {}
    foreach vdd [vlist] {
        if {round($vdd*1000) % 50} continue
        lappend parts "$vdd V: W_p(min)@$cn [wtxt [dict get $R $cn $best $vdd wmin]], W_p(max)@$cp [wtxt [dict get $R $cp $best $vdd wmax]]"
    }
    append md "[join $parts {; }].\n"

    append md "\n## Crossing per pull-up choice\n\n"
    append md "min VDD (model range): lowest grid VDD from which W_p(min) <= W_p(max) with W_p in 0.42..[format %.0f [lindex [wgrid] end]] um.\n"
    append md "min VDD (layout): the same with W_p inside the single-finger window $wlo..$whi um; W_p there: geometric middle of the window.\n"
    append md "crossing: VDD and W_p where the two curves meet (interpolated), when that point lies inside the model range.\n\n"
    append md "| pull-up | L | min VDD (model range) | crossing | min VDD (layout) | window there | W_p chosen |\n|---|---|---|---|---|---|---|\n"
    foreach t [dict keys $S] {
        set d [dict get $S $t]
        set x [dict get $d x]
        set xt [expr {$x eq "" ? "outside range" : "[format %.3f [lindex $x 0]] V at [format %.3g [lindex $x 1]] um"}]
        set vc [dict get $d vcon]
        if {$vc ne ""} {
            lassign [dict get $d win $vc] a b lo hi
            set wt "[format %.2f $lo] um..[format %.2f $hi] um"; set wc "[format %.2f [dict get $d wch]] um"
        } else { set wt "-"; set wc "-" }
        append md "| [short [dict get $d dev]] | [dict get $d l] um | [v_txt [dict get $d vany]] | $xt | [v_txt $vc] | $wt | $wc |\n"
    }
    append md "\nL used: nfet_01v8_lvt L=$::sizing::nl um (minimum: it is the weak side at `$cn`, a longer L only weakens it further).\n"
    append md "pfet_01v8_lvt: L >= 0.35 um is required by the model and DRC; longer L is listed to show it does not help enough.\n"
    append md "pfet_01v8: L is the knob that sets the N/P balance inside the narrow width window; the study picks it.\n"

    append md "\n## Device choice\n\n"
    if {$best eq ""} {
        append md "No candidate works inside the layout window up to [format %.2f $::mv::vstop] V.\n"
    } else {
        set d [dict get $S $best]
        append md "Study choice: [short [dict get $d dev]] L=[dict get $d l] um, W_p=[format %.2f [dict get $d wch]] um (lowest layout-window min VDD, [v_txt [dict get $d vcon]]).\n"
        set agree [expr {$::sizing::pdev eq [dict get $d dev] && abs($::sizing::pl-[dict get $d l])<1e-9 && abs($::sizing::pw-[dict get $d wch])<1e-9}]
        append md "tcl/sizing.tcl: pdev=[short $::sizing::pdev] pw=$::sizing::pw um pl=$::sizing::pl um, ndev=[short $::sizing::ndev] nw=$::sizing::nw um nl=$::sizing::nl um. Agrees with the study choice: [expr {$agree ? "yes" : "NO"}].\n"
    }
    append md "Inverter min VDD at the tcl/sizing.tcl sizes: [v_txt $invmin].\n"

    append md "\n## Latch: write 0 / write 1 / hold (bitcell of spice/minvdd/bitcell.sp at tcl/sizing.tcl sizes)\n\n"
    append md "Transient, method=gear, max step $tmax us; write pulse (WWL=1) $tw us, hold $th us with WBL switched to the opposite value\n"
    append md "mid-hold, edges $tr us, $cq on Q. Sequence: static write 0, hold, write 1, hold, write 0, hold; judged at the end of the\n"
    append md "last three phases and of the write-1: Q >= 0.9 VDD or Q <= 0.1 VDD. min VDD: lowest grid VDD from which all higher pass.\n\n"
    append md "| section | identity | latch min VDD |\n|---|---|---|\n"
    foreach c {sf fs tt} {
        append md "| $c | [label $id $c] | [v_txt [dict get $lmin $c]] |\n"
    }
    set fl {}
    dict for {c vv} $F {
        dict for {v ab} $vv {
            lassign $ab a b
            lappend fl "$c $v V: [expr {$a ? "pass" : "fail"}] / [expr {$b ? "pass" : "fail"}] ([expr {$a == $b ? "agrees" : "DIFFERS"}])"
        }
    }
    append md "\nStep check (max step $tmax us / [expr {$tmax/5.0}] us) at and one step below each min: [join $fl {; }].\n"
    append md "\nDesign minimum VDD (worst of latch at sf and fs and the inverter at the chosen sizes; write $tw us, hold $th us): **[v_txt $vdes]**.\n"

    append md "\n## Retention at [format %.2f $vret] V (hold static noise margin)\n\n"
    append md "Butterfly SNM of the hold loop (storage inverter against the enabled feedback tristate, write tristate off),\n"
    append md "each lobe with the write bit line at the value that leaks against it (Q=1: WBL=0; Q=0: WBL=VDD). Pass: both lobes > 0.\n\n"
    append md "| section | identity |"; foreach t $temps { append md " $t C hold-1 | $t C hold-0 |" }; append md " result |\n"
    append md "|---|---|"; foreach t $temps { append md "---|---|" }; append md "---|\n"
    foreach c $::mv::ret_corners {
        append md "| $c | [label $id $c] |"
        set ok 1
        foreach t $temps {
            lassign [dict get $H $c $t] s1 s0
            append md " [format %.1f [expr {$s1*1000}]] mV | [format %.1f [expr {$s0*1000}]] mV |"
            if {$s1 <= 0 || $s0 <= 0} { set ok 0 }
        }
        append md " [expr {$ok ? "pass" : "FAIL"}] |\n"
    }

    append md "\n## Mismatch Monte Carlo (section `$mc_corner`, $mc_n samples, seed $mc_seed)\n\n"
    append md "$mc_n independent bitcells in one netlist (the kit draws a separate mismatch per device instance), same\n"
    append md "write/hold sequence and criteria as the latch bench.\n\n"
    append md "| VDD | failing samples | failed write-1 | failed hold-1 | failed write-0 | failed hold-0 |\n|---|---|---|---|---|---|\n"
    dict for {v r} $M {
        lassign $r nf k
        append md "| $v V | $nf of $mc_n | [dict get $k w1] | [dict get $k h1] | [dict get $k w0] | [dict get $k h0] |\n"
    }
    append md "\nPlot of the curves: build/minvdd/minvdd.png (not committed).\n"
    return $md
}

proc mv::write_plot {out S roles} {
    lassign $roles cp cn
    set best [sel $S]
    set show [list [tag sky130_fd_pr__pfet_01v8 0.15] [tag sky130_fd_pr__pfet_01v8_lvt 0.35]]
    if {$best ne "" && $best ni $show} { set show [linsert $show 0 $best] }
    set dat ""
    set pl {}
    set i 0
    foreach t $show {
        set d [dict get $S $t]
        append dat "# $t\n"
        foreach vdd [vlist] {
            lassign [dict get $d win $vdd] a b
            set ya [expr {[lindex $a 0] eq "w" ? [lindex $a 1] : "NaN"}]
            set yb [expr {[lindex $b 0] eq "w" ? [lindex $b 1] : "NaN"}]
            append dat "$vdd $ya $yb\n"
        }
        append dat "\n\n"
        set nm "[short [dict get $d dev]] L=[dict get $d l]"
        lappend pl "'minvdd_plot.dat' index $i using 1:2 with linespoints lc $i+1 pt 7 title '$nm W_p(min) @$cp'"
        lappend pl "'minvdd_plot.dat' index $i using 1:3 with linespoints lc $i+1 pt 5 dt 2 title '$nm W_p(max) @$cn'"
        incr i
    }
    set x [dict get $S $best x]
    set obj ""
    if {$x ne ""} { append obj "set label 1 'crossing' at [lindex $x 0],[lindex $x 1] point pt 6 ps 3 offset 1,1\n" }
    spit $out/minvdd_plot.dat $dat
    spit $out/minvdd_plot.gp "set terminal png size 1000,700\nset output 'minvdd.png'\nset logscale y\nset xlabel 'VDD (V)'\nset ylabel 'W_p (um)'\nset grid\nset key left top\nset yrange \[0.3:200\]\nset arrow from graph 0, first 0.42 to graph 1, first 0.42 nohead dt 3\nset arrow from graph 0, first 1.0 to graph 1, first 1.0 nohead dt 3\n${obj}plot [join $pl {, }]\n"
    if {[auto_execok gnuplot] eq ""} {
        puts stderr "minvdd: gnuplot not found, plot skipped (run make minvdd-deps)"
        return
    }
    if {[catch {exec sh -c "cd '$out' && gnuplot minvdd_plot.gp" 2>@1} e]} { puts stderr "minvdd: gnuplot: $e" }
}

# ------------------------------------------------------------------ check
# Compare two reports: the text between numbers must be identical; each number must
# agree within the step of the sweep that produced it, chosen by the unit after it:
#   V  -> one VDD step;  um -> one W-grid step (ratio);  mV (SNM) -> one DC-sweep step;
#   nA/pA/uA -> 1 % (no sweep: device currents);  anything else -> exact.
proc mv::tokens {text} {
    set re {[-+]?[0-9]+(?:\.[0-9]+)?(?:[eE][-+]?[0-9]+)?}
    set toks {}; set pos 0
    foreach m [regexp -all -inline -indices $re $text] {
        lassign $m a b
        lappend toks [list t [string range $text $pos [expr {$a-1}]]]
        set unit ""
        regexp {^ ?(V|um|mV|nA|pA|uA)\M} [string range $text [expr {$b+1}] [expr {$b+4}]] -> unit
        lappend toks [list n [string range $text $a $b] $unit]
        set pos [expr {$b+1}]
    }
    lappend toks [list t [string range $text $pos end]]
    return $toks
}
proc mv::check {a b} {
    variable vstep; variable wratio; variable dvin
    if {![file exists $a] || ![file exists $b]} { puts "FAIL minvdd report-matches (missing [expr {[file exists $a] ? $b : $a}])"; exit 1 }
    set ta [tokens [slurp $a]]; set tb [tokens [slurp $b]]
    set bad {}
    if {[llength $ta] != [llength $tb]} {
        lappend bad "different structure ([llength $ta] vs [llength $tb] tokens)"
    } else {
        foreach x $ta y $tb {
            if {[lindex $x 0] ne [lindex $y 0]} { lappend bad "token kind"; break }
            if {[lindex $x 0] eq "t"} {
                if {[lindex $x 1] ne [lindex $y 1]} { lappend bad "text '[string trim [lindex $x 1]]' vs '[string trim [lindex $y 1]]'" }
                continue
            }
            lassign $x - va ua; lassign $y - vb ub
            if {$ua ne $ub} { lappend bad "unit $va $ua vs $vb $ub"; continue }
            switch -- $ua {
                V  { set ok [expr {abs($va-$vb) <= $vstep + 1e-9}] }
                mV { set ok [expr {abs($va-$vb) <= $dvin*1000 + 1e-9}] }
                um { set ok [expr {$va > 0 && $vb > 0 ? max($va/$vb,$vb/$va) <= $wratio + 1e-9 : $va == $vb}] }
                nA - pA - uA { set ok [expr {abs($va-$vb) <= 0.01*max(abs($va),abs($vb))}] }
                default { set ok [expr {$va == $vb}] }
            }
            if {!$ok} { lappend bad "$va $ua vs $vb $ub" }
        }
    }
    if {[llength $bad]} {
        foreach m [lrange $bad 0 9] { puts "  differs: $m" }
        puts "FAIL minvdd report-matches ([llength $bad] differences)"
        exit 1
    }
    puts "PASS minvdd report-matches"
}

# ------------------------------------------------------------------ entry
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set cmd [lindex $argv 0]
    switch -- $cmd {
        run   { mv::run {*}[lrange $argv 1 end] }
        check { mv::check [lindex $argv 1] [lindex $argv 2] }
        default { puts stderr "usage: tclsh tcl/minvdd.tcl run ?-out DIR? ?-report F? ?-plant swapcorners|ttcorner? | check A B"; exit 2 }
    }
}
