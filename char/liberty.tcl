# flit130 Liberty writer (tclsh): characterise leaves on their Magic-extracted netlists (with
# parasitic C) in ONE ngspice session per corner (after a short latch leakage run of its own), and
# write one Liberty library.
#   usage: tclsh char/liberty.tcl CORNER OUT.lib WORKDIR ?-fine? ?-leakonly? -cell NAME NETLIST LEF ...
#   CORNER   tt or ss (section of libs.tech/combined/sky130.lib.spice), VDD char::VDD, char::TEMP C
#   NETLIST  the leaf's extraction (build/cells/<leaf>/<leaf>_pex.spice, `.subckt <leaf> ...`)
#   LEF      the leaf's LEF view (area = SIZE)
#   -fine    cut the maximum transient step 5x (the step check of TOOLNOTES; same results expected)
#   -leakonly  run the latch leakage run only (below) and print its windows; no Liberty is written
# What the cells are (functions, latches, complement pins) and the grids: char/cells.tcl; how latch
# leakage is measured (settle time, windows, flatness limit): char/leak.tcl.
#
# Latch leakage is a run of its own, before the session: a deck of the latch cells only, one
# instance per hold state (stored 0 or 1, D equal or opposite), each written, closed, and held
# with no input activity for char::leak settle after its last input edge; then the mean VDD
# current over two consecutive windows. The second window's mean is the state's leakage; the two
# must agree within char::leak flat, else the writer stops (naming cell, state and both means).
# The session still holds the former latch leakage benches (leaktr: the four states in turn, each
# held Wc, about 2 us at tt, the mean over its last quarter): they keep the session's deck, and so
# its timing tables and combinational leakage, as they were to the last digit (the deck's time
# steps and operating points depend on every bench in it). Their unsettled means are only printed
# beside the settled ones, never written.
#
# The session: models are loaded once; every bench of every cell is one subcircuit instance in one
# deck, with its own VDD source (energy, leakage), input sources (PWL) and output loads. The
# .control block, written out here in full, runs one transient per NLDM grid point (input
# transition x load: the PWL sources and load capacitors are `alter`ed between runs) and in the
# same transients advances a bisection per latch constraint (setup/hold rise/fall, min pulse
# width high); then one operating point per input state of each combinational cell (leakage).
#
# Benches:
#   comb   per primary input p and a side-input assignment that makes p matter: p rises in window
#          1, falls in window 2 (after a settle window 0); every output that p switches is measured
#   d2q    latch held transparent, D rises / falls (D->Q, D->QB)
#   e2q    latch closed, D changes, enable rises (E->Q rising_edge); windows 2 and 4
#   su_r su_f ho_r ho_f mpw   constraint benches (bisection on the data offset or the pulse width);
#          pass = the output at the end equals the value a correct capture (setup, mpw) or a
#          correct hold (hold) gives, beyond 0.9 / 0.1 VDD
# Measured: delay 50 %->50 %, output transition 20-80 %, internal energy per window (VDD energy minus
# C_load*VDD^2 when an output rises; shared equally among the outputs that switch in the window),
# input pin charge at the fastest grid point (capacitance = charge / VDD), leakage per state.
set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root char cells.tcl]
source [file join $root char leak.tcl]

proc die {msg} { puts stderr "liberty: $msg"; exit 1 }
if {[llength $argv] < 3} { die "usage: tclsh char/liberty.tcl CORNER OUT.lib WORKDIR ?-fine? ?-leakonly? -cell NAME NETLIST LEF ..." }
lassign $argv corner outlib work
set fine 0
set leakonly 0
set cells {}
array set netlist {}; array set lefof {}
set rest [lrange $argv 3 end]
while {[llength $rest]} {
    set rest [lassign $rest k]
    switch -- $k {
        -fine { set fine 1 }
        -leakonly { set leakonly 1 }
        -cell { set rest [lassign $rest c n l]; lappend cells $c; set netlist($c) [file normalize $n]; set lefof($c) [file normalize $l] }
        default { die "unknown argument $k" }
    }
}
# the kit and the corner (tcl/pdk.tcl), refused by name before anything is written
source [file join $root tcl pdk.tcl]
if {[pdk::problem] ne ""} { die [pdk::problem] }
set kerr [pdk::corner_problem $corner [dict keys $char::settle] "char/cells.tcl gives the benches' settle times for [join [dict keys $char::settle] { and }] only"]
if {$kerr ne ""} { die $kerr }
set kerr [pdk::corner_problem $corner [dict keys $char::leak::settle] "char/leak.tcl gives the latch leakage settle times for [join [dict keys $char::leak::settle] { and }] only"]
if {$kerr ne ""} { die $kerr }
set VDD $char::VDD
set settle [dict get $char::settle $corner]
file mkdir $work
set work [file normalize $work]
proc slurp {f} { set h [open $f]; set t [read $h]; close $h; return $t }
proc num {v} { format %.6g $v }

# ---- ports of each netlist, area of each cell ----
array set ports {}; array set area {}
foreach c $cells {
    if {![dict exists $char::cells $c]} { die "$c is not described in char/cells.tcl" }
    if {![file exists $netlist($c)]} { die "no netlist $netlist($c)" }
    # a canonical copy (element order fixed): the same netlist gives the same file, byte for byte
    set netlist($c) [char::canon $netlist($c) $work]
    set t [slurp $netlist($c)]
    regsub -all {\n\+} $t " " t
    if {![regexp -line -nocase "^\\.subckt $c (.*)$" $t -> pl]} { die "no .subckt $c in $netlist($c)" }
    set ports($c) [lmap p [regexp -all -inline {\S+} $pl] { if {[string first = $p] >= 0} break; set p }]
    if {![file exists $lefof($c)]} { die "no LEF $lefof($c)" }
    if {![regexp {SIZE ([0-9.]+) BY ([0-9.]+) ;} [slurp $lefof($c)] -> w h]} { die "no SIZE in $lefof($c)" }
    set area($c) [format %.4f [expr {$w * $h}]]
    set d [dict get $char::cells $c]
    foreach p [concat [dict get $d inputs] [dict keys [dict get $d outputs]] VPWR VGND] {
        if {$p ni $ports($c)} { die "pin $p of $c is not a port of its netlist ($ports($c))" }
    }
}

