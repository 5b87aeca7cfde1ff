# flit130 test summary (tclsh): tclsh tcl/summary.tcl ?-goals TESTDIR? RESULT.txt ...
# Counts PASS/CAUGHT (passed) and FAIL/MISSED (failed) lines of the result files, and holds every
# step to its own account. The Makefile ends each result file with the step's account line
#   STEP <name> expect=<N> exit=<status>
# (mk/verdicts.mk: N is the number of verdict lines the step must print, status its command's
# exit status). A step adds one failure, "FAIL <name> verdicts: ...", when
#   - its result file is missing, or has no account line (the step did not finish);
#   - it printed more or fewer verdict lines than N (N is at least 1);
#   - its command exited non-zero without a FAIL or MISSED line;
#   - its output holds a Tcl error trace or a Python traceback (a crash, whatever it printed before).
# With -goals, the list of what is not met (tests/goals.tcl, from this run's measurements in TESTDIR)
# is printed before the last line; it does not change the count.
# Last line: "N passed, N failed"; exit 1 if anything failed.
namespace eval verdicts {}

# the verdict and account lines of one result file: {passed failed bad-lines problems}
proc verdicts::account {f} {
    set step [file rootname [file tail $f]]
    if {![file exists $f]} { return [list 0 0 {} [list "no result file $f (the step did not run)"]] }
    set h [open $f]; set lines [split [read $h] \n]; close $h
    set pass 0; set fail 0; set bad {}; set probs {}; set acct {}
    set crash ""
    foreach l $lines {
        if {[regexp {^(PASS|CAUGHT) } $l]} { incr pass }
        if {[regexp {^(FAIL|MISSED) } $l]} { incr fail; lappend bad $l }
        if {[regexp {^STEP (\S+) expect=(\S*) exit=(\S*)$} $l -> n e x]} { lappend acct [list $n $e $x] }
        if {$crash eq "" && [regexp {^\s+while executing$|^\s+invoked from within$|^Traceback \(most recent call last\):} $l]} {
            set crash [string trim $l]
        }
    }
    if {[llength $acct] != 1} {
        lappend probs [expr {[llength $acct] ? "[llength $acct] account lines" : "no account line (the step did not finish)"}]
    } else {
        lassign [lindex $acct 0] n e x
        if {$n ne $step} { lappend probs "account line of step '$n'" }
        if {![string is integer -strict $e] || $e < 1} {
            lappend probs "expected verdict count '$e' is not a number >= 1"
        } elseif {$pass + $fail != $e} {
            lappend probs "[expr {$pass + $fail}] verdict lines, $e expected"
        }
        if {![string is integer -strict $x]} { lappend probs "exit status '$x'" } \
        elseif {$x != 0 && !$fail} { lappend probs "exit status $x without a FAIL line" }
    }
    if {$crash ne ""} { lappend probs "the output holds an error trace ('$crash')" }
    return [list $pass $fail $bad $probs]
}

if {[info exists argv0] && [file tail $argv0] eq "summary.tcl"} {
    set goals ""
    set files $argv
    if {[lindex $argv 0] eq "-goals"} { set goals [lindex $argv 1]; set files [lrange $argv 2 end] }
    set pass 0; set fail 0; set bad {}
    foreach f $files {
        lassign [verdicts::account $f] p n b probs
        incr pass $p; incr fail $n; lappend bad {*}$b
        if {[llength $probs]} {
            set l "FAIL [file rootname [file tail $f]] verdicts: [join $probs {; }]"
            puts $l; lappend bad $l; incr fail
        }
    }
    if {[llength $bad]} { puts "Failures:"; foreach l $bad { puts "  $l" } }
    if {$goals ne ""} {
        source [file join [file dirname [file normalize [info script]]] .. tests goals.tcl]
        goals::print $goals
    }
    puts "$pass passed, $fail failed"
    exit [expr {$fail ? 1 : 0}]
}
