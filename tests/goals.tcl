# flit130: the one list of what is not met yet (tclsh). Read by make test (tcl/summary.tcl -goals
# prints it just before the closing "N passed, N failed" line) and by make release (refused while it
# holds a row).
#   tclsh tests/goals.tcl list TESTDIR       the rows not met by the run in TESTDIR (build/test)
#   tclsh tests/goals.tcl release TESTDIR    exit 0 only if that run passed and no row is left
#   tclsh tests/goals.tcl selftest DIR       the list's own gate, planted just past each limit
# Two kinds of row, each with what, goal, measured value and where it is measured:
#   figure  a number from this run's measurement files against its goal; the row leaves the list
#           only when the measurement meets the goal (a missing measurement keeps it);
#   item    a part of the brief not built yet; the row leaves when the test that proves it exists
#           in this run (TESTDIR/<test>.txt, one step of make test) and all its verdicts pass.
# Rows are never deleted by hand to make the list shorter: a row leaves by its own measurement or
# test. Later work adds rows here.
namespace eval goals {
    variable rows {}
    variable root [file normalize [file join [file dirname [info script]] ..]]
}
if {[info commands verdicts::account] eq ""} { source [file join $goals::root tcl summary.tcl] }

proc goals::item {id what test} {
    variable rows
    lappend rows [dict create kind item id $id what $what test $test]
}
# cmp: <= or >=; limit: the goal; unit; digits: decimals the figure is shown and judged with;
# where: the file the number comes from (relative to the repository; TESTDIR is written @T@);
# body: Tcl run with $T (the test folder) and $root set, returning the value or an error
proc goals::figure {id what cmp limit unit digits where body} {
    variable rows
    lappend rows [dict create kind figure id $id what $what cmp $cmp limit $limit unit $unit \
        digits $digits where $where body $body]
}
proc goals::slurp {f} { set h [open $f]; set t [read $h]; close $h; return $t }
# a file's key-value lines (Tcl lists: key value), e.g. macro/simcheck.tcl -meas output
proc goals::kv {f} {
    set d [dict create]
    foreach l [split [slurp $f] \n] { if {[llength $l] == 2} { dict set d {*}$l } }
    return $d
}
# a figure meets its goal when its shown value does
proc goals::meets {cmp limit value digits} {
    set v [format %.${digits}f $value]
    expr {$cmp eq "<=" ? $v <= $limit : $v >= $limit}
}

# ---------------- the rows ----------------
# items of the brief not built yet
goals::item banks "four banks behind a parity-bit/MSB crossbar (the paper's FFT data memory, release 2)" banks
goals::item rom "a twiddle-factor ROM array in the same pitch (release 2)" rom
goals::item minenergy "a make target that sweeps energy per access against VDD to find the minimum-energy point" minenergy
goals::item sizes "macro sizes other than 16 and 32 words (today WORDS must be 16 or 32)" macro-sizes
goals::item corners "Liberty beyond tt/ss at 0.5 V 25 C: ff, sf, fs; -40 and 125 C; 0.4 V" views-corners
goals::item retention "retention at 0.4 V over -40..125 C on the extracted macro (today: the bitcell schematic only, docs/reports/minvdd.md)" macro-retention
goals::item capture "the macro's input latches closed by a clock pair that switches together (today lob rises microseconds after lo falls, so rising and falling data have windows about a microsecond apart: views/*.cons) and read-select lines driven for their load: the line drivers flit130_inv_x4/x8/x16 are signed-off leaves the macro does not use yet" macro-drivers
goals::item coupling "the macro's extracted transients with their coupling capacitances kept (today lumped to ground), Q slews at 1 fF resolved (within 10 % at half the step), and the macro's leakage settled (today the mean over the one stopped cycle of the analog vectors, 60 us at tt)" macro-coupling
goals::item drvlib "Liberty of the line drivers flit130_inv_x4/x8/x16: on the 3x3 grid (slews 30/300/3000 ns) their rise delay between 300 and 3000 ns is 11-18 % off the re-simulation at tt (char/resim.tcl limit 10 %); a denser slew grid (and loads up to their 0.5 pF) is needed" views-drvlib
goals::item pulsewidth "the macro's min CLK pulse widths by bisection on the extracted macro at tt and ss (today composed from measured macro delays and the leaves' Liberty, char/macro_liberty.tcl)" macro-pulse

