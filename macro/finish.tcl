# Magic batch, second step of the macro build (after macro/build.tcl): port labels, Magic
# drc(full) count, GDS, extractions for LVS (flat) and simulation (flat, parasitic C).
#   env NAME (cell), OUT (folder), STAGE ("nodrc" skips the DRC)
set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tcl tile.tcl]
set name $env(NAME)
cd [file normalize $env(OUT)]
load $name
set f [open ports.txt]; set plist [split [string trim [read $f]] \n]; close $f
set i 0
foreach l $plist {
    lassign $l n layer lx ly rect
    if {[llength $rect] == 4} {
        set c {}
        foreach v $rect { lappend c "[fp::snap $v]um" }
        box values {*}$c
    } else {
        box values [fp::snap $lx]um [fp::snap $ly]um [fp::snap $lx]um [fp::snap $ly]um
    }
    label $n c $layer
    select area label
    # one port index per net: the straps of VPWR are all the same port
    if {![info exists idx($n)]} { set idx($n) [incr i] }
    port make $idx($n)
    if {$n eq "VPWR" || $n eq "VGND"} { port use [expr {$n eq "VPWR" ? "power" : "ground"}]; port class bidirectional }
    select clear
}
# the macro's lower left corner to (0, 0): the bottom rail (y = 0) and its via stacks reach below
# y = 0, and a LEF ORIGIN other than 0 0 is applied by OpenROAD but not by the GDS merge of a block
# (ORFS/KLayout place the GDS cell at the DEF point): the merged GDS would sit off the routed pins
select top cell
lassign [box values] x0 y0 x1 y1
if {$x0 != 0 || $y0 != 0} {
    box values [expr {$x0 - 10}]i [expr {$y0 - 10}]i [expr {$x1 + 10}]i [expr {$y1 + 10}]i
    select area
    if {$x0 != 0} { move e [expr {-$x0}]i }
    if {$y0 != 0} { move n [expr {-$y0}]i }
    select clear
}
select top cell
lassign [box values] x0 y0 x1 y1
set f [open magic.txt a]
puts $f [format "size_um %.3f %.3f" [expr {($x1-$x0)*$fp::grid}] [expr {($y1-$y0)*$fp::grid}]]
puts $f [format "origin_um %.3f %.3f" [expr {$x0*$fp::grid}] [expr {$y0*$fp::grid}]]
close $f
save $name
gds write $name.gds
if {![info exists env(STAGE)] || $env(STAGE) ne "nodrc"} {
    set t1 [::tcl::clock::seconds]
    set d [tile::drc_total]
    set f [open magic.txt a]; puts $f "drc $d"; puts $f "drc_s [expr {[::tcl::clock::seconds]-$t1}]"; close $f
}
set t1 [::tcl::clock::seconds]
if {[info exists env(NOEXT)]} { quit -noprompt }
extract all
ext2spice lvs
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice -o ${name}_lvs.spice
ext2spice cthresh 0
ext2spice -o ${name}_pex.spice
# switch-level network for IRSIM (macro/irsimcheck.tcl)
ext2sim labels on
ext2sim alias on
ext2sim
set f [open magic.txt a]; puts $f "extract_s [expr {[::tcl::clock::seconds]-$t1}]"; close $f
quit -noprompt
