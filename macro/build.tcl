# Magic batch entry for the macro (run by macro/run.tcl):
#   env WORDS, BITS (sizes), OUT (output folder), STAGE (optional: "place" stops after placement)
# Builds flit130_ram<WORDS>x<BITS> from the leaves' Tcl sources, Magic drc(full) count,
# then macro/finish.tcl labels the ports, checks and extracts. Writes OUT/magic.txt.
set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root macro tiler.tcl]
source [file join $root macro control.tcl]
set words $env(WORDS)
set bits  $env(BITS)
set out [file normalize $env(OUT)]
if {[catch {mac::check_params $words $bits} msg]} {
    puts stderr $msg
    set f [open [file join $out magic.txt] w]; puts $f "error $msg"; close $f
    quit -noprompt
}
set mac::W $words
set mac::B $bits
set mac::AW [mac::log2 $words]
set mac::name flit130_ram${words}x${bits}
file mkdir $out
cd $out
cellname rename (UNNAMED) flit130_scratch
set t0 [::tcl::clock::seconds]
puts "\[macro\] $mac::name: generating leaves"
foreach c {flit130_edge flit130_tap flit130_tapwl flit130_bitcell flit130_wldrv_x2 flit130_mux4_tg
           flit130_mux2_tg flit130_outlatch flit130_wdrv flit130_addrlatch flit130_predec2to4
           flit130_clkbuf flit130_tiehi flit130_tielo} {
    tile::make $c $out
}
# the drivers of the latch clocks and the read selects (tcl/sizing.tcl)
set drvs [list $sizing::latchdrv]
for {set i 0} {$i < $mac::AW} {incr i} { lappend drvs {*}[sizing::seldrv $words $bits $i] }
foreach n [lsort -integer -unique $drvs] { tile::make flit130_inv_x$n $out }
if {[catch {
puts "\[macro\] placing and routing"
ctl::plan
mac::xplan [llength [ctl::busnets]]
set i 0
foreach n [ctl::busnets] { set mac::bus($n) [mac::busx $i]; incr i }
# the top edge: above the array or the control block, whichever is taller
set ytop [expr {max([mac::yplan], $mac::x(ctl_top)) + $fp::rail_w}]
set ybot [expr {-$fp::rail_w}]
mac::place
mac::route_array
mac::route_periphery
mac::route_selects
mac::route_top $ytop
ctl::place_route
mac::draw_bus
mac::route_power $ybot $ytop
mac::hstraps
mac::write_ports ports.txt
} err]} {
    puts "\[macro\] FAILED: $::errorInfo"
    set f [open magic.txt w]; puts $f "error [string map {\n { }} $err]"; close $f
    quit -noprompt
}
select top cell
set bb [box values]
puts "\[macro\] placed and routed in [expr {[::tcl::clock::seconds]-$t0}] s"
save $mac::name
set f [open magic.txt w]
puts $f "placed [expr {[::tcl::clock::seconds]-$t0}]"
close $f
quit -noprompt
