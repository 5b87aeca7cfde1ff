# macro/simcheck.tcl -- extracted flit130 macro vs its Verilog model, at VDD = 0.5 V.
#   usage: tclsh macro/simcheck.tcl CELL CORNER NETLIST OUTDIR ?VECFILE? ?VDD?
#   CELL    flit130_ram<WORDS>x<BITS>; the model is views/flit130_ram32x16.v with those parameters
#   CORNER  a section of libs.tech/combined/sky130.lib.spice (tt ss sf fs ...)
#   NETLIST the Magic extraction with parasitic C (.subckt CELL ...)
#   VECFILE default tests/cases/CELL.vec;  VDD default 0.5
# Prints one line `PASS CELL sim-CORNER: ...` or `FAIL CELL sim-CORNER: reason`.
#
# Vector file: '#' comments; `period_ns CORNER P` (one per corner: the full clock cycle; CLK is
# low for the first half, high for the second); then one memory cycle per line:
#   w A D        write word A (decimal) with data D (hex), read address unchanged
#   r A          read word A (no write)
#   rw RA WA D   read RA and write WA with D in the same cycle
#   n            no operation (inputs held)
#   hold N       N idle cycles (retention)
# Inputs change at the start of a cycle (CLK falls there); Q is sampled at the end of the low
# phase and at the end of the high phase of every cycle, and each sample must equal the model's Q
# (1 > 0.9 VDD, 0 < 0.1 VDD, anything between is X and fails; an X from the model also fails).
# Also reported: read access time (CLK rise -> last Q bit within 10 % of its final level), energy
# per cycle of each kind from the supply current, and the supply current in idle cycles (leakage).
set root [file normalize [file join [file dirname [info script]] ..]]
set CLOAD   5e-15
set EDGEFR  0.01      ;# input edges: fraction of the cycle
set STEPFR  0.005     ;# maximum time step: fraction of the cycle
set TIMEOUT 3000
set OPTIONS ".option gmin=1e-15 abstol=1e-15 vntol=1e-7 reltol=1e-4 method=gear"
set tag "? sim-?"
proc done {ok {msg ""}} {
    if {$ok} { puts "PASS $::tag: $msg"; exit 0 }
    puts "FAIL $::tag: $msg"; exit 1
}
if {[llength $argv] < 4} { puts "FAIL simcheck: usage: tclsh macro/simcheck.tcl CELL CORNER NETLIST OUTDIR ?VECFILE? ?VDD?"; exit 1 }
lassign $argv cell corner netlist outdir vecf VDD
if {$VDD eq ""} { set VDD 0.5 }
set tag "$cell sim-$corner"
if {$VDD != 0.5} { set tag "$cell sim-$corner-[format %.2f $VDD]V" }
if {![regexp {^flit130_ram(\d+)x(\d+)$} $cell -> WORDS BITS]} { done 0 "cell name $cell" }
set AW 0; while {(1 << $AW) < $WORDS} { incr AW }
if {$vecf eq ""} { set vecf [file join $root tests cases $cell.vec] }
if {![info exists env(PDK_ROOT)]} { set env(PDK_ROOT) /opt/pdk }
set pdk [file join $env(PDK_ROOT) sky130A]
set lib [file join $pdk libs.tech combined sky130.lib.spice]
set spinit [file join $pdk libs.tech ngspice spinit]
file mkdir $outdir
set outdir [file normalize $outdir]

