# flit130 Liberty writer for the macro (tclsh): one ngspice session per corner on the macro's
# Magic extraction with parasitic C, clocked as the Verilog model's specify block says.
#   usage: tclsh char/macro_liberty.tcl CORNER OUT.lib WORKDIR -cell NAME PEX LEF VERILOG
#          -leaves DIR -leaflib LEAVES.lib ?-dryrun?
#   PEX      build/macro/<NAME>/<NAME>_pex.spice;  LEF: its LEF (area);  VERILOG: views/<NAME>.v
#   DIR      folder with <leaf>/<leaf>_lvs.spice of the leaves (to find leaf ports inside the
#            flattened extraction);  LEAVES.lib: the leaves' Liberty of the same corner
#
# One transient, the clock of the specify block (high tHIGH, low tLOW; inputs change mid-low at
# char::cslew):
#   c0  write word 0 = 0x5555..  (WE=1, WA=0)            c1  write word 1 = 0xAAAA.., read word 0
#   c2..c4 reads of word 1, word 0, word 1 (every Q bit switches each cycle: bits 2k and 2k+1
#          switch opposite ways and share the load char::loads[k mod 3]), one cycle at each CLK
#          transition of char::slews;  then CLK held low (leakage at the end)
# Measured here: CLK->Q (NLDM: CLK transition x load, worst bit per point, both Q edges),
# Q transition, energy per cycle (write c1, read c3 at char::cslew) from VDD, pin
# capacitance (charge of each input source over its edges / VDD), leakage (mean VDD current at
# the end of the quiet period), and the internal delays the constraints are built from:
#   t_close = CLK rise -> the input latches' clock (lo) falling, at the CLK transition char::cslew
#   t_open  = CLK fall -> lo rising;  t_ck = CLK rise/fall -> the output latches' clock rising/falling
# Constraints, composed from those measured delays and the leaves' Liberty of the same corner (the
# input latches are flit130_addrlatch cells whose D is the pin's own node and whose clocks are one
# node shared by all of them, which this script checks in the extraction; C-only extraction: no
# wire delay between a pin and its latch):
#   setup_rising(X) = setup_falling(addrlatch D) - t_close;  hold_rising(X) = hold_falling + t_close
#   min_pulse_width_high = max(slowest Q settling (90 %) after CLK rise,
#                              bitcell min_pulse_width_high + |t_ck rise - t_ck fall|)
#   min_pulse_width_low  = addrlatch min_pulse_width_high + t_open - t_close
set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root char cells.tcl]
source [file join $root char libparse.tcl]
proc die {m} { puts stderr "macro_liberty: $m"; exit 1 }
proc slurp {f} { set h [open $f]; set t [read $h]; close $h; return $t }
proc num {v} { format %.6g $v }
lassign $argv corner outlib work
set rest [lrange $argv 3 end]
while {[llength $rest]} {
    set rest [lassign $rest k]
    switch -- $k {
        -cell { set rest [lassign $rest cell pex lef vfile] }
        -leaves { set rest [lassign $rest leafdir] }
        -leaflib { set rest [lassign $rest leaflib] }
        -dryrun { set dryrun 1 }
        default { die "unknown argument $k" }
    }
}
foreach v {cell pex lef vfile leafdir leaflib} { if {![info exists $v]} { die "missing -$v" } }
foreach f [list $pex $lef $vfile $leaflib] { if {![file exists $f]} { die "no file $f" } }
if {![info exists env(PDK_ROOT)]} { set env(PDK_ROOT) /opt/pdk }
set pdk [file join $env(PDK_ROOT) sky130A]
set VDD $char::VDD
file mkdir $work
set work [file normalize $work]

