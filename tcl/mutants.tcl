# flit130 mutants: prove each checker can fail. Usage: tclsh tcl/mutants.tcl NAME OUTDIR
# A mutant is a damaged copy of the real sources, made here by a one-place text edit;
# the sign-off runs on the copy and the named steps must FAIL. Prints one line:
#   CAUGHT <name>: ...   or   MISSED <name>: ...
set root [file normalize [file join [file dirname [info script]] ..]]

# name  {cell file old new steps-that-must-fail how}
set mutants {
    spacing-cut {flit130_bitcell cells/flit130_bitcell.tcl
        {set nudge 0.04 } {set nudge 0.0 }
        {drc-magic drc-klayout} all
        "poly-contact li pushed 0.04 um towards the QB column: li spacing 0.13 < 0.17"}
    storage-contact {flit130_bitcell cells/flit130_bitcell.tcl
        {    paint::mcon $x4 $r2} {}
        {lvs sim-tt sim-ss} any
        "the only mcon joining storage node QB to the inverter gate removed"}
    wwl-swap {flit130_bitcell cells/flit130_bitcell.tcl
        {paint::pin WWL  metal1 0.1 $r1 2} {paint::pin WWL  metal1 0.1 $r4 2}
        {lvs} all
        "WWL and WWLB pins swapped (both labels now on the other word line)"}
    feedback-open {flit130_bitcell cells/flit130_bitcell.tcl
        {    paint::lanegate 7 $r1 $r4} {    paint::lanegate 7 $r1 $r4; paint::rect ndiff [expr {[fp::lane_x 7]-0.1}] $fp::ndiff_y0 [expr {[fp::lane_x 7]+0.1}] [fp::ndiff_y1]; erase ndiff; erase nfetlvt}
        {sim-tt sim-ss} any
        "the clocked pull-down of the C2MOS feedback (WWLB gate) cut out of the diffusion"}
    edge-no-ptap {flit130_edge cells/flit130_edge.tcl
        {    paint::cut mcon $x0 0.0} {}
        {connect} all
        "the edge cell's p-tap mcon removed: the VGND rail no longer ties the substrate"}
    wdrv-de-swap {flit130_wdrv cells/flit130_wdrv.tcl
        {set gWE 1; set gD 3} {set gWE 3; set gD 1}
        {lvs} all
        "write driver D and WE swapped in the NAND stack (output-side vs rail-side nfet); AND gives the same output either way, so it is LVS's series-order check that must see it"}
    mux4-m0-cut {flit130_mux4_tg cells/flit130_mux4_tg.tcl
        {    paint::pcont $xm0 $r2   ;# M0 pad: the only join of M0 to the M0 inverter} {}
        {lvs sim-tt sim-ss} all
        "4:1 mux inner node M0 cut from its inverter (the only poly contact removed)"}
    predec-select-swap {flit130_predec2to4 cells/flit130_predec2to4.tcl
        {paint::pin A0   metal1 0.1 [fp::trk_y 4] 1 input signal
    paint::pin A1   metal1 [expr {$w - 0.1}] [fp::trk_y 3] 2 input signal}
        {paint::pin A0   metal1 [expr {$w - 0.1}] [fp::trk_y 3] 1 input signal
    paint::pin A1   metal1 0.1 [fp::trk_y 4] 2 input signal}
        {lvs sim-tt sim-ss} all
        "predecoder select inputs A0 and A1 swapped at the pins (each label on the other's bus)"}
}
if {[llength $argv] == 0} { puts [join [dict keys $mutants] " "]; exit 0 }
lassign $argv name outdir
if {![dict exists $mutants $name]} { puts "MISSED $name: no such mutant"; exit 1 }
# the kit (tcl/pdk.tcl): refused by name before OUTDIR is touched (the sign-off would refuse it
# in the copy too, after OUTDIR was replaced)
source [file join $root tcl pdk.tcl]
if {[pdk::problem] ne ""} { puts "MISSED $name: [pdk::problem] (mutant not made)"; exit 2 }
lassign [dict get $mutants $name] cell file old new steps mode why
set outdir [file normalize $outdir]
set src [file join $outdir src]
file delete -force $outdir
file mkdir $src
foreach d {cells tcl sch views tests} { file copy [file join $root $d] $src }
set f [open [file join $src $file]]; set t [read $f]; close $f
set n [llength [regexp -all -inline -indices -- [string map {\\ \\\\ [ \\[ ] \\] \{ \\\{ \} \\\} $ \\$ . \\. ( \\( ) \\) * \\* + \\+ ? \\?} $old] $t]]
if {$n != 1} { puts "MISSED $name: the edit target occurs $n times in $file (expected once); mutant not made"; exit 1 }
set i [string first $old $t]
set t [string replace $t $i [expr {$i + [string length $old] - 1}] $new]
set f [open [file join $src $file] w]; puts -nonewline $f $t; close $f
catch {exec tclsh [file join $src tcl signoff.tcl] $cell [file join $outdir run] 2>@1} log
set failed {}
foreach s $steps {
    if {[regexp -line "^FAIL $cell $s\\M" $log]} { lappend failed $s }
}
set ok [expr {$mode eq "all" ? [llength $failed] == [llength $steps] : [llength $failed] > 0}]
if {$ok} {
    puts "CAUGHT $name: $why -> failed: [join $failed {, }]"
    exit 0
} else {
    puts "MISSED $name: $why -> expected $mode of {$steps} to fail, failed: {$failed}"
    exit 1
}
