# Magic part of the sign-off for one leaf (run by tcl/signoff.sh):
#   rebuild from the Tcl generator, place it between taps and in an abutment array,
#   Magic DRC (drc(full)) on both, GDS of both for KLayout, extraction for LVS and simulation.
# Env: CELL (leaf name), OUT (output folder), ARRAY ("cols rows", default "2 2").
set root [file normalize [file join [file dirname [info script]] ..]]
set cell $env(CELL)
set out  [file normalize $env(OUT)]
set arr [expr {[info exists env(ARRAY)] ? $env(ARRAY) : "2 2"}]
file mkdir $out
cd $out
source [file join $root cells flit130_tap.tcl]
source [file join $root cells $cell.tcl]

proc um2i {v} { expr {round($v/$fp::grid)} }
# place instance of c with its lower-left at (x,y) um, flipped vertically if flip
proc place {c x y flip} {
    box values [um2i $x]i [um2i $y]i [um2i $x]i [um2i $y]i
    getcell $c child 0 0 parent [um2i $x]i [um2i $y]i
    if {$flip} { upsidedown }
    select clear
}
proc drc_total {} {
    select top cell
    drc style drc(full)
    drc check
    drc catchup
    set n [drc list count total]
    if {$n eq ""} { set n 0 }
    if {$n > 0} { foreach {why boxes} [drc listall why] { puts "  DRC: $why ([llength $boxes] boxes)" } }
    return $n
}

# 1. rebuild the leaf and the tap from source
cellname rename (UNNAMED) flit130_tap
set tw [gen_flit130_tap $out]
set cw $tw
if {$cell ne "flit130_tap"} {
    load $cell -silent
    set paint::pins {}
    set cw [gen_$cell $out]
}
set pins $paint::pins

# 2. the cell between two taps
load ${cell}_tapped -silent
place flit130_tap 0 0 0
place $cell $tw 0 0
place flit130_tap [expr {$tw+$cw}] 0 0
# the leaf's pins become the wrapper's ports (same places, same order)
foreach p $pins {
    lassign $p name layer x y idx dir use
    paint::pin $name $layer [expr {$x+$tw}] $y $idx $dir $use
}
set d1 [drc_total]
gds write ${cell}_tapped.gds
save ${cell}_tapped

# 3. abutment array: rows mirrored about their shared rail, a tap at each row end
lassign $arr ncol nrow
load ${cell}_array -silent
for {set r 0} {$r < $nrow} {incr r} {
    set y [expr {$r * $fp::row_h}]
    set flip [expr {$r % 2}]
    place flit130_tap 0 $y $flip
    for {set c 0} {$c < $ncol} {incr c} { place $cell [expr {$tw + $c*$cw}] $y $flip }
    place flit130_tap [expr {$tw + $ncol*$cw}] $y $flip
}
set d2 [drc_total]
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