# ---- (1) vectors -> cycles {ra wa we d} ----
if {![file exists $vecf]} { done 0 "no vector file $vecf" }
set fh [open $vecf]; set vtext [read $fh]; close $fh
set period ""
set cyc {}     ;# {ra wa we d kind}
set ra 0; set wa 0; set d 0
set ln 0
foreach line [split $vtext \n] {
    incr ln
    regsub {#.*$} $line "" line
    set w [regexp -all -inline {\S+} $line]
    if {![llength $w]} continue
    set op [lindex $w 0]
    set bad "line $ln of [file tail $vecf]: '$line'"
    switch -- $op {
        period_ns { if {[lindex $w 1] eq $corner} { set period [lindex $w 2] } ; continue }
        w  { if {[llength $w] != 3} { done 0 $bad }
             set wa [lindex $w 1]; set d [expr {"0x[lindex $w 2]"}]; lappend cyc [list $ra $wa 1 $d w] }
        r  { if {[llength $w] != 2} { done 0 $bad }
             set ra [lindex $w 1]; lappend cyc [list $ra $wa 0 $d r] }
        rw { if {[llength $w] != 4} { done 0 $bad }
             set ra [lindex $w 1]; set wa [lindex $w 2]; set d [expr {"0x[lindex $w 3]"}]
             lappend cyc [list $ra $wa 1 $d rw] }
        n  { lappend cyc [list $ra $wa 0 $d n] }
        hold { for {set i 0} {$i < [lindex $w 1]} {incr i} { lappend cyc [list $ra $wa 0 $d hold] } }
        default { done 0 $bad }
    }
    foreach a [list $ra $wa] { if {$a < 0 || $a >= $WORDS} { done 0 "$bad: address out of range" } }
    if {$d >= (1 << $BITS)} { done 0 "$bad: data wider than $BITS bits" }
}
if {$period eq ""} { done 0 "no period_ns for corner $corner in $vecf" }
set ncyc [llength $cyc]

# ---- (2) the Verilog model on the same cycles ----
set model [file join $root views flit130_ram32x16.v]
set tb [file join $outdir tb.v]
set P $period
set fh [open $tb w]
puts $fh "`timescale 1ns/1ps"
puts $fh "module tb;"
puts $fh "  reg CLK = 0, WE = 0; reg \[[expr {$AW-1}]:0\] WA = 0, RA = 0; reg \[[expr {$BITS-1}]:0\] D = 0;"
puts $fh "  wire \[[expr {$BITS-1}]:0\] Q;"
puts $fh "  flit130_ram32x16 #(.WORDS($WORDS), .BITS($BITS), .AW($AW)) dut (.CLK(CLK), .WE(WE), .WA(WA), .D(D), .RA(RA), .Q(Q));"
puts $fh "  initial begin"
set k 0
foreach c $cyc {
    lassign $c ra wa we d
    puts $fh "    CLK = 0; RA = $ra; WA = $wa; WE = $we; D = $d;"
    puts $fh "    #([expr {$P/2.0 - 1}]); \$display(\"S $k 0 %b\", Q); #1;"
    puts $fh "    CLK = 1;"
    puts $fh "    #([expr {$P/2.0 - 1}]); \$display(\"S $k 1 %b\", Q); #1;"
    incr k
}
puts $fh "    \$finish;"
puts $fh "  end"
puts $fh "endmodule"
close $fh
set vvp [file join $outdir tb.vvp]
if {[catch {exec iverilog -g2005 -o $vvp -s tb $tb $model 2>@1} msg]} { done 0 "iverilog: $msg" }
if {[catch {exec vvp -n $vvp} vout]} { done 0 "vvp: $vout" }
set expect {}
foreach line [split $vout \n] {
    if {[regexp {^S (\d+) (\d) (\S+)$} $line -> c h bits]} { lappend expect $bits }
}
if {[llength $expect] != 2*$ncyc} { done 0 "model gave [llength $expect] samples for $ncyc cycles" }

# ---- (3) SPICE deck ----
if {![file exists $netlist]} { done 0 "no netlist $netlist" }
set fh [open $netlist]; set ntext [read $fh]; close $fh
regsub -all {\n\+} $ntext " " ntext
if {![regexp -line "^\\.subckt $cell (.*)$" $ntext -> plist]} { done 0 "no .subckt $cell in $netlist" }
set nodes {}
foreach p [regexp -all -inline {\S+} $plist] {
    if {[regexp {^([A-Z]+)\[(\d+)\]$} $p -> b i]} { lappend nodes [string tolower $b]$i
    } elseif {$p eq "VPWR"} { lappend nodes vpwr
    } elseif {$p eq "VGND"} { lappend nodes 0
    } elseif {$p in {CLK WE}} { lappend nodes [string tolower $p]
    } else { done 0 "unexpected port $p on .subckt $cell" }
}
foreach need {vpwr 0 clk we} { if {$need ni $nodes} { done 0 "port for $need missing on .subckt $cell" } }
file copy -force $spinit [file join $outdir .spiceinit]
set h [open [file join $outdir .spiceinit] a]; puts $h "set num_threads=1"; close $h
set T [expr {$P * 1e-9}]
set te [expr {$T * $EDGEFR}]
set deck [file join $outdir sim.sp]
set fh [open $deck w]
puts $fh "* $cell $corner VDD=$VDD cycle=${P}ns cycles=$ncyc"
puts $fh ".lib $lib $corner"
puts $fh ".include [file normalize $netlist]"
puts $fh $OPTIONS
puts $fh "VPWR vpwr 0 $VDD"
# PWL of one input from its value per cycle; CLK from the half cycles
proc pwl {vals} {
    global T te VDD
    set pts [list 0 [expr {[lindex $vals 0] * $VDD}]]
    set prev [lindex $vals 0]
    set c 0
    foreach v $vals {
        if {$v != $prev} {
            set t0 [expr {$c * $T / 2.0}]
            lappend pts [format %.6e $t0] [expr {$prev * $VDD}] [format %.6e [expr {$t0 + $te}]] [expr {$v * $VDD}]
            set prev $v
        }
        incr c
    }
    return "PWL([join $pts { }])"
}
set ck {}
foreach c $cyc { lappend ck 0 1 }
puts $fh "VCLK clk 0 [pwl $ck]"
set sig(we) {}
foreach c $cyc { lassign $c ra wa we d; lappend sig(we) $we $we }
puts $fh "VWE we 0 [pwl $sig(we)]"
for {set i 0} {$i < $AW} {incr i} {
    foreach n {ra wa} j {0 1} {
        set v {}
        foreach c $cyc { set b [expr {([lindex $c $j] >> $i) & 1}]; lappend v $b $b }
        puts $fh "V$n$i $n$i 0 [pwl $v]"
    }
}
for {set i 0} {$i < $BITS} {incr i} {
    set v {}
    foreach c $cyc { set b [expr {([lindex $c 3] >> $i) & 1}]; lappend v $b $b }
    puts $fh "Vd$i d$i 0 [pwl $v]"
    puts $fh "CL$i q$i 0 $CLOAD"
}
puts $fh "XDUT [join $nodes { }] $cell"
set tstop [expr {$ncyc * $T}]
set tmax [expr {$T * $STEPFR}]
set save {}
for {set i 0} {$i < $BITS} {incr i} { lappend save v(q$i) }
puts $fh ".control"
puts $fh "save [join $save { }] clk i(VPWR)"
puts $fh "tran [format %.4e $tmax] [format %.6e $tstop] 0 [format %.4e $tmax]"
puts $fh "wrdata [file join $outdir wave.txt] v(clk) i(VPWR) [join $save { }]"
puts $fh "quit"
puts $fh ".endc"
puts $fh ".end"
close $fh
set log [file join $outdir sim.log]
set t0 [clock milliseconds]
set rc [catch {exec sh -c "cd '$outdir' && exec timeout $TIMEOUT ngspice -b '$deck' > '$log' 2>&1"} emsg]
set secs [expr {([clock milliseconds] - $t0) / 1000.0}]
if {$rc && [lindex $::errorCode 0] eq "CHILDSTATUS" && [lindex $::errorCode 2] == 124} {
    done 0 "ngspice did not finish within $TIMEOUT s (see $log)"
}
set fh [open $log]; set ltext [read $fh]; close $fh
foreach line [split $ltext \n] {
    if {[regexp -nocase {^\s*error|fatal|timestep too small|singular matrix|unknown subckt|could not find} $line]} {
        done 0 "ngspice reported '[string trim $line]' (see $log)"
    }
}
set wf [file join $outdir wave.txt]
if {$rc || ![file exists $wf]} { done 0 "ngspice failed (see $log)" }

# ---- (4) compare, timing, energy ----
# wrdata: columns t v(clk) t i t q0 t q1 ... ; read the samples in one pass
set fh [open $wf]
set hi [expr {0.9 * $VDD}]; set lo [expr {0.1 * $VDD}]
set ns [expr {2 * $ncyc}]
set s 0
set tsamp [expr {($s + 1) * $T / 2.0 - $te}]
set prev {}
set qint 0.0; set tprev 0.0; set iprev 0.0
set charge {}   ;# per half cycle
set lastq {}
set tacc 0.0
set rise_t {}
while {[gets $fh line] >= 0 && $s < $ns} {
    set w [regexp -all -inline {\S+} $line]
    set t [lindex $w 0]
    set i [lindex $w 3]
    # supply charge (trapezoid); the source current is negative when it delivers
    set qint [expr {$qint + ($t - $tprev) * (-($i + $iprev) / 2.0)}]
    set tprev $t; set iprev $i
    set q {}
    for {set b 0} {$b < $BITS} {incr b} { lappend q [lindex $w [expr {5 + 2*$b}]] }
    while {$s < $ns && $t >= $tsamp} {
        # sample: the last point at or before tsamp
        set use [expr {$prev eq "" ? $q : $prev}]
        set bits ""
        for {set b [expr {$BITS-1}]} {$b >= 0} {incr b -1} {
            set v [lindex $use $b]
            append bits [expr {$v > $hi ? 1 : ($v < $lo ? 0 : "X")}]
        }
        set e [lindex $expect $s]
        if {$bits ne $e} {
            close $fh
            done 0 [format "cycle %d %s phase: Q expected %s got %s (t = %.1f ns)" [expr {$s/2}] \
                [expr {$s % 2 ? "high" : "low"}] $e $bits [expr {$tsamp*1e9}]]
        }
        lappend charge $qint
        set qint 0.0
        incr s
        set tsamp [expr {($s + 1) * $T / 2.0 - $te}]
    }
    # access time: in high phases, the last time any Q bit is more than 10 % of VDD from the
    # level it ends the phase at (found afterwards from the recorded crossings)
    if {$s % 2 == 1} {
        set e [lindex $expect $s]
        for {set b 0} {$b < $BITS} {incr b} {
            set want [string index $e [expr {$BITS-1-$b}]]
            set v [lindex $q $b]
            if {($want eq "1" && $v < $hi) || ($want eq "0" && $v > $lo)} {
                set dt [expr {$t - (($s - 1) / 2 + 0.5) * $T}]
                if {$dt > $tacc} { set tacc $dt }
            }
        }
    }
    set prev $q
}
close $fh
if {$s < $ns} { done 0 "waveform ended after $s of $ns samples (see $log)" }
# energy per cycle kind (both halves), leakage from hold cycles
array set e {}
array set n {}
set k 0
foreach c $cyc {
    set kind [lindex $c 4]
    set qc [expr {[lindex $charge [expr {2*$k}]] + [lindex $charge [expr {2*$k+1}]]}]
    set e($kind) [expr {[info exists e($kind)] ? $e($kind) + $qc * $VDD : $qc * $VDD}]
    incr n($kind)
    incr k
}
set rep "cycles=$ncyc cycle_ns=$P t_access_ns=[format %.0f [expr {$tacc*1e9}]]"
foreach kind {w r rw n hold} {
    if {[info exists n($kind)]} {
        append rep " E_$kind\_pJ=[format %.3f [expr {$e($kind)/$n($kind)*1e12}]]"
    }
}
if {[info exists n(hold)]} {
    append rep " I_leak_nA=[format %.2f [expr {$e(hold)/$n(hold)/$VDD/$T*1e9}]]"
}
append rep " ngspice_s=[format %.0f $secs]"
set fh [open [file join $outdir result.txt] w]; puts $fh $rep; close $fh
done 1 $rep