# ---- the model: ports, buses, clocking ----
set vt [slurp $vfile]
regsub -all {//[^\n]*} $vt "" vtc
foreach n {tHIGH tLOW} {
    if {![regexp "specparam\\s+$n\\s*=\\s*(\[0-9.\]+)" $vt -> sp($n)]} { die "no specparam $n in $vfile" }
}
set params [dict create]
foreach {- n v} [regexp -all -inline {parameter\s+(\w+)\s*=\s*(\d+)} $vtc] { dict set params $n $v }
set dirs [dict create]; set width [dict create]
foreach {- kw rng names} [regexp -all -inline {\m(input|output)\s+(\[[^]]*\])?\s*([A-Za-z_][\w\s,]*?);} $vtc] {
    set w 1
    if {$rng ne ""} {
        regexp {\[\s*(\w+)\s*-\s*1\s*:\s*0\s*\]} $rng -> pn
        set w [dict get $params $pn]
    }
    foreach n [split $names ,] { set n [string trim $n]; dict set dirs $n $kw; dict set width $n [expr {$rng eq "" ? 0 : $w}] }
}
foreach need {CLK WE WA RA D Q} { if {![dict exists $dirs $need]} { die "model has no port $need" } }
set BITS [dict get $width D]; set AW [dict get $width WA]
proc bits {n} { set w [dict get $::width $n]; if {$w == 0} { return [list $n] }; set o {}; for {set i 0} {$i < $w} {incr i} { lappend o "$n\[$i\]" }; return $o }
set P [expr {($sp(tHIGH) + $sp(tLOW)) * 1e-9}]
set TH [expr {$sp(tHIGH) * 1e-9}]

# ---- the extraction: ports, and the leaf ports of the input and output latches ----
set pex [char::canon $pex $work]
set nt [slurp $pex]
regsub -all {\n\+} $nt " " nt
if {![regexp -line "^\\.subckt $cell (.*)$" $nt -> pl]} { die "no .subckt $cell in $pex" }
set ports [regexp -all -inline {\S+} $pl]
foreach n [dict keys $dirs] { foreach b [bits $n] { if {$b ni $ports} { die "port $b is not on .subckt $cell" } } }
# devices: {model gate drain source}
set devs {}
foreach l [split $nt \n] {
    if {[regexp {^X\S*\s+(\S+)\s+(\S+)\s+(\S+)\s+\S+\s+(sky130_fd_pr__\S+)} $l -> d g s m]} { lappend devs [list $m $g $d $s] }
}
# leaf port -> node of instance inst, from the leaf's own extraction: each device of the leaf is
# known in the instance by its model and its source/drain (internal nodes by their local name,
# rails by name, other ports as wildcards); a port's node is the gate that every device the port
# gates has in the instance
proc sig {m d s inst} {
    set t {}
    foreach x [list $d $s] {
        if {[string first / $x] >= 0} { lappend t "I:[lindex [split $x /] end]" } elseif {$x in {VPWR VGND}} { lappend t "R:$x" } else { lappend t "*" }
    }
    return [list $m [lsort $t]]
}
proc leafports {leaf inst} {
    global devs leafdir
    set lt [slurp [file join $leafdir $leaf ${leaf}_lvs.spice]]
    # the instance's devices by signature
    set isig [dict create]
    foreach md $devs {
        lassign $md m g d s
        if {![string match "$inst/*" $d] && ![string match "$inst/*" $s]} continue
        set x {}
        foreach y [list $d $s] { lappend x [expr {[string match "$inst/*" $y] ? $y : ([string match "*/*" $y] ? "EXT" : $y)}] }
        dict lappend isig [sig $m {*}[lmap y $x { expr {$y eq "EXT" ? "EXT" : $y} }] $inst] $g
    }
    set cand [dict create]
    foreach l [split $lt \n] {
        if {![regexp {^X\S*\s+(\S+)\s+(\S+)\s+(\S+)\s+\S+\s+(sky130_fd_pr__\S+)} $l -> d g s m]} continue
        if {[string first / $g] >= 0 || $g in {VPWR VGND}} continue
        set k [sig $m $d $s $inst]
        if {![dict exists $isig $k]} continue
        set gs [lsort -unique [lmap x [dict get $isig $k] { if {[string match "$inst/*" $x]} continue; set x }]]
        if {[dict exists $cand $g]} {
            set keep {}
            foreach x [dict get $cand $g] { if {$x in $gs} { lappend keep $x } }
            dict set cand $g $keep
        } else {
            dict set cand $g $gs
        }
    }
    set map [dict create]
    dict for {g xs} $cand { if {[llength $xs] == 1} { dict set map $g [lindex $xs 0] } }
    return $map
}
# the input latch of a pin: the addrlatch instance with a device gated by the pin
proc latch_of {pin} {
    global devs
    foreach md $devs {
        lassign $md m g d s
        if {$g ne $pin} continue
        foreach t [list $d $s] { if {[regexp {^(flit130_addrlatch_\d+)/} $t -> inst]} { return $inst } }
    }
    return ""
}
set inpins [concat [bits WA] [bits RA] [bits WE] [bits D]]
set clknodes {}
foreach p $inpins {
    set inst [latch_of $p]
    if {$inst eq ""} { die "input $p does not drive an flit130_addrlatch directly" }
    set m [leafports flit130_addrlatch $inst]
    if {![dict exists $m D] || [dict get $m D] ne $p} { die "input $p: latch $inst has D = [expr {[dict exists $m D] ? [dict get $m D] : "?"}]" }
    foreach k {CLK CLKB} { if {![dict exists $m $k]} { die "latch $inst: no $k found" } }
    lappend clknodes [list [dict get $m CLK] [dict get $m CLKB]]
}
set clknodes [lsort -unique $clknodes]
if {[llength $clknodes] != 1} { die "the input latches do not share one clock pair: $clknodes" }
lassign [lindex $clknodes 0] lo lob
# an output latch's clock (ckp)
set ckp ""
foreach md $devs {
    lassign $md m g d s
    foreach t [list $d $s] {
        if {[regexp {^(flit130_outlatch_\d+)/} $t -> inst]} {
            set om [leafports flit130_outlatch $inst]
            if {[dict exists $om CLK]} { set ckp [dict get $om CLK]; break }
        }
    }
    if {$ckp ne ""} break
}
if {$ckp eq ""} { die "no flit130_outlatch clock found in the extraction" }
puts "macro_liberty: input latches clocked by $lo / $lob, output latches by $ckp"

