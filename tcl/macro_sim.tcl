# macro_sim.tcl -- functional transient of the flit130_ram16x8 *schematic* netlist (no layout):
# writes and reads through the ports at VDD = 0.5 V, kit section tt, 27 C.
#   usage: tclsh tcl/macro_sim.tcl [OUTDIR]      (default build/macro_sim)
#   env:   MACRO_SIM_TMAX (ns, transient step limit, default 100: a 20 ns run
#          gave the same reads, access within 3 ns and latch margin within 31 ns of 1260, 26 min vs 15), MACRO_SIM_VDD (default 0.5),
#          MACRO_SIM_CYCLES (run only the first N cycles of the table: a quick smoke run),
#          MACRO_SIM_REUSE=1 (judge the data file already in OUTDIR, do not rerun ngspice)
# Netlists sch/flit130_ram16x8.sch with tcl/macro_schnet.tcl, fills spice/macro/ram16x8_tb.sp,
# runs ngspice in OUTDIR and judges the waveforms:
#   - Q = mem[RA] (Q = D polarity, docs/macro.md) at the end of the high phase (access done)
#     and just before the next rising edge (held), every bit within 10 % of its rail,
#     and no Q bit leaves its rail while the output latch holds (low phase);
#   - in each cycle exactly the addressed row's WWL rises (> 90 % VDD) when WE=1, none when WE=0,
#     every other WWL stays below 10 % VDD;
#   - the input latches reopen (lo rises) only after the written word line has fallen (the
#     delay-chain margin that docs/macro.md asks of NDLY).
# Prints numbers and "PASS macro_sim" or "FAIL macro_sim: ..."; exit 0/1.
set root [file normalize [file join [file dirname [info script]] ..]]
proc fail {msg} { puts "FAIL macro_sim: $msg"; exit 1 }

set outdir [file normalize [expr {[llength $argv] ? [lindex $argv 0] : [file join $root build macro_sim]}]]
set VDD  [expr {[info exists env(MACRO_SIM_VDD)]  ? $env(MACRO_SIM_VDD)  : 0.5}]
set TMAX [expr {[info exists env(MACRO_SIM_TMAX)] ? $env(MACRO_SIM_TMAX) : 100}]
source [file join $root tcl pdk.tcl]
if {[pdk::problem] ne ""} { fail [pdk::problem] }
set lib [pdk::lib]
set spinit [pdk::spinit]
foreach f [list $lib $spinit] { if {![file exists $f]} { fail "missing $f" } }

set cell flit130_ram16x8
set WORDS 16; set BITS 8; set AW 4
file mkdir $outdir
if {[catch {exec tclsh [file join $root tcl macro_schnet.tcl] $cell $outdir 2>@1} msg]} { fail "netlist: $msg" }
puts $msg
# ngspice's vector syntax cannot name a node with brackets (v(xram.wwl[0]) is "bad v() syntax"):
# the simulated copy spells every bus bit name[i] as name_i_ (q[5][3] -> q_5__3_); same circuit
set fh [open [file join $outdir $cell.spice]]; set net [read $fh]; close $fh
set simnet [file join $outdir ${cell}_sim.spice]
set fh [open $simnet w]; puts $fh [string map {[ _ ] _} $net]; close $fh
proc sn {n} { string map {[ _ ] _} $n }

# ---- cycle table: WE WA D RA (hex data); cycle c rises at T0 + c*PER
set cycles {
    {1  3 0xA5  0}
    {1 12 0x3C  3}
    {1  0 0x5A 12}
    {1  9 0x96  0}
    {0  3 0x00  3}
    {1  3 0x0F  9}
    {0  0 0xFF  3}
    {0 12 0x00 12}
    {0  5 0xFF  0}
}
set PER 20e-6; set T0 10e-6; set HIGH 10e-6; set EDGE 100e-9
if {[info exists env(MACRO_SIM_CYCLES)]} { set cycles [lrange $cycles 0 [expr {$env(MACRO_SIM_CYCLES) - 1}]] }
set NC [llength $cycles]
set tstop [expr {$T0 + $NC * $PER}]