# ---- grid timing ----
proc ramp {slew_ns} { expr {$slew_ns * 1e-9 / 0.6} }           ;# 20-80 % -> full ramp (s)
proc win {slew_ns load_ff} { expr {[ramp $slew_ns] + $::settle * 1e-9 * (1.0 + $load_ff / 8.0)} }
set npts [expr {[llength $char::slews] * [llength $char::loads]}]
set points {}
foreach s $char::slews { foreach l $char::loads { lappend points [list $s $l] } }
set Wc [win $char::cslew $char::cload]
set rc [ramp $char::cslew]
set rmpw [ramp [lindex $char::slews 0]]
set Tleak $Wc
set niter $char::nbisect

# ---- benches ----
# bench dict: id cell type init{pin v} ev{{pin win frac v} ...} load{out F} windows{{k trig dir {{o dir} ...}} ...}
set benches {}
set bid 0
proc newbench {c type init ev windows args} {
    global benches bid
    incr bid
    set b [dict create id $bid cell $c type $type init $init ev $ev windows $windows]
    foreach {k v} $args { dict set b $k $v }
    lappend benches $b
    return $bid
}
# comp secondaries follow their primary in init and events
proc withcomp {c init ev} {
    set comp [dict get $char::cells $c comp]
    foreach {s p} $comp { if {[dict exists $init $p]} { dict set init $s [expr {![dict get $init $p]}] } }
    set ev2 {}
    foreach e $ev {
        lappend ev2 $e
        lassign $e p k f v
        foreach {s pp} $comp { if {$pp eq $p} { lappend ev2 [list $s $k $f [expr {!$v}]] } }
    }
    return [list $init $ev2]
}
array set arcinfo {}   ;# "cell,related,out" -> sense (comb)
foreach c $cells {
    set d [dict get $char::cells $c]
    set kind [dict get $d kind]
    set outs [dict keys [dict get $d outputs]]
    if {$kind eq "comb"} {
        set prim [char::primaries $c]
        foreach p $prim {
            set side [lsearch -all -inline -not -exact $prim $p]
            set covered {}
            # unateness over every sensitising assignment
            foreach o $outs { set up($o) 0; set dn($o) 0 }
            set choice {}
            foreach a [char::assignments [llength $side]] {
                array unset pv
                char::fill $c [concat $side $p] [concat $a 0] pv; foreach o $outs { set y0($o) [char::eval_out $c $o pv] }
                char::fill $c [concat $side $p] [concat $a 1] pv; foreach o $outs { set y1($o) [char::eval_out $c $o pv] }
                set new {}
                foreach o $outs {
                    if {$y0($o) == $y1($o)} continue
                    if {$y1($o)} { incr up($o) } else { incr dn($o) }
                    if {$o ni $covered} { lappend new [list $o [expr {$y1($o) ? "rise" : "fall"}]] }
                }
                if {[llength $new]} {
                    foreach n $new { lappend covered [lindex $n 0] }
                    lappend choice [list $a $new]
                }
            }
            foreach o $outs {
                if {$up($o) || $dn($o)} {
                    set arcinfo($c,$p,$o) [expr {$up($o) && $dn($o) ? "non_unate" : ($up($o) ? "positive_unate" : "negative_unate")}]
                }
            }
            foreach ch $choice {
                lassign $ch a new
                set init {}
                foreach s $side x $a { dict set init $s $x }
                dict set init $p 0
                lassign [withcomp $c $init [list [list $p 1 0 1] [list $p 2 0 0]]] init ev
                set w1 {}; set w2 {}
                foreach n $new { lassign $n o dir; lappend w1 [list $o $dir]; lappend w2 [list $o [expr {$dir eq "rise" ? "fall" : "rise"}]] }
                newbench $c comb $init $ev [list [list 1 $p rise $w1] [list 2 $p fall $w2]] nwin 3 related $p
            }
        }
        # leakage: the cell's first bench, its sources set to each primary assignment, one op each
        set fb [lindex $benches end]
        foreach b $benches { if {[dict get $b cell] eq $c} { set fb $b; break } }
        set benches [lreplace $benches [expr {[dict get $fb id] - 1}] [expr {[dict get $fb id] - 1}] \
            [dict merge $fb [dict create states [char::leakstates $c] prim $prim]]]
    } elseif {$kind eq "latch"} {
        set E [dict get $d latch enable]; set D [dict get $d latch data]
        set q1 {}; foreach o $outs { lappend q1 [list $o [expr {[dict get $d outputs $o] eq "IQ" ? "rise" : "fall"}]] }
        set q0 [lmap x $q1 { list [lindex $x 0] [expr {[lindex $x 1] eq "rise" ? "fall" : "rise"}] }]
        lassign [withcomp $c [dict create $E 1 $D 0] [list [list $D 1 0 1] [list $D 2 0 0]]] init ev
        newbench $c d2q $init $ev [list [list 1 $D rise $q1] [list 2 $D fall $q0]] nwin 3 related $D
        lassign [withcomp $c [dict create $E 1 $D 0] [list [list $E 1 0 0] [list $D 1 0.5 1] [list $E 2 0 1] \
            [list $E 3 0 0] [list $D 3 0.5 0] [list $E 4 0 1]]] init ev
        newbench $c e2q $init $ev [list [list 2 $E rise $q1] [list 4 $E rise $q0]] nwin 5 related $E
        foreach t {su_r su_f ho_r ho_f mpw} {
            newbench $c $t {} {} {} E $E D $D q [lindex $outs 0] qfun [dict get $d outputs [lindex $outs 0]]
        }
        newbench $c leaktr {} {} {} E $E D $D
    } else {
        newbench $c leakop {} {} {} states {{}} prim {}
    }
}

# ---- PWL of a bench pin at grid point (W, ramp): init value then events ----
proc pwl_of {b pin W r} {
    set v0 [dict get $b init $pin]
    set pts [list 0 [expr {$v0 * $::VDD}]]
    set evs {}
    foreach e [dict get $b ev] { lassign $e p k f v; if {$p eq $pin} { lappend evs [list [expr {($k + $f) * $W}] $v] } }
    set prev $v0
    foreach e [lsort -real -index 0 $evs] {
        lassign $e t v
        lappend pts [num $t] [expr {$prev * $::VDD}] [num [expr {$t + $r}]] [expr {$v * $::VDD}]
        set prev $v
    }
    return $pts
}
proc nd {b pin} { return "b[dict get $b id]_[string tolower $pin]" }
proc src {b pin} { return "v[dict get $b id]_[string tolower $pin]" }
# a latch hold state's Liberty condition: enable closed (and its complement), D, the first output
proc leakwhen {c q dh} {
    set d [dict get $char::cells $c]
    set E [dict get $d latch enable]; set Dp [dict get $d latch data]
    set Eb ""; foreach {s p} [dict get $d comp] { if {$p eq $E} { set Eb $s } }
    set qo [lindex [dict keys [dict get $d outputs]] 0]
    set qv [expr {[dict get $d outputs $qo] eq "IQ" ? $q : !$q}]
    return "!$E[expr {$Eb ne "" ? "&$Eb" : ""}]&[expr {$dh ? $Dp : "!$Dp"}]&[expr {$qv ? $qo : "!$qo"}]"
}