# figures
goals::figure area "area per bit of flit130_ram32x16" <= 35 um^2 1 \
    "build/macro/flit130_ram32x16/magic.txt (the macro built by make test)" {
    set m [slurp [file join $root build macro flit130_ram32x16 magic.txt]]
    if {![regexp -line {^size_um (\S+) (\S+)$} $m -> w h]} { error "no size_um" }
    expr {$w * $h / 512.0}
}
goals::figure lowv "extracted flit130_ram32x16 functional at sf and fs, 27 C (run at char::TEMP, 25 C), at <= 0.30 V: the longer clock cycle of the two" <= 100 us 0 \
    "@T@/macro-lowv-{sf,fs}.txt (macro/simcheck.tcl at 0.30 V, tests/cases/flit130_ram32x16_analog.vec)" {
    set worst ""
    foreach c {sf fs} {
        set line ""
        foreach l [split [slurp [file join $T macro-lowv-$c.txt]] \n] {
            if {[regexp "^(PASS|FAIL) flit130_ram32x16 sim-$c-0.30V" $l]} { set line $l }
        }
        if {![regexp {^PASS .* cycle_ns=(\d+)} $line -> ns]} { error "$c at 0.30 V: [expr {$line eq "" ? "not run" : [string range $line 0 120]}]" }
        set us [expr {$ns / 1000.0}]
        if {$worst eq "" || $us > $worst} { set worst $us }
    }
    return $worst
}
goals::figure mismatch "bitcell mismatch Monte Carlo (200 samples) at the design minimum VDD: failures at fs and sf (fs_mm + sf_mm)" <= 0 samples 0 \
    "build/minvdd/check/minvdd.md (the sizing study regenerated by make test)" {
    set t [slurp [file join $root build minvdd check minvdd.md]]
    if {![regexp {Design minimum VDD: ([0-9.]+) V} $t -> vmin]} { error "no design minimum in the report" }
    set n 0
    foreach s {fs_mm sf_mm} {
        if {![regexp -line "^\\| $s \\| [format %.2f $vmin] V \\| (\\d+) of 200 \\|" $t -> k]} { error "$s not run at the design minimum $vmin V" }
        incr n $k
    }
    return $n
}
goals::figure readenergy "read energy per accessed bit of flit130_ram32x16 at 0.5 V tt, without the output loads' C*VDD^2" <= 5 fJ 1 \
    "build/macro/flit130_ram32x16/sim_tt/meas.txt (the tt transient of make test: E_r, the Q loads, the bits that rise)" {
    set m [kv [file join $root build macro flit130_ram32x16 sim_tt meas.txt]]
    set vdd [dict get $m VDD]; set ql [dict get $m qload]
    # the supply charges each rising Q load with C*VDD^2; per read (the reads of the session averaged)
    set eload 0.0; set reads {}
    dict for {k v} $m {
        if {[llength $k] == 4 && [lindex $k 0] eq "d"} {
            lassign $k - r b rises
            if {$r ni $reads} { lappend reads $r }
            if {$rises} { set eload [expr {$eload + [lindex $ql $b] * 1e-15 * $vdd * $vdd}] }
        }
    }
    if {![llength $reads]} { error "no read cycles measured" }
    expr {([dict get $m E_r] - $eload / [llength $reads]) / [llength $ql] * 1e15}
}
goals::figure leakage "standby leakage per bit of flit130_ram32x16 at 0.5 V tt (clock stopped)" <= 0.10 pW 2 \
    "build/macro/flit130_ram32x16/sim_tt/meas.txt (the tt transient of make test: I_leak)" {
    set m [kv [file join $root build macro flit130_ram32x16 sim_tt meas.txt]]
    expr {[dict get $m I_leak] * [dict get $m VDD] / 512.0 * 1e12}
}

# ---------------- evaluation ----------------
# the rows not met by the run in T: a list of {id text}
proc goals::notmet {T} {
    variable rows; variable root
    set T [file normalize $T]
    # TESTDIR as the messages name it: relative to the repository when inside it
    set tn $T
    if {[string first $root/ $T] == 0} { set tn [string range $T [string length $root/] end] }
    set out {}
    foreach r $rows {
        set id [dict get $r id]
        if {[dict get $r kind] eq "item"} {
            set f [file join $T [dict get $r test].txt]
            set st "not built"
            if {[file exists $f]} {
                lassign [verdicts::account $f] p n - probs
                if {!$n && $p && ![llength $probs]} continue
                set st "its test [dict get $r test] fails ($n failed[expr {[llength $probs] ? ", [join $probs {; }]" : ""}])"
            }
            lappend out [list $id "[dict get $r what]: goal: built and proved by $tn/[dict get $r test].txt; measured: $st"]
            continue
        }
        dict with r {}
        set goal "$cmp $limit $unit"
        set src [string map [list @T@ $tn] $where]
        if {[catch {apply [list {T root} $body ::goals] $T $root} v] || ![string is double -strict $v]} {
            lappend out [list $id "$what: goal $goal; measured: not measured ($v); from $src"]
        } elseif {![goals::meets $cmp $limit $v $digits]} {
            lappend out [list $id "$what: goal $goal; measured [format %.${digits}f $v] $unit; from $src"]
        }
    }
    return $out
}
proc goals::print {T} {
    set rows [goals::notmet $T]
    puts "NOT MET ([llength $rows]):"
    foreach r $rows { puts "  [lindex $r 0]: [lindex $r 1]" }
}

