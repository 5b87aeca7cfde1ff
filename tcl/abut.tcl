# Abutment check of leaves that touch in the macro (tclsh).
# Usage: tclsh tcl/abut.tcl tests/cases/abut/NAME.txt [OUTDIR]
# Builds the arrangement from source in Magic, then Magic drc(full) and the KLayout deck must
# both find 0. Prints "PASS|FAIL abut-NAME drc-magic|drc-klayout: ...".
set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tcl pdk.tcl]
source [file join $root tcl klayout_drc.tcl]
if {[llength $argv] < 1} { puts stderr "usage: tclsh tcl/abut.tcl tests/cases/abut/NAME.txt \[OUTDIR\]"; exit 2 }
set spec [file normalize [lindex $argv 0]]
set name [file rootname [file tail $spec]]
set out [file normalize [expr {[llength $argv] > 1 ? [lindex $argv 1] : [file join $root build abut $name]}]]
pdk::require "abut: "
file delete -force $out; file mkdir $out
set env(ABUT) $spec; set env(OUT) $out
set fail 0
catch {exec magic -dnull -noconsole -rcfile [pdk::magicrc] \
    [file join $root tcl abut_magic.tcl] < /dev/null > [file join $out magic.log] 2>@1}
set mt [file join $out magic.txt]
if {![file exists $mt]} {
    puts "FAIL abut-$name drc-magic: Magic did not finish (see $out/magic.log)"
    exit 1
}
set h [open $mt]; regexp {drc (\d+)} [read $h] -> d; close $h
puts "[expr {$d == 0 ? "PASS" : "FAIL"}] abut-$name drc-magic: $d"
if {$d != 0} { set fail 1 }
if {[catch {klayout_drc [file join $out abut_$name.gds] abut_$name [file join $out abut.lyrdb] \
        [file join $out klayout.log]} n]} {
    puts "FAIL abut-$name drc-klayout: $n"; set fail 1
} else {
    puts "[expr {$n == 0 ? "PASS" : "FAIL"}] abut-$name drc-klayout: $n"
    if {$n != 0} { set fail 1 }
}
exit $fail