# ---- stimulus ----
proc r {s} { expr {$s * 1e-9 / 0.6} }
set rc [r $char::cslew]
set T0 [expr {$P / 2.0}]
set E {}
for {set k 0} {$k < 5} {incr k} { lappend E [expr {$T0 + $k * $P}] }
set tq [expr {[lindex $E 4] + 2 * $P}]   ;# end: after the quiet time
# CLK transition per cycle: c2, c3, c4 the three of char::slews; c0, c1 char::cslew
set cs [list $char::cslew $char::cslew {*}$char::slews]
set ck [list 0 0]
foreach e $E s $cs {
    set rr [r $s]
    if {$TH <= $rr} { die "CLK transition $s ns is longer than the high time" }
    lappend ck [num [expr {$e - $rr/2}]] 0 [num [expr {$e + $rr/2}]] $VDD \
               [num [expr {$e + $TH - $rr/2}]] $VDD [num [expr {$e + $TH + $rr/2}]] 0
}
# input values per cycle (applied mid-low before the cycle's edge)
proc word {v} { set o {}; for {set b 0} {$b < $::BITS} {incr b} { lappend o [expr {($v >> ($b % 16)) & 1}] }; return $o }
set p5 [word 0x5555]; set pa [word 0xAAAA]
set cyc {}
#            WE WA RA D
lappend cyc [list 1 0 0 $p5]
lappend cyc [list 1 1 0 $pa]
foreach k {2 3 4} { lappend cyc [list 0 1 [expr {$k % 2 ? 0 : 1}] $pa] }
proc addrbits {v w} { set o {}; for {set i 0} {$i < $w} {incr i} { lappend o [expr {($v >> $i) & 1}] }; return $o }
array set wave {}
foreach p $inpins { set wave($p) {} }
foreach c $cyc e $E {
    lassign $c we wa ra dv
    set vals [dict create WE $we]
    foreach p [bits WA] v [addrbits $wa $AW] { dict set vals $p $v }
    foreach p [bits RA] v [addrbits $ra $AW] { dict set vals $p $v }
    foreach p [bits D] v $dv { dict set vals $p $v }
    foreach p $inpins { lappend wave($p) [list [expr {$e - $P/2}] [dict get $vals $p]] }
}
proc pwl {ev} {
    set v0 [lindex $ev 0 1]
    set pts [list 0 [expr {$v0 * $::VDD}]]
    set prev $v0
    foreach x [lrange $ev 1 end] {
        lassign $x t v
        if {$v == $prev} continue
        lappend pts [num [expr {$t - $::rc/2}]] [expr {$prev * $::VDD}] [num [expr {$t + $::rc/2}]] [expr {$v * $::VDD}]
        set prev $v
    }
    return $pts
}
proc nd {p} { string map {[ _ ] ""} [string tolower $p] }
set qbits [bits Q]
proc qload {b} { lindex $::char::loads [expr {($b / 2) % [llength $::char::loads]}] }