# PWL: value v(c) for cycle c applied from mid-low before rise c (T0 + c*PER - PER/4)
proc pwl {vals} {
    global PER T0 EDGE VDD
    set s "0 [expr {[lindex $vals 0] * $VDD}]"
    for {set c 1} {$c < [llength $vals]} {incr c} {
        set t [expr {$T0 + $c * $PER - $PER / 4}]
        append s " [format %.9g $t] [expr {[lindex $vals [expr {$c-1}]] * $VDD}]"
        append s " [format %.9g [expr {$t + $EDGE}]] [expr {[lindex $vals $c] * $VDD}]"
    }
    return "PWL($s)"
}
set stim {}
set clk "0 0"
for {set c 0} {$c < $NC} {incr c} {
    set tr [expr {$T0 + $c * $PER}]
    append clk " [format %.9g $tr] 0 [format %.9g [expr {$tr + $EDGE}]] $VDD"
    append clk " [format %.9g [expr {$tr + $HIGH}]] $VDD [format %.9g [expr {$tr + $HIGH + $EDGE}]] 0"
}
lappend stim "VCLK CLK 0 PWL($clk)"
set we {}; foreach cy $cycles { lappend we [lindex $cy 0] }
lappend stim "VWE WE 0 [pwl $we]"
for {set i 0} {$i < $AW} {incr i} {
    set wa {}; set ra {}
    foreach cy $cycles { lappend wa [expr {([lindex $cy 1] >> $i) & 1}]; lappend ra [expr {([lindex $cy 3] >> $i) & 1}] }
    lappend stim "VWA$i WA$i 0 [pwl $wa]" "VRA$i RA$i 0 [pwl $ra]"
}
for {set b 0} {$b < $BITS} {incr b} {
    set d {}; foreach cy $cycles { lappend d [expr {([lindex $cy 2] >> $b) & 1}] }
    lappend stim "VD$b D$b 0 [pwl $d]"
}

# ---- nodes written out
set save {v(CLK)}
for {set b 0} {$b < $BITS} {incr b} { lappend save v(Q$b) }
foreach n {ck ckdel lo ckp} { lappend save v(xram.$n) }
for {set r 0} {$r < $WORDS} {incr r} { lappend save "v(xram.[sn wwl\[$r\]])" }
# not judged, kept in the data file for debugging: latch clock, bit 0 path of row 3
foreach n {lopen lob ckn ral[0] dq[0] db[0] wbl[0] q[3][0] y1[0][0] y2[0][0]} { lappend save "v(xram.[sn $n])" }

set fh [open [file join $root spice macro ram16x8_tb.sp]]; set tb [read $fh]; close $fh
set out [file join $outdir ram16x8.dat]
set reuse [expr {[info exists env(MACRO_SIM_REUSE)] && [file exists $out]}]
if {!$reuse} { file delete -force $out }
set tb [string map [list @LIB@ $lib @NETLIST@ $simnet @VDD@ $VDD \
    @STIM@ [join $stim \n] @TMAX@ ${TMAX}n @TSTOP@ [format %.9g $tstop] \
    @SAVE@ [join $save " "] @WRDATA@ $out] $tb]
set deck [file join $outdir ram16x8_tb.sp]
set fh [open $deck w]; puts $fh $tb; close $fh
file copy -force $spinit [file join $outdir .spiceinit]
set h [open [file join $outdir .spiceinit] a]; puts $h "set num_threads=1"; close $h
set t0 [clock seconds]
set log [file join $outdir ram16x8_tb.log]
if {$reuse} { puts "reusing $out (MACRO_SIM_REUSE)" } elseif {[catch {exec sh -c "cd '$outdir' && exec ngspice -b '$deck' > '$log' 2>&1"} emsg]} { fail "ngspice: $emsg (see $log)" }
set secs [expr {[clock seconds] - $t0}]
if {![file exists $out]} { fail "ngspice wrote no $out (see $log)" }

