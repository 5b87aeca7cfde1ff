# flit130 Liberty spot check (tclsh): one arc per cell re-simulated on its extracted netlist, in a
# deck of its own (one ngspice run per cell, not the characterisation session, fixed fine time
# step), at an input transition and load that are NOT grid points (the geometric means of the
# table's 2nd and 3rd indices), compared with the table value an STA tool interpolates there.
#   usage: tclsh char/resim.tcl CORNER LIB WORKDIR ?-at SLEW_NS LOAD_FF? -cell NAME NETLIST ...
# Arc per cell: combinational cells, the first input and the first output it switches (output
# rising: cell_rise); latches, enable rising -> first output rising (rising_edge, cell_rise);
# constant cells (kind const, no arc): a DC operating point, each output at its function's level
# and the supply power against cell_leakage_power.
# Prints "PASS|FAIL CELL arc-resim-CORNER: ..." per cell: PASS when |table - sim| <= 10 % of sim.
# Latches also get "PASS|FAIL CELL leak-resim-CORNER: ...": the leakage of every hold state the
# Liberty lists (leakage_power per `when`) and cell_leakage_power (their mean), each within 10 % of
# the settled leakage computed here in a way of its own: a transient (one instance per state)
# writes the state and holds it until the logic has settled, then each state's DC operating point
# is solved from where the transient ended (every node of the instance .nodeset to its final
# value): the supply current a hold state settles to, however long that takes (the writer's
# long-hold windows, char/leak.tcl, approach it). The DC solution must hold the stored value.
set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root char cells.tcl]
source [file join $root char libparse.tcl]
proc slurp {f} { set h [open $f]; set t [read $h]; close $h; return $t }
if {[llength $argv] < 3} { puts "FAIL resim: usage: tclsh char/resim.tcl CORNER LIB WORKDIR -cell NAME NETLIST ..."; exit 2 }
lassign $argv corner libf work
# the kit and the corner (tcl/pdk.tcl), refused by name before anything is written
source [file join $root tcl pdk.tcl]
if {[pdk::problem] ne ""} { puts "FAIL resim: [pdk::problem]"; exit 2 }
set kerr [pdk::corner_problem $corner [dict keys $char::settle] "char/cells.tcl gives the benches' settle times for [join [dict keys $char::settle] { and }] only"]
if {$kerr ne ""} { puts "FAIL resim: $kerr"; exit 2 }
set cells {}; array set netlist {}
set rest [lrange $argv 3 end]
while {[llength $rest]} {
    set rest [lassign $rest k]
    if {$k eq "-at"} { set rest [lassign $rest atx aty]; continue }
    if {$k ne "-cell"} { puts "FAIL resim: unknown argument $k"; exit 2 }
    set rest [lassign $rest c n]; lappend cells $c; set netlist($c) [file normalize $n]
    if {![file exists $netlist($c)]} { puts "FAIL $c arc-resim-$corner: no netlist $n"; exit 1 }
}
set VDD $char::VDD
set TOL 0.10
file mkdir $work
set work [file normalize $work]
set nfail 0
# the same canonical netlist as the characterisation (char::canon)
foreach c $cells { set netlist($c) [char::canon $netlist($c) $work] }
proc verdict {ok c msg} {
    global corner nfail
    puts "[expr {$ok ? "PASS" : "FAIL"}] $c arc-resim-$corner: $msg"
    flush stdout
    if {!$ok} { incr nfail }
}
# a deck's head: the kit's corner, the cell's netlist, the characterisation's options and supply
proc deckhead {fh c title} {
    global corner netlist VDD
    puts $fh "* flit130 $title"
    puts $fh ".lib [pdk::lib] $corner"
    puts $fh ".include $netlist($c)"
    puts $fh $char::options
    puts $fh ".temp $char::TEMP"
    puts $fh "vdd vpwr 0 $VDD"
}
# the cell's instance, its pins on nodes n_<pin> (VPWR, VGND on the supply)
proc dutline {c} {
    global netlist
    set conn {}
    set t [slurp $netlist($c)]; regsub -all {\n\+} $t " " t
    regexp -line -nocase "^\\.subckt $c (.*)$" $t -> pl
    foreach q [regexp -all -inline {\S+} $pl] {
        if {[string first = $q] >= 0} break
        if {$q eq "VPWR"} { lappend conn vpwr } elseif {$q eq "VGND"} { lappend conn 0 } else { lappend conn n_$q }
    }
    return "xdut [join $conn { }] $c"
}
# run DIR/resim.sp in DIR (its own .spiceinit, one thread); the log's text
proc rundeck {dir} {
    file copy -force [pdk::spinit] [file join $dir .spiceinit]
    set h [open [file join $dir .spiceinit] a]; puts $h "set num_threads=1"; close $h
    catch {exec sh -c "cd '$dir' && exec ngspice -b resim.sp > resim.log 2>&1"}
    return [slurp [file join $dir resim.log]]
}
# the ascii raw file's last point: dict vector name -> value
proc rawlast {f} {
    set lines [split [slurp $f] \n]
    set vi [lsearch -exact $lines Variables:]; set va [lsearch -exact $lines Values:]
    if {$vi < 0 || $va < 0} { error "$f is not an ascii raw file" }
    set names {}
    foreach l [lrange $lines [expr {$vi + 1}] [expr {$va - 1}]] { if {[llength $l] >= 2} { lappend names [lindex $l 1] } }
    set vals [regexp -all -inline {\S+} [join [lrange $lines [expr {$va + 1}] end] " "]]
    set n [llength $names]
    if {[llength $vals] < $n + 1 || [llength $vals] % ($n + 1)} { error "$f: [llength $vals] values for $n vectors" }
    set out [dict create]
    foreach nm $names v [lrange $vals end-[expr {$n - 1}] end] { dict set out $nm $v }
    return $out
}
# the latch hold states of cell C's Liberty entry CG against the settled leakage: one verdict
proc leakcheck {c cg} {
    global corner VDD TOL work libf idx1 idx2
    set d [dict get $char::cells $c]
    set E [dict get $d latch enable]; set D [dict get $d latch data]
    set outs [dict keys [dict get $d outputs]]
    set qo [lindex $outs 0]
    set step leak-resim-$corner
    set tab [lib::attr [lindex $cg 3] cell_leakage_power]
    if {![string is double -strict $tab]} { puts "FAIL $c $step: no cell_leakage_power in $libf"; return 0 }
    # the Liberty's states: each `when` must be a hold state (enable closed, its complement
    # open), naming D and the first output; together they must be the four (stored, D) pairs
    set states {}
    foreach g [lib::groups [lindex $cg 3] leakage_power] {
        set when [lib::attr [lindex $g 3] when]; set val [lib::attr [lindex $g 3] value]
        set pv [dict create]
        foreach t [split $when &] {
            set t [string trim $t]
            if {[regexp {^!(\w+)$} $t -> p]} { dict set pv $p 0 } elseif {[regexp {^\w+$} $t]} { dict set pv $t 1 } else { set pv ""; break }
        }
        set known [concat [dict get $d inputs] $outs]
        set bad [expr {$pv eq "" || ![string is double -strict $val]}]
        if {!$bad} {
            foreach p [dict keys $pv] { if {$p ni $known} { set bad 1 } }
            foreach p [list $E $D $qo] { if {![dict exists $pv $p]} { set bad 1 } }
        }
        if {!$bad && [dict get $pv $E] != 0} { set bad 1 }
        if {!$bad} { foreach {s pp} [dict get $d comp] { if {$pp eq $E && (![dict exists $pv $s] || [dict get $pv $s] != 1)} { set bad 1 } } }
        if {$bad} { puts "FAIL $c $step: leakage_power when \"$when\" value \"$val\" in $libf is not a hold state of the latch (enable $E closed, $D and $qo given)"; return 0 }
        set q [expr {[dict get $d outputs $qo] eq "IQ" ? [dict get $pv $qo] : ![dict get $pv $qo]}]
        lappend states [list $when $val $q [dict get $pv $D]]
    }
    set pairs [lsort [lmap s $states { string cat [lindex $s 2] [lindex $s 3] }]]
    if {$pairs ne {00 01 10 11}} { puts "FAIL $c $step: the Liberty's leakage states of $c are not the four (stored value, $D) pairs (found [join $pairs { }])"; return 0 }
    # the transient: instance k written to its stored value, closed, D to its hold value, held
    # (input ramps: the table's middle transition, 20-80 % -> full ramp; the logic settles within
    # S, as in the arc benches below; a fixed step of ramp / 20)
    set r [expr {[lindex $idx1 1] * 1e-9 / 0.6}]
    set S [expr {4 * [dict get $char::settle $corner] * 1e-9 * (1 + [lindex $idx2 0] / 8.0) + $r}]
    set tm [expr {$r / 20.0}]
    set tstop [expr {4 * $S}]
    set dir [file join $work $c leak]
    file mkdir $dir
    set conn0 [lrange [split [dutline $c]] 1 end-1]
    set body {}
    set k 0
    foreach st $states {
        lassign $st when val q dh
        incr k
        lappend body "vdd$k vpwr$k 0 $VDD"
        lappend body "xs$k [join [lmap n $conn0 { expr {$n eq "vpwr" ? "vpwr$k" : ($n eq "0" ? 0 : "s${k}$n")} }] { }] $c"
        foreach o $outs { lappend body "c${k}_$o s${k}n_$o 0 [format %.6e [expr {[lindex $idx2 0] * 1e-15}]]" }
        foreach p [dict get $d inputs] {
            # the value while writing and the value held
            if {$p eq $E} { set w 1; set h 0 } elseif {$p eq $D} { set w $q; set h $dh } else {
                set w 0; set h 1
                foreach {s pp} [dict get $d comp] { if {$s eq $p && $pp ne $E} { error "$c: complement pin $p of $pp" } }
            }
            set tw [expr {$p eq $D ? 2 * $S : $S}]
            dict set hold $k $p $h
            lappend body [format "v${k}_$p s${k}n_$p 0 pwl(0 %g %.6e %g %.6e %g)" [expr {$w*$VDD}] $tw [expr {$w*$VDD}] [expr {$tw + $r}] [expr {$h*$VDD}]]
        }
    }
    set fh [open [file join $dir resim.sp] w]
    deckhead $fh $c "latch leakage re-simulation $c (write and hold by transient), $corner"
    puts $fh [join $body \n]
    puts $fh ".control"
    puts $fh "set filetype=ascii"
    puts $fh "tran [format %.4e $tm] [format %.6e $tstop] [format %.6e [expr {$tstop - 5 * $tm}]] [format %.4e $tm]"
    puts $fh "write tran.raw"
    puts $fh "quit"
    puts $fh ".endc"
    puts $fh ".end"
    close $fh
    rundeck $dir
    if {[catch {rawlast [file join $dir tran.raw]} last]} { puts "FAIL $c $step: the write-and-hold transient gave no end point ($last; see $dir/resim.log)"; return 0 }
    # the operating points: the inputs at their hold values, every node of each instance (its
    # outputs and inner nodes) .nodeset to where the transient ended
    set ob {}
    foreach l $body {
        if {[regexp {^(v\d+_(\S+)) (\S+) 0 pwl\(} $l -> src p n]} {
            regexp {^v(\d+)_} $src -> kk
            set l "$src $n 0 [expr {[dict get $hold $kk $p] * $VDD}]"
        }
        lappend ob $l
    }
    set ns {}
    dict for {nm v} $last {
        if {[regexp {^v\((xs\d+\..*|s\d+n_(\S+))\)$} $nm -> node pin] && ($pin eq "" || $pin in [string tolower $outs])} { lappend ns ".nodeset $nm=$v" }
    }
    file copy -force [file join $dir resim.log] [file join $dir tran.log]
    set fh [open [file join $dir resim.sp] w]
    deckhead $fh $c "latch leakage re-simulation $c (DC operating points of the hold states), $corner"
    puts $fh [join $ob \n]
    puts $fh [join $ns \n]
    puts $fh ".control"
    puts $fh "op"
    for {set k 1} {$k <= [llength $states]} {incr k} {
        puts $fh "print i(vdd$k)"
        foreach o $outs { puts $fh "print v(s${k}n_[string tolower $o])" }
    }
    puts $fh "quit"
    puts $fh ".endc"
    puts $fh ".end"
    close $fh
    set lt [rundeck $dir]
    set ok 1; set msg {}; set sims {}
    set k 0
    foreach st $states {
        lassign $st when val q dh
        incr k
        if {![regexp -line "^i\\(vdd$k\\)\\s+=\\s+(\\S+)" $lt -> i] || ![string is double -strict $i]} {
            puts "FAIL $c $step: no operating point for \"$when\" (see $dir/resim.log)"; return 0
        }
        foreach {o f} [dict get $d outputs] {
            set want [expr {$f eq "IQ" ? $q : !$q}]
            if {![regexp -line "^v\\(s${k}n_[string tolower $o]\\)\\s+=\\s+(\\S+)" $lt -> v] || ($want ? $v < 0.9 * $VDD : $v > 0.1 * $VDD)} {
                set ok 0; lappend msg "\"$when\": $o at [expr {[info exists v] ? $v : "?"}] V at DC, not the stored value"
            }
        }
        set sim [expr {-$i * $VDD * 1e12}]
        lappend sims $sim
        set err [expr {abs($val - $sim) / abs($sim)}]
        if {$err > $TOL} { set ok 0 }
        lappend msg [format "%s sim %.4g, table %.4g (%.1f %%)" $when $sim $val [expr {100 * $err}]]
    }
    set mean [expr {[tcl::mathop::+ {*}$sims] / [llength $sims]}]
    set err [expr {abs($tab - $mean) / abs($mean)}]
    if {$err > $TOL} { set ok 0 }
    lappend msg [format "cell_leakage_power: mean sim %.4g, table %.4g (%.1f %%)" $mean $tab [expr {100 * $err}]]
    puts "[expr {$ok ? "PASS" : "FAIL"}] $c $step: settled hold states (DC from the written state), pW: [join $msg {; }]; limit [format %.0f [expr {100 * $TOL}]] %"
    flush stdout
    return $ok
}
if {[catch {lib::parse [slurp $libf]} L]} { puts "FAIL resim: cannot read $libf: $L"; exit 1 }
set lg [lindex $L 0 3]
set tpl [lib::group $lg lu_table_template delay_template]
set idx1 [lmap x [split [lindex [lib::complex [lindex $tpl 3] index_1] 0] ,] { string trim $x }]
set idx2 [lmap x [split [lindex [lib::complex [lindex $tpl 3] index_2] 0] ,] { string trim $x }]
set x [expr {sqrt([lindex $idx1 1] * [lindex $idx1 2])}]
set y [expr {sqrt([lindex $idx2 1] * [lindex $idx2 2])}]
# -at SLEW LOAD: another point (diagnosis only; make test uses the default)
if {[info exists atx]} { set x $atx; set y $aty }

foreach c $cells {
    set d [dict get $char::cells $c]
    set kind [dict get $d kind]
    set outs [dict keys [dict get $d outputs]]
    set cg [lib::group $lg cell $c]
    if {$cg eq ""} { verdict 0 $c "no cell $c in $libf"; if {$kind eq "latch"} { puts "FAIL $c leak-resim-$corner: no cell $c in $libf"; incr nfail }; continue }
    if {$kind eq "latch" && ![leakcheck $c $cg]} { incr nfail }
    if {$kind eq "const"} {
        # no arc: what its Liberty entry says is each output's constant (function "1" / "0") and
        # cell_leakage_power. One DC operating point of the extracted netlist alone, in a deck of
        # its own with the characterisation's options: every output at its level (>= 0.9 VDD for 1,
        # <= 0.1 VDD for 0) and the supply power within TOL of cell_leakage_power
        set tab [lib::attr [lindex $cg 3] cell_leakage_power]
        if {![string is double -strict $tab]} { verdict 0 $c "no cell_leakage_power in $libf"; continue }
        set dir [file join $work $c]
        file mkdir $dir
        set sp [file join $dir resim.sp]
        set fh [open $sp w]
        deckhead $fh $c "constant-cell re-simulation $c: output levels and leakage (DC), $corner"
        puts $fh [dutline $c]
        foreach q $outs { puts $fh "c_$q n_$q 0 [format %.6e [expr {[lindex $idx2 0] * 1e-15}]]" }
        puts $fh ".control"
        puts $fh "op"
        foreach q $outs { puts $fh "print v(n_$q)" }
        puts $fh "print i(vdd)"
        puts $fh "quit"
        puts $fh ".endc"
        puts $fh ".end"
        close $fh
        set lt [rundeck $dir]
        set msg {}
        set ok 1
        foreach q $outs {
            set want [dict get $d outputs $q]
            if {![regexp -line "^v\\(n_[string tolower $q]\\)\\s+=\\s+(\\S+)" $lt -> v] || ![string is double -strict $v]} {
                set ok 0; lappend msg "$q: no operating point (see $dir/resim.log)"; continue
            }
            set lv [expr {$want eq "1" ? $v >= 0.9 * $VDD : $v <= 0.1 * $VDD}]
            if {!$lv} { set ok 0 }
            # (a level within rounding of 0 V prints as 0.0000, whichever its sign)
            set vs [format %.4f $v]; if {$vs eq "-0.0000"} { set vs 0.0000 }
            lappend msg [format "%s %s V (function %s: %s 0.%d VDD)" $q $vs $want [expr {$want eq "1" ? ">=" : "<="}] [expr {$want eq "1" ? 9 : 1}]]
        }
        if {![regexp -line {^i\(vdd\)\s+=\s+(\S+)} $lt -> i] || ![string is double -strict $i]} {
            verdict 0 $c "[join $msg {; }]; no supply current (see $dir/resim.log)"; continue
        }
        # pW, as the Liberty (the source current is negative when it delivers). A supply current
        # below the solver's abstol is not resolved: the Liberty writes 0 for it (char/liberty.tcl),
        # and a 0 in the table must be matched by a current below abstol here
        set sim [expr {-$i * $VDD * 1e12}]
        set res [expr {[char::abstol] * $VDD * 1e12}]
        if {$tab == 0} {
            if {abs($sim) >= $res} { set ok 0 }
            lappend msg [format "leakage sim %.4g pW, table 0 (below the solver's resolution, abstol x VDD = %.4g pW: %s)" $sim $res \
                [expr {abs($sim) < $res ? "so is the simulation" : "the simulation is not"}]]
        } else {
            set err [expr {$sim != 0 ? abs($tab - $sim) / abs($sim) : "inf"}]
            if {$err eq "inf" || $err > $TOL} { set ok 0 }
            lappend msg [format "leakage sim %.4g pW, table %.4g pW (%s %%, limit %.0f %%)" $sim $tab \
                [expr {$err eq "inf" ? "inf" : [format %.1f [expr {100*$err}]]}] [expr {100*$TOL}]]
        }
        verdict $ok $c [join $msg {; }]
        continue
    }
    # the arc and the stimulus (init values, one moving pin with its complement, the measured edge)
    set init [dict create]
    if {$kind eq "comb"} {
        set prim [char::primaries $c]
        set p [lindex $prim 0]
        set side [lrange $prim 1 end]
        set found ""
        foreach a [char::assignments [llength $side]] {
            foreach o $outs {
                array unset pv
                char::fill $c [concat $side $p] [concat $a 0] pv; set y0 [char::eval_out $c $o pv]
                char::fill $c [concat $side $p] [concat $a 1] pv; set y1 [char::eval_out $c $o pv]
                if {$y0 != $y1} { set found [list $a $o [expr {$y1 ? 1 : 0}]]; break }
            }
            if {$found ne ""} break
        }
        lassign $found a o pto
        # the input moves so that the output rises
        array unset pv
        char::fill $c [concat $side $p] [concat $a [expr {!$pto}]] pv
        foreach q [dict get $d inputs] { dict set init $q $pv($q) }
        set moves [list $p $pto]
        foreach {s pp} [dict get $d comp] { if {$pp eq $p} { lappend moves $s [expr {!$pto}] } }
        set related $p
        set seq {}
    } else {
        set E [dict get $d latch enable]; set D [dict get $d latch data]
        set o [lindex $outs 0]
        set related $E
        foreach q [dict get $d inputs] { dict set init $q 0 }
        dict set init $E 1
        foreach {s pp} [dict get $d comp] { dict set init $s [expr {![dict get $init $pp]}] }
        # close, set D, then the measured enable rise
        set moves [list $E 1]
        foreach {s pp} [dict get $d comp] { if {$pp eq $E} { lappend moves $s 0 } }
        set seq [list $D]
    }
    set pg [lib::group [lindex $cg 3] pin $o]
    set tg ""
    foreach t [lib::groups [lindex $pg 3] timing] { if {[lib::attr [lindex $t 3] related_pin] eq $related} { set tg $t; break } }
    if {$tg eq ""} { verdict 0 $c "no timing arc $related -> $o in $libf"; continue }
    set rows [lib::table [lib::group [lindex $tg 3] cell_rise delay_template]]
    set tab [lib::interp $idx1 $idx2 $rows $x $y]

    # the bench: settle, (latch: close and set D), then the measured edge; fixed step ramp/100
    set r [expr {$x * 1e-9 / 0.6}]
    set S [expr {4 * [dict get $char::settle $corner] * 1e-9 * (1 + $y / 8.0) + $r}]
    set tm [expr {$r / 100.0}]
    set dir [file join $work $c]
    file mkdir $dir
    set sp [file join $dir resim.sp]
    set tedge [expr {$kind eq "comb" ? $S : 3 * $S}]
    set tstop [expr {$tedge + $S}]
    set fh [open $sp w]
    deckhead $fh $c "arc re-simulation $c $related->$o rise, $corner, slew $x ns, load $y fF"
    foreach q [dict get $d inputs] {
        set v0 [dict get $init $q]
        set pts [list 0 [expr {$v0*$VDD}]]
        set cur $v0
        if {$kind eq "latch"} {
            if {$q eq $E} { lappend pts [format %.6e $S] $VDD [format %.6e [expr {$S + $r}]] 0; set cur 0 }
            if {[dict exists [dict get $d comp] $q]} { lappend pts [format %.6e $S] 0 [format %.6e [expr {$S + $r}]] $VDD; set cur 1 }
            if {$q eq $D} { lappend pts [format %.6e [expr {2*$S}]] 0 [format %.6e [expr {2*$S + $r}]] $VDD }
        }
        if {[dict exists $moves $q]} {
            lappend pts [format %.6e $tedge] [expr {$cur*$VDD}] [format %.6e [expr {$tedge + $r}]] [expr {[dict get $moves $q]*$VDD}]
        }
        puts $fh "v_$q n_$q 0 pwl([join $pts { }])"
    }
    puts $fh [dutline $c]
    foreach q $outs { puts $fh "c_$q n_$q 0 [format %.6e [expr {$q eq $o ? $y * 1e-15 : [lindex $idx2 0] * 1e-15}]]" }
    puts $fh ".control"
    puts $fh "tran [format %.4e $tm] [format %.6e $tstop] 0 [format %.4e $tm]"
    set td [format %.6e $tedge]
    set mp [lindex $moves 0]
    set mdir [expr {[dict get $moves $mp] ? "RISE" : "FALL"}]
    puts $fh "meas tran dly TRIG v(n_$mp) VAL=[expr {$VDD/2}] $mdir=1 TD=$td TARG v(n_$o) VAL=[expr {$VDD/2}] RISE=1 TD=$td"
    puts $fh "meas tran vend FIND v(n_$o) AT=[format %.6e [expr {$tstop - $S*0.01}]]"
    puts $fh "quit"
    puts $fh ".endc"
    puts $fh ".end"
    close $fh
    set lt [rundeck $dir]
    if {![regexp -line {^dly\s+=\s+(\S+)} $lt -> dly] || ![string is double -strict $dly]} {
        verdict 0 $c "$related->$o: the re-simulation measured no delay (see $dir/resim.log)"; continue
    }
    regexp -line {^vend\s+=\s+(\S+)} $lt -> vend
    set sim [expr {$dly * 1e9}]
    set err [expr {abs($tab - $sim) / $sim}]
    set ok [expr {$err <= $TOL && $vend > 0.95 * $VDD}]
    verdict $ok $c [format "%s->%s rise at %.1f ns, %.2f fF: sim %.2f ns, table %.2f ns (%.1f %%, limit %.0f %%)" \
        $related $o $x $y $sim $tab [expr {100*$err}] [expr {100*$TOL}]]
}
exit [expr {$nfail ? 1 : 0}]