# ---- running ngspice, reading its measurements (the leakage run and the session) ----
file copy -force [pdk::spinit] [file join $work .spiceinit]
set h [open [file join $work .spiceinit] a]; puts $h "set num_threads=1"; close $h
# run DECK in the work folder; {log text, seconds, log path}; stops on an ngspice error or if the
# deck did not echo DONE at its end
proc runspice {deck done} {
    global work
    set log [file rootname $deck].log
    set t0 [clock seconds]
    catch {exec sh -c "cd '$work' && exec ngspice -b '[file tail $deck]' > '[file tail $log]' 2>&1"}
    set secs [expr {[clock seconds] - $t0}]
    set L [slurp $log]
    if {![regexp $done $L]} { die "ngspice did not finish (see $log)" }
    foreach line [split $L \n] {
        if {[regexp -nocase {^\s*(error|fatal)|timestep too small|singular matrix|unknown subckt|could not find} $line]} {
            die "ngspice: '[string trim $line]' (see $log)"
        }
    }
    return [list $L $secs $log]
}
# the measurements "mN = value" of a log into array RNAME, by the names in array MNAME (mN -> what)
proc parsemeas {L log mnamevar rvar} {
    upvar 1 $mnamevar mn $rvar R
    array set M {}
    foreach line [split $L \n] {
        if {[regexp {^(m\d+)\s+=\s+(\S+)} $line -> n v]} {
            if {![info exists mn($n)]} continue
            if {![string is double -strict $v]} { die "measurement $n ($mn($n)) = $v (see $log)" }
            set M($n) $v
        }
    }
    foreach n [array names mn] {
        if {![info exists M($n)]} { die "measurement $n ($mn($n)) failed (see $log)" }
        set R($mn($n)) $M($n)
    }
}

# ---- latch leakage: a run of its own (char/leak.tcl) ----
# One instance per cell and hold state: the enable high with D at the stored value for Wc, then
# closed (falling over the constraint ramp rc); at 2 Wc D moves to its hold value (if it differs);
# then no input activity until the end. The settle time counts from the last input edge (2 Wc + rc);
# window A follows it, window B follows A. The stored value is checked at the end (a latch that
# flipped is not a hold state). The states, in the Liberty's order: stored 0 with D=0, stored 0
# with D=1, stored 1 with D=1, stored 1 with D=0.
set tmaxdiv [expr {$fine ? 5.0 : 1.0}]
set lstates {{0 0} {0 1} {1 1} {1 0}}
array set LR {}       ;# {A|B|out cell st ?pin?} -> value
set leaksecs 0
set lcells [lmap c $cells { if {[dict get $char::cells $c kind] ne "latch"} continue; set c }]
if {[llength $lcells]} {
    set Ts [dict get $char::leak::settle $corner]
    set Tw [dict get $char::leak::window $corner]
    set tlast [expr {2 * $Wc + $rc}]
    set ta [expr {$tlast + $Ts}]; set tb [expr {$ta + $Tw}]; set tz [expr {$tb + $Tw}]
    set tmaxl [expr {$Tw / $char::leak::ndiv / $tmaxdiv}]
    set ldeck [file join $work char_${corner}_leak.sp]
    set D {}
    lappend D "* flit130 latch leakage, corner $corner, VDD $VDD V, $char::TEMP C (char/liberty.tcl, char/leak.tcl)"
    lappend D ".lib [pdk::lib] $corner"
    foreach c $lcells { lappend D ".include $netlist($c)" }
    lappend D $char::options
    lappend D ".temp $char::TEMP"
    set C [list ".control" "set noaskquit" "tran [num $tmaxl] [num $tz] 0 [num $tmaxl]" "rusage time totiter"]
    array set lname {}
    set nl 0
    set lid 0
    foreach c $lcells {
        set d [dict get $char::cells $c]
        set E [dict get $d latch enable]; set Dp [dict get $d latch data]
        foreach sq $lstates {
            lassign $sq q dh
            incr lid
            set ev [list [list $E 1 0 0]]
            if {$dh != $q} { lappend ev [list $Dp 2 0 $dh] }
            lassign [withcomp $c [dict create $E 1 $Dp $q] $ev] init ev
            set b [dict create id L$lid init $init ev $ev]
            lappend D "* leakage bench L$lid: $c stored $q, D $dh"
            lappend D "vddL$lid bL${lid}_vpwr 0 $VDD"
            set conn {}
            foreach p $ports($c) {
                if {$p eq "VPWR"} { lappend conn bL${lid}_vpwr } elseif {$p eq "VGND"} { lappend conn 0 } else { lappend conn [nd $b $p] }
            }
            lappend D "xL$lid [join $conn { }] $c"
            foreach o [dict keys [dict get $d outputs]] { lappend D "cL${lid}_[string tolower $o] [nd $b $o] 0 ${char::cload}f" }
            foreach p [dict get $d inputs] { lappend D "[src $b $p] [nd $b $p] 0 pwl([join [pwl_of $b $p $Wc $rc] { }])" }
            foreach {w t0 t1} [list A $ta $tb B $tb $tz] {
                incr nl; set lname(m$nl) [list $w $c $q$dh]
                lappend C "meas tran m$nl AVG i(vddL$lid) FROM=[num $t0] TO=[num $t1]"
            }
            foreach o [dict keys [dict get $d outputs]] {
                incr nl; set lname(m$nl) [list out $c $q$dh $o]
                lappend C "meas tran m$nl FIND v([nd $b $o]) AT=[num $tz]"
            }
        }
    }
    lappend C "echo LEAK_DONE" "quit" ".endc"
    set fh [open $ldeck w]
    puts $fh [join $D \n]
    puts $fh [join $C \n]
    puts $fh ".end"
    close $fh
    puts "liberty: $corner: latch leakage of [llength $lcells] cells ([llength $lstates] hold states each, settle [num [expr {$Ts * 1e6}]] us, windows [num [expr {$Tw * 1e6}]] us, max step [num [expr {$tmaxl * 1e6}]] us); ngspice ..."
    flush stdout
    lassign [runspice $ldeck LEAK_DONE] LL leaksecs llog
    parsemeas $LL $llog lname LR
    regexp -line {^Total iterations = (\d+)} $LL -> lit
    puts "liberty: $corner: latch leakage: ngspice took $leaksecs s ($lit iterations)"
    # the stored value held; each state's windows agree within char::leak flat
    set res [expr {[char::abstol] * $VDD * 1e12}]
    foreach c $lcells {
        set d [dict get $char::cells $c]
        foreach sq $lstates {
            lassign $sq q dh
            set when [leakwhen $c $q $dh]
            foreach {o f} [dict get $d outputs] {
                set want [expr {($f eq "IQ" ? $q : !$q) * $VDD}]
                set v $LR([list out $c $q$dh $o])
                if {abs($v - $want) > 0.05 * $VDD} { die "latch leakage of $c in state \"$when\": $o ended at $v V, not the stored value (see $llog)" }
            }
            set a [expr {-$LR([list A $c $q$dh]) * $VDD * 1e12}]
            set bv [expr {-$LR([list B $c $q$dh]) * $VDD * 1e12}]
            set apart [char::leak::apart $a $bv $res]
            if {$leakonly} { puts [format "liberty: %s: leakage %s \"%s\": window A %.4g pW, window B %.4g pW (%.2f %% apart)" $corner $c $when $a $bv [expr {100 * $apart}]] }
            if {$apart > $char::leak::flat} {
                die [format "latch leakage of %s in state \"%s\" is not flat: %.4g pW over %s-%s us, %.4g pW over %s-%s us after the state was set (%.2f %% apart, limit %.0f %%, char/leak.tcl): hold longer (see %s)" \
                    $c $when $a [num [expr {($ta - $tlast) * 1e6}]] [num [expr {($tb - $tlast) * 1e6}]] $bv [num [expr {($tb - $tlast) * 1e6}]] [num [expr {($tz - $tlast) * 1e6}]] \
                    [expr {100 * $apart}] [expr {100 * $char::leak::flat}] $llog]
            }
        }
    }
}
if {$leakonly} { puts "liberty: $corner: -leakonly: no Liberty written"; exit 0 }

