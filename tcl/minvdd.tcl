#!/usr/bin/env tclsh
# flit130 minimum-VDD study (issue 3, `make minvdd`).
#
# The paper's method (Wang & Chandrakasan, sec. IV.A): with the pull-down fixed,
# W_p(min) is the narrowest pull-up whose output (input low) reaches 0.9 VDD at the
# corner with the weak pull-up; W_p(max) is the widest pull-up whose output (input
# high) still reaches 0.1 VDD at the corner with the weak pull-down.  The inverter
# works where a width passes both; the lowest such VDD is the crossing.
# Which kit section is the weak-pull-up corner is measured, never assumed.
#
# In this kit the pull-up current is not monotonic in W (narrow pfets are much
# stronger per um), so feasibility is judged width by width on the grid: a width
# works at a VDD when it passes both tests there.
#
# usage:
#   tclsh tcl/minvdd.tcl run   ?-out DIR? ?-report FILE? ?-plant NAME? ?-jobs N? ?-nosim 1?
#   tclsh tcl/minvdd.tcl check COMMITTED.md REGENERATED.md
# plants (for the mutant test; each must change the report):
#   swapcorners  take the kit README's naming ("sf = slow N / fast P") instead of the
#                measurement, i.e. swap the weak-pull-up / weak-pull-down roles
#   ttcorner     load section tt where sf is meant
#
# Build products go to build/minvdd/ (or -out).  The report is markdown; every
# number carries its unit so that `check` can compare each within its sweep step.

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tcl sizing.tcl]
source [file join $root tcl pdk.tcl]

namespace eval mv {
    variable root $::root
    # ---- study settings (every number the report depends on) ----
    variable vstart 0.10
    variable vstop  0.50
    variable vstep  0.01
    # pull-up width grid: the single-finger layout window 0.42..1.00 um in 0.02 um
    # steps, then 1.00 um x 1.3^k up to ~100 um for the paper-style curves
    variable wlo 0.42
    variable whi 1.00
    variable wfine 0.02
    variable wratio 1.3
    variable wtop 100.0
    # pull-up candidates: device and the channel lengths examined
    variable cands {
        sky130_fd_pr__pfet_01v8     {0.15 0.16 0.17 0.18 0.19 0.20 0.22 0.25 0.35}
        sky130_fd_pr__pfet_01v8_lvt {0.35 1.00}
    }
    variable opts "gmin=1e-15 abstol=1e-15 vntol=1e-7 reltol=1e-4"
    # latch timing (us): write pulse, hold, edge; max step (the check runs 5x finer)
    variable tw 10.0
    variable th 20.0
    variable tr 0.1
    variable tmax 0.1
    variable cq 1f
    # retention and Monte Carlo
    variable vret 0.40
    variable temps {-40 27 125}
    variable dvin 0.002
    # static latch: points per hold-loop transfer curve (step VDD/vtcn)
    variable vtcn 80
    variable ret_corners {tt ss ff sf fs}
    variable mc_n 200
    variable mc_seed 130
    # mismatch sections: tt_mm at both voltages, plus the binding corner's _mm at the design minimum
    variable mc_corner tt_mm
    variable plant none
    variable jobs 2
    # -nosim 1: reuse the simulation outputs already in the build directory
    variable nosim 0
}

# ------------------------------------------------------------------ helpers
proc mv::vlist {} {
    variable vstart; variable vstop; variable vstep
    set l {}
    set n [expr {int(round(($vstop-$vstart)/$vstep))}]
    for {set i 0} {$i <= $n} {incr i} { lappend l [format %.2f [expr {$vstart + $i*$vstep}]] }
    return $l
}
proc mv::wgrid {} {
    variable wlo; variable whi; variable wfine; variable wratio; variable wtop
    set l {}
    set n [expr {int(round(($whi-$wlo)/$wfine))}]
    for {set i 0} {$i <= $n} {incr i} { lappend l [format %.2f [expr {$wlo + $i*$wfine}]] }
    for {set k 1} {$whi*pow($wratio,$k) <= $wtop*1.0001} {incr k} { lappend l [format %.3g [expr {$whi*pow($wratio,$k)}]] }
    return $l
}
proc mv::in_window {w} { expr {$w >= $::mv::wlo - 1e-9 && $w <= $::mv::whi + 1e-9} }
proc mv::slurp {f} { set h [open $f]; set d [read $h]; close $h; return $d }
proc mv::spit {f d} { set h [open $f w]; puts -nonewline $h $d; close $h }
proc mv::tmpl {name map} {
    variable root
    return [string map $map [slurp [file join $root spice minvdd $name]]]
}
proc mv::lib {} { pdk::lib }
proc mv::short {dev} { string map {sky130_fd_pr__ ""} $dev }
proc mv::tag {dev l} { return "[string map {sky130_fd_pr__pfet_ p} $dev]_[string map {. p} [format %.2f $l]]" }

# section actually loaded for a corner name (the ttcorner plant lives here)
proc mv::section {c} {
    variable plant
    if {$plant eq "ttcorner" && $c eq "sf"} { return tt }
    return $c
}

