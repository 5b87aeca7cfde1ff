# Magic part of the sign-off for one leaf (run by tcl/signoff.tcl):
#   rebuild from the Tcl generator, place it between taps and in an abutment array,
#   Magic DRC (drc(full)) on both, GDS of both for KLayout, extraction for LVS and simulation.
# Env: CELL (leaf name), OUT (output folder), ARRAY ("cols rows", default "2 2").
set root [file normalize [file join [file dirname [info script]] ..]]
set cell $env(CELL)
set out  [file normalize $env(OUT)]
set arr [expr {[info exists env(ARRAY)] ? $env(ARRAY) : "2 2"}]
file mkdir $out
cd $out
source [file join $root tcl tile.tcl]

# 1. rebuild the leaf and the tap from source
cellname rename (UNNAMED) flit130_scratch
set tw [tile::make flit130_tap $out]
set cw [tile::make $cell $out]
set pins $tile::pins($cell)

# 2. the cell between two taps
tile::rows ${cell}_tapped [list [list 0 [list flit130_tap $cell flit130_tap]]] $out
# the leaf's pins become the wrapper's ports (same places, same order)
foreach p $pins {
    lassign $p name layer x y idx dir use
    paint::pin $name $layer [expr {$x+$tw}] $y $idx $dir $use
}
set d1 [tile::drc_total]
gds write ${cell}_tapped.gds
save ${cell}_tapped

# 3. abutment array: rows mirrored about their shared rail, a tap at each row end
lassign $arr ncol nrow
set rows {}
for {set r 0} {$r < $nrow} {incr r} {
    lappend rows [list [expr {$r % 2}] [concat flit130_tap [lrepeat $ncol $cell] flit130_tap]]
}
tile::rows ${cell}_array $rows $out
set d2 [tile::drc_total]
gds write ${cell}_array.gds
save ${cell}_array

# 4. extraction of the tapped cell, flattened (wells tied by the taps as in use);
#    the subcircuit is renamed to the leaf so LVS and the benches see the leaf's name
load ${cell}_tapped
extract all
ext2spice lvs
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice -o lvs.tmp
ext2spice cthresh 0
ext2spice -o pex.tmp
foreach {tmp dst} [list lvs.tmp ${cell}_lvs.spice pex.tmp ${cell}_pex.spice] {
    set f [open $tmp]; set t [read $f]; close $f
    regsub -all -line "^(\\.subckt|\\.ends) ${cell}_tapped" $t "\\1 $cell" t
    if {![regexp -line "^\\.subckt $cell " $t]} { error "extraction of ${cell}_tapped has no subcircuit" }
    set f [open $dst w]; puts -nonewline $f $t; close $f
    file delete $tmp
}

set f [open magic.txt w]
puts $f "drc_tapped $d1"
puts $f "drc_array $d2"
puts $f "size_um $cw $fp::row_h"
close $f
quit -noprompt