# ---- the deck ----
set deck [file join $work char_$corner.sp]
set D {}
lappend D "* flit130 characterisation, corner $corner, VDD $VDD V, $char::TEMP C (char/liberty.tcl)"
lappend D ".lib [pdk::lib] $corner"
foreach c $cells { lappend D ".include $netlist($c)" }
lappend D $char::options
lappend D ".temp $char::TEMP"
set W0 [win {*}[lindex $points 0]]; set r0 [ramp [lindex $points 0 0]]
# constraint bench timing (s): close at tcl, end at tcl + ...
set tcl [expr {2 * $Wc}]
set tend_c [expr {5 * $Wc}]
array set crange {}
foreach b $benches {
    set id [dict get $b id]; set c [dict get $b cell]; set type [dict get $b type]
    set d [dict get $char::cells $c]
    lappend D "* bench $id: $c $type"
    lappend D "vdd$id b${id}_vpwr 0 $VDD"
    set conn {}
    foreach p $ports($c) {
        if {$p eq "VPWR"} { lappend conn b${id}_vpwr } elseif {$p eq "VGND"} { lappend conn 0 } else { lappend conn [nd $b $p] }
    }
    lappend D "x$id [join $conn { }] $c"
    set outs [dict keys [dict get $d outputs]]
    set ld [expr {$type in {comb d2q e2q} ? [lindex $points 0 1] : $char::cload}]
    foreach o $outs { lappend D "c${id}_[string tolower $o] [nd $b $o] 0 ${ld}f" }
    switch -- $type {
        comb - d2q - e2q {
            foreach p [dict get $d inputs] { lappend D "[src $b $p] [nd $b $p] 0 pwl([join [pwl_of $b $p $W0 $r0] { }])" }
        }
        leakop {
            foreach p [dict get $d inputs] { lappend D "[src $b $p] [nd $b $p] 0 pwl(0 0 1 0)" }
        }
        leaktr {
            # (the former leakage bench, printed only) write 0, close, hold with D=0 then D=1;
            # write 1, close, hold with D=1 then D=0
            set E [dict get $b E]; set Dp [dict get $b D]; set T $Tleak; set r $rc
            set ev [list [list $E 1 0 0] [list $Dp 2 0 1] [list $E 3 0 1] [list $E 4 0 0] [list $Dp 5 0 0]]
            lassign [withcomp $c [dict create $E 1 $Dp 0] $ev] init ev
            set bb [dict merge $b [dict create init $init ev $ev]]
            foreach p [dict get $d inputs] { lappend D "[src $b $p] [nd $b $p] 0 pwl([join [pwl_of $bb $p $T $r] { }])" }
        }
        default {
            # constraint benches: static pins here, the moving edge is altered in .control
            set E [dict get $b E]; set Dp [dict get $b D]
            set q0 [expr {$type in {su_f ho_f} ? 1 : 0}]
            foreach p [dict get $d inputs] {
                set comp [expr {[dict exists [dict get $d comp] $p] && [dict get $d comp $p] eq $E}]
                set inv [expr {$comp ? 1 : 0}]
                if {$p eq $E || $comp} {
                    if {$type eq "mpw"} {
                        set pts [list 0 1 $Wc 1 [expr {$Wc + $rmpw}] 0 [expr {2*$Wc}] 0 [expr {2*$Wc + $rmpw}] 1 [expr {3*$Wc}] 1 [expr {3*$Wc + $rmpw}] 0]
                    } else {
                        set pts [list 0 1 $tcl 1 [expr {$tcl + $rc}] 0]
                    }
                    set o {}
                    foreach {t v} $pts { lappend o [num $t] [expr {($inv ? !$v : $v) * $VDD}] }
                    lappend D "[src $b $p] [nd $b $p] 0 pwl([join $o { }])"
                } elseif {$p eq $Dp} {
                    if {$type eq "mpw"} {
                        lappend D "[src $b $p] [nd $b $p] 0 pwl(0 0 [num [expr {1.5*$Wc}]] 0 [num [expr {1.5*$Wc + $rc}]] $VDD)"
                    } else {
                        set t [expr {$tcl - $Wc}]
                        lappend D "[src $b $p] [nd $b $p] 0 pwl(0 [expr {$q0*$VDD}] [num $t] [expr {$q0*$VDD}] [num [expr {$t + $rc}]] [expr {(1-$q0)*$VDD}])"
                    }
                } else {
                    die "latch $c has an input $p that is neither enable, its complement nor data"
                }
            }
            # offset range {lo must fail, hi must pass} (s)
            set crange($id) [expr {$type eq "mpw" ? [list [expr {1.5*$rmpw}] [expr {$Wc - $rmpw}]] : [list [expr {-$Wc}] $Wc]}]
        }
    }
}

