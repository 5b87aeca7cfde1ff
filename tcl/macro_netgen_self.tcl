# macro_netgen_self.tcl -- netgen sanity for a macro schematic netlist, no layout involved.
#   usage: tclsh tcl/macro_netgen_self.tcl CELL OUTDIR
# 1. netlists sch/CELL.sch (tcl/macro_schnet.tcl, which also checks counts and connectivity);
# 2. netgen LVS of that hierarchical netlist against a copy of itself with every leaf flattened
#    into CELL (transistor level): must be "Circuits match uniquely." with no property errors;
# 3. negative control: the same comparison against a copy where one read-mux instance has two
#    data inputs swapped (I1 <-> I2 of the first level-1 mux4_tg of bit 0 in group 1): netgen
#    must report a mismatch, or the check in 2 proves nothing.
# Prints PASS/FAIL lines; exit 1 if either fails.
set root [file normalize [file join [file dirname [info script]] ..]]
proc fail {msg} { puts "FAIL macro_netgen_self: $msg"; exit 1 }
if {[llength $argv] != 2} { fail "usage: tclsh tcl/macro_netgen_self.tcl CELL OUTDIR" }
lassign $argv cell outdir
source [file join $root tcl pdk.tcl]
if {[pdk::problem] ne ""} { fail [pdk::problem] }
file mkdir $outdir
set outdir [file normalize $outdir]
set setup [pdk::netgen_setup]
if {[catch {exec tclsh [file join $root tcl macro_schnet.tcl] $cell $outdir 2>@1} msg]} { fail "netlist: $msg" }
puts $msg
set net [file join $outdir $cell.spice]
set fh [open $net]; set text [read $fh]; close $fh
set leaves [lsort -unique [regexp -all -inline -line {(?:^\.subckt )(flit130_\w+)} $text]]
set leaves [lmap l $leaves { if {[string match .subckt* $l] || $l eq $cell} continue; set l }]

# copies: ref (flattened by netgen), bad (one mux4 input pair swapped)
set ref [file join $outdir ${cell}_flat.spice]
file copy -force $net $ref
set lines [split $text \n]
set i [lsearch -regexp $lines {^xm1\[1\]\[0\] }]
if {$i < 0} { fail "no instance xm1\[1\]\[0\] in $net" }
set w [regexp -all -inline {\S+} [lindex $lines $i]]
lassign [lrange $w 1 4] i0 i1 i2 i3
lset lines $i [join [concat [lindex $w 0] $i0 $i2 $i1 $i3 [lrange $w 5 end]] " "]
set bad [file join $outdir ${cell}_swap.spice]
set fh [open $bad w]; puts $fh [join $lines \n]; close $fh

proc run {tag other} {
    global net setup cell outdir leaves
    set rep [file join $outdir netgen_$tag.out]
    set scr [file join $outdir netgen_$tag.tcl]
    set fh [open $scr w]
    puts $fh "set f1 \[readnet spice $net\]"
    puts $fh "set f2 \[readnet spice $other\]"
    foreach l $leaves { puts $fh "flatten class \"\$f2 $l\"" }
    puts $fh "lvs \"\$f1 $cell\" \"\$f2 $cell\" $setup $rep"
    puts $fh "quit"
    close $fh
    catch {exec netgen -batch source $scr > [file join $outdir netgen_$tag.log] 2>@1}
    if {![file exists $rep]} { fail "netgen wrote no $rep (see netgen_$tag.log)" }
    set fh [open $rep]; set r [read $fh]; close $fh
    return [list [expr {[string match "*Circuits match uniquely.*" $r] && ![string match "*Property errors were found.*" $r]}] $rep]
}
lassign [run self $ref] ok rep
if {!$ok} { fail "$cell hierarchical vs flattened: no unique match (see $rep)" }
puts "PASS macro_netgen_self $cell: hierarchical netlist matches its transistor-level flattening ([llength $leaves] leaf classes flattened; $rep)"
lassign [run swap $bad] ok rep
if {$ok} { fail "negative control: swapped mux inputs still match (see $rep)" }
puts "PASS macro_netgen_self $cell negative control: swapped xm1\[1\]\[0\] I1/I2 is reported as a mismatch ($rep)"
exit 0
