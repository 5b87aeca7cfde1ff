# flit130 block: die, core and macro location from the macro's LEF SIZE, so the floorplan
# follows the macro when its real abstract replaces the stand-in.
#   tclsh flow/block_floorplan.tcl MACRO.lef   ->  make variable assignments on one line
# (flow/config.mk builds DIE_AREA and CORE_AREA from them)
# Core = die inset by 5.06 um (11 sites) in x and 5.44 um (2 rows) in y, so the core edges are
# on the hd site grid (OpenROAD snaps the core to it). Channels around the macro inside the core:
# 30.36 um (66 sites) on the left (its control pins and most of the glue), 25 um below (Q; rounded
# up, see below) and 25 um above (D), none on the right: the core ends at the macro's right edge
# rounded up to the site grid (a narrow strip of rows there would get no tap cell: nwell.4).
set f [open [lindex $argv 0]]; set t [read $f]; close $f
if {![regexp {SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)} $t -> w h]} { puts stderr "no SIZE in LEF"; exit 1 }
set site 0.46; set row 2.72
set mx [expr {11 * $site}]; set my [expr {2 * $row}]
set cl [expr {66 * $site}]; set cb 25.0; set ct 25.0
proc up {v q} { expr {ceil($v / $q - 1e-6) * $q} }
# the macro's lower left corner on the met2 track grid (pitch 0.46, offset 0.23 in x and y, as
# the macro's own pins are from its corner): the bottom channel grows to the next multiple of
# 0.46 (x: 11 + 66 sites already is one)
set m2p 0.46
set cb [expr {[up [expr {$my + $cb}] $m2p] - $my}]
set x1 [expr {$mx + [up [expr {$cl + $w}] $site]}]
set y1 [expr {$my + [up [expr {$cb + $h + $ct}] $row]}]
set dw [expr {$x1 + $mx}]; set dh [expr {$y1 + $my}]
puts [format {BLOCK_DIE_W=%.2f BLOCK_DIE_H=%.2f BLOCK_CORE_X0=%.2f BLOCK_CORE_Y0=%.2f BLOCK_CORE_X1=%.2f BLOCK_CORE_Y1=%.2f BLOCK_MACRO_X=%.2f BLOCK_MACRO_Y=%.2f} \
    $dw $dh $mx $my $x1 $y1 [expr {$mx + $cl}] [expr {$my + $cb}]]