# ---- .control ----
set C {}
lappend C ".control" "set noaskquit"
array set mname {}    ;# measurement name -> {what ...}
set nm 0
proc meas {what line} {
    global nm mname C
    incr nm
    set mname(m$nm) $what
    lappend C "meas tran m$nm $line"
}
set vh [expr {$VDD/2}]; set v20 [expr {0.2*$VDD}]; set v80 [expr {0.8*$VDD}]
set cbench [lmap b $benches { if {[dict get $b type] ni {su_r su_f ho_r ho_f mpw}} continue; set b }]
foreach b $cbench {
    set id [dict get $b id]
    lassign $crange($id) lo hi
    lappend C "let lo$id = $lo" "let hi$id = $hi"
}
set ntran [expr {max($npts, $niter)}]
for {set k 0} {$k < $ntran} {incr k} {
    lappend C "echo TRAN $k"
    set tstop [expr {$tend_c}]
    if {$k == 0} { set tstop [expr {max($tstop, 6 * $Tleak)}] }
    if {$k < $npts} {
        lassign [lindex $points $k] s l
        set W [win $s $l]; set r [ramp $s]
        set tstop [expr {max($tstop, 5 * $W)}]
        foreach b $benches {
            if {[dict get $b type] ni {comb d2q e2q}} continue
            set d [dict get $char::cells [dict get $b cell]]
            foreach p [dict get $d inputs] { lappend C "alter @[src $b $p]\[pwl\] = \[ [join [pwl_of $b $p $W $r] { }] \]" }
            foreach o [dict keys [dict get $d outputs]] { lappend C "alter c[dict get $b id]_[string tolower $o] = [num [expr {$l * 1e-15}]]" }
        }
    }
    # constraint benches: this iteration's offset
    if {$k < $niter} {
        foreach b $cbench {
            set id [dict get $b id]; set type [dict get $b type]
            lappend C "let off$id = (lo$id + hi$id) / 2"
            set d [dict get $char::cells [dict get $b cell]]
            if {$type eq "mpw"} {
                # the enable pulse rises at 2 Wc and falls so that its 50 % width is off
                set E [dict get $b E]
                lappend C "let ta$id = [num [expr {2*$Wc}]] + off$id" "let tb$id = ta$id + $rmpw"
                foreach p [dict get $d inputs] {
                    set comp [expr {[dict exists [dict get $d comp] $p] && [dict get $d comp $p] eq $E}]
                    if {$p ne $E && !$comp} continue
                    set hiV [expr {$comp ? 0 : $VDD}]; set loV [expr {$comp ? $VDD : 0}]
                    lappend C "alter @[src $b $p]\[pwl\] = \[ 0 $hiV [num $Wc] $hiV [num [expr {$Wc + $rmpw}]] $loV [num [expr {2*$Wc}]] $loV [num [expr {2*$Wc + $rmpw}]] $hiV \$&ta$id $hiV \$&tb$id $loV \]"
                }
            } else {
                set Dp [dict get $b D]
                set q0 [expr {$type in {su_f ho_f} ? 1 : 0}]
                if {$type in {su_r su_f}} { lappend C "let ta$id = [num $tcl] - off$id" } else { lappend C "let ta$id = [num $tcl] + off$id" }
                lappend C "let tb$id = ta$id + [num $rc]"
                lappend C "alter @[src $b $Dp]\[pwl\] = \[ 0 [expr {$q0*$VDD}] \$&ta$id [expr {$q0*$VDD}] \$&tb$id [expr {(1-$q0)*$VDD}] \]"
            }
        }
    }
    set tmax [expr {$tstop / double($char::tdiv) / $tmaxdiv}]
    lappend C "tran [num $tmax] [num $tstop] 0 [num $tmax]"
    lappend C "rusage time totiter"
    # NLDM measurements
    if {$k < $npts} {
        foreach b $benches {
            set type [dict get $b type]
            if {$type ni {comb d2q e2q}} continue
            set id [dict get $b id]; set c [dict get $b cell]
            foreach w [dict get $b windows] {
                lassign $w wk trig tdir outs
                set t0 [num [expr {$wk * $W}]]; set t1 [num [expr {($wk + 1) * $W}]]
                set TD [string toupper $tdir]
                foreach od $outs {
                    lassign $od o odir
                    set OD [string toupper $odir]
                    meas [list delay $id $k $wk $o] "TRIG v([nd $b $trig]) VAL=$vh $TD=1 TD=$t0 TARG v([nd $b $o]) VAL=$vh $OD=1 TD=$t0"
                    if {$odir eq "rise"} { set a $v20; set z $v80 } else { set a $v80; set z $v20 }
                    meas [list slew $id $k $wk $o] "TRIG v([nd $b $o]) VAL=$a $OD=1 TD=$t0 TARG v([nd $b $o]) VAL=$z $OD=1 TD=$t0"
                    meas [list final $id $k $wk $o] "FIND v([nd $b $o]) AT=[num [expr {($wk + 1) * $W - $W * 1e-3}]]"
                }
                meas [list energy $id $k $wk] "INTEG i(vdd$id) FROM=$t0 TO=$t1"
                if {$k == 0} {
                    set d [dict get $char::cells $c]
                    set pins [list $trig]
                    foreach {s p} [dict get $d comp] { if {$p eq $trig} { lappend pins $s } }
                    foreach p $pins { meas [list charge $id $wk $p] "INTEG i([src $b $p]) FROM=$t0 TO=$t1" }
                }
            }
            if {$type eq "e2q" && $k == 0} {
                # enable falling edges (windows 1 and 3) for the enable's fall capacitance
                set d [dict get $char::cells $c]
                set E [dict get $d latch enable]
                set pins [list $E]; foreach {s p} [dict get $d comp] { if {$p eq $E} { lappend pins $s } }
                foreach p $pins { meas [list charge $id 3 $p] "INTEG i([src $b $p]) FROM=[num [expr {3*$W}]] TO=[num [expr {3*$W + $W/2}]]" }
            }
        }
    }
    if {$k == 0} {
        foreach b $benches {
            if {[dict get $b type] ne "leaktr"} continue
            set id [dict get $b id]
            # states 0..3: stored 0 with D=0, stored 0 with D=1, stored 1 with D=1, stored 1 with D=0
            foreach st {0 1 2 3} win {1 2 4 5} {
                set t1 [expr {($win + 1) * $Tleak}]
                meas [list leaktr $id $st] "AVG i(vdd$id) FROM=[num [expr {$t1 - $Tleak/4}]] TO=[num $t1]"
            }
        }
    }
    # constraint pass/fail and bisection
    if {$k < $niter} {
        foreach b $cbench {
            set id [dict get $b id]; set type [dict get $b type]
            lappend C "meas tran q${id}_$k FIND v([nd $b [dict get $b q]]) AT=[num [expr {$tstop - $Wc*0.01}]]"
            # the transient's plot is destroyed below; the value travels as a shell variable
            lappend C "set qv$id = \$&q${id}_$k"
        }
        lappend C "destroy all"
        foreach b $cbench {
            set id [dict get $b id]; set type [dict get $b type]
            # pass: the value a correct capture gives (su_r, mpw: 1; su_f: 0) or a correct hold (ho_r: 0, ho_f: 1)
            set want [expr {$type in {su_r mpw ho_f} ? 1 : 0}]
            if {[dict get $b qfun] eq "IQN"} { set want [expr {!$want}] }
            set cond [expr {$want ? "\$qv$id > [expr {0.9*$VDD}]" : "\$qv$id < [expr {0.1*$VDD}]"}]
            lappend C "if $cond" "let hi$id = off$id" "else" "let lo$id = off$id" "end"
        }
    }
    if {$k >= $niter} { lappend C "destroy all" }
}
foreach b $cbench { set id [dict get $b id]; lappend C "echo CRES $id \$&hi$id \$&lo$id" }
# leakage operating points: one per state of each combinational / constant cell
set lb [lmap b $benches { if {![dict exists $b states]} continue; set b }]
set nst [tcl::mathfunc::max {*}[lmap b $lb { llength [dict get $b states] }]]
for {set s 0} {$s < $nst} {incr s} {
    set pr {}
    foreach b $lb {
        set states [dict get $b states]
        if {$s >= [llength $states]} continue
        set c [dict get $b cell]
        array unset pv
        char::fill $c [dict get $b prim] [lindex $states $s] pv
        foreach p [dict get $char::cells $c inputs] { lappend C "alter @[src $b $p]\[pwl\] = \[ 0 [expr {$pv($p)*$VDD}] 1 [expr {$pv($p)*$VDD}] \]" }
        lappend pr "vdd[dict get $b id]#branch"
    }
    lappend C "op" "echo LEAKSTATE $s" "print [join $pr { }]" "destroy all"
}
lappend C "echo CHAR_DONE" "quit" ".endc"
set fh [open $deck w]
puts $fh [join $D \n]
puts $fh [join $C \n]
puts $fh ".end"
close $fh

