# char/macro_meas.tcl -- section (5) of macro/simcheck.tcl, sourced by it with -meas after the
# comparison (it runs in simcheck's global scope: the waveform file $wf, $save, $cyc, $expect,
# $cknodes, $selnodes, $measf, done, ...). Kept apart from simcheck so that a change to what the
# Liberty is measured from does not touch the sources of the full vector set's digest (macro/full.tcl).
# ---- (5) -meas: the numbers the macro Liberty is written from (char/macro_liberty.tcl) ----
# From the same waveform: CLK->Q delay (50 %), Q transition (20-80 %) and settling (90 %) of
# every bit that switches in each read cycle (kind r, one per CLK transition of char::slews);
# the latch clocks' delays from CLK at the cycles with CLK transition char::cslew (t_close: CLK
# rise -> lo fall; t_open: CLK fall -> lo rise; t_ckr/t_ckf: CLK rise/fall -> ckp rise/fall);
# energy per cycle kind; leakage; the charge each input source delivers over its first edge
# after cycle 0 (a quarter cycle from the edge), / VDD = the pin capacitance.
proc cross {col lvl dir tfrom} {
    global W
    set tc [lindex $W 0]; set vc [lindex $W $col]
    set n [llength $tc]
    for {set j 1} {$j < $n} {incr j} {
        set t1 [lindex $tc $j]
        if {$t1 < $tfrom} continue
        set a [lindex $vc [expr {$j-1}]]; set b [lindex $vc $j]
        if {($dir > 0 && $a < $lvl && $b >= $lvl) || ($dir < 0 && $a > $lvl && $b <= $lvl)} {
            set t0 [lindex $tc [expr {$j-1}]]
            return [expr {$t0 + ($t1 - $t0) * ($lvl - $a) / double($b - $a)}]
        }
    }
    return ""
}
proc integ {col ta tb} {
    global W
    set tc [lindex $W 0]; set vc [lindex $W $col]
    set q 0.0
    for {set j 1} {$j < [llength $tc]} {incr j} {
        set t0 [lindex $tc [expr {$j-1}]]; set t1 [lindex $tc $j]
        if {$t1 <= $ta || $t0 >= $tb} continue
        set q [expr {$q + ($t1 - $t0) * ([lindex $vc $j] + [lindex $vc [expr {$j-1}]]) / 2.0}]
    }
    return $q
}
if {$measf ne ""} {
    # columns: t, then the vectors in wrdata order (v(clk) i(VPWR) save...) at 2n+1
    set names [concat v(clk) i(VPWR) $save]
    set W {}
    for {set j 0} {$j <= [llength $names]} {incr j} { lappend W {} }
    set fh [open $wf]
    while {[gets $fh line] >= 0} {
        set w [regexp -all -inline {\S+} $line]
        if {![llength $w]} continue
        set row [list [lindex $w 0]]
        for {set j 0} {$j < [llength $names]} {incr j} { lappend row [lindex $w [expr {2*$j + 1}]] }
        set k 0
        foreach v $row { lset W $k end+1 $v; incr k }
    }
    close $fh
    proc colof {name} { expr {[lsearch -exact $::names $name] + 1} }
    set cclk [colof v(clk)]
    set clo [colof "v(xdut.[string tolower [dict get $cknodes lo]])"]
    set cckp [colof "v(xdut.[string tolower [dict get $cknodes ckp]])"]
    set vh [expr {$VDD / 2.0}]
    set M [dict create corner $corner VDD $VDD period_ns $P slews $mslews loads $mloads cslew $char::cslew]
    set ql {}
    for {set b 0} {$b < $BITS} {incr b} { lappend ql [expr {[qload $b] * 1e15}] }
    dict set M qload $ql
    set nr 0
    set k 0
    set ints {}
    foreach c $cyc {
        set kind [lindex $c 4]
        set tc0 [expr {$k * $T}]
        set tr [cross $cclk $vh 1 $tc0]
        if {$kind ne "stop" && $tr eq ""} { done 0 "-meas: no CLK rise in cycle $k" }
        if {$kind eq "r"} {
            set prevq [lindex $expect [expr {2*$k}]]
            set newq [lindex $expect [expr {2*$k + 1}]]
            for {set b 0} {$b < $BITS} {incr b} {
                set o [string index $prevq [expr {$BITS-1-$b}]]
                set n [string index $newq [expr {$BITS-1-$b}]]
                if {$o eq $n || $o ni {0 1} || $n ni {0 1}} continue
                set dir [expr {$n eq "1" ? 1 : -1}]
                set col [colof v(q$b)]
                set t50 [cross $col $vh $dir $tr]
                set t20 [cross $col [expr {$VDD * ($dir > 0 ? 0.2 : 0.8)}] $dir $tr]
                set t80 [cross $col [expr {$VDD * ($dir > 0 ? 0.8 : 0.2)}] $dir $tr]
                set t90 [cross $col [expr {$VDD * ($dir > 0 ? 0.9 : 0.1)}] $dir $tr]
                if {"" in [list $t50 $t20 $t80 $t90]} { done 0 "-meas: Q\[$b\] did not complete its edge in read cycle $k" }
                set rises [expr {$dir > 0}]
                dict set M [list d $nr $b $rises] [expr {$t50 - $tr}]
                dict set M [list s $nr $b $rises] [expr {$t80 - $t20}]
                dict set M [list settle $nr $b $rises] [expr {$t90 - $tr}]
            }
            set sl [lindex $mslews $nr]
            incr nr
        } else {
            set sl $char::cslew
        }
        if {$kind ne "stop" && $sl == $char::cslew} {
            set tf [cross $cclk $vh -1 $tr]
            set v [dict create tclose [cross $clo $vh -1 $tr] tckr [cross $cckp $vh 1 $tr] \
                               topen [cross $clo $vh 1 $tf] tckf [cross $cckp $vh -1 $tf]]
            dict for {key t} $v {
                if {$t eq ""} { done 0 "-meas: no $key edge in cycle $k" }
                set d [expr {$t - ($key in {tclose tckr} ? $tr : $tf)}]
                if {![dict exists $M $key] || $d > [dict get $M $key]} { dict set M $key $d }
            }
        }
        incr k
    }
    # the latch clock pair: how far lo's crossing of VDD/2 is from lob's, at each CLK rise (the
    # input latches close: lob rises, lo falls) and each fall (they reopen), the largest of each
    # (docs/macro.md "Drivers")
    set clob [colof "v(xdut.[string tolower [dict get $cknodes lob]])"]
    set skew(close) 0.0; set skew(open) 0.0
    set tr1 [cross $cclk $vh 1 0]
    set t $tr1
    while {$t ne ""} {
        foreach {e dlo dlob} {close -1 1 open 1 -1} {
            set a [cross $clo $vh $dlo $t]; set b [cross $clob $vh $dlob $t]
            if {$a ne "" && $b ne ""} { set skew($e) [expr {max($skew($e), abs($b - $a))}] }
            set t [cross $cclk $vh [expr {-$dlob}] $t]
            if {$t eq ""} break
        }
    }
    dict set M lopair_close $skew(close)
    dict set M lopair_open $skew(open)
    # every read-select line's edges after the first CLK rise: the longest 10-90 % (or 90-10 %)
    dict for {k n} $selnodes {
        set col [colof "v(xdut.[string tolower $n])"]
        set mx 0.0; set ne 0
        foreach dir {1 -1} {
            set l1 [expr {$VDD * ($dir > 0 ? 0.1 : 0.9)}]; set l2 [expr {$VDD * ($dir > 0 ? 0.9 : 0.1)}]
            set t $tr1
            while {[set a [cross $col $l1 $dir $t]] ne ""} {
                set b [cross $col $l2 $dir $a]
                if {$b eq ""} { done 0 "-meas: read select $k ($n) did not complete its edge from [format %.0f [expr {$a * 1e9}]] ns" }
                set mx [expr {max($mx, $b - $a)}]; incr ne
                set t $b
            }
        }
        # (judged by macro/drivers.tcl on the analog vectors' runs, which move every read-address
        # bit both ways; other sessions, e.g. the arc re-simulation, may move fewer)
        dict set M [list selswing $k] $mx
        dict set M [list seledges $k] $ne
    }
    foreach kind {w r rw} { if {[info exists cnt($kind)]} { dict set M E_$kind [expr {$en($kind) / $cnt($kind)}] } }
    # internal energy per cycle kind, as the leaf Liberty counts it: the supply's energy in the
    # cycle less what charged the Q loads (C_b * VDD * the rise of Q[b] over the cycle, from the
    # waveform) and less the leakage the Liberty states over the cycle (I_leak below)
    proc valat {col t} {
        global W
        set tc [lindex $W 0]
        set j [lsearch -sorted -real -bisect $tc $t]
        if {$j < 0} { return [lindex $W $col 0] }
        if {$j >= [llength $tc] - 1} { return [lindex $W $col end] }
        set t0 [lindex $tc $j]; set t1 [lindex $tc [expr {$j + 1}]]
        set a [lindex $W $col $j]; set b [lindex $W $col [expr {$j + 1}]]
        expr {$t1 > $t0 ? $a + ($b - $a) * ($t - $t0) / ($t1 - $t0) : $b}
    }
    # (sessions whose vectors never stop the clock, e.g. the arc re-simulation, have no leakage and
    # give none; the Liberty writer requires them of the analog vectors' runs)
    array set eint {}
    if {[info exists cnt(stop)]} {
        # leakage when the vectors stop the clock (the Liberty writer requires it)
        set ileak [expr {$en(stop) / $cnt(stop) / $VDD / $T}]
        dict set M I_leak $ileak
        set k 0
        foreach c $cyc {
            set kind [lindex $c 4]
            if {$kind in {r rw}} {
                set e [expr {([lindex $charge [expr {2*$k}]] + [lindex $charge [expr {2*$k+1}]]) * $VDD - $ileak * $VDD * $T}]
                for {set b 0} {$b < $BITS} {incr b} {
                    set col [colof v(q$b)]
                    set dv [expr {[valat $col [expr {($k + 1) * $T}]] - [valat $col [expr {$k * $T}]]}]
                    if {$dv > 0} { set e [expr {$e - [qload $b] * $VDD * $dv}] }
                }
                lappend eint($kind) $e
            }
            incr k
        }
    }
    foreach kind {r rw} {
        if {[info exists eint($kind)]} { dict set M E_${kind}_int [expr {[tcl::mathop::+ {*}$eint($kind)] / [llength $eint($kind)]}] }
    }
    # pin charge: each input's first change after cycle 0 (inputs change at cycle starts)
    foreach n $inputs p $inpins {
        set col [colof "i(v$n)"]
        set j [expr {$n eq "we" ? 2 : -1}]
        set prev ""
        set k 0; set tk ""
        foreach c $cyc {
            lassign $c ra wa we dv
            switch -glob -- $n {
                we { set v $we }
                ra* { set v [expr {($ra >> [string range $n 2 end]) & 1}] }
                wa* { set v [expr {($wa >> [string range $n 2 end]) & 1}] }
                d* { set v [expr {($dv >> [string range $n 1 end]) & 1}] }
            }
            if {$k > 0 && $v != $prev} { set tk [expr {$k * $T}]; break }
            set prev $v
            incr k
        }
        if {$tk eq ""} { done 0 "-meas: input $p never changes after cycle 0 (no pin capacitance)" }
        dict set M [list cap $p] [expr {abs([integ $col $tk [expr {$tk + $T/4}]]) / $VDD}]
    }
    # CLK: its first rise
    set e0 [lindex $ckedge 1]
    dict set M [list cap CLK] [expr {abs([integ [colof i(vclk)] [expr {$tr1 - $e0}] [expr {$tr1 + $T/4}]]) / $VDD}]
    dict set M ngspice_s $secs
    set fh [open $measf w]
    dict for {key v} $M { puts $fh [list $key $v] }
    close $fh
    append rep " meas=[file tail $measf]"
}
