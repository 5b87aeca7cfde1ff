# Check that every `fp::...` / `sizing::...` value quoted in docs/floorplan.md tables equals
# the value in the Tcl constants. Prints PASS/FAIL floorplan doc-matches-constants.
set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tcl floorplan.tcl]
set f [open [file join $root docs floorplan.md]]; set t [read $f]; close $f
set bad {}; set n 0
foreach line [split $t \n] {
    if {![regexp {^\| `((?:fp|sizing)::[a-z_0-9]+(?: [0-9]+)?)` \| ([0-9.]+) \|} $line -> ref val]} continue
    incr n
    set name [lindex $ref 0]
    if {[llength [info procs $name]]} { set v [{*}$ref] } elseif {[info exists $name]} { set v [set $name] } else {
        lappend bad "$ref: not defined in the code"; continue
    }
    if {abs($v - $val) > 1e-6} { lappend bad "$ref: doc $val, code $v" }
}
if {$n < 10} { lappend bad "only $n constants found in the doc tables" }
if {[llength $bad]} { puts "FAIL floorplan doc-matches-constants: [join $bad {; }]"; exit 1 }
puts "PASS floorplan doc-matches-constants: $n values agree"
