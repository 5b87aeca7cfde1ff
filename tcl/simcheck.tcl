# simcheck.tcl -- compare a flit130 leaf cell's SPICE netlist against its
# Verilog model on the cell's test vectors, at VDD = 0.5 V.
#
#   usage: tclsh tcl/simcheck.tcl CELL CORNER NETLIST OUTDIR ?fine? ?-vec FILE?
#
#   CELL     cell name; vectors come from tests/cases/CELL.vec and the model
#            from views/verilog/CELL.v
#   CORNER   tt or ss (section of libs.tech/combined/sky130.lib.spice)
#   NETLIST  SPICE file that holds `.subckt CELL ...` (schematic netlist or
#            Magic extraction with parasitics); ports are mapped by name
#   OUTDIR   run directory (testbench, deck, logs are written here)
#   fine     optional: cut the maximum transient step 5x (step check only;
#            the comparison is the same)
#   -vec FILE optional: vectors from FILE instead of tests/cases/CELL.vec
#
# Prints exactly one line `PASS CELL sim-CORNER` or
# `FAIL CELL sim-CORNER: reason` and exits 0 / 1.
#
# Flow: (1) parse the .vec file; (2) run the Verilog model in Icarus on the
# vectors and record every output at the end of every cycle (expected values
# come only from the model; an X from the model is a FAIL, never a don't-care);
# (3) ngspice transient with PWL inputs, finite edges, 2 fF load per output,
# each output sampled at the end of each cycle (before the next edges) and
# read as 1 (> 0.9*VDD), 0 (< 0.1*VDD) or X (between: always a mismatch);
# (4) compare every cycle and every output.
#
# .vec format (tests/cases/CELL.vec), '#' starts a comment:
#   period_ns P          cycle time in ns (inputs change at the start of
#                        each cycle, outputs are sampled at its end)
#   pins IN1 IN2 ... : OUT1 OUT2 ...
#                        input pins, a colon, output pins (at least one output;
#                        zero inputs allowed: `pins : HI`)
#   one row per cycle: one 0/1 per input, in the `pins` order. A cell with
#   no inputs writes `-` as the row. There are no expected outputs in the file.
#   A row may end with `xN` (N >= 1): that cycle lasts N periods with the
#   inputs unchanged (retention test); outputs are sampled once, at its end.
# The file is read strictly: one period_ns line (P a number > 1: the model
# samples 1 ns before the end of a cycle), one pins line before the rows,
# N a decimal integer, at least one row; anything else is refused with
# `FILE:LINE: what is wrong: the line`, before anything is written in OUTDIR.

set root [file normalize [file join [file dirname [info script]] ..]]

# ---- fixed bench parameters -------------------------------------------
set VDD     0.5        ;# supply (V)
set CLOAD   2e-15      ;# load per output (F)
set EDGEFR  0.01       ;# input rise/fall time as a fraction of the period
set STEPFR  0.01       ;# maximum transient step as a fraction of the period
set OPTIONS ".option gmin=1e-15 abstol=1e-15 vntol=1e-7 reltol=1e-4 method=gear"

set tag "? sim-?"
proc done {ok {msg ""}} {
    if {$ok} { puts "PASS $::tag"; exit 0 }
    puts "FAIL $::tag: $msg"; exit 1
}

# -vec FILE (anywhere after the four arguments) names the vector file
set vecf ""
set k [lsearch -exact $argv -vec]
if {$k >= 4} {
    if {$k + 1 >= [llength $argv]} { puts "FAIL simcheck: option -vec needs a file"; exit 1 }
    set vecf [lindex $argv [expr {$k + 1}]]
    set argv [lreplace $argv $k [expr {$k + 1}]]
}
if {[llength $argv] < 4 || [llength $argv] > 5} {
    puts "FAIL simcheck: usage: tclsh tcl/simcheck.tcl CELL CORNER NETLIST OUTDIR ?fine? ?-vec FILE?"
    exit 1
}
lassign $argv cell corner netlist outdir fine
set tag "$cell sim-$corner"
set stepdiv 1
if {$fine eq "fine"} { set stepdiv 5 } elseif {$fine ne ""} { done 0 "unknown option '$fine'" }
# the kit and the corner (tcl/pdk.tcl), refused by name before anything is written
source [file join $root tcl pdk.tcl]
if {[pdk::problem] ne ""} { done 0 [pdk::problem] }
set kerr [pdk::corner_problem $corner {tt ss} "the leaf benches and their vector periods are those of the sign-off's sim-tt and sim-ss at 0.5 V"]
if {$kerr ne ""} { done 0 $kerr }
set lib [pdk::lib]
set spinit [pdk::spinit]
foreach f [list $lib $spinit] { if {![file exists $f]} { done 0 "missing PDK file $f" } }

