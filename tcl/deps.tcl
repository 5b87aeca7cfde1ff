# flit130 tool check: every tool the flow calls, and the PDK. Exit 1 naming what is missing.
set missing {}
foreach t {magic netgen ngspice klayout xschem iverilog vvp yosys openroad sta tclsh gnuplot irsim xvfb-run} {
    if {[auto_execok $t] eq ""} { lappend missing "tool '$t' not on PATH" }
}
if {![info exists env(PDK_ROOT)]} {
    lappend missing "PDK_ROOT is not set (expected /opt/pdk)"
} else {
    foreach f {sky130A/libs.tech/magic/sky130A.magicrc sky130A/libs.tech/netgen/sky130A_setup.tcl
               sky130A/libs.tech/klayout/drc/sky130A_mr.drc sky130A/libs.tech/combined/sky130.lib.spice
               sky130A/libs.tech/xschem/xschemrc sky130A/libs.tech/ngspice/spinit} {
        if {![file exists [file join $env(PDK_ROOT) $f]]} { lappend missing "PDK file \$PDK_ROOT/$f missing" }
    }
}
if {[llength $missing]} {
    foreach m $missing { puts stderr "deps: $m" }
    exit 1
}
puts "deps: all tools and the sky130A kit found"
