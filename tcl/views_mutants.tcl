# flit130 planted faults in the views (tclsh); each must be CAUGHT by the views checks.
#   tclsh tcl/views_mutants.tcl lefpin  LEF CELL PIN GDS WORKDIR
#       a copy of the LEF with PIN's first RECT moved right by one met2 pitch (fp::m2_pitch):
#       tcl/lefcheck.tcl must FAIL lef-pins on it
#   tclsh tcl/views_mutants.tcl libhalf LIB CELL NETLIST CORNER WORKDIR
#       a copy of the Liberty file with every value of CELL's first cell_rise table halved:
#       char/resim.tcl (the arc re-simulation) must FAIL on it
#   tclsh tcl/views_mutants.tcl macrohalf LIB CELL MEAS CORNER WORKDIR
#       the same on the macro's Liberty: char/macro_resim.tcl must FAIL on it (MEAS: the macro
#       re-simulation's measurements)
#   tclsh tcl/views_mutants.tcl libleak LIB CELL NETLIST CORNER WORKDIR WHAT FACTOR
#       a copy of the Liberty file with one leakage value of the latch CELL multiplied by FACTOR
#       (WHAT state: its first leakage_power value, cell_leakage_power left as it is; WHAT mean:
#       cell_leakage_power only): char/resim.tcl must FAIL leak-resim on it
#   tclsh tcl/views_mutants.tcl leakflat CORNER SETTLE WORKDIR -cell NAME NETLIST LEF ...
#       a copy of the sources with char/leak.tcl's settle time of CORNER set to SETTLE (s): the
#       Liberty writer's latch leakage run (char/liberty.tcl -leakonly) must refuse it as not flat
# Prints one line "CAUGHT views-<name>: ..." or "MISSED views-<name>: ...".
set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tcl floorplan.tcl]
proc slurp {f} { set h [open $f]; set t [read $h]; close $h; return $t }
proc spit {f t} { set h [open $f w]; puts -nonewline $h $t; close $h }
set mode [lindex $argv 0]
if {$mode eq "lefpin"} {
    lassign $argv - lef cell pin gds work
    file mkdir $work
    set t [slurp $lef]
    set i [string first "\n  PIN $pin\n" $t]
    if {$i < 0} { puts "MISSED views-lefpin: no PIN $pin in $lef (mutant not planted)"; exit 1 }
    if {![regexp -start $i -indices {RECT ([-0-9.]+) ([-0-9.]+) ([-0-9.]+) ([-0-9.]+) ;} $t all a b c d]} {
        puts "MISSED views-lefpin: PIN $pin has no RECT"; exit 1
    }
    lassign [lmap r [list $a $b $c $d] { string range $t {*}$r }] x1 y1 x2 y2
    set dx $fp::m2_pitch
    set new [format "RECT %.3f %s %.3f %s ;" [expr {$x1 + $dx}] $y1 [expr {$x2 + $dx}] $y2]
    set t [string replace $t {*}$all $new]
    set mut [file join $work $cell.lef]
    spit $mut $t
    catch {exec tclsh [file join $root tcl lefcheck.tcl] $cell $mut $gds [file join $work check] 2>@1} out
    set l ""
    regexp -line {^FAIL \S+ lef-pins: .*$} $out l
    if {$l ne ""} {
        puts "CAUGHT views-lefpin: $pin rect moved by $dx um to $new -> [string range $l 0 200]"
    } else {
        puts "MISSED views-lefpin: lefcheck passed the LEF with $pin moved off its shape ($new)"
    }
} elseif {$mode in {libhalf macrohalf}} {
    # libhalf: a leaf in the leaves' Liberty, re-simulated by char/resim.tcl;
    # macrohalf: the macro's Liberty, checked by char/macro_resim.tcl against the re-simulation's
    # measurements (MEAS in place of NETLIST)
    lassign $argv - libf cell netlist corner work
    set name views-$mode
    # the kit and the corner (tcl/pdk.tcl), refused by name before anything is written: a
    # re-simulation refused for its corner would "fail" and look like a caught mutant
    source [file join $root tcl pdk.tcl]
    if {[pdk::problem] ne ""} { puts "MISSED $name: [pdk::problem] (mutant not planted)"; exit 2 }
    if {$mode eq "libhalf"} {
        source [file join $root char cells.tcl]
        set kerr [pdk::corner_problem $corner [dict keys $char::settle] "char/resim.tcl: char/cells.tcl gives settle times for [join [dict keys $char::settle] { and }] only"]
    } else {
        set kerr [pdk::corner_problem $corner]
    }
    if {$kerr ne ""} { puts "MISSED $name: $kerr (mutant not planted)"; exit 2 }
    file mkdir $work
    set t [slurp $libf]
    set i [string first "  cell ($cell) \{" $t]
    if {$i < 0} { puts "MISSED $name: no cell $cell in $libf (mutant not planted)"; exit 1 }
    if {![regexp -start $i -indices {cell_rise \(delay_template\) \{ values \(([^)]*)\); \}} $t all vals]} {
        puts "MISSED $name: $cell has no cell_rise table"; exit 1
    }
    set v [string range $t {*}$vals]
    set nv [regsub -all -- {[-0-9.]+(?:e[-+]?\d+)?} $v {[format %.4f [expr {\0 / 2.0}]]}]
    set nv [subst -nobackslashes -novariables $nv]
    set t [string replace $t {*}$vals $nv]
    set mut [file join $work [file tail $libf]]
    spit $mut $t
    if {$mode eq "libhalf"} {
        catch {exec tclsh [file join $root char resim.tcl] $corner $mut [file join $work resim] -cell $cell $netlist 2>@1} out
    } else {
        catch {exec tclsh [file join $root char macro_resim.tcl] $cell $corner $mut $netlist 2>@1} out
    }
    set l ""
    regexp -line {^FAIL \S+ arc-resim-\S+: .*$} $out l
    if {$l ne ""} {
        puts "CAUGHT $name: $cell first cell_rise table halved -> $l"
    } else {
        puts "MISSED $name: the re-simulation accepted $cell with its cell_rise table halved ([string range $out 0 200])"
    }
} elseif {$mode eq "libleak"} {
    lassign $argv - libf cell netlist corner work what factor
    set name views-libleak-$what
    source [file join $root tcl pdk.tcl]
    if {[pdk::problem] ne ""} { puts "MISSED $name: [pdk::problem] (mutant not planted)"; exit 2 }
    source [file join $root char cells.tcl]
    set kerr [pdk::corner_problem $corner [dict keys $char::settle] "char/resim.tcl: char/cells.tcl gives settle times for [join [dict keys $char::settle] { and }] only"]
    if {$kerr ne ""} { puts "MISSED $name: $kerr (mutant not planted)"; exit 2 }
    if {$what ni {state mean} || ![string is double -strict $factor]} { puts "MISSED $name: WHAT must be state or mean and FACTOR a number (mutant not planted)"; exit 2 }
    file mkdir $work
    set t [slurp $libf]
    set i [string first "  cell ($cell) \{" $t]
    if {$i < 0} { puts "MISSED $name: no cell $cell in $libf (mutant not planted)"; exit 1 }
    set re [expr {$what eq "state" ? {leakage_power \(\) \{ when : "([^"]*)"; value : ([-0-9.e+]+);} : {cell_leakage_power : ()([-0-9.e+]+);}}]
    if {![regexp -start $i -indices $re $t all wi vi]} { puts "MISSED $name: $cell has no [expr {$what eq "state" ? "leakage_power" : "cell_leakage_power"}]"; exit 1 }
    set old [string range $t {*}$vi]
    set new [format %.4g [expr {$old * $factor}]]
    set t [string replace $t {*}$vi $new]
    set which [expr {$what eq "state" ? "leakage_power when \"[string range $t {*}$wi]\"" : "cell_leakage_power"}]
    set mut [file join $work [file tail $libf]]
    spit $mut $t
    catch {exec tclsh [file join $root char resim.tcl] $corner $mut [file join $work resim] -cell $cell $netlist 2>@1} out
    set l ""
    regexp -line {^FAIL \S+ leak-resim-\S+: .*$} $out l
    if {$l ne ""} {
        puts "CAUGHT $name: $cell $which x $factor ($old -> $new pW) -> [string range $l 0 400]"
    } else {
        puts "MISSED $name: the re-simulation accepted $cell with its $which x $factor ([string range $out 0 300])"
    }
} elseif {$mode eq "leakflat"} {
    lassign $argv - corner settle work
    set cellargs [lrange $argv 4 end]
    set name views-leakflat
    source [file join $root tcl pdk.tcl]
    if {[pdk::problem] ne ""} { puts "MISSED $name: [pdk::problem] (mutant not planted)"; exit 2 }
    source [file join $root char leak.tcl]
    set kerr [pdk::corner_problem $corner [dict keys $char::leak::settle] "char/leak.tcl gives settle times for [join [dict keys $char::leak::settle] { and }] only"]
    if {$kerr ne ""} { puts "MISSED $name: $kerr (mutant not planted)"; exit 2 }
    if {![string is double -strict $settle] || $settle <= 0} { puts "MISSED $name: SETTLE must be a positive number of seconds (mutant not planted)"; exit 2 }
    set work [file normalize $work]
    file delete -force $work
    set src [file join $work src]
    file mkdir $src
    foreach d {char tcl} { file copy [file join $root $d] $src }
    # one-place edit: the corner's entry of `variable settle {...}` in the copy of char/leak.tcl
    set lf [file join $src char leak.tcl]
    set t [slurp $lf]
    set hits [regexp -all -inline -indices {variable settle \{([^\}]*)\}} $t]
    if {[llength $hits] != 2 || ![dict exists [string range $t {*}[lindex $hits 1]] $corner]} {
        puts "MISSED $name: no single `variable settle {...}` with $corner in char/leak.tcl (mutant not made)"; exit 1
    }
    set vals [string range $t {*}[lindex $hits 1]]
    set old [dict get $vals $corner]
    dict set vals $corner $settle
    spit $lf [string replace $t {*}[lindex $hits 1] $vals]
    set rc [catch {exec tclsh [file join $src char liberty.tcl] $corner [file join $work out.lib] [file join $work char] -leakonly {*}$cellargs 2>@1} out]
    set l ""
    regexp -line {^liberty: latch leakage of \S+ in state "[^"]*" is not flat: .*$} $out l
    if {$rc && $l ne ""} {
        puts "CAUGHT $name: settle time at $corner cut from $old s to $settle s -> [string range $l 0 400]"
    } else {
        puts "MISSED $name: the writer accepted a settle time of $settle s at $corner ([string range $out end-300 end])"
    }
} else {
    puts "MISSED views-mutants: unknown mode '$mode'"; exit 2
}