# ---- run ----
puts "liberty: $corner: [llength $benches] benches of [llength $cells] cells, $ntran transients; ngspice ..."
flush stdout
lassign [runspice $deck CHAR_DONE] L secs log
puts "liberty: $corner: ngspice took $secs s"
set h [open [file join $work char_$corner.time] w]; puts $h [expr {$secs + $leaksecs}]; close $h

# ---- parse ----
parsemeas $L $log mname R
# the former, unsettled latch leakage (Tleak after each state was set) beside the settled value
foreach b $benches {
    if {[dict get $b type] ne "leaktr"} continue
    set c [dict get $b cell]
    foreach st {0 1 2 3} sq $lstates {
        lassign $sq q dh
        set u [expr {-$R([list leaktr [dict get $b id] $st]) * $VDD * 1e12}]
        set v [expr {-$LR([list B $c $q$dh]) * $VDD * 1e12}]
        puts [format "liberty: %s: leakage %s \"%s\": %.4g pW settled (written); %.4g pW %s us after the state was set (not written, %.1fx)" \
            $corner $c [leakwhen $c $q $dh] $v $u [num [expr {$Tleak * 1e6}]] [expr {$u / $v}]]
    }
}
array set cres {}
foreach {- id hi lo} [regexp -all -inline -line {^CRES (\d+) (\S+) (\S+)$} $L] {
    # the search range must hold the answer: hi must have passed once and lo failed once
    lassign $crange($id) lo0 hi0
    set b [lindex $benches [expr {$id - 1}]]
    if {abs($hi - $hi0) < 1e-15} { die "constraint bench $id ([dict get $b cell] [dict get $b type]): no offset up to [num $hi0] s passed; widen the range" }
    if {abs($lo - $lo0) < 1e-15} { die "constraint bench $id ([dict get $b cell] [dict get $b type]): every offset down to [num $lo0] s passed; widen the range" }
    set cres($id) $hi
}
if {[array size cres] != [llength $cbench]} { die "missing constraint results (see $log)" }
array set leak {}
set st -1
foreach line [split $L \n] {
    if {[regexp {^LEAKSTATE (\d+)} $line -> st]} continue
    if {[regexp {^vdd(\d+)#branch\s+=\s+(\S+)} $line -> id v]} { lappend leak($id) [list $st $v] }
}

# ---- check every measured output settled in its window ----
foreach key [array names R] {
    lassign $key what id k wk o
    if {$what ne "final"} continue
    set b [lindex $benches [expr {$id - 1}]]
    foreach w [dict get $b windows] { if {[lindex $w 0] == $wk} { foreach od [lindex $w 3] { if {[lindex $od 0] eq $o} { set dir [lindex $od 1] } } } }
    set want [expr {$dir eq "rise" ? $VDD : 0.0}]
    if {abs($R($key) - $want) > 0.05 * $VDD} {
        die "[dict get $b cell] bench $id point $k window $wk: $o ended at $R($key) V, not settled (raise char::settle)"
    }
}

# ---- tables ----
proc tbl {vals} {
    # vals: list over points (slew-major) -> Liberty values("..", "..")
    set n [llength $char::loads]; set rows {}
    for {set i 0} {$i < [llength $char::slews]} {incr i} {
        lappend rows "\"[join [lrange $vals [expr {$i*$n}] [expr {$i*$n + $n - 1}]] {, }]\""
    }
    return [join $rows ", \\\n              "]
}
proc ns {v} { format %.4f [expr {$v * 1e9}] }
proc fj {v} { format %.5f [expr {$v * 1e15}] }
# per arc (cell, related, out): for each output edge, {bench window}
array set arcs {}
foreach b $benches {
    set type [dict get $b type]
    if {$type ni {comb d2q e2q}} continue
    foreach w [dict get $b windows] {
        lassign $w wk trig tdir outs
        foreach od $outs {
            lassign $od o odir
            set key [dict get $b cell],$trig,$o,$type
            if {![info exists arcs($key)] || ![dict exists $arcs($key) $odir]} { dict set arcs($key) $odir [list [dict get $b id] $wk [llength $outs]] }
        }
    }
}
proc arctables {key} {
    global arcs R VDD points
    set out {}
    foreach odir {rise fall} {
        lassign [dict get $arcs($key) $odir] id wk nsw
        set o [lindex [split $key ,] 2]
        set dl {}; set sl {}; set en {}
        for {set k 0} {$k < [llength $points]} {incr k} {
            lappend dl [ns $R([list delay $id $k $wk $o])]
            lappend sl [ns $R([list slew $id $k $wk $o])]
            # energy in the window from VDD, less the load charge of every output that rose in it
            set e [expr {-$R([list energy $id $k $wk]) * $VDD}]
            set b [lindex $::benches [expr {$id - 1}]]
            foreach w [dict get $b windows] {
                if {[lindex $w 0] != $wk} continue
                foreach od [lindex $w 3] { if {[lindex $od 1] eq "rise"} { set e [expr {$e - [lindex $points $k 1] * 1e-15 * $VDD * $VDD}] } }
            }
            lappend en [fj [expr {$e / $nsw}]]
        }
        dict set out $odir [list $dl $sl $en]
    }
    return $out
}
# pin capacitance from the charge measured at point 0
array set pcap {}
foreach key [array names R] {
    lassign $key what id wk p
    if {$what ne "charge"} continue
    set b [lindex $benches [expr {$id - 1}]]
    set c [dict get $b cell]
    # charge drawn from the source on a rise is -integral, on a fall +integral
    set rising [expr {[dict get $b type] eq "e2q" ? ($wk == 2 || $wk == 4) : ($wk == 1)}]
    set val [expr {abs($R($key)) / $VDD * 1e15}]
    # a complement pin falls when its primary rises
    if {[dict exists [dict get $char::cells $c comp] $p]} { set rising [expr {!$rising}] }
    if {[dict get $b type] eq "e2q" && $wk == 3} { set rising [expr {[dict exists [dict get $char::cells $c comp] $p] ? 1 : 0}] }
    set e [expr {$rising ? "rise" : "fall"}]
    if {![info exists pcap($c,$p,$e)]} { set pcap($c,$p,$e) $val }
}

# ---- Liberty ----
set libname "flit130_leaves__${corner}_0p50v_25c"
set opc "${corner}_0p50v_25c"
set L {}
lappend L "/* flit130 leaf cells, corner $corner (kit section '$corner' of libs.tech/combined/sky130.lib.spice), VDD $VDD V, $char::TEMP C."
lappend L "   Written by char/liberty.tcl from one ngspice session on the Magic-extracted netlists with parasitic C."
lappend L "   Units: ns, fF, V, fJ (internal energy), pW (leakage). Thresholds: delay 50 %, transition 20-80 %. */"
lappend L "library ($libname) {"
lappend L "  delay_model : table_lookup;"
lappend L "  technology (cmos);"
lappend L "  time_unit : \"1ns\";"
lappend L "  voltage_unit : \"1V\";"
lappend L "  current_unit : \"1uA\";"
lappend L "  pulling_resistance_unit : \"1kohm\";"
lappend L "  leakage_power_unit : \"1pW\";"
lappend L "  capacitive_load_unit (1, ff);"
lappend L "  nom_process : 1;"
lappend L "  nom_voltage : $VDD;"
lappend L "  nom_temperature : $char::TEMP;"
lappend L "  operating_conditions ($opc) { process : 1; voltage : $VDD; temperature : $char::TEMP; }"
lappend L "  default_operating_conditions : $opc;"
lappend L "  voltage_map (VPWR, $VDD);"
lappend L "  voltage_map (VGND, 0);"
foreach {k v} {input_threshold_pct_rise 50 input_threshold_pct_fall 50 output_threshold_pct_rise 50
               output_threshold_pct_fall 50 slew_lower_threshold_pct_rise 20 slew_upper_threshold_pct_rise 80
               slew_lower_threshold_pct_fall 20 slew_upper_threshold_pct_fall 80 slew_derate_from_library 1.0
               default_cell_leakage_power 0 default_fanout_load 1 default_inout_pin_cap 0
               default_input_pin_cap 0 default_output_pin_cap 0} { lappend L "  $k : $v;" }
set i1 [join [lmap s $char::slews { format %.4f $s }] ", "]
set i2 [join [lmap l $char::loads { format %.4f $l }] ", "]
lappend L "  lu_table_template (delay_template) { variable_1 : input_net_transition; variable_2 : total_output_net_capacitance; index_1 (\"$i1\"); index_2 (\"$i2\"); }"
lappend L "  power_lut_template (energy_template) { variable_1 : input_transition_time; variable_2 : total_output_net_capacitance; index_1 (\"$i1\"); index_2 (\"$i2\"); }"
proc timing_group {related sense type key} {
    set t [arctables $key]
    set g {}
    lappend g "      timing () {" "        related_pin : \"$related\";" "        timing_sense : $sense;"
    if {$type ne ""} { lappend g "        timing_type : $type;" }
    foreach odir {rise fall} {
        lassign [dict get $t $odir] dl sl en
        lappend g "        cell_$odir (delay_template) { values ( \\\n              [tbl $dl] ); }"
        lappend g "        ${odir}_transition (delay_template) { values ( \\\n              [tbl $sl] ); }"
    }
    lappend g "      }"
    return $g
}
proc power_group {related key} {
    set t [arctables $key]
    set g {}
    lappend g "      internal_power () {" "        related_pin : \"$related\";"
    foreach odir {rise fall} {
        lassign [dict get $t $odir] dl sl en
        lappend g "        ${odir}_power (energy_template) { values ( \\\n              [tbl $en] ); }"
    }
    lappend g "      }"
    return $g
}
proc capof {c p} {
    global pcap
    if {![info exists pcap($c,$p,rise)] || ![info exists pcap($c,$p,fall)]} { die "no capacitance measured for $c/$p" }
    list [format %.4f [expr {($pcap($c,$p,rise) + $pcap($c,$p,fall)) / 2}]] [format %.4f $pcap($c,$p,rise)] [format %.4f $pcap($c,$p,fall)]
}
set maxload [format %.4f [lindex $char::loads end]]
set summary {}
foreach c $cells {
    set d [dict get $char::cells $c]
    set kind [dict get $d kind]
    set outs [dict keys [dict get $d outputs]]
    lappend L "  cell ($c) {"
    lappend L "    area : $area($c);"
    # leakage
    set groups {}
    set vals {}
    foreach b $benches {
        if {[dict get $b cell] ne $c} continue
        set id [dict get $b id]
        if {[dict exists $b states]} {
            foreach e $leak($id) {
                lassign $e s i
                array unset pv
                char::fill $c [dict get $b prim] [lindex [dict get $b states] $s] pv
                set when [join [lmap p [dict get $d inputs] { expr {$pv($p) ? $p : "!$p"} }] "&"]
                lappend vals [expr {-$i * $VDD * 1e12}]
                lappend groups [list $when [lindex $vals end]]
            }
        }
    }
    if {$kind eq "latch"} {
        # the hold states of the leakage run: window B's mean (char/leak.tcl)
        foreach sq $lstates {
            lassign $sq q dh
            set p [expr {-$LR([list B $c $q$dh]) * $VDD * 1e12}]
            lappend vals $p
            lappend groups [list [leakwhen $c $q $dh] $p]
        }
    }
    # leakage: 4 significant digits; a value below the solver's resolution (abstol x VDD: a tie
    # cell's supply current is rounding residue, either sign) is written 0
    set res [expr {[char::abstol] * $VDD * 1e12}]
    set vals [lmap p $vals { expr {abs($p) < $res ? 0 : $p} }]
    set avg [expr {[tcl::mathop::+ {*}$vals] / [llength $vals]}]
    lappend L "    cell_leakage_power : [format %.4g $avg];"
    foreach g $groups {
        lassign $g when p
        if {abs($p) < $res} { set p 0 }
        # a cell without inputs has one state: cell_leakage_power says it all
        if {$when ne ""} { lappend L "    leakage_power () { when : \"$when\"; value : [format %.4g $p]; }" }
    }
    lappend L "    pg_pin (VPWR) { voltage_name : VPWR; pg_type : primary_power; }"
    lappend L "    pg_pin (VGND) { voltage_name : VGND; pg_type : primary_ground; }"
    dict set summary $c leakage_pw [format %.4g $avg]
    if {$kind eq "latch"} {
        set E [dict get $d latch enable]; set Dp [dict get $d latch data]
        lappend L "    latch (IQ, IQN) { enable : \"$E\"; data_in : \"$Dp\"; }"
    }
    foreach p [dict get $d inputs] {
        lassign [capof $c $p] cap cr cf
        lappend L "    pin ($p) {" "      direction : input;" "      related_power_pin : VPWR;" "      related_ground_pin : VGND;"
        lappend L "      capacitance : $cap;" "      rise_capacitance : $cr;" "      fall_capacitance : $cf;"
        dict set summary $c cap $p $cap
        if {$kind eq "latch" && $p eq [dict get $d latch enable]} {
            set mpw [lmap b $benches { if {[dict get $b cell] eq $c && [dict get $b type] eq "mpw"} { dict get $b id } else continue }]
            lappend L "      clock : true;" "      min_pulse_width_high : [ns $cres($mpw)];"
            dict set summary $c mpw_high_ns [ns $cres($mpw)]
        }
        if {$kind eq "latch" && $p eq [dict get $d latch data]} {
            set E [dict get $d latch enable]
            foreach {ty rtype ftype} {setup_falling su_r su_f hold_falling ho_r ho_f} {
                set rv ""; set fv ""
                foreach b $benches {
                    if {[dict get $b cell] ne $c} continue
                    if {[dict get $b type] eq $rtype} { set rv [ns $cres([dict get $b id])] }
                    if {[dict get $b type] eq $ftype} { set fv [ns $cres([dict get $b id])] }
                }
                lappend L "      timing () {" "        related_pin : \"$E\";" "        timing_type : $ty;"
                lappend L "        rise_constraint (scalar) { values (\"$rv\"); }" "        fall_constraint (scalar) { values (\"$fv\"); }" "      }"
                dict set summary $c $ty [list $rv $fv]
            }
        }
        lappend L "    }"
    }
    foreach o $outs {
        set f [dict get $d outputs $o]
        lappend L "    pin ($o) {" "      direction : output;" "      related_power_pin : VPWR;" "      related_ground_pin : VGND;"
        lappend L "      function : \"$f\";"
        if {$kind ne "const"} { lappend L "      max_capacitance : $maxload;" }
        if {$kind eq "comb"} {
            foreach p [dict get $d inputs] {
                set prim $p; set flip 0
                if {[dict exists [dict get $d comp] $p]} { set prim [dict get $d comp $p]; set flip 1 }
                if {![info exists arcinfo($c,$prim,$o)]} continue
                set sense $arcinfo($c,$prim,$o)
                if {$flip && $sense ne "non_unate"} { set sense [expr {$sense eq "positive_unate" ? "negative_unate" : "positive_unate"}] }
                set L [concat $L [timing_group $p $sense "" "$c,$prim,$o,comb"]]
                set L [concat $L [power_group $p "$c,$prim,$o,comb"]]
                dict lappend summary $c arcs [list $p $o [arctables "$c,$prim,$o,comb"]]
            }
        } elseif {$kind eq "latch"} {
            set E [dict get $d latch enable]; set Dp [dict get $d latch data]
            set sense [expr {$f eq "IQ" ? "positive_unate" : "negative_unate"}]
            set L [concat $L [timing_group $Dp $sense "" "$c,$Dp,$o,d2q"]]
            set L [concat $L [power_group $Dp "$c,$Dp,$o,d2q"]]
            set L [concat $L [timing_group $E non_unate rising_edge "$c,$E,$o,e2q"]]
            set L [concat $L [power_group $E "$c,$E,$o,e2q"]]
            dict lappend summary $c arcs [list $Dp $o [arctables "$c,$Dp,$o,d2q"]]
            dict lappend summary $c arcs [list $E $o [arctables "$c,$E,$o,e2q"]]
        }
        lappend L "    }"
    }
    lappend L "  }"
}
lappend L "}"
file mkdir [file dirname $outlib]
set h [open $outlib w]; puts $h [join $L \n]; close $h
set h [open [file join $work summary_$corner.dict] w]; puts $h $summary; close $h
puts "liberty: $corner: wrote $outlib ([llength $cells] cells)"
