# Magic part of an abutment check: build the arrangement in $env(ABUT) (a file of
# "row <flip 0|1> <leaf> <leaf> ..." lines, bottom row first) from the leaves' sources,
# run drc(full), write GDS. Env: ABUT (spec file), OUT (folder). Writes OUT/magic.txt.
set root [file normalize [file join [file dirname [info script]] ..]]
set spec [file normalize $env(ABUT)]
set out [file normalize $env(OUT)]
set name [file rootname [file tail $spec]]
file mkdir $out
cd $out
source [file join $root tcl tile.tcl]
set rows {}
set h [open $spec]
foreach line [split [read $h] \n] {
    set line [string trim [regsub {#.*$} $line ""]]
    if {$line eq ""} continue
    if {![regexp {^row ([01])\s+(.+)$} $line -> flip cells]} { error "$spec: bad line '$line'" }
    lappend rows [list $flip $cells]
}
close $h
if {![llength $rows]} { error "$spec: no rows" }
cellname rename (UNNAMED) flit130_scratch
tile::rows abut_$name $rows $out
set d [tile::drc_total]
gds write abut_$name.gds
set f [open magic.txt w]; puts $f "drc $d"; close $f
quit -noprompt