set deck [file join $work mchar_$corner.sp]
set D {}
lappend D "* $cell characterisation, corner $corner, VDD $VDD V, $char::TEMP C (char/macro_liberty.tcl)"
lappend D ".lib [file join $pdk libs.tech combined sky130.lib.spice] $corner"
lappend D ".include [file normalize $pex]"
lappend D $char::options
lappend D ".temp $char::TEMP"
lappend D "vdd vpwr 0 $VDD"
lappend D "vclk clk 0 pwl([join $ck { }])"
foreach p $inpins { lappend D "v[nd $p] [nd $p] 0 pwl([join [pwl $wave($p)] { }])" }
set conn {}
foreach p $ports {
    if {$p eq "VPWR"} { lappend conn vpwr } elseif {$p eq "VGND"} { lappend conn 0 } else { lappend conn [nd $p] }
}
lappend D "xm [join $conn { }] $cell"
foreach q $qbits b [lsort -integer [lmap q $qbits { regexp {\[(\d+)\]} $q -> i; set i }]] { lappend D "c[nd $q] [nd $q] 0 [qload $b]f" }
set save [list v(clk) "v(xm.$lo)" "v(xm.$ckp)" i(vdd)]
foreach q $qbits { lappend save v([nd $q]) }
foreach p $inpins { lappend save i(v[nd $p]) }
lappend save i(vclk)
lappend D ".save [join $save { }]"

