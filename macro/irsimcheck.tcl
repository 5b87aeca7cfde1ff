# macro/irsimcheck.tcl -- switch-level simulation (IRSIM) of the Magic-extracted macro on the
# full vector set, against the Verilog model.
#   usage: tclsh macro/irsimcheck.tcl CELL SIMFILE OUTDIR ?VECFILE?
# SIMFILE is Magic's ext2sim output (CELL.sim, with CELL.al beside it). Prints one line
# `PASS CELL switch-level: ...` or `FAIL CELL switch-level: reason`.
#
# Why: an extracted transient of the whole macro in ngspice takes minutes per cycle, so the
# analog check (macro/simcheck.tcl) runs a short vector set; IRSIM checks every cycle of
# tests/cases/CELL.vec (March C-, patterns, walking ones, hold) on the same extracted transistor
# network in seconds. It judges logic and connectivity, not voltage margins: every transistor is
# a switch, with the kit's IRSIM resistances (tt, 27 C) for the ordering of events.
# The kit's .prm is read by this IRSIM (9.7.104) only after three changes, made in a copy under
# OUTDIR: its "device" lines are dropped, the per-device resistance lines of the two devices
# the leaves use become the generic n-channel / p-channel lines, and lambda is 0.01 (see below).
# Tie cells (a diode-connected device holding the output device's gate) have no switch-level
# steady state from X: their diode node is set to its DC value once at the start, then released.
set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tcl sizing.tcl]
source [file join $root macro vectors.tcl]
set tag "? switch-level"
proc done {ok {msg ""}} {
    if {$ok} { puts "PASS $::tag: $msg"; exit 0 }
    puts "FAIL $::tag: $msg"; exit 1
}
if {[llength $argv] < 3 || [llength $argv] > 4} { puts "FAIL irsimcheck: usage: tclsh macro/irsimcheck.tcl CELL SIMFILE OUTDIR ?VECFILE?"; exit 1 }
lassign $argv cell simf outdir vecf
set tag "$cell switch-level"
# Nothing is written before the arguments and the vectors are checked (a refused run leaves an
# existing OUTDIR as it was), the vectors first.
if {![regexp {^flit130_ram(\d+)x(\d+)$} $cell -> WORDS BITS]} { done 0 "cell name $cell is not flit130_ram<WORDS>x<BITS>" }
source [file join $root macro arch.tcl]
if {[catch {mac::check_params $WORDS $BITS} msg]} { done 0 $msg }
set AW 0; while {(1 << $AW) < $WORDS} { incr AW }
if {$vecf eq ""} { set vecf [file join $root tests cases $cell.vec] }
source [file join $root tcl pdk.tcl]
if {[pdk::problem] ne ""} { done 0 [pdk::problem] }
# the vectors (the period is irrelevant here; the tt one is used for the model)
if {[catch {vec::parse $vecf tt $WORDS $BITS} res]} { done 0 $res }
lassign $res period cyc
if {$outdir eq ""} { done 0 "OUTDIR is empty" }
if {[file exists $outdir] && ![file isdirectory $outdir]} { done 0 "OUTDIR $outdir is a file, not a folder" }
set kitprm [pdk::irsim_prm tt nom 27]
foreach f [list $kitprm $simf [file rootname $simf].al] { if {![file exists $f]} { done 0 "missing $f" } }
foreach t {xvfb-run} { if {[auto_execok $t] eq ""} { done 0 "$t not found (make deps installs it)" } }
set irsimexec /usr/lib/x86_64-linux-gnu/irsim/tcl/irsimexec
set irsimtcl  /usr/lib/x86_64-linux-gnu/irsim/tcl/irsim.tcl
foreach f [list $irsimexec $irsimtcl] { if {![file exists $f]} { done 0 "IRSIM not installed ($f)" } }
file mkdir $outdir
set outdir [file normalize $outdir]

# the model on the vectors
if {[catch {vec::model $cyc $period $WORDS $BITS $AW $outdir} expect]} { done 0 $expect }

# parameter file
set fh [open $kitprm]; set ptext [read $fh]; close $fh
set prm [file join $outdir ${pdk::name}_tt_27_generic.prm]
set fh [open $prm w]
foreach line [split $ptext \n] {
    if {[regexp {^\s*device\s} $line]} continue
    # lambda 0.01 um with lengths counted in the 0.005 um grid: every length and width is read
    # twice its size (ratios, hence the switch strengths, are kept; IRSIM rounds the kit's 0.005
    # to zero-length devices)
    if {[regexp {^\s*lambda\s} $line]} { puts $fh "lambda 0.01 ; (was: [string trim $line])"; continue }
    if {[regexp {^(\s*(resistance|capacitance)\s+)(\S+)(.*)$} $line -> pre kw dev rest]} {
        if {$dev eq $sizing::ndev} { puts $fh "${pre}n-channel$rest" } \
        elseif {$dev eq $sizing::pdev} { puts $fh "${pre}p-channel$rest" }
        continue
    }
    puts $fh $line
}
close $fh

