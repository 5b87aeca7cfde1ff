# flit130 tool check: every tool the flow calls, and the PDK. Exit 1 naming what is missing.
# The kit ($PDK_ROOT/$PDK, tcl/pdk.tcl): any PDK but sky130A, or a PDK_ROOT without it, is
# refused by name before anything else is looked at.
source [file join [file dirname [info script]] pdk.tcl]
set p [pdk::problem]
if {$p ne ""} { puts stderr "deps: $p"; exit 1 }
set missing {}
foreach t {magic netgen ngspice klayout xschem iverilog vvp yosys openroad sta tclsh gnuplot irsim xvfb-run} {
    if {[auto_execok $t] eq ""} { lappend missing "tool '$t' not on PATH" }
}
foreach f [pdk::files] {
    if {![file exists $f]} { lappend missing "PDK file $f missing" }
}
if {![llength $missing] && [catch {pdk::corners} e]} { lappend missing $e }
if {[llength $missing]} {
    foreach m $missing { puts stderr "deps: $m" }
    exit 1
}
puts "deps: all tools and the $pdk::name kit found ($pdk::root/$pdk::name)"