# ---- (1) vectors --------------------------------------------------------
if {$vecf eq ""} { set vecf [file join $root tests cases $cell.vec] }
if {![file isfile $vecf]} { done 0 "no vector file $vecf" }
set fh [open $vecf]; set vtext [read $fh]; close $fh
set period ""; set ins {}; set outs {}; set havepins 0; set rows {}; set reps {}
set ln 0
set pln 0; set iln 0
foreach line [split $vtext \n] {
    incr ln
    set text [string trim $line]
    set at "$vecf:$ln"
    regsub {#.*$} $line "" line
    set w [regexp -all -inline {\S+} $line]
    if {[llength $w] == 0} continue
    switch -- [lindex $w 0] {
        period_ns {
            if {$pln} { done 0 "$at: a second period_ns line (the first is line $pln): $text" }
            set p [lindex $w 1]
            if {[llength $w] != 2 || ![regexp {^([0-9]+(\.[0-9]*)?|\.[0-9]+)([eE][-+]?[0-9]+)?$} $p]
                || ![string is double -strict $p] || !($p > 1 && $p < Inf)} {
                done 0 "$at: period_ns takes one number of ns above 1 (the model samples 1 ns before a cycle ends): $text"
            }
            set period $p
            set pln $ln
        }
        pins {
            if {$havepins} { done 0 "$at: a second pins line (the first is line $iln): $text" }
            set c [lsearch -all -exact $w :]
            if {[llength $c] != 1} { done 0 "$at: a pins line has one ':' between inputs and outputs: $text" }
            set ins [lrange $w 1 [expr {$c-1}]]
            set outs [lrange $w [expr {$c+1}] end]
            if {[llength $outs] == 0} { done 0 "$at: no output pins: $text" }
            foreach p [concat $ins $outs] {
                if {$p in {VPWR VGND}} { done 0 "$at: supply $p listed as a signal pin: $text" }
                if {![regexp {^[A-Za-z_][A-Za-z0-9_]*$} $p]} { done 0 "$at: bad pin name '$p': $text" }
            }
            if {[llength [lsort -unique [concat $ins $outs]]] != [llength [concat $ins $outs]]} {
                done 0 "$at: a pin is listed twice: $text"
            }
            set havepins 1
            set iln $ln
        }
        default {
            if {!$havepins} { done 0 "$at: vector row before the pins line: $text" }
            set n 1
            if {[string match x* [lindex $w end]]} {
                set r [string range [lindex $w end] 1 end]
                set n [string trimleft $r 0]
                if {![regexp {^[0-9]+$} $r] || $n eq ""} {
                    done 0 "$at: repeat '[lindex $w end]' is not x followed by a decimal integer >= 1: $text"
                }
                set w [lrange $w 0 end-1]
            }
            if {[llength $ins] == 0} {
                if {$w ne "-"} { done 0 "$at: cell has no inputs, row must be '-': $text" }
                lappend rows {}
            } else {
                if {[llength $w] != [llength $ins]} {
                    done 0 "$at: row has [llength $w] values, [llength $ins] inputs: $text"
                }
                foreach v $w { if {$v ni {0 1}} { done 0 "$at: value '$v' is not 0/1: $text" } }
                lappend rows $w
            }
            lappend reps $n
        }
    }
}
set miss {}
if {$period eq ""} { lappend miss "no period_ns line" }
if {!$havepins} { lappend miss "no pins line" }
if {![llength $rows]} { lappend miss "no vector rows" }
if {[llength $miss]} { done 0 "$vecf: [join $miss {; }]" }
set ncyc [llength $rows]

set model [file join $root views verilog $cell.v]
if {![file exists $model]} { done 0 "no Verilog model $model" }
set netlist [file normalize $netlist]
if {![file exists $netlist]} { done 0 "no netlist $netlist" }
if {[file exists $outdir] && ![file isdirectory $outdir]} { done 0 "OUTDIR $outdir is a file, not a folder" }
file mkdir $outdir
set outdir [file normalize $outdir]

# ---- (2) expected outputs from the Verilog model -----------------------
set tb [file join $outdir tb_$cell.v]
set fh [open $tb w]
puts $fh "`timescale 1ns/1ps"
puts $fh "module tb;"
foreach p $ins  { puts $fh "  reg  i_$p;" }
foreach p $outs { puts $fh "  wire o_$p;" }
set conn {}
foreach p $ins  { lappend conn ".$p\(i_$p\)" }
foreach p $outs { lappend conn ".$p\(o_$p\)" }
puts $fh "  $cell dut ([join $conn {, }]);"
puts $fh "  initial begin"
set fmt [string repeat "%b" [llength $outs]]
set args [join [lmap p $outs {string cat o_ $p}] ", "]
set k 0
foreach r $rows {
    foreach p $ins v $r { puts $fh "    i_$p = 1'b$v;" }
    puts $fh "    #([expr {[lindex $reps $k] * $period - 1}]);"
    puts $fh "    \$display(\"CYC $k $fmt\", $args);"
    puts $fh "    #1;"
    incr k
}
puts $fh "    \$finish;"
puts $fh "  end"
puts $fh "endmodule"
close $fh
set vvp [file join $outdir tb_$cell.vvp]
if {[catch {exec iverilog -g2005 -Wall -o $vvp -s tb $tb $model 2>@1} msg]} {
    done 0 "iverilog failed: [string map {\n { | }} $msg]"
}
if {[catch {exec vvp -n $vvp} vout]} {
    done 0 "vvp failed: [string map {\n { | }} $vout]"
}
set expect {}
foreach line [split $vout \n] {
    if {[regexp {^CYC (\d+) (\S+)$} $line -> c bits]} { lappend expect $bits }
}
if {[llength $expect] != $ncyc} {
    done 0 "model gave [llength $expect] result rows for $ncyc cycles"
}
for {set c 0} {$c < $ncyc} {incr c} {
    set bits [lindex $expect $c]
    if {[string length $bits] != [llength $outs] || ![regexp {^[01]+$} $bits]} {
        done 0 "model output at cycle $c is '$bits' (vectors must leave every output defined)"
    }
}

# ---- (3) SPICE deck ----------------------------------------------------
set fh [open $netlist]; set ntext [read $fh]; close $fh
regsub -all {\r} $ntext "" ntext
regsub -all {\n[ \t]*\+} $ntext " " ntext
set ports ""
set body {}
foreach line [split $ntext \n] {
    set w [regexp -all -inline {\S+} $line]
    set k0 [string tolower [lindex $w 0]]
    if {$k0 eq ".subckt" && [string equal -nocase [lindex $w 1] $cell]} {
        if {$ports ne ""} { done 0 "two .subckt $cell in $netlist" }
        set ports {}
        foreach t [lrange $w 2 end] {
            if {[string first = $t] >= 0} break  ;# subckt parameters
            lappend ports $t
        }
        if {[llength $ports] == 0} { set ports {} ; done 0 ".subckt $cell in $netlist has no ports" }
    }
    # keep everything except a top-level .end (ngspice stops reading there)
    if {$k0 eq ".end"} continue
    lappend body $line
}
if {$ports eq ""} { done 0 "no .subckt $cell in $netlist" }
set nodes {}
set seen {}
foreach p $ports {
    set u [string toupper $p]
    if {$u in $seen} { done 0 "port $p appears twice on .subckt $cell" }
    lappend seen $u
    if {$u eq "VPWR"} { lappend nodes vpwr; continue }
    if {$u eq "VGND"} { lappend nodes 0; continue }
    set hit ""
    foreach q $ins  { if {[string equal -nocase $q $p]} { set hit in_$q } }
    foreach q $outs { if {[string equal -nocase $q $p]} { set hit out_$q } }
    if {$hit eq ""} { done 0 "port $p of .subckt $cell is not VPWR, VGND or a vector pin" }
    lappend nodes $hit
}
foreach p [concat VPWR VGND $ins $outs] {
    if {[string toupper $p] ni $seen} { done 0 "pin $p is not a port of .subckt $cell in $netlist" }
}

set dut [file join $outdir dut.spice]
set fh [open $dut w]; puts $fh [join $body \n]; close $fh
file copy -force $spinit [file join $outdir .spiceinit]
# one solver thread: ngspice's default two threads busy-wait and make runs on a 2-core machine
# many times slower
set h [open [file join $outdir .spiceinit] a]; puts $h "set num_threads=1"; close $h

set T     [expr {$period * 1e-9}]
set tedge [expr {$T * $EDGEFR}]
# start time of every cycle (cycle c lasts reps(c) periods)
set tstart {0.0}
foreach n $reps { lappend tstart [expr {[lindex $tstart end] + $n * $T}] }
set tstop [lindex $tstart end]
set tmax  [expr {$T * $STEPFR / $stepdiv}]
set deck [file join $outdir sim_$cell.sp]
set fh [open $deck w]
puts $fh "* simcheck $cell $corner VDD=$VDD period=${period}ns stepdiv=$stepdiv"
puts $fh ".lib $lib $corner"
puts $fh ".include $dut"
puts $fh $OPTIONS
puts $fh "VPWR vpwr 0 $VDD"
set i 0
foreach p $ins {
    set pts {}
    set prev [lindex $rows 0 $i]
    lappend pts 0 [expr {$prev * $VDD}]
    for {set c 1} {$c < $ncyc} {incr c} {
        set v [lindex $rows $c $i]
        if {$v != $prev} {
            lappend pts [format %.6e [lindex $tstart $c]] [expr {$prev * $VDD}]
            lappend pts [format %.6e [expr {[lindex $tstart $c] + $tedge}]] [expr {$v * $VDD}]
            set prev $v
        }
    }
    puts $fh "VIN_$p in_$p 0 PWL([join $pts { }])"
    incr i
}
puts $fh "XDUT [join $nodes { }] $cell"
foreach p $outs { puts $fh "CL_$p out_$p 0 $CLOAD" }
set tsamp {}
for {set c 0} {$c < $ncyc} {incr c} {
    # end of cycle c, one edge time before the next input edges start
    set t [expr {[lindex $tstart [expr {$c+1}]] - $tedge}]
    lappend tsamp $t
    foreach p $outs {
        puts $fh ".meas tran s_${c}_[string tolower $p] FIND v(out_$p) AT=[format %.6e $t]"
    }
}
# The run's bound is a count, never seconds: ngspice stores at most BOUNDK * tstop/tmax time points
# (`stop after N`). The maximum step alone needs tstop/tmax; input edges and the step control add the
# rest. Measured on all 15 leaves' extractions with their vectors, at tt and ss: 1.0004 to 1.084 times
# tstop/tmax (predec2to4 tt, 2600 points for 2400), and 1.0001 to 1.013 with the 5x finer step; so
# twice tstop/tmax is 1.8x the most any leaf needed. A run that reaches the bound stops there and is a
# FAIL with that count, on a slow machine as on a fast one. Planted (env SIMCHECK_PLANT=bound:N): N.
set BOUNDK 2
source [file join $root tcl ngbound.tcl]
if {[catch {ngbound::limit $BOUNDK $tstop $tmax} bound]} { done 0 $bound }
puts $fh ".control"
puts $fh [ngbound::stopline $bound]
puts $fh "tran [format %.4e $tmax] [format %.6e $tstop] 0 [format %.4e $tmax]"
puts $fh [ngbound::countlines]
puts $fh "quit"
puts $fh ".endc"
puts $fh ".end"
close $fh

set log [file join $outdir sim_$cell.log]
set t0 [clock milliseconds]
set rc [catch {exec sh -c "cd '$outdir' && exec ngspice -b '$deck' > '$log' 2>&1"} emsg]
set secs [expr {([clock milliseconds] - $t0) / 1000.0}]
set fh [open $log]; set ltext [read $fh]; close $fh
# the bound first: an interrupted run's .meas lines fail (outside the simulated interval)
if {[set stopped [ngbound::check $ltext $bound $tstop $log]] ne ""} { done 0 $stopped }
if {$rc} {
    done 0 "ngspice failed (see $log): [lindex [split $emsg \n] 0]"
}
foreach line [split $ltext \n] {
    if {[regexp -nocase {^\s*error|fatal|timestep too small|singular matrix|no such|not found|unknown subckt|could not find} $line]} {
        done 0 "ngspice reported '[string trim $line]' (see $log)"
    }
}
set meas {}
foreach line [split $ltext \n] {
    if {[regexp {^\s*(s_\d+_\w+)\s*=\s*(\S+)} $line -> n v]} {
        if {![string is double -strict $v]} { done 0 "measurement $n = '$v' (see $log)" }
        dict set meas [string tolower $n] $v
    }
}

# ---- (4) compare ---------------------------------------------------------
set hi [expr {0.9 * $VDD}]
set lo [expr {0.1 * $VDD}]
for {set c 0} {$c < $ncyc} {incr c} {
    set j 0
    foreach p $outs {
        set n s_${c}_[string tolower $p]
        if {![dict exists $meas $n]} { done 0 "missing measurement $n (cycle $c, pin $p; see $log)" }
        set v [dict get $meas $n]
        set e [string index [lindex $expect $c] $j]
        if {$v > $hi} { set g 1 } elseif {$v < $lo} { set g 0 } else { set g X }
        if {$g ne $e} {
            done 0 [format "cycle %d pin %s expected %s got %s (%.4f V at %.1f ns)" \
                $c $p $e $g $v [expr {[lindex $tsamp $c]*1e9}]]
        }
        incr j
    }
}
set fh [open [file join $outdir result.txt] w]
puts $fh "$cell $corner cycles=$ncyc period_ns=$period stepdiv=$stepdiv ngspice_s=$secs tran_points=[ngbound::points $ltext] tran_bound=$bound"
close $fh
done 1