# network: subcircuit-device lines -> n / p transistors
set fh [open $simf]; set stext [read $fh]; close $fh
set sim [file join $outdir $cell.sim]
set fh [open $sim w]
set ties {}
set ntr 0
foreach line [split $stext \n] {
    if {[regexp {^x (\S+) (\S+) (\S+) (\S+) (.*) (\S+)$} $line -> g s d b rest model]} {
        if {$model eq $sizing::ndev} { set t n } elseif {$model eq $sizing::pdev} { set t p } \
        else { close $fh; done 0 "device $model in $simf is neither $sizing::ndev nor $sizing::pdev" }
        foreach k {l w x y} { set $k 0; regexp "(?:^| )$k=(\\S+)" $rest -> $k }
        puts $fh "$t $g $s $d $l $w $x $y"
        incr ntr
        if {[regexp {^flit130_tie(hi|lo)_\d+/} $g] && ($g eq $s || $g eq $d)} {
            lappend ties $g [expr {$t eq "n" ? 0 : 1}]
        }
        continue
    }
    # lengths are in the 0.005 um grid, read with the prm's lambda
    if {[regexp {^\| units: \S+ (.*)$} $line -> tail]} { set line "| units: 1 $tail" }
    puts $fh $line
}
close $fh
file copy -force [file rootname $simf].al [file join $outdir $cell.al]
if {$ntr == 0} { done 0 "no transistors in $simf" }
if {[llength $ties] != 4} { done 0 "expected the tiehi and tielo diode nodes, found {$ties}" }

# command script
proc nm {n} { return "{$n}" }
set cmd [file join $outdir run.tcl]
set fh [open $cmd w]
puts $fh "source $irsimtcl"
puts $fh "irsim::start $prm $sim [file join $outdir $cell.al]"
puts $fh "stepsize 200"
puts $fh "h VPWR"
puts $fh "l VGND"
foreach {n v} $ties { puts $fh "[expr {$v ? "h" : "l"}] [nm $n]" }
puts $fh "l CLK"
puts $fh "s"
foreach {n v} $ties { puts $fh "x [nm $n]" }
set ws {}
for {set b [expr {$BITS-1}]} {$b >= 0} {incr b -1} { lappend ws [nm Q\[$b\]] }
puts $fh "w [join [lreverse $ws] { }]"
proc setbus {fh name width val} {
    for {set i 0} {$i < $width} {incr i} {
        puts $fh "[expr {($val >> $i) & 1 ? "h" : "l"}] [nm $name\[$i\]]"
    }
}
foreach c $cyc {
    lassign $c ra wa we d kind
    puts $fh "l CLK"
    puts $fh "s"
    setbus $fh RA $AW $ra
    setbus $fh WA $AW $wa
    setbus $fh D $BITS $d
    puts $fh "[expr {$we ? "h" : "l"}] WE"
    puts $fh "s"
    puts $fh "puts SAMPLE; d"
    puts $fh "[expr {$kind eq "stop" ? "l" : "h"}] CLK"
    puts $fh "s"
    puts $fh "s"
    puts $fh "puts SAMPLE; d"
}
puts $fh "::exit"
close $fh
set log [file join $outdir irsim.log]
catch {exec xvfb-run -a $irsimexec $cmd > $log 2>@1}
set fh [open $log]; set ltext [read $fh]; close $fh
# samples: after each SAMPLE marker, the Q[b]=v tokens of the display (it may wrap)
set got {}
set insample 0
foreach line [split $ltext \n] {
    if {$line eq "SAMPLE"} { set insample 1; array unset qv; continue }
    if {!$insample} continue
    foreach {- b val} [regexp -all -inline {Q\[(\d+)\]=(\S)} $line] { set qv($b) $val }
    if {[array size qv] == $BITS} {
        set bits ""
        for {set b [expr {$BITS-1}]} {$b >= 0} {incr b -1} { append bits $qv($b) }
        lappend got $bits
        set insample 0
    }
}
if {[llength $got] != [llength $expect]} {
    done 0 "IRSIM gave [llength $got] samples for [llength $expect] expected (see $log)"
}
# the model's Q is X until the first read of a written word: those leading samples are not
# compared (counted in the verdict); any X after the first defined sample fails
set skip 0
while {$skip < [llength $expect] && [regexp {[xXzZ]} [lindex $expect $skip]]} { incr skip }
set i 0
foreach g $got e $expect {
    if {$i < $skip} { incr i; continue }
    if {$g ne $e} {
        done 0 [format "cycle %d %s phase: Q expected %s got %s (see %s)" [expr {$i/2}] \
            [expr {$i % 2 ? "high" : "low"}] $e $g $log]
    }
    incr i
}
done 1 "[llength $cyc] cycles, [expr {[llength $got] - $skip}] samples of $BITS bits equal the model ($skip leading samples before the first defined read); $ntr transistors"
