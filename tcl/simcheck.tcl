# simcheck.tcl -- compare a flit130 leaf cell's SPICE netlist against its
# Verilog model on the cell's test vectors, at VDD = 0.5 V.
#
#   usage: tclsh tcl/simcheck.tcl CELL CORNER NETLIST OUTDIR ?fine?
#
#   CELL     cell name; vectors come from tests/cases/CELL.vec and the model
#            from views/verilog/CELL.v
#   CORNER   tt or ss (section of libs.tech/combined/sky130.lib.spice)
#   NETLIST  SPICE file that holds `.subckt CELL ...` (schematic netlist or
#            Magic extraction with parasitics); ports are mapped by name
#   OUTDIR   run directory (testbench, deck, logs are written here)
#   fine     optional: cut the maximum transient step 5x (step check only;
#            the comparison is the same)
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

if {[llength $argv] < 4 || [llength $argv] > 5} {
    puts "FAIL simcheck: usage: tclsh tcl/simcheck.tcl CELL CORNER NETLIST OUTDIR ?fine?"
    exit 1
}
lassign $argv cell corner netlist outdir fine
set tag "$cell sim-$corner"
set stepdiv 1
if {$fine eq "fine"} { set stepdiv 5 } elseif {$fine ne ""} { done 0 "unknown option '$fine'" }
if {$corner ni {tt ss}} { done 0 "corner '$corner' is not tt or ss" }
if {![info exists env(PDK_ROOT)]} { set env(PDK_ROOT) /opt/pdk }
set pdk [file join $env(PDK_ROOT) sky130A]
set lib [file join $pdk libs.tech combined sky130.lib.spice]
set spinit [file join $pdk libs.tech ngspice spinit]
foreach f [list $lib $spinit] { if {![file exists $f]} { done 0 "missing PDK file $f" } }

# ---- (1) vectors --------------------------------------------------------
set vecf [file join $root tests cases $cell.vec]
if {![file exists $vecf]} { done 0 "no vector file $vecf" }
set fh [open $vecf]; set vtext [read $fh]; close $fh
set period ""; set ins {}; set outs {}; set havepins 0; set rows {}; set reps {}
set ln 0
foreach line [split $vtext \n] {
    incr ln
    regsub {#.*$} $line "" line
    set w [regexp -all -inline {\S+} $line]
    if {[llength $w] == 0} continue
    switch -- [lindex $w 0] {
        period_ns {
            if {[llength $w] != 2 || ![string is double -strict [lindex $w 1]] || [lindex $w 1] <= 0} {
                done 0 "$vecf:$ln: bad period_ns line"
            }
            set period [lindex $w 1]
        }
        pins {
            set c [lsearch -exact $w :]
            if {$c < 0} { done 0 "$vecf:$ln: pins line has no ':'" }
            set ins [lrange $w 1 [expr {$c-1}]]
            set outs [lrange $w [expr {$c+1}] end]
            if {[llength $outs] == 0} { done 0 "$vecf:$ln: no output pins" }
            set havepins 1
        }
        default {
            if {!$havepins} { done 0 "$vecf:$ln: vector row before pins line" }
            set n 1
            if {[regexp {^x(\d+)$} [lindex $w end] -> n]} {
                set n [scan $n %d]
                if {$n < 1} { done 0 "$vecf:$ln: repeat count must be >= 1" }
                set w [lrange $w 0 end-1]
            }
            lappend reps $n
            if {[llength $ins] == 0} {
                if {$w ne "-"} { done 0 "$vecf:$ln: cell has no inputs, row must be '-'" }
                lappend rows {}
            } else {
                if {[llength $w] != [llength $ins]} {
                    done 0 "$vecf:$ln: row has [llength $w] values, [llength $ins] inputs"
                }
                foreach v $w { if {$v ni {0 1}} { done 0 "$vecf:$ln: value '$v' is not 0/1" } }
                lappend rows $w
            }
        }
    }
}
if {$period eq ""} { done 0 "$vecf: no period_ns line" }
if {!$havepins} { done 0 "$vecf: no pins line" }
set ncyc [llength $rows]
if {$ncyc == 0} { done 0 "$vecf: no vector rows" }
foreach p [concat $ins $outs] {
    if {$p in {VPWR VGND}} { done 0 "$vecf: supply $p listed as a signal pin" }
    if {![regexp {^[A-Za-z_][A-Za-z0-9_]*$} $p]} { done 0 "$vecf: bad pin name $p" }
}
if {[llength [lsort -unique [concat $ins $outs]]] != [llength [concat $ins $outs]]} {
    done 0 "$vecf: a pin is listed twice"
}

file mkdir $outdir
set outdir [file normalize $outdir]
set netlist [file normalize $netlist]

# ---- (2) expected outputs from the Verilog model -----------------------
set model [file join $root views verilog $cell.v]
if {![file exists $model]} { done 0 "no Verilog model $model" }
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
if {![file exists $netlist]} { done 0 "no netlist $netlist" }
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
set bound [expr {$BOUNDK * int(ceil($tstop / $tmax - 1e-6))}]
set planted ""
if {[info exists env(SIMCHECK_PLANT)] && [string match bound:* $env(SIMCHECK_PLANT)]} {
    if {![regexp {^bound:([1-9][0-9]*)$} $env(SIMCHECK_PLANT) -> bound]} { done 0 "SIMCHECK_PLANT=$env(SIMCHECK_PLANT): bound:N needs N >= 1" }
    set planted " (planted: SIMCHECK_PLANT=$env(SIMCHECK_PLANT))"
}
puts $fh ".control"
puts $fh "stop after $bound"
puts $fh "tran [format %.4e $tmax] [format %.6e $tstop] 0 [format %.4e $tmax]"
puts $fh "let tran_points = length(time)"
puts $fh "let tran_tend = time\[length(time)-1\]"
puts $fh "print tran_points"
puts $fh "print tran_tend"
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
set npts ""; set tend ""
regexp -line {^tran_points\s*=\s*(\S+)} $ltext -> npts
regexp -line {^tran_tend\s*=\s*(\S+)} $ltext -> tend
if {[regexp {simulation interrupted} $ltext]} {
    set at [expr {[string is double -strict $tend] ? [format "%.3f us" [expr {$tend * 1e6}]] : "?"}]
    done 0 [format "ngspice stopped at its bound of %d time points at t = %s of %.3f us%s (see %s)" \
        $bound $at [expr {$tstop * 1e6}] $planted $log]
}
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
puts $fh "$cell $corner cycles=$ncyc period_ns=$period stepdiv=$stepdiv ngspice_s=$secs tran_points=[expr {[string is double -strict $npts] ? round($npts) : "?"}] tran_bound=$bound"
close $fh
done 1