# may the run in T be released? {ok message}: only when its make test passed and no row is left
proc goals::release {T} {
    set s [file join $T summary.txt]
    if {![file exists $s]} { return [list 0 "make release: refused: no make test run in $T (run make test first)"] }
    set last [lindex [split [string trim [slurp $s]] \n] end]
    if {![regexp {^(\d+) passed, 0 failed$} $last]} { return [list 0 "make release: refused: the last make test did not pass ($last)"] }
    set rows [goals::notmet $T]
    if {[llength $rows]} {
        set m "make release: refused: the list of what is not met holds [llength $rows] row(s):"
        foreach r $rows { append m "\n  [lindex $r 0]: [lindex $r 1]" }
        return [list 0 $m]
    }
    return [list 1 "make release: the last make test passed and every row is met"]
}

if {[info exists argv0] && [file tail $argv0] eq "goals.tcl"} {
    lassign $argv cmd T
    switch -- $cmd {
        list { goals::print $T }
        release {
            lassign [goals::release $T] ok msg
            puts $msg
            if {!$ok} { exit 1 }
            set v [string trim [exec git -C $goals::root describe --always --dirty]]
            set dst [file join $goals::root build release flit130-$v.tar.gz]
            file mkdir [file dirname $dst]
            exec tar -C $goals::root -czf $dst README.md views docs
            puts "make release: $dst"
        }
        selftest {
            # the gate just past each limit: a figure exactly at its goal is met, one step of its
            # shown precision beyond is not (both senses); an item leaves on a passing test only
            set miss {}
            foreach {cmp limit digits at past} {<= 35 1 35.0 35.1 >= 35 1 35.0 34.9 <= 0 0 0 1 <= 0.10 2 0.10 0.11 <= 100 0 100 101} {
                if {![goals::meets $cmp $limit $at $digits]} { lappend miss "$at $cmp $limit not met" }
                if {[goals::meets $cmp $limit $past $digits]} { lappend miss "$past $cmp $limit met" }
            }
            set dir [file normalize $T]
            file delete -force $dir; file mkdir $dir
            set goals::rows {}
            goals::item plant "a planted item" plant
            set cases {none "" fail "FAIL plant x\nSTEP plant expect=1 exit=1\n" short "PASS plant x\nSTEP plant expect=2 exit=0\n" pass "PASS plant x\nSTEP plant expect=1 exit=0\n"}
            foreach {k text} $cases {
                file delete [file join $dir plant.txt]
                if {$text ne ""} { set h [open [file join $dir plant.txt] w]; puts -nonewline $h $text; close $h }
                set n [llength [goals::notmet $dir]]
                if {($k eq "pass") != ($n == 0)} { lappend miss "item with test '$k': [expr {$n ? "stays" : "leaves"}]" }
            }
            # make release: refused without a run, after a failed run, and while a row is left
            set h [open [file join $dir plant.txt] w]; puts $h "FAIL plant x\nSTEP plant expect=1 exit=1"; close $h
            foreach {k sum} {norun "" failed "9 passed, 1 failed" rows "10 passed, 0 failed"} {
                file delete [file join $dir summary.txt]
                if {$sum ne ""} { set h [open [file join $dir summary.txt] w]; puts $h "NOT MET (0):\n$sum"; close $h }
                if {[lindex [goals::release $dir] 0]} { lappend miss "release allowed with $k" }
            }
            set h [open [file join $dir plant.txt] w]; puts $h "PASS plant x\nSTEP plant expect=1 exit=0"; close $h
            if {![lindex [goals::release $dir] 0]} { lappend miss "release refused with a passing run and no row" }
            if {[llength $miss]} { puts "MISSED goals: [join $miss {; }]"; exit 1 }
            puts "CAUGHT goals: figures one display step past their goal (<= and >=) stay in the list and at the goal leave; an item stays with its test missing, failing or short of verdicts, and leaves when it passes; make release is refused without a run, after a failed run and while a row is left, and allowed otherwise"
        }
        default { puts stderr "usage: tclsh tests/goals.tcl list|release|selftest DIR"; exit 2 }
    }
}