# Run ngspice decks, at most $jobs at a time.  decks: list of {dir deck log}
proc mv::run_decks {decks} {
    variable jobs
    if {$::mv::nosim} return
    # xargs runs the decks, $jobs at a time, each in its own folder; each leaves DECK.rc with its
    # exit status and prints "MVDECK <index> <status>" when it ends, read here through one pipe (a
    # blocking read: no clock, no polling); progress is the count of decks ended
    set cmds {}
    set k 0
    foreach d $decks {
        lassign $d dir deck log
        file delete -force $dir/$deck.rc
        lappend cmds "cd '$dir' && OMP_NUM_THREADS=1 OMP_WAIT_POLICY=passive ngspice -b '$deck' > '$log' 2> '$deck.err' < /dev/null; rc=\$?; echo \$rc > '$deck.rc'; echo \"MVDECK $k \$rc\""
        incr k
    }
    set ch [open |[list xargs -P $jobs -d \n -I CMD sh -c CMD << [join $cmds \n] 2>@1] r]
    set failed {}
    set n 0
    while {[gets $ch line] >= 0} {
        if {[regexp {^MVDECK (\d+) (\S+)$} $line -> k rc]} {
            lassign [lindex $decks $k] dir deck log
            incr n
            puts "minvdd: $deck ended ($n of [llength $decks])"
            if {$rc ne "0"} { lappend failed $dir/$log }
            continue
        }
        puts stderr "minvdd: $line"
    }
    if {[catch {close $ch} e]} { puts stderr "minvdd: $e"; exit 1 }
    if {$n != [llength $decks]} { puts stderr "minvdd: $n of [llength $decks] decks ended"; exit 1 }
    foreach log $failed { puts stderr "minvdd: ngspice failed, see $log" }
    if {[llength $failed]} { exit 1 }
    # a deck that ran but reported an error is a failure too
    foreach d $decks {
        lassign $d dir deck log
        set t "[slurp $dir/$log]\n[slurp $dir/$deck.err]"
        if {[regexp -line {^(Error|ERROR)[: ].*$} $t m] || [regexp -line {^.*simulation\(s\) aborted.*$} $t m]} {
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

# meas results after "echo RES vdd V" markers: dict V -> dict name -> value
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
    file mkdir $out
    file copy -force [pdk::combined_spinit] $out/.spiceinit
    # one thread per ngspice: its OpenMP default is 2 spinning threads, which starves
    # the other job on a 2-core machine (seen: 30x slower)
    set h [open $out/.spiceinit a]; puts $h "set num_threads=1"; close $h
}

# one folder per ngspice session, $out/NAME (NAME: the deck's name without .sp), with its own
# .spiceinit, bitcell.sp and every include file the deck reads; the session writes its log and its
# wrdata files there. Two sessions never share a folder, so nothing one writes can meet another's.
proc mv::rdir {out name} {
    set d [file join $out $name]
    file mkdir $d
    file copy -force $out/.spiceinit $d/.spiceinit
    file copy -force $out/bitcell.sp $d/bitcell.sp
    return $d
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
        set rd [rdir $out inv_$c]
        spit $rd/inv_array.inc $a
        spit $rd/inv_$c.sp $d
        lappend decks [list $rd inv_$c.sp inv_$c.log]
    }
    return [list $decks $i]
}

# stimulus include; returns {judge-list tstop}, judge: name time(us) wanted-Q
proc mv::stim {out} {
    variable tw; variable th; variable tr
    set t1 $th; set t2 [expr {$th+$tw}]; set t3 [expr {2*$th+$tw}]; set t4 [expr {2*$th+2*$tw}]; set t5 [expr {3*$th+2*$tw}]
    set w [list 0 1 $tr 0  $t1 0 [expr {$t1+$tr}] 1  $t2 1 [expr {$t2+$tr}] 0  $t3 0 [expr {$t3+$tr}] 1  $t4 1 [expr {$t4+$tr}] 0]
    set h2 [expr {$th/2.0}]
    set b [list 0 0  $h2 0 [expr {$h2+$tr}] 1  [expr {$t2+$h2}] 1 [expr {$t2+$h2+$tr}] 0  [expr {$t4+$h2}] 0 [expr {$t4+$h2+$tr}] 1]
    set pw {}; foreach {t v} $w { lappend pw ${t}u $v }
    set pb {}; foreach {t v} $b { lappend pb ${t}u $v }
    spit $out/stim.sp [tmpl stim.sp [list @PWL_WWL@ [join $pw] @PWL_WBL@ [join $pb]]]
    set e 0.05
    return [list [list w1 [expr {$t2-$e}] 1 h1 [expr {$t3-$e}] 1 w0 [expr {$t4-$e}] 0 h0 [expr {$t5-$e}] 0] $t5]
}

proc mv::latch_decks {out corners vlist tmax name} {
    variable opts; variable cq
    set decks {}
    foreach c $corners {
        set rd [rdir $out ${name}_$c]
        lassign [stim $rd] judge tstop
        set meas ""
        foreach {n t want} $judge { append meas "  meas tran j$n find v(q) at=${t}u\n" }
        set d [tmpl latch.sp [list @LIB@ [lib] @CORNER@ [section $c] @OPTS@ $opts @BITCELL@ bitcell.sp \
                  @STIM@ stim.sp @CQ@ $cq @VLIST@ [join $vlist] @TSTEP@ [expr {$tmax/2.0}]u \
                  @TSTOP@ ${tstop}u @TMAX@ ${tmax}u @MEAS@ $meas]]
        spit $rd/${name}_$c.sp $d
        lappend decks [list $rd ${name}_$c.sp ${name}_$c.log]
    }
    return $decks
}

# static latch: hold sweeps (VDD points unrolled: file names cannot use loop variables)
# and write operating points, one session each per corner
proc mv::latchdc_decks {out corners} {
    variable opts; variable vtcn
    set loop ""
    foreach v [vlist] {
        append loop "alter vdd dc = $v\ndc vin 0 $v [format %.6g [expr {$v/double($vtcn)}]]\nwrdata latchdc_@C@_$v.txt v(qa) v(qb0) v(qb1)\n"
    }
    set decks {}
    foreach c $corners {
        set d [tmpl latchdc.sp [list @LIB@ [lib] @CORNER@ [section $c] @OPTS@ $opts @BITCELL@ bitcell.sp \
                  @VLOOP@ [string map [list @C@ $c] $loop]]]
        set rd [rdir $out latchdc_$c]
        spit $rd/latchdc_$c.sp $d
        set w [tmpl latchw.sp [list @LIB@ [lib] @CORNER@ [section $c] @OPTS@ $opts @BITCELL@ bitcell.sp \
                  @VLIST@ [join [vlist]]]]
        set rw [rdir $out latchw_$c]
        spit $rw/latchw_$c.sp $w
        lappend decks [list $rd latchdc_$c.sp latchdc_$c.log] [list $rw latchw_$c.sp latchw_$c.log]
    }
    return $decks
}
# static latch pass list for one corner: write 1 and write 0 reach 0.9/0.1 VDD, both hold lobes exist
proc mv::latchdc_pass {out c} {
    set w [dict create]; set cur ""
    foreach l [split [slurp $out/latchw_$c/latchw_$c.log] \n] {
        if {[regexp {^RES vdd ([0-9.eE+-]+)} $l -> v]} { set cur [format %.2f $v]; continue }
        if {$cur ne "" && [regexp {^v\((qw[01])\)\s+=\s+([-0-9.eE+]+)} $l -> n x]} { dict set w $cur $n $x }
    }
    set p {}
    foreach v [vlist] {
        set d [read_wr $out/latchdc_$c/latchdc_${c}_$v.txt]
        set vin [dict get $d v-sweep]
        set w1 [expr {[dict get $w $v qw1]/$v >= 0.9}]
        set w0 [expr {[dict get $w $v qw0]/$v <= 0.1}]
        set s1 [snm_lobe $vin [dict get $d qa] [dict get $d qb0] 1]
        set s0 [snm_lobe $vin [dict get $d qa] [dict get $d qb1] 0]
        lappend p $v [expr {$w1 && $w0 && $s1 > 0 && $s0 > 0}]
    }
    return $p
}

# corner-identity devices: W=1 um, |Vgs|=|Vds|=0.3 V
proc mv::iddev {out} {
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
    # temperatures unrolled (ngspice would read "$t.txt" as a variable name)
    set loop ""
    foreach t $temps {
        append loop "option temp = $t\ndc vin 0 $vret $dvin\nwrdata hold_@C@_$t.txt v(qa) v(qb0) v(qb1)\n"
    }
    set decks {}
    foreach c $ret_corners {
        set rd [rdir $out hold_$c]
        set pr [iddev $rd]
        set d [tmpl hold.sp [list @LIB@ [lib] @CORNER@ [section $c] @OPTS@ $opts @VDD@ $vret \
                  @BITCELL@ bitcell.sp @IDDEV@ iddev.inc @IDPRINT@ $pr \
                  @TEMPLOOP@ [string map [list @C@ $c] $loop]]]
        spit $rd/hold_$c.sp $d
        lappend decks [list $rd hold_$c.sp hold_$c.log]
    }
    return $decks
}

proc mv::mc_deck {out vdd name section} {
    variable opts; variable mc_n; variable mc_seed; variable tmax; variable cq
    set rd [rdir $out $name]
    lassign [stim $rd] judge tstop
    set a ""; set meas ""
    for {set i 0} {$i < $mc_n} {incr i} {
        append a "x$i wbl wwl wwlb q$i qb$i q$i vdd 0 minvdd_bitcell\ncq$i q$i 0 $cq\n"
        foreach {n t want} $judge { append meas "meas tran j${n}_$i find v(q$i) at=${t}u\n" }
    }
    spit $rd/mc_array.inc $a
    set d [tmpl mc.sp [list @LIB@ [lib] @CORNER@ $section @OPTS@ $opts @SEED@ $mc_seed @BITCELL@ bitcell.sp \
              @STIM@ stim.sp @VDD@ $vdd @ARRAY@ mc_array.inc @N@ $mc_n @TSTEP@ [expr {$tmax/2.0}]u \
              @TSTOP@ ${tstop}u @TMAX@ ${tmax}u @MEAS@ $meas]]
    spit $rd/$name.sp $d
    return [list $rd $name.sp $name.log]
}

# ------------------------------------------------------------------ analysis
# corner identity from the hold decks' operating point (27 C)
proc mv::ids {out} {
    variable ret_corners
    set r [dict create]
    foreach c $ret_corners {
        set t [slurp $out/hold_$c/hold_$c.log]
        foreach n {vidn vidp0 vidp1 vidp2} {
            if {![regexp "i\\($n\\) = (\[-0-9.eE+\]+)" $t -> x]} { puts stderr "minvdd: no i($n) in hold_$c.log"; exit 1 }
            dict set r $c $n [expr {abs($x)}]
        }
    }
    return $r
}

# roles {weak-pull-up weak-pull-down}: the section (of sf, fs) with the lowest
# Ip/In of the chosen pull-up is the weak-pull-up corner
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

# R: corner -> tag -> vdd -> {up: margins, dn: margins} over the W grid.
# up (input low):  Vout/VDD - 0.9 ; dn (input high): 0.1 - Vout/VDD ; pass when >= 0
proc mv::inv_results {out nchunks} {
    variable cands
    set nwk [llength [wgrid]]
    set R [dict create]
    foreach c {sf fs} {
        set cols [dict create]
        for {set i 0} {$i < $nchunks} {incr i} { set cols [dict merge $cols [read_wr $out/inv_$c/inv_${c}_$i.txt]] }
        set vs [dict get $cols v-sweep]
        foreach {dev ls} $cands {
            foreach l $ls {
                set t [tag $dev $l]
                set j 0
                foreach v $vs {
                    set vdd [format %.2f $v]
                    set up {}; set dn {}
                    for {set k 0} {$k < $nwk} {incr k} {
                        lappend up [expr {[lindex [dict get $cols o_${t}_lo_$k] $j]/$vdd - 0.9}]
                        lappend dn [expr {0.1 - [lindex [dict get $cols o_${t}_hi_$k] $j]/$vdd}]
                    }
                    dict set R $c $t $vdd [dict create up $up dn $dn]
                    incr j
                }
            }
        }
    }
    return $R
}

# W_p(min) from up-margins: {none} | {le 0.42} | {w value}; interpolated in log W
proc mv::wpmin {m} {
    set ws [wgrid]
    for {set k 0} {$k < [llength $m]} {incr k} { if {[lindex $m $k] >= 0} break }
    if {$k == [llength $m]} { return {none} }
    if {$k == 0} { return [list le [lindex $ws 0]] }
    return [list w [wint $ws $m [expr {$k-1}] $k]]
}
# W_p(max) from dn-margins: {none} | {ge top} | {w value}
proc mv::wpmax {m} {
    set ws [wgrid]
    for {set k [expr {[llength $m]-1}]} {$k >= 0} {incr k -1} { if {[lindex $m $k] >= 0} break }
    if {$k < 0} { return {none} }
    if {$k == [llength $m]-1} { return [list ge [lindex $ws end]] }
    return [list w [wint $ws $m $k [expr {$k+1}]]]
}
proc mv::wint {ws m k0 k1} {
    set m0 [lindex $m $k0]; set m1 [lindex $m $k1]
    set l0 [expr {log([lindex $ws $k0])}]; set l1 [expr {log([lindex $ws $k1])}]
    return [expr {exp($l0 + $m0/($m0-$m1)*($l1-$l0))}]
}
proc mv::wtxt {kw} {
    lassign $kw k v
    switch $k {
        none { return "none" }
        le { return "<=[format %.2f $v] um" }
        ge { return ">=[format %.0f $v] um" }
        default { return "[format %.3g $v] um" }
    }
}
# does the passing set have holes between its first and last passing width?
proc mv::gaps {m} {
    set p {}
    foreach x $m { lappend p [expr {$x >= 0}] }
    set a [lsearch $p 1]; set b [lsearch -all $p 1]
    if {$a < 0} { return 0 }
    set b [lindex $b end]
    return [expr {[lsearch [lrange $p $a $b] 0] >= 0}]
}

# lowest grid VDD from which every higher grid VDD passes ("" if none)
proc mv::vmin_of {passlist} {
    set best ""
    foreach {vdd ok} $passlist { if {$ok} { if {$best eq ""} { set best $vdd } } else { set best "" } }
    return $best
}

# per candidate: per width index k, its min VDD and its margin there
proc mv::cand_summary {R roles} {
    variable cands
    lassign $roles cp cn
    set ws [wgrid]
    set S [dict create]
    foreach {dev ls} $cands {
        foreach l $ls {
            set t [tag $dev $l]
            set vk {}
            for {set k 0} {$k < [llength $ws]} {incr k} {
                set p {}
                foreach vdd [vlist] {
                    set up [lindex [dict get $R $cp $t $vdd up] $k]
                    set dn [lindex [dict get $R $cn $t $vdd dn] $k]
                    lappend p $vdd [expr {$up >= 0 && $dn >= 0}]
                }
                set v [vmin_of $p]
                set mg ""
                if {$v ne ""} {
                    set mg [expr {min([lindex [dict get $R $cp $t $v up] $k], [lindex [dict get $R $cn $t $v dn] $k])}]
                }
                lappend vk [list $v $mg]
            }
            # best width overall (model range) and inside the layout window:
            # lowest min VDD, then largest margin there, then the narrower width
            set any [bestk $vk 0]; set win [bestk $vk 1]
            dict set S $t [dict create dev $dev l $l vk $vk any $any win $win]
        }
    }
    return $S
}
proc mv::bestk {vk inwin} {
    set ws [wgrid]
    set best -1
    for {set k 0} {$k < [llength $vk]} {incr k} {
        if {$inwin && ![in_window [lindex $ws $k]]} continue
        lassign [lindex $vk $k] v mg
        if {$v eq ""} continue
        if {$best < 0} { set best $k; continue }
        lassign [lindex $vk $best] bv bmg
        if {$v < $bv - 1e-9 || (abs($v-$bv) < 1e-9 && $mg > $bmg + 1e-12)} { set best $k }
    }
    if {$best < 0} { return "" }
    return [list $best [lindex $ws $best] {*}[lindex $vk $best]]
}

proc mv::latch_ok {d vdd} {
    foreach {n want} {w1 1 h1 1 w0 0 h0 0} {
        if {![dict exists $d j$n]} { return 0 }
        set q [expr {[dict get $d j$n]/$vdd}]
        if {$want && $q < 0.9} { return 0 }
        if {!$want && $q > 0.1} { return 0 }
    }
    return 1
}
proc mv::latch_pass {res} {
    set p {}
    foreach vdd [vlist] {
        if {![dict exists $res $vdd]} continue
        lappend p $vdd [latch_ok [dict get $res $vdd] $vdd]
    }
    return $p
}

# Butterfly static noise margin of one lobe.  A: Q = fA(QB) sampled at QB = vin;
# B: QB = fB(Q) sampled at Q = vin.  Along each line QB - Q = c, the side of the
# square between the curves is xA(c) - xB(c).  The zero crossings of that
# difference are the loop's equilibria; the lobe between the first two is the
# Q=1 lobe, between the last two the Q=0 lobe.  0 when the loop is not bistable.
proc mv::snm_lobe {vin fa fb lobe} {
    set n [llength $vin]
    set cA {}; set cB {}
    for {set i 0} {$i < $n} {incr i} {
        lappend cA [expr {[lindex $vin $i]-[lindex $fa $i]}]
        lappend cB [expr {[lindex $fb $i]-[lindex $vin $i]}]
    }
    set cmin [expr {max([tcl::mathfunc::min {*}$cA], [tcl::mathfunc::min {*}$cB])}]
    set cmax [expr {min([tcl::mathfunc::max {*}$cA], [tcl::mathfunc::max {*}$cB])}]
    set m 1000
    set s {}
    # c grows with j: the bracket in cA (increasing) moves up, in cB (decreasing) down
    set ia 1; set ib [expr {$n-1}]
    for {set j 0} {$j <= $m} {incr j} {
        set c [expr {$cmin + ($cmax-$cmin)*$j/double($m)}]
        while {$ia < $n-1 && [lindex $cA $ia] < $c} { incr ia }
        while {$ib > 1 && [lindex $cB [expr {$ib-1}]] < $c} { incr ib -1 }
        set xa [lerp [lindex $cA [expr {$ia-1}]] [lindex $cA $ia] [lindex $vin [expr {$ia-1}]] [lindex $vin $ia] $c]
        set ya [lerp [lindex $cB [expr {$ib-1}]] [lindex $cB $ib] [lindex $vin [expr {$ib-1}]] [lindex $vin $ib] $c]
        set xb [lerp [lindex $cB [expr {$ib-1}]] [lindex $cB $ib] [lindex $fb [expr {$ib-1}]] [lindex $fb $ib] $c]
        lappend s [expr {$xa - $xb}]
    }
    set z {}
    for {set j 1} {$j <= $m} {incr j} {
        set a [lindex $s [expr {$j-1}]]; set b [lindex $s $j]
        if {($a > 0 && $b <= 0) || ($a < 0 && $b >= 0)} { lappend z $j }
    }
    if {[llength $z] < 3} { return 0.0 }
    if {$lobe == 1} { set j0 [lindex $z 0]; set j1 [lindex $z 1] } else { set j0 [lindex $z end-1]; set j1 [lindex $z end] }
    set best 0.0
    for {set j $j0} {$j < $j1} {incr j} { set best [expr {max($best, abs([lindex $s $j]))}] }
    return $best
}
# y at x on the segment (x0,y0)-(x1,y1), clamped to the segment
proc mv::lerp {x0 x1 y0 y1 x} {
    if {$x1 == $x0} { return $y1 }
    set f [expr {($x-$x0)/($x1-$x0)}]
    if {$f < 0} { set f 0.0 } elseif {$f > 1} { set f 1.0 }
    return [expr {$y0 + $f*($y1-$y0)}]
}
# linear interpolation of ys at x on a monotonic sample xs (either direction); clamps
proc mv::interp {xs ys x} {
    set n [llength $xs]
    set inc [expr {[lindex $xs end] > [lindex $xs 0]}]
    for {set i 1} {$i < $n} {incr i} {
        set x0 [lindex $xs [expr {$i-1}]]; set x1 [lindex $xs $i]
        if {($inc && $x >= $x0 && $x <= $x1) || (!$inc && $x <= $x0 && $x >= $x1)} {
            if {$x1 == $x0} { return [lindex $ys $i] }
            set y0 [lindex $ys [expr {$i-1}]]; set y1 [lindex $ys $i]
            return [expr {$y0 + ($x-$x0)*($y1-$y0)/($x1-$x0)}]
        }
    }
    if {abs($x-[lindex $xs 0]) < abs($x-[lindex $xs end])} { return [lindex $ys 0] }
    return [lindex $ys end]
}

proc mv::hold_results {out} {
    variable ret_corners; variable temps
    set H [dict create]
    foreach c $ret_corners {
        foreach t $temps {
            set d [read_wr $out/hold_$c/hold_${c}_$t.txt]
            set vin [dict get $d v-sweep]
            set s1 [snm_lobe $vin [dict get $d qa] [dict get $d qb0] 1]
            set s0 [snm_lobe $vin [dict get $d qa] [dict get $d qb1] 0]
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
            -nosim { set ::mv::nosim $v }
            default { puts stderr "unknown option $k"; exit 2 }
        }
    }
    if {$plant eq ""} { set plant none }
    if {$plant ni {none swapcorners ttcorner}} { puts stderr "unknown plant $plant"; exit 2 }
    if {$report eq ""} { set report $out/minvdd.md }
    if {$plant ne "none"} { puts stderr "minvdd: PLANTED ERROR '$plant' (mutant test)" }
    # the kit (tcl/pdk.tcl): refused by name before anything is written or a tool starts
    pdk::require "minvdd: "
    prepare $out
    bitcell $out
    set t0 [clock milliseconds]

    # phase 1: everything that does not depend on a result (longest first)
    lassign [inv_decks $out] idecks nchunks
    set ldecks [latch_decks $out {sf fs tt} [vlist] $::mv::tmax latch]
    set hdecks [hold_decks $out]
    set sdecks [latchdc_decks $out {sf fs}]
    set mc1 [mc_deck $out $::mv::vret mc_v1 $::mv::mc_corner]
    run_decks [concat [list $mc1] $idecks $ldecks $hdecks $sdecks]

    set id [ids $out]
    set roles [roles $id]
    set R [inv_results $out $nchunks]
    set S [cand_summary $R $roles]
    set L [dict create]
    set lmin [dict create]
    set smin [dict create]
    foreach c {sf fs tt} {
        dict set L $c [read_res $out/latch_$c/latch_$c.log]
        dict set lmin $c [vmin_of [latch_pass [dict get $L $c]]]
        if {$c ne "tt"} { dict set smin $c [vmin_of [latchdc_pass $out $c]] } else { dict set smin $c "-" }
    }
    # inverter min VDD at the tcl/sizing.tcl sizes (if they are on the study grid)
    set tcur [tag $::sizing::pdev $::sizing::pl]
    set kcur [lsearch -exact [wgrid] [format %.2f $::sizing::pw]]
    set invmin "off-grid"
    if {[dict exists $S $tcur] && $kcur >= 0} { set invmin [lindex [dict get $S $tcur vk] $kcur 0] }
    # design minimum: worst of the latch at both weak corners and the inverter
    set vdes ""
    foreach v [list [dict get $lmin sf] [dict get $lmin fs] $invmin] {
        if {$v eq "" || $v eq "off-grid"} { set vdes ""; break }
        if {$vdes eq "" || $v > $vdes} { set vdes $v }
    }

    # phase 2: the latch result at a 5x finer step, and Monte Carlo at the design minimum
    set fine [dict create]
    set vall {}
    foreach c {sf fs} {
        set v [dict get $lmin $c]
        if {$v eq ""} continue
        set vl [list $v]
        if {$v > $::mv::vstart + 1e-9} { set vl [linsert $vl 0 [format %.2f [expr {$v-$::mv::vstep}]]] }
        dict set fine $c $vl
        set vall [lsort -unique [concat $vall $vl]]
    }
    set d2 {}
    if {[dict size $fine]} { set d2 [latch_decks $out [dict keys $fine] $vall [expr {$::mv::tmax/5.0}] latchfine] }
    set mcs [list [list mc_v1 $::mv::mc_corner [format %.2f $::mv::vret]]]
    if {$vdes ne ""} {
        if {abs($vdes-$::mv::vret) > 1e-9} {
            lappend d2 [mc_deck $out $vdes mc_v2 $::mv::mc_corner]
            lappend mcs [list mc_v2 $::mv::mc_corner $vdes]
        }
        # the weak corner whose timed latch minimum is the higher one
        set cb [expr {[dict get $lmin fs] >= [dict get $lmin sf] ? "fs" : "sf"}]
        lappend d2 [mc_deck $out $vdes mc_v3 ${cb}_mm]
        lappend mcs [list mc_v3 ${cb}_mm $vdes]
    }
    if {[llength $d2]} { run_decks $d2 }
    set t2 [clock milliseconds]

    set H [hold_results $out]
    set M {}
    foreach r $mcs { lassign $r n s v; lappend M [list $s $v {*}[mc_fails $out/$n/$n.log $v]] }
    set F [dict create]
    dict for {c vl} $fine {
        set r [read_res $out/latchfine_$c/latchfine_$c.log]
        foreach v $vl {
            dict set F $c $v [list [latch_ok [dict get $L $c $v] $v] [latch_ok [dict get $r $v] $v]]
        }
    }
    spit $report [report $id $roles $R $S $lmin $smin $invmin $vdes $H $M $F]
    write_plot $out $R $S $roles
    puts "minvdd: report $report ([format %.0f [expr {($t2-$t0)/1000.0}]] s of simulation)"
}

# ------------------------------------------------------------------ report
# device choice: lowest layout-window min VDD; then the larger margin there; then shorter L
proc mv::sel {S} {
    set best ""
    foreach t [dict keys $S] {
        set w [dict get $S $t win]
        if {$w eq ""} continue
        if {$best eq ""} { set best $t; continue }
        lassign $w - - v mg
        lassign [dict get $S $best win] - - bv bmg
        if {$v < $bv - 1e-9 || (abs($v-$bv) < 1e-9 && $mg > $bmg + 1e-12)} { set best $t }
    }
    return $best
}
proc mv::v_txt {v} {
    if {$v eq ""} { return "none up to [format %.2f $::mv::vstop] V" }
    if {$v eq "off-grid"} { return "not on the study grid" }
    if {$v eq "-"} { return "-" }
    return "[format %.2f $v] V"
}
proc mv::cur {x} {
    if {$x >= 1e-6} { return "[format %.3g [expr {$x*1e6}]] uA" }
    if {$x >= 1e-9} { return "[format %.3g [expr {$x*1e9}]] nA" }
    return "[format %.3g [expr {$x*1e12}]] pA"
}
proc mv::pct {m} { return "[format %.1f [expr {$m*100}]] %VDD" }

proc mv::report {id roles R S lmin smin invmin vdes H M F} {
    variable tw; variable th; variable tr; variable tmax; variable cq; variable vret; variable temps
    variable mc_n; variable mc_seed; variable mc_corner; variable plant; variable wlo; variable whi
    lassign $roles cp cn
    set lp [label $id $cp]; set ln [label $id $cn]
    set best [sel $S]
    set ws [wgrid]
    set t015 [tag sky130_fd_pr__pfet_01v8 0.15]
    set tlvt [tag sky130_fd_pr__pfet_01v8_lvt 0.35]
    set show [list $t015]
    if {$best ne "" && $best ni $show} { lappend show $best }
    if {$tlvt ni $show} { lappend show $tlvt }
    set md ""
    append md "# Minimum-VDD sizing (issue 3)\n\n"
    append md "Generated by `make minvdd` (tcl/minvdd.tcl, benches in spice/minvdd/); do not edit by hand.\n"
    append md "`make minvdd-check` regenerates it into build/minvdd/ and compares every number within its sweep step.\n"
    append md "\nMethod (paper sec. IV.A): pull-down [short $::sizing::ndev] W=$::sizing::nw L=$::sizing::nl (um) fixed; pull-up width W_p\n"
    append md "swept over [llength $ws] widths ($wlo um to $whi um in $::mv::wfine um steps, then x$::mv::wratio to [lindex $ws end] um);\n"
    append md "VDD [format %.2f $::mv::vstart] V to [format %.2f $::mv::vstop] V in [format %.2f $::mv::vstep] V steps; 27 C; static (DC operating points).\n"
    append md "W_p(min): narrowest W_p whose output reaches 0.9 VDD with the input low, at the weak-pull-up corner.\n"
    append md "W_p(max): widest W_p whose output reaches 0.1 VDD with the input high, at the weak-pull-down corner.\n"
    append md "Values between grid widths are interpolated in log W. Models: libs.tech/combined/sky130.lib.spice,\n"
    append md "one ngspice session per corner; options $::mv::opts.\n"

    append md "\n## Corner identity (measured: W=1 um, |Vgs|=|Vds|=0.3 V, 27 C)\n\n"
    append md "| section | nfet_01v8_lvt L=0.15 | pfet_01v8 L=0.15 | pfet_01v8_lvt L=0.35 | [short $::sizing::pdev] L=$::sizing::pl | identity |\n"
    append md "|---|---|---|---|---|---|\n"
    foreach c $::mv::ret_corners {
        append md "| $c | [cur [dict get $id $c vidn]] | [cur [dict get $id $c vidp0]] | [cur [dict get $id $c vidp1]] | [cur [dict get $id $c vidp2]] | [label $id $c] |\n"
    }
    append md "\nWeak-pull-up corner (sets W_p(min)): `$cp` = $lp. Weak-pull-down corner (sets W_p(max)): `$cn` = $ln.\n"
    append md "The kit README labels `sf` \"slow N / fast P\"; the currents above decide instead.\n"

    append md "\n## W_p(min) at `$cp` ($lp) and W_p(max) at `$cn` ($ln)\n\n"
    set h "| VDD |"; set hl "|---|"
    foreach t $show {
        set d [dict get $S $t]
        append h " [short [dict get $d dev]] L=[dict get $d l] W_p(min) | W_p(max) |"; append hl "---|---|"
    }
    append md "$h\n$hl\n"
    set anygap 0
    foreach vdd [vlist] {
        set row "| $vdd V |"
        foreach t $show {
            set up [dict get $R $cp $t $vdd up]; set dn [dict get $R $cn $t $vdd dn]
            set g1 [expr {[gaps $up] ? " (gaps)" : ""}]; set g2 [expr {[gaps $dn] ? " (gaps)" : ""}]
            if {$g1 ne "" || $g2 ne ""} { set anygap 1 }
            append row " [wtxt [wpmin $up]]$g1 | [wtxt [wpmax $dn]]$g2 |"
        }
        append md "$row\n"
    }
    append md "\nnone: no grid width passes. (gaps): the passing widths are not one interval: the pull-up current of\n"
    append md "this kit is not monotonic in W (a 0.42 um pfet carries more current per um than a wide one), so feasibility\n"
    append md "is judged per width below, not from the two curves alone.\n"
    append md "Opposite corners, chosen pull-up, over all VDDs: W_p(min) at `$cn` takes "
    set o1 {}; set o2 {}
    foreach vdd [vlist] {
        lappend o1 [wtxt [wpmin [dict get $R $cn $best $vdd up]]]
        lappend o2 [wtxt [wpmax [dict get $R $cp $best $vdd dn]]]
    }
    append md "[join [lsort -unique $o1] {, }]; W_p(max) at `$cp` takes [join [lsort -unique $o2] {, }].\n"

    append md "\n## Crossing per pull-up choice\n\n"
    append md "min VDD: lowest grid VDD from which a width passes both tests at every higher VDD (model range: any grid\n"
    append md "width; layout: single-finger window $wlo um..$whi um). W_p: the width that reaches it, with the most margin there.\n"
    append md "margin: the smaller of (Vout/VDD - 0.9) at `$cp` and (0.1 - Vout/VDD) at `$cn`, at that VDD.\n\n"
    append md "| pull-up | L (um) | min VDD (model range) | at W_p | min VDD (layout) | W_p | margin |\n|---|---|---|---|---|---|---|\n"
    foreach t [dict keys $S] {
        set d [dict get $S $t]
        set a [dict get $d any]; set w [dict get $d win]
        set at [expr {$a eq "" ? "-" : "[lindex $a 1] um"}]
        set wt [expr {$w eq "" ? "-" : "[lindex $w 1] um"}]
        set mt [expr {$w eq "" ? "-" : [pct [lindex $w 3]]}]
        append md "| [short [dict get $d dev]] | [format %.2f [dict get $d l]] | [v_txt [lindex $a 2]] | $at | [v_txt [lindex $w 2]] | $wt | $mt |\n"
    }
    append md "\nL: nfet_01v8_lvt at L=$::sizing::nl (um), the minimum: it is the weak side at `$cn` and a longer L only weakens it.\n"
    append md "pfet_01v8_lvt needs L >= 0.35 um (model and DRC); it is far stronger than the nfet and a longer L does not\n"
    append md "weaken it enough. pfet_01v8 is legal from L=0.15; its L sets the N/P balance inside the narrow width window.\n"

    append md "\n## Device choice\n\n"
    if {$best eq ""} {
        append md "No candidate works inside the layout window up to [format %.2f $::mv::vstop] V.\n"
        set agree 0
    } else {
        set d [dict get $S $best]
        lassign [dict get $d win] - bw bv bm
        append md "Study choice: [short [dict get $d dev]] L=[format %.2f [dict get $d l]] (um), W_p=$bw um: the lowest min VDD inside the\n"
        append md "layout window ([v_txt $bv], margin [pct $bm]).\n"
        set agree [expr {$::sizing::pdev eq [dict get $d dev] && abs($::sizing::pl-[dict get $d l])<1e-9 && abs($::sizing::pw-$bw)<1e-9}]
    }
    append md "tcl/sizing.tcl: pdev=[short $::sizing::pdev] pw=$::sizing::pw pl=$::sizing::pl; ndev=[short $::sizing::ndev] nw=$::sizing::nw nl=$::sizing::nl (um, compared exactly).\n"
    append md "Agrees with the study choice: [expr {$agree ? "yes" : "NO"}]. Inverter min VDD at these sizes: [v_txt $invmin].\n"

    append md "\n## Latch: write 0, write 1, hold (spice/minvdd/bitcell.sp at the tcl/sizing.tcl sizes)\n\n"
    append md "Timed: transient, method=gear, max step $tmax us. Write pulse (WWL=1) $tw us; hold $th us with WBL switched to\n"
    append md "the opposite value mid-hold; edges $tr us; $cq on Q. Sequence: static write 0, hold, write 1, hold, write 0,\n"
    append md "hold, judged at the end of write 1, hold, write 0, hold: Q >= 0.9 VDD or Q <= 0.1 VDD.\n"
    append md "Static: DC write with unlimited time (Q >= 0.9 VDD / <= 0.1 VDD) and a bistable hold loop (both butterfly\n"
    append md "lobes > 0, WBL leaking against the stored value).\n"
    append md "min VDD: lowest grid VDD from which every higher grid VDD passes.\n\n"
    append md "| section | identity | static min VDD | timed min VDD ($tw us write, $th us hold) |\n|---|---|---|---|\n"
    foreach c {sf fs tt} { append md "| $c | [label $id $c] | [v_txt [dict get $smin $c]] | [v_txt [dict get $lmin $c]] |\n" }
    set fl {}
    dict for {c vv} $F {
        dict for {v ab} $vv {
            lassign $ab a b
            lappend fl "$c at $v V: [expr {$a ? "pass" : "fail"}] / [expr {$b ? "pass" : "fail"}] ([expr {$a == $b ? "agrees" : "DIFFERS"}])"
        }
    }
    append md "\nStep check, max step $tmax us / [expr {$tmax/5.0}] us, at each min and one step below: [join $fl {; }].\n"
    append md "\n**Design minimum VDD: [v_txt $vdes]** (worst of the timed latch at sf and fs and the inverter at the\n"
    append md "tcl/sizing.tcl sizes; write pulse $tw us, hold $th us, 27 C).\n"

    append md "\n## Retention at [format %.2f $vret] V (hold static noise margin)\n\n"
    append md "Butterfly SNM of the hold loop: storage inverter against the enabled feedback tristate, write tristate off,\n"
    append md "each lobe with the write bit line at the value that leaks against it (Q=1: WBL=0; Q=0: WBL=VDD).\n"
    append md "Reported, not required: pass = both lobes > 0 (the loop is bistable).\n\n"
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

    append md "\n## Mismatch Monte Carlo ($mc_n samples per row, seed $mc_seed)\n\n"
    append md "$mc_n bitcells in one netlist; the kit draws an independent mismatch for every device instance.\n"
    append md "Same write/hold sequence, timing and criteria as the timed latch bench. `$mc_corner`: mismatch around\n"
    append md "typical, at [format %.2f $vret] V and at the design minimum; the weak corner that sets the design minimum\n"
    append md "is also run with its mismatch section (corner plus mismatch: a pessimistic bound).\n\n"
    append md "| section | VDD | failing samples | write-1 | hold-1 | write-0 | hold-0 |\n|---|---|---|---|---|---|---|\n"
    foreach r $M {
        lassign $r s v nf k
        append md "| $s | $v V | $nf of $mc_n | [dict get $k w1] | [dict get $k h1] | [dict get $k w0] | [dict get $k h0] |\n"
    }
    append md "\nPlot: build/minvdd/minvdd.png (W_p(min), W_p(max) and the layout window; not committed).\n"
    return $md
}

proc mv::write_plot {out R S roles} {
    lassign $roles cp cn
    set best [sel $S]
    set show [list [tag sky130_fd_pr__pfet_01v8 0.15]]
    if {$best ne "" && $best ni $show} { lappend show $best }
    set dat ""
    set pl {}
    set i 0
    foreach t $show {
        set d [dict get $S $t]
        append dat "# $t: vdd wpmin wpmax\n"
        foreach vdd [vlist] {
            set a [wpmin [dict get $R $cp $t $vdd up]]; set b [wpmax [dict get $R $cn $t $vdd dn]]
            set ya [expr {[lindex $a 0] eq "w" ? [lindex $a 1] : "?"}]
            set yb [expr {[lindex $b 0] eq "w" ? [lindex $b 1] : "?"}]
            append dat "$vdd $ya $yb\n"
        }
        append dat "\n\n"
        set nm "[short [dict get $d dev]] L=[dict get $d l]"
        lappend pl "'minvdd_plot.dat' index $i using 1:2 with linespoints lc [expr {$i+1}] pt 7 title '$nm W_p(min) @$cp'"
        lappend pl "'minvdd_plot.dat' index $i using 1:3 with linespoints lc [expr {$i+1}] pt 5 dt 2 title '$nm W_p(max) @$cn'"
        incr i
    }
    set obj ""
    if {$best ne ""} {
        lassign [dict get $S $best win] - w v
        append obj "set label 1 'chosen: [short [dict get $S $best dev]] L=[dict get $S $best l] W=$w, min VDD $v V' at $v,$w point pt 6 ps 3 offset 1,-1\n"
    }
    spit $out/minvdd_plot.dat $dat
    spit $out/minvdd_plot.gp "set terminal png size 1000,700 noenhanced\nset output 'minvdd.png'\nset datafile missing '?'\nset logscale y\nset xlabel 'VDD (V)'\nset ylabel 'W_p (um)'\nset title 'W_p(min) at $cp and W_p(max) at $cn; points only where W_p lies inside the grid; lines at 0.42 and 1.00 um: layout window'\nset grid\nset key outside bottom center horizontal\nset yrange \[0.3:150\]\nset arrow from graph 0, first $::mv::wlo to graph 1, first $::mv::wlo nohead dt 3\nset arrow from graph 0, first $::mv::whi to graph 1, first $::mv::whi nohead dt 3\n${obj}plot [join $pl {, }]\n"
    if {[auto_execok gnuplot] eq ""} {
        puts stderr "minvdd: gnuplot not found, plot skipped (make minvdd-deps installs it)"
        return
    }
    if {[catch {exec sh -c "cd '$out' && gnuplot minvdd_plot.gp" 2>@1} e]} { puts stderr "minvdd: gnuplot: $e" }
}

# ------------------------------------------------------------------ check
# Compare two reports: the text between numbers must be identical; every number must
# agree within the step of the sweep that produced it, chosen by its unit:
#   V -> one VDD step; um -> one width-grid step (0.02 um up to 1 um, x1.3 above);
#   mV (SNM) -> one DC-sweep step; %VDD (margins, from the same DC points) -> 0.1;
#   nA/pA/uA (device currents, no sweep) -> 1 %; anything else (counts) -> exact.
proc mv::tokens {text} {
    set re {[-+]?[0-9]+(?:\.[0-9]+)?(?:[eE][-+]?[0-9]+)?}
    set toks {}; set pos 0
    foreach m [regexp -all -inline -indices $re $text] {
        lassign $m a b
        lappend toks [list t [string range $text $pos [expr {$a-1}]]]
        set unit ""
        regexp {^ ?(V|um|mV|nA|pA|uA|%VDD)(?![A-Za-z0-9_])} [string range $text [expr {$b+1}] [expr {$b+6}]] -> unit
        lappend toks [list n [string range $text $a $b] $unit]
        set pos [expr {$b+1}]
    }
    lappend toks [list t [string range $text $pos end]]
    return $toks
}
# one-line excerpt of a text token for the list of differences
proc mv::snip {s} {
    set s [string trim [string map [list \n " / "] $s]]
    if {[string length $s] > 60} { set s "[string range $s 0 56]..." }
    return $s
}
proc mv::check {a b} {
    variable vstep; variable wratio; variable wfine; variable whi; variable dvin
    foreach f [list $a $b] {
        if {![file exists $f]} { puts "FAIL minvdd report-matches (missing $f)"; exit 1 }
    }
    set ta [tokens [slurp $a]]; set tb [tokens [slurp $b]]
    set bad {}
    if {[llength $ta] != [llength $tb]} {
        lappend bad "different structure ([llength $ta] vs [llength $tb] tokens)"
    }
    foreach x $ta y $tb {
        if {$x eq "" || $y eq ""} break
        if {[lindex $x 0] ne [lindex $y 0]} { lappend bad "token kind"; break }
        if {[lindex $x 0] eq "t"} {
            set sa [lindex $x 1]; set sb [lindex $y 1]
            if {$sa ne $sb} {
                # show both from just before the first differing character
                for {set i 0} {[string index $sa $i] eq [string index $sb $i]} {incr i} {}
                set i [expr {max(0, $i-15)}]
                lappend bad "text '[snip [string range $sa $i end]]' vs '[snip [string range $sb $i end]]'"
            }
            continue
        }
        lassign $x - va ua; lassign $y - vb ub
        if {$ua ne $ub} { lappend bad "unit $va $ua vs $vb $ub"; continue }
        switch -- $ua {
            V    { set ok [expr {abs($va-$vb) <= $vstep + 1e-9}] }
            mV   { set ok [expr {abs($va-$vb) <= $dvin*1000 + 1e-9}] }
            %VDD { set ok [expr {abs($va-$vb) <= 0.1 + 1e-9}] }
            um   {
                if {max($va,$vb) <= $whi + 1e-9} {
                    set ok [expr {abs($va-$vb) <= $wfine + 1e-9}]
                } else {
                    set ok [expr {min($va,$vb) > 0 && max($va,$vb)/min($va,$vb) <= $wratio + 1e-9}]
                }
            }
            nA - pA - uA { set ok [expr {abs($va-$vb) <= 0.01*max(abs($va),abs($vb))}] }
            default { set ok [expr {$va == $vb}] }
        }
        if {!$ok} { lappend bad "$va $ua vs $vb $ub" }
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
    switch -- [lindex $argv 0] {
        run   { mv::run {*}[lrange $argv 1 end] }
        check { mv::check [lindex $argv 1] [lindex $argv 2] }
        default { puts stderr "usage: tclsh tcl/minvdd.tcl run ?-out DIR? ?-report F? ?-plant swapcorners|ttcorner? ?-jobs N? | check A B"; exit 2 }
    }
}