set C {".control" "set noaskquit"}
set tstop [expr {$tq}]
set tmax [expr {$tstop / double($char::tdiv)}]
lappend C "tran [num $tmax] [num $tstop] 0 [num $tmax]" "rusage time totiter"
set vh [expr {$VDD/2}]
array set mn {}; set nm 0
proc meas {what line} { global nm mn C; incr nm; set mn(m$nm) $what; lappend C "meas tran m$nm $line" }
# read cycles 2..4: every Q bit
for {set k 2} {$k <= 4} {incr k} {
    set e [lindex $E $k]
    set t0 [num [expr {$e - $P/2}]]
    foreach q $qbits {
        regexp {\[(\d+)\]} $q -> b
        # word 1 (0xAAAA..) is read in even cycles: bit b rises when it is 1 in 0xAAAA
        set rises [expr {[lindex $pa $b] == ($k % 2 == 0)}]
        set OD [expr {$rises ? "RISE" : "FALL"}]
        meas [list d $k $b $rises] "TRIG v(clk) VAL=$vh RISE=1 TD=$t0 TARG v([nd $q]) VAL=$vh $OD=1 TD=$t0"
        if {$rises} { set a [expr {0.2*$VDD}]; set z [expr {0.8*$VDD}] } else { set a [expr {0.8*$VDD}]; set z [expr {0.2*$VDD}] }
        meas [list s $k $b $rises] "TRIG v([nd $q]) VAL=$a $OD=1 TD=$t0 TARG v([nd $q]) VAL=$z $OD=1 TD=$t0"
        set z9 [expr {$rises ? 0.9*$VDD : 0.1*$VDD}]
        meas [list settle $k $b $rises] "TRIG v(clk) VAL=$vh RISE=1 TD=$t0 TARG v([nd $q]) VAL=$z9 $OD=1 TD=$t0"
        meas [list final $k $b $rises] "FIND v([nd $q]) AT=[num [expr {$e + $P/2 - $P*0.01}]]"
    }
}
# internal delays at the nominal transition (cycles 1 and 3: char::cslew)
foreach k {1 3} {
    set e [lindex $E $k]; set t0 [num [expr {$e - $P/2}]]
    meas [list tclose $k] "TRIG v(clk) VAL=$vh RISE=1 TD=$t0 TARG v(xm.$lo) VAL=$vh FALL=1 TD=$t0"
    meas [list topen $k] "TRIG v(clk) VAL=$vh FALL=1 TD=$t0 TARG v(xm.$lo) VAL=$vh RISE=1 TD=$t0"
    meas [list tckr $k] "TRIG v(clk) VAL=$vh RISE=1 TD=$t0 TARG v(xm.$ckp) VAL=$vh RISE=1 TD=$t0"
    meas [list tckf $k] "TRIG v(clk) VAL=$vh FALL=1 TD=$t0 TARG v(xm.$ckp) VAL=$vh FALL=1 TD=$t0"
}
# energy per cycle (edge - P/2 to edge + P/2)
foreach {name k} {write 1 read 3} {
    set e [lindex $E $k]
    meas [list energy $name] "INTEG i(vdd) FROM=[num [expr {$e - $P/2}]] TO=[num [expr {$e + $P/2}]]"
}
# pin charge over each input's edges in cycles 0..1 (window: the low half-period around them)
foreach p $inpins {
    foreach k {1} {
        set e [lindex $E $k]
        meas [list charge $p $k] "INTEG i(v[nd $p]) FROM=[num [expr {$e - $P}]] TO=[num [expr {$e - $P/4}]]"
    }
}
meas [list charge CLK 1] "INTEG i(vclk) FROM=[num [expr {[lindex $E 1] - $P/4}]] TO=[num [expr {[lindex $E 1] + $P/4}]]"
# leakage: the last half period of the quiet time
meas [list leak] "AVG i(vdd) FROM=[num [expr {$tq - $P/2}]] TO=[num $tq]"
lappend C "echo MCHAR_DONE" "quit" ".endc"
set fh [open $deck w]; puts $fh [join $D \n]; puts $fh [join $C \n]; puts $fh ".end"; close $fh
file copy -force [file join $pdk libs.tech ngspice spinit] [file join $work .spiceinit]
set h [open [file join $work .spiceinit] a]; puts $h "set num_threads=1"; close $h
if {[info exists dryrun]} { puts "macro_liberty: deck $deck written (-dryrun)"; exit 0 }
set log [file join $work mchar_$corner.log]
puts "macro_liberty: $corner: one transient of [num [expr {$tstop*1e6}]] us on [file tail $pex] ..."
flush stdout
set t0 [clock seconds]
catch {exec sh -c "cd '$work' && exec ngspice -b '[file tail $deck]' > '[file tail $log]' 2>&1"}
set secs [expr {[clock seconds] - $t0}]
set L [slurp $log]
if {![regexp {MCHAR_DONE} $L]} { die "ngspice did not finish (see $log)" }
foreach line [split $L \n] {
    if {[regexp -nocase {^\s*(error|fatal)|timestep too small|singular matrix|unknown subckt} $line]} { die "ngspice: '[string trim $line]' (see $log)" }
}
set h [open [file join $work mchar_$corner.time] w]; puts $h $secs; close $h
array set R {}
foreach line [split $L \n] {
    if {[regexp {^(m\d+)\s+=\s+(\S+)} $line -> n v] && [info exists mn($n)]} {
        if {![string is double -strict $v]} { die "measurement $n ($mn($n)) = $v" }
        set R($mn($n)) $v
    }
}
foreach n [array names mn] { if {![info exists R($mn($n))]} { die "measurement $n ($mn($n)) failed (see $log)" } }
# every read must have ended at the right value
foreach key [array names R] {
    lassign $key what k b rises
    if {$what ne "final"} continue
    if {($rises && $R($key) < 0.9*$VDD) || (!$rises && $R($key) > 0.1*$VDD)} { die "read cycle $k: Q\[$b\] ended at $R($key) V" }
}

