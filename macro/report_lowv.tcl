# docs/reports/macro_lowv.md from the 0.3 V runs of make macro-lowv (verdict lines of
# macro/simcheck.tcl): tclsh macro/report_lowv.tcl RESULT... OUTFILE
set files [lrange $argv 0 end-1]
set outf [lindex $argv end]
set o {}
lappend o "# flit130_ram32x16 at 0.3 V (kit sections sf and fs, 27 C)"
lappend o ""
lappend o "Written by \`make macro-lowv\` (macro/simcheck.tcl at VDD = 0.3 V on the extracted macro,"
lappend o "tests/cases/flit130_ram32x16_analog.vec with the 0.3 V clock cycle given there). Not required"
lappend o "to pass: it is on the way to the minimum-VDD goal. In this kit sf is fast nfet / slow pfet."
lappend o ""
lappend o "| run | result |"
lappend o "|---|---|"
foreach f $files {
    set line "(no result: [file tail $f] missing)"
    if {[file exists $f]} {
        set h [open $f]
        foreach l [split [read $h] \n] { if {[regexp {^(PASS|FAIL) } $l]} { set line $l } }
        close $h
    }
    lappend o "| [file rootname [file tail $f]] | [string map {| /} $line] |"
}
set h [open $outf w]; puts $h [join $o \n]; close $h
puts "macro_lowv report: $outf"