# ---- read the waveforms: columns time, then the saved vectors in order
set fh [open $out]; set hdr [gets $fh]; set data [read $fh]; close $fh
set names [regexp -all -inline {\S+} $hdr]
set ncol [llength $names]
if {$ncol != [llength $save] + 1} { fail "wrdata header has $ncol columns: $hdr" }
set T {}; array set V {}
foreach line [split $data \n] {
    set w [regexp -all -inline {\S+} $line]
    if {[llength $w] != $ncol} continue
    lappend T [lindex $w 0]
    for {set k 1} {$k < $ncol} {incr k} { lappend V($k) [lindex $w $k] }
}
set col {}
set k 1
foreach s $save { regexp {^v\((.*)\)$} $s -> n; dict set col $n $k; incr k }
proc wave {n} { global V col; return $V([dict get $col $n]) }
proc at {n t} {
    global T
    set w [wave $n]
    set i [lsearch -sorted -real -bisect $T $t]
    if {$i < 0} { return [lindex $w 0] }
    if {$i >= [llength $T] - 1} { return [lindex $w end] }
    set ta [lindex $T $i]; set tb [lindex $T [expr {$i+1}]]
    set va [lindex $w $i]; set vb [lindex $w [expr {$i+1}]]
    return [expr {$tb > $ta ? $va + ($vb - $va) * ($t - $ta) / ($tb - $ta) : $va}]
}
proc range {n t1 t2} {
    global T
    set w [wave $n]; set lo 1e9; set hi -1e9
    set i [lsearch -sorted -real -bisect $T $t1]; if {$i < 0} { set i 0 }
    for {} {$i < [llength $T] && [lindex $T $i] <= $t2} {incr i} {
        set v [lindex $w $i]
        if {$v < $lo} { set lo $v }; if {$v > $hi} { set hi $v }
    }
    return [list $lo $hi]
}
# first crossing of VDD/2 in direction dir (rise/fall) in [t1, t2], linear interpolation; {} if none
proc cross {n dir t1 t2} {
    global T VDD
    set w [wave $n]; set th [expr {$VDD / 2}]
    set i [lsearch -sorted -real -bisect $T $t1]; if {$i < 0} { set i 0 }
    for {} {$i < [llength $T] - 1 && [lindex $T $i] <= $t2} {incr i} {
        set va [lindex $w $i]; set vb [lindex $w [expr {$i+1}]]
        if {($dir eq "rise" && $va < $th && $vb >= $th) || ($dir eq "fall" && $va > $th && $vb <= $th)} {
            set ta [lindex $T $i]; set tb [lindex $T [expr {$i+1}]]
            set tx [expr {$ta + ($th - $va) * ($tb - $ta) / ($vb - $va)}]
            if {$tx >= $t1 && $tx <= $t2} { return $tx }
        }
    }
    return {}
}
proc hex {bits} { set v 0; foreach {b x} $bits { if {$x} { set v [expr {$v | (1 << $b)}] } }; format 0x%02X $v }

