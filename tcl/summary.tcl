# flit130 test summary: count PASS/CAUGHT (passed) and FAIL/MISSED (failed) lines in the
# given result files; a missing or empty result file is a failure. Last line: "N passed, N failed".
set pass 0; set fail 0
foreach f $argv {
    if {![file exists $f] || [file size $f] == 0} {
        puts "FAIL [file rootname [file tail $f]]: no result (the step did not run)"
        incr fail; continue
    }
    set h [open $f]; set lines [split [read $h] \n]; close $h
    set seen 0
    foreach l $lines {
        if {[regexp {^(PASS|CAUGHT) } $l]} { incr pass; incr seen }
        if {[regexp {^(FAIL|MISSED) } $l]} { incr fail; incr seen; lappend bad $l }
    }
    if {!$seen} { puts "FAIL [file tail $f]: no verdict lines"; incr fail }
}
if {[info exists bad]} { puts "Failures:"; foreach l $bad { puts "  $l" } }
puts "$pass passed, $fail failed"
exit [expr {$fail ? 1 : 0}]
