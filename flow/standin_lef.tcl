# flit130 block: a STAND-IN abstract of flit130_ram32x16, used only while the real
# views/flit130_ram32x16.lef does not exist yet. Written under build/, never committed.
#   tclsh flow/standin_lef.tcl OUT.lef [-noobs]
# (-noobs: without the OBS section, the input for the stand-in GDS: pins and straps only)
# Plausible size and pins as the macro is planned (issue 6/7): 160 x 230 um; Q[b] met2 on the
# bottom edge, D[b] met2 on the top edge, CLK/WE/WA/RA met2 on the left edge; VPWR/VGND as
# vertical met4 straps (1.6 wide, pitch 29.44, tcl/floorplan.tcl) over the full height;
# li1..met3 obstructed everywhere (met3 carries the macro's horizontal straps).
set out [lindex $argv 0]
set obs [expr {[lindex $argv 1] ne "-noobs"}]
set W 160.08; set H 230.0
set pw 0.28; set pl 1.0           ;# pin rectangle: met2 width 0.28 (>= 0.14), 1 um into the cell
proc r {v} { format %.3f $v }
proc pin {name dir use layer rects} {
    set s "PIN $name\n  DIRECTION $dir ;\n  USE $use ;\n"
    if {$use eq "POWER" || $use eq "GROUND"} { append s "  SHAPE ABUTMENT ;\n" }
    append s "  PORT\n    LAYER $layer ;\n"
    foreach q $rects { append s "      RECT [r [lindex $q 0]] [r [lindex $q 1]] [r [lindex $q 2]] [r [lindex $q 3]] ;\n" }
    append s "  END\nEND $name\n"
}
# met2 tracks: x = 0.23 + 0.46 k (sky130hd routing grid); pins on every 8th..17th track
proc trk {k} { expr {0.23 + 0.46 * $k} }
set s "VERSION 5.8 ;\nBUSBITCHARS \"\[\]\" ;\nDIVIDERCHAR \"/\" ;\n"
append s "MACRO flit130_ram32x16\n  CLASS BLOCK ;\n  ORIGIN 0 0 ;\n  FOREIGN flit130_ram32x16 0 0 ;\n"
append s "  SIZE [r $W] BY [r $H] ;\n  SYMMETRY X Y ;\n"
set pins ""
for {set b 0} {$b < 16} {incr b} {
    set x [trk [expr {40 + 16 * $b}]]
    append pins [pin "Q\[$b\]" OUTPUT SIGNAL met2 [list [list [expr {$x-$pw/2}] 0 [expr {$x+$pw/2}] $pl]]]
    append pins [pin "D\[$b\]" INPUT SIGNAL met2 [list [list [expr {$x-$pw/2}] [expr {$H-$pl}] [expr {$x+$pw/2}] $H]]]
}
# left edge: met2 horizontal stubs at y on the 0.68 met2-compatible pitch (multiples of 0.34)
set ctl {CLK WE WA[0] WA[1] WA[2] WA[3] WA[4] RA[0] RA[1] RA[2] RA[3] RA[4]}
set i 0
foreach n $ctl {
    set y [expr {0.34 * (60 + 12 * $i) + 0.17}]
    append pins [pin $n INPUT [expr {$n eq "CLK" ? "CLOCK" : "SIGNAL"}] met2 [list [list 0 [expr {$y-$pw/2}] $pl [expr {$y+$pw/2}]]]]
    incr i
}
set vp {}; set vg {}
for {set k 0} {[set x [expr {10.0 + 29.44 * $k / 2.0}]] < $W - 8} {incr k} {
    set q [list [expr {$x-0.8}] 2.0 [expr {$x+0.8}] [expr {$H-2.0}]]
    if {$k % 2} { lappend vg $q } else { lappend vp $q }
}
append pins [pin VPWR INOUT POWER met4 $vp]
append pins [pin VGND INOUT GROUND met4 $vg]
append s "  [string map {"\n" "\n  "} [string trimright $pins]]\n"
if {$obs} {
    append s "  OBS\n"
    foreach l {li1 met1 met2 met3} {
        append s "    LAYER $l ;\n      RECT 0.000 0.000 [r $W] [r $H] ;\n"
    }
    append s "  END\n"
}
append s "END flit130_ram32x16\n\nEND LIBRARY\n"
file mkdir [file dirname $out]
set f [open $out w]; puts -nonewline $f $s; close $f
puts "stand-in LEF: $out ([r $W] x [r $H] um)"