# ---- numbers ----
proc ns {v} { format %.4f [expr {$v * 1e9}] }
set ls $char::loads
# table[slew i][load j] = worst bit (largest) delay for an edge
proc table {what rises} {
    global R qbits ls char::slews
    set rows {}
    foreach i {0 1 2} {
        set row {}
        foreach l $ls {
            set worst ""
            foreach k [list [expr {2 + $i}]] {
                foreach q $qbits {
                    regexp {\[(\d+)\]} $q -> b
                    if {[qload $b] != $l} continue
                    set key [list $what $k $b $rises]
                    if {![info exists R($key)]} continue
                    if {$worst eq "" || $R($key) > $worst} { set worst $R($key) }
                }
            }
            if {$worst eq ""} { die "no $what sample for slew [lindex $char::slews $i], load $l, rise $rises" }
            lappend row [ns $worst]
        }
        lappend rows "\"[join $row {, }]\""
    }
    join $rows ", \\\n              "
}
set tclose [expr {max($R([list tclose 1]), $R([list tclose 3]))}]
set topen [expr {max($R([list topen 1]), $R([list topen 3]))}]
set dck [expr {max(abs($R([list tckr 1]) - $R([list tckf 1])), abs($R([list tckr 3]) - $R([list tckf 3])))}]
# the leaves' Liberty of this corner
set LL [lindex [lib::parse [slurp $leaflib]] 0 3]
proc leafval {c pin what args} {
    set cb [lindex [lib::group $::LL cell $c] 3]
    set pg [lindex [lib::group $cb pin $pin] 3]
    if {$what eq "mpw"} { return [lib::attr $pg min_pulse_width_high] }
    foreach t [lib::groups $pg timing] {
        if {[lib::attr [lindex $t 3] timing_type] eq $what} {
            return [lmap g {rise_constraint fall_constraint} { lindex [lib::table [lib::group [lindex $t 3] $g scalar]] 0 0 }]
        }
    }
    die "no $what on $c/$pin in the leaves' Liberty"
}
lassign [leafval flit130_addrlatch D setup_falling] sur suf
lassign [leafval flit130_addrlatch D hold_falling] hor hof
set tcl_ns [expr {$tclose * 1e9}]
set su [list [format %.4f [expr {$sur - $tcl_ns}]] [format %.4f [expr {$suf - $tcl_ns}]]]
set ho [list [format %.4f [expr {$hor + $tcl_ns}]] [format %.4f [expr {$hof + $tcl_ns}]]]
set settle_max 0
foreach key [array names R] { if {[lindex $key 0] eq "settle" && [lindex $key 1] == 3} { set settle_max [expr {max($settle_max, $R($key))}] } }
set mpwh [format %.4f [expr {max($settle_max * 1e9, [leafval flit130_bitcell WWL mpw] + $dck * 1e9)}]]
set mpwl [format %.4f [expr {[leafval flit130_addrlatch CLK mpw] + ($topen - $tclose) * 1e9}]]
set ew [format %.4f [expr {-$R([list energy write]) * $VDD * 1e15}]]
set er [format %.4f [expr {-$R([list energy read]) * $VDD * 1e15}]]
set leak [format %.4f [expr {-$R([list leak]) * $VDD * 1e12}]]
array set cap {}
foreach p [concat $inpins CLK] { set cap($p) [format %.4f [expr {abs($R([list charge $p 1])) / $VDD * 1e15}]] }
regexp {SIZE ([0-9.]+) BY ([0-9.]+) ;} [slurp $lef] -> lw lh

# ---- Liberty ----
set opc "${corner}_0p50v_25c"
set L {}
lappend L "/* $cell, corner $corner (kit section '$corner' of libs.tech/combined/sky130.lib.spice), VDD $VDD V, $char::TEMP C."
lappend L "   Written by char/macro_liberty.tcl from one ngspice session on the Magic extraction with parasitic C,"
lappend L "   clock high $sp(tHIGH) ns / low $sp(tLOW) ns as in [file tail $vfile]. Units: ns, fF, V, fJ, pW."
lappend L "   CLK->Q measured (worst bit per table point). Constraints composed from measured macro delays"
lappend L "   (CLK rise -> input-latch clock fall [ns $tclose] ns; CLK fall -> rise [ns $topen] ns) and the leaves' Liberty: see char/macro_liberty.tcl. */"
lappend L "library (${cell}__$opc) {"
foreach l {"delay_model : table_lookup;" "time_unit : \"1ns\";" "voltage_unit : \"1V\";" "current_unit : \"1uA\";"
           "pulling_resistance_unit : \"1kohm\";" "leakage_power_unit : \"1pW\";" "capacitive_load_unit (1, ff);"} { lappend L "  $l" }
