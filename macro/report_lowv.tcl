# docs/reports/macro_lowv.md from the 0.3 V runs of make macro-lowv and make test (verdict lines of
# macro/simcheck.tcl): tclsh macro/report_lowv.tcl RESULT... OUTFILE
set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root char cells.tcl]
set files [lrange $argv 0 end-1]
set outf [lindex $argv end]
set o {}
lappend o "# flit130_ram32x16 at 0.3 V (kit sections sf and fs, $char::TEMP C)"
lappend o ""
lappend o "Written by \`make macro-lowv\` (macro/simcheck.tcl at VDD = 0.3 V on the extracted macro,"
lappend o "tests/cases/flit130_ram32x16_analog.vec with the 0.3 V clock cycle given there); \`make test\`"
lappend o "runs the same two and compares this report with the one they give. Not required to pass: it"
lappend o "is on the way to the minimum-VDD goal (tests/goals.tcl, row lowv). In this kit sf is fast"
lappend o "nfet / slow pfet."
lappend o ""
lappend o "| run | result |"
lappend o "|---|---|"
set sum {}
foreach f $files {
    set line "(no result: [file tail $f] missing)"
    if {[file exists $f]} {
        set h [open $f]
        foreach l [split [read $h] \n] { if {[regexp {^(PASS|FAIL) } $l]} { set line $l } }
        close $h
    }
    set run [file rootname [file tail $f]]
    # (no run time in the committed report: ngspice_s stays in the result file)
    lappend o "| $run | [string map {| /} [regsub -all { ngspice_s=\S+} $line ""]] |"
    if {[regexp {^(PASS|FAIL) \S+ sim-(\S+?)-} $line -> st c]} {
        set kv [dict create]
        foreach {- k v} [regexp -all -inline {(\w+)=(\S+)} $line] { dict set kv $k $v }
        if {$st eq "PASS"} {
            lappend sum [format "%s passes with a %.1f ms clock cycle (read access %.2f ms, leakage %s nA)" $c \
                [expr {[dict get $kv cycle_ns] / 1e6}] [expr {[dict get $kv t_access_ns] / 1e6}] [dict get $kv I_leak_nA]]
        } else {
            lappend sum "$c fails: [regsub {^FAIL \S+ \S+: } $line {}]"
        }
    }
}
if {[llength $sum]} { lappend o "" "At 0.3 V: [join $sum {; }]." }
set h [open $outf w]; puts $h [join $o \n]; close $h
puts "macro_lowv report: $outf"