# ---- judge, cycle by cycle
set errs {}
array set mem {}
set acc {}; set margins {}; set dlys {}
puts [format "%-3s %-3s %-3s %-5s %-3s | %-6s %-6s %-6s | %s" cyc WE WA D RA want Q@hi Q@lo notes]
for {set c 0} {$c < $NC} {incr c} {
    lassign [lindex $cycles $c] we wa d ra
    set tr [expr {$T0 + $c * $PER}]
    set trm [expr {$tr + $EDGE / 2}]
    set notes {}
    # word lines
    for {set r 0} {$r < $WORDS} {incr r} {
        lassign [range "xram.[sn wwl\[$r\]]" [expr {$tr - $PER/4}] [expr {$tr + 3*$PER/4 - 1e-9}]] lo hi
        if {$we && $r == $wa} {
            if {$hi < 0.9 * $VDD} { lappend errs "cycle $c: wwl\[$r\] peaks at [format %.3f $hi] V, not written" }
        } elseif {$hi > 0.1 * $VDD} { lappend errs "cycle $c: unaddressed wwl\[$r\] reaches [format %.3f $hi] V" }
    }
    # delay chain: ck fall -> ckdel fall; written WWL fall -> lo rise (latches reopen)
    set tf [expr {$tr + $HIGH}]
    set ckf [cross xram.ck fall $tf [expr {$tf + $PER/2}]]
    set cdf [cross xram.ckdel fall $tf [expr {$tf + $PER/2}]]
    set lor [cross xram.lo rise $tf [expr {$tf + $PER/2}]]
    if {$ckf ne {} && $cdf ne {}} { lappend dlys [expr {($cdf - $ckf) * 1e9}] }
    if {$lor eq {}} { lappend errs "cycle $c: input latches never reopen (lo does not rise) after the falling edge" }
    if {$we} {
        set wf [cross "xram.[sn wwl\[$wa\]]" fall $tf [expr {$tf + $PER/2}]]
        if {$wf eq {}} { lappend errs "cycle $c: wwl\[$wa\] does not fall in the low phase" } elseif {$lor ne {}} {
            set m [expr {($lor - $wf) * 1e9}]
            lappend margins $m
            append notes [format "wwl fall->lo rise %.0f ns; " $m]
            if {$m <= 0} { lappend errs "cycle $c: input latches reopen [format %.0f [expr {-$m}]] ns BEFORE wwl\[$wa\] falls" }
        }
    }
    # the model: the read sees the memory before this cycle's write (never the same address here)
    set want {}
    if {[info exists mem($ra)]} { set want $mem($ra) }
    if {$we} { set mem($wa) $d }
    set qh {}; set ql {}
    for {set b 0} {$b < $BITS} {incr b} {
        lappend qh $b [expr {[at Q$b [expr {$tr + $HIGH - 0.5e-6}]] > $VDD / 2}]
        lappend ql $b [expr {[at Q$b [expr {$tr + $PER - 0.5e-6}]] > $VDD / 2}]
    }
    if {$want ne {}} {
        set tacc 0
        for {set b 0} {$b < $BITS} {incr b} {
            set x [expr {($want >> $b) & 1}]
            foreach {tt lbl} [list [expr {$tr + $HIGH - 0.5e-6}] "end of high" [expr {$tr + $PER - 0.5e-6}] "before next rise"] {
                set v [at Q$b $tt]
                if {($x && $v < 0.9 * $VDD) || (!$x && $v > 0.1 * $VDD)} {
                    lappend errs "cycle $c: Q\[$b\] = [format %.3f $v] V at $lbl, want $x (RA=$ra)"
                }
            }
            # held through the low phase
            lassign [range Q$b [expr {$tr + $HIGH + 2 * $EDGE}] [expr {$tr + $PER - 1e-9}]] lo hi
            if {($x && $lo < 0.9 * $VDD) || (!$x && $hi > 0.1 * $VDD)} {
                lappend errs "cycle $c: Q\[$b\] leaves its rail in the low phase ([format %.3f $lo]..[format %.3f $hi] V)"
            }
            # access: the last VDD/2 crossing of this bit within the high phase
            foreach dir {rise fall} {
                set t1 $tr
                while {[set tx [cross Q$b $dir $t1 [expr {$tr + $HIGH}]]] ne {}} {
                    set tacc [expr {max($tacc, $tx - $trm)}]; set t1 [expr {$tx + 1e-12}]
                }
            }
        }
        lappend acc [expr {$tacc * 1e9}]
        append notes [format "access %.0f ns" [expr {$tacc * 1e9}]]
        set wants [format 0x%02X $want]
    } else { set wants "--" }
    puts [format "%-3d %-3d %-3d 0x%02X %-3d | %-6s %-6s %-6s | %s" $c $we $wa $d $ra $wants [hex $qh] [hex $ql] $notes]
}
proc stat {l} { if {![llength $l]} { return "n/a" }; format "min %.0f max %.0f" [tcl::mathfunc::min {*}$l] [tcl::mathfunc::max {*}$l] }
puts "VDD=$VDD V, tt, 27 C, period [expr {$PER*1e6}] us (CLK high [expr {$HIGH*1e6}] us), step limit ${TMAX} ns, ngspice ${secs} s"
puts "read access (CLK rise 50% -> last Q bit 50%), ns: [stat $acc]"
puts "delay chain ck fall -> ckdel fall (NDLY clkbufs), ns: [stat $dlys]"
puts "margin written WWL fall -> lo rise (input latches reopen), ns: [stat $margins]"
if {[llength $errs]} {
    foreach e [lrange $errs 0 19] { puts "  $e" }
    fail "[llength $errs] errors (waveforms: $out)"
}
puts "PASS macro_sim $cell: [llength $acc] reads return what was written, only addressed WWLs fire"
exit 0