lappend L "  nom_process : 1;" "  nom_voltage : $VDD;" "  nom_temperature : $char::TEMP;"
lappend L "  operating_conditions ($opc) { process : 1; voltage : $VDD; temperature : $char::TEMP; }"
lappend L "  default_operating_conditions : $opc;"
lappend L "  voltage_map (VPWR, $VDD);" "  voltage_map (VGND, 0);"
foreach {k v} {input_threshold_pct_rise 50 input_threshold_pct_fall 50 output_threshold_pct_rise 50
               output_threshold_pct_fall 50 slew_lower_threshold_pct_rise 20 slew_upper_threshold_pct_rise 80
               slew_lower_threshold_pct_fall 20 slew_upper_threshold_pct_fall 80 slew_derate_from_library 1.0} { lappend L "  $k : $v;" }
set i1 [join [lmap s $char::slews { format %.4f $s }] ", "]
set i2 [join [lmap l $char::loads { format %.4f $l }] ", "]
lappend L "  lu_table_template (delay_template) { variable_1 : input_net_transition; variable_2 : total_output_net_capacitance; index_1 (\"$i1\"); index_2 (\"$i2\"); }"
foreach b {WA RA D Q} {
    set w [dict get $width $b]
    lappend L "  type (${b}_type) { base_type : array; data_type : bit; bit_width : $w; bit_from : [expr {$w-1}]; bit_to : 0; downto : true; }"
}
lappend L "  cell ($cell) {"
lappend L "    area : [format %.4f [expr {$lw * $lh}]];"
lappend L "    interface_timing : true;"
lappend L "    cell_leakage_power : $leak;"
lappend L "    pg_pin (VPWR) { voltage_name : VPWR; pg_type : primary_power; }"
lappend L "    pg_pin (VGND) { voltage_name : VGND; pg_type : primary_ground; }"
lappend L "    pin (CLK) {" "      direction : input;" "      clock : true;" "      capacitance : $cap(CLK);"
lappend L "      min_pulse_width_high : $mpwh;" "      min_pulse_width_low : $mpwl;"
lappend L "      internal_power () { when : \"WE\"; rise_power (scalar) { values (\"$ew\"); } fall_power (scalar) { values (\"0\"); } }"
lappend L "      internal_power () { when : \"!WE\"; rise_power (scalar) { values (\"$er\"); } fall_power (scalar) { values (\"0\"); } }"
lappend L "    }"
proc constraint_groups {} {
    global su ho
    set g {}
    foreach {ty v} [list setup_rising $su hold_rising $ho] {
        lappend g "      timing () {" "        related_pin : \"CLK\";" "        timing_type : $ty;"
        lappend g "        rise_constraint (scalar) { values (\"[lindex $v 0]\"); }" "        fall_constraint (scalar) { values (\"[lindex $v 1]\"); }" "      }"
    }
    return $g
}
proc pincap {pins} { format %.4f [tcl::mathfunc::max {*}[lmap p $pins { set ::cap($p) }]] }
lappend L "    pin (WE) {" "      direction : input;" "      capacitance : $cap(WE);"
set L [concat $L [constraint_groups]]
lappend L "    }"
foreach b {WA RA D} {
    lappend L "    bus ($b) {" "      bus_type : ${b}_type;" "      direction : input;" "      capacitance : [pincap [bits $b]];"
    set L [concat $L [constraint_groups]]
    lappend L "    }"
}
lappend L "    bus (Q) {" "      bus_type : Q_type;" "      direction : output;" "      max_capacitance : [format %.4f [lindex $char::loads end]];"
lappend L "      timing () {" "        related_pin : \"CLK\";" "        timing_type : rising_edge;" "        timing_sense : non_unate;"
lappend L "        cell_rise (delay_template) { values ( \\\n              [table d 1] ); }"
lappend L "        rise_transition (delay_template) { values ( \\\n              [table s 1] ); }"
lappend L "        cell_fall (delay_template) { values ( \\\n              [table d 0] ); }"
lappend L "        fall_transition (delay_template) { values ( \\\n              [table s 0] ); }"
lappend L "      }" "    }"
lappend L "  }" "}"
file mkdir [file dirname $outlib]
set h [open $outlib w]; puts $h [join $L \n]; close $h
puts "macro_liberty: $corner: ngspice $secs s; wrote $outlib (energy write $ew fJ, read $er fJ per cycle; leakage $leak pW)"
