# flit130 Liberty writer for the macro (tclsh), from the numbers of the macro's extracted transient
# (macro/simcheck.tcl -meas: one ngspice session per corner on the Magic extraction with
# parasitic C; the same session is the macro's vector check in make test).
#   usage: tclsh char/macro_liberty.tcl CORNER OUT.lib MEAS -cell NAME LEF VERILOG -cons CONS -leaflib LEAVES.lib -vec VECFILE
#   MEAS     the -meas file of macro/simcheck.tcl at this corner;  LEF: the macro LEF (area);
#   VERILOG  views/<NAME>.v (ports, bus widths);  LEAVES.lib: the leaves' Liberty of the same corner
#   CONS     the input-capture window simulated on the extracted macro at this corner (make
#            macro-constraints: views/<NAME>__<corner>_0p50v_25c.cons): `window KIND EDGE NEW OLD`
#            (char/macro_window.tcl, ns)
#   VECFILE  the vectors of the session (tests/cases/<NAME>_analog.vec: the read addresses)
#
# The session (tests/cases/<NAME>_analog.vec, format in macro/simcheck.tcl): with -meas, bits 2k
# and 2k+1 of Q carry the load char::loads[k mod 3], and each read cycle (kind r) runs at one CLK
# transition of char::slews, every other cycle at char::cslew; every Q bit switches in every read
# cycle (the reads are r 31, r 0, r 31: each measured row is also a different read address; the
# tables are made conservative over the address, see `table` below). Measured there: CLK->Q (NLDM: CLK transition x load, worst bit per point, both Q edges),
# Q transition (20-80 %), internal energy per write cycle (the rw cycle: WE=1; cycle 0, the w, also
# powers the macro up) and per read cycle (the mean of the three reads): the supply's energy less
# the Q loads' charge (C * VDD * each bit's rise) and less the stated leakage over the cycle, as the
# leaf Liberty counts it (char/macro_meas.tcl), pin capacitance (charge
# of each input source over its first edge / VDD), leakage (mean supply current with the clock
# stopped), and the internal delays the pulse widths are built from:
#   t_close = CLK rise -> the input latches' clock (lo) falling;  t_open = CLK fall -> lo rising
#   t_ck = CLK rise/fall -> the output latches' clock (ckp) rising/falling
# Setup and hold are simulated on the extracted macro, not composed (CONS): setup_rising of input
# kind K (pin WE, buses WA, RA, D) and data edge E = -NEW of `window K E`, hold_rising = OLD: a data
# edge at CLK + NEW is captured by K's input latches, one at CLK + OLD is not (make test checks the
# written values just inside and just outside, char/macro_window.tcl -check).
# The pulse widths are still composed from measured macro delays and the leaves' Liberty of the
# same corner (tests/goals.tcl lists their bisection on the macro as not built):
#   min_pulse_width_high = max(slowest Q settling (90 %) after CLK rise,
#                              bitcell min_pulse_width_high + |t_ck rise - t_ck fall|)
#   min_pulse_width_low  = addrlatch min_pulse_width_high + t_open - t_close
set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root char cells.tcl]
source [file join $root char libparse.tcl]
proc die {m} { puts stderr "macro_liberty: $m"; exit 1 }
proc slurp {f} { set h [open $f]; set t [read $h]; close $h; return $t }
proc num {v} { format %.6g $v }
if {[llength $argv] < 3} { die "usage: tclsh char/macro_liberty.tcl CORNER OUT.lib MEAS -cell NAME LEF VERILOG -cons CONS -leaflib LEAVES.lib -vec VECFILE" }
lassign $argv corner outlib measf
# the kit and the corner (a section of the kit's model library: tcl/pdk.tcl), refused by name
source [file join $root tcl pdk.tcl]
if {[pdk::problem] ne ""} { die [pdk::problem] }
if {[set kerr [pdk::corner_problem $corner]] ne ""} { die $kerr }
set rest [lrange $argv 3 end]
while {[llength $rest]} {
    set rest [lassign $rest k]
    switch -- $k {
        -cell { set rest [lassign $rest cell lef vfile] }
        -cons { set rest [lassign $rest consf] }
        -leaflib { set rest [lassign $rest leaflib] }
        -vec { set rest [lassign $rest vecf] }
        default { die "unknown argument $k" }
    }
}
foreach v {cell lef vfile consf leaflib vecf} { if {![info exists $v]} { die "missing -[string map {consf cons} $v]" } }
if {![file isfile $consf]} { die "no file $consf" }
# the input-capture window simulated on the macro at this corner (every kind and edge, once; read
# first: nothing else is needed to refuse a bad one)
set cons [dict create]
set ln 0
foreach line [split [slurp $consf] \n] {
    incr ln
    if {[regexp {^\s*(#|$)} $line]} continue
    if {![regexp {^window (WE|WA|RA|D) (rise|fall) (-?[0-9.]+) (-?[0-9.]+)$} $line -> k e new old] || !($new < $old)} {
        die "$consf:$ln: not `window KIND EDGE NEW OLD` (KIND WE, WA, RA or D; EDGE rise or fall; NEW < OLD): $line"
    }
    if {[dict exists $cons [list $k $e]]} { die "$consf:$ln: a second window $k $e" }
    dict set cons [list $k $e] [list [expr {-$new}] $old]
}
foreach k {WE WA RA D} { foreach e {rise fall} { if {![dict exists $cons [list $k $e]]} { die "$consf has no window $k $e" } } }
foreach f [list $measf $lef $vfile $leaflib $vecf] { if {![file exists $f]} { die "no file $f" } }
set VDD $char::VDD

# ---- the model: ports, buses ----
set vt [slurp $vfile]
regsub -all {//[^\n]*} $vt "" vtc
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
proc bits {n} { set w [dict get $::width $n]; if {$w == 0} { return [list $n] }; set o {}; for {set i 0} {$i < $w} {incr i} { lappend o "$n\[$i\]" }; return $o }
set inpins [concat [bits WA] [bits RA] [bits WE] [bits D]]
set qbits [bits Q]

# ---- the measurements ----
array set R {}
foreach line [split [slurp $measf] \n] {
    if {[string trim $line] eq ""} continue
    lassign $line k v
    set R($k) $v
}
foreach k {corner VDD slews loads cslew qload tclose topen tckr tckf E_rw_int E_r_int I_leak} {
    if {![info exists R($k)]} { die "$measf has no $k" }
}
if {$R(corner) ne $corner} { die "$measf is of corner $R(corner), not $corner" }
if {$R(VDD) != $VDD} { die "$measf was measured at $R(VDD) V, not $VDD V" }
foreach k {slews loads cslew} {
    if {$R($k) ne [set char::$k]} { die "$measf used $k {$R($k)}; char/cells.tcl has {[set char::$k]}: run the simulation again" }
}
proc qload {b} { lindex $::R(qload) $b }
# the read address of each read cycle (kind r), from the vectors the session ran
source [file join $root macro vectors.tcl]
set AW [dict get $width WA]
if {[catch {vec::parse $vecf $corner [expr {1 << $AW}] [dict get $width D]} res]} { die $res }
set raddr {}
foreach c [lindex $res 1] { if {[lindex $c 4] eq "r"} { lappend raddr [lindex $c 0] } }
if {[llength $raddr] != [llength $char::slews]} { die "$vecf has [llength $raddr] reads, char::slews [llength $char::slews]" }
set P [expr {$R(period_ns) * 1e-9}]
# ---- numbers ----
# Numbers are written to 0.1 ns / 0.1 fJ / 0.1 pW / 0.001 fF: the macro's delays are microseconds,
# and the file is compared byte for byte with its regeneration (digits below the simulation's
# accuracy, ~3 %, would only carry floating-point noise)
proc ns {v} { format %.1f [expr {$v * 1e9}] }
set ls $char::loads
# The read cycles alternate between two words (every Q bit must switch), so the rows of the
# measured grid are also different read addresses. The tables are made conservative over the
# address: w(i, l) = worst bit of read i at load l; A = the address read most often (its reads
# give the CLK-transition dependence, linear in the transition between its points); every other
# read i adds a penalty max(0, w(i, l) - A(s_i, l)) to all rows of load l. Entry (s, l) =
# A(s, l) + the largest penalty at l.
proc worst {what i l rises} {
    global R qbits
    set worst ""
    foreach q $qbits {
        regexp {\[(\d+)\]} $q -> b
        if {[qload $b] != $l} continue
        set key [list $what $i $b $rises]
        if {![info exists R($key)]} continue
        if {$worst eq "" || $R($key) > $worst} { set worst $R($key) }
    }
    if {$worst eq ""} { die "no $what sample for read $i (CLK transition [lindex $char::slews $i]), load $l, rise $rises" }
    return $worst
}
proc table {what rises} {
    global ls raddr char::slews
    set S $char::slews
    # the reads of the address read most often, and the others
    set amain ""
    foreach a [lsort -unique $raddr] {
        if {$amain eq "" || [llength [lsearch -all $raddr $a]] > [llength [lsearch -all $raddr $amain]]} { set amain $a }
    }
    set ia [lsearch -all $raddr $amain]
    if {[llength $ia] < 2} { die "the read cycles need two at one address (CLK-transition dependence); reads: $raddr" }
    set rows {}
    foreach s $S { set row {}; foreach l $ls { lappend row 0 }; lappend rows $row }
    set j 0
    foreach l $ls {
        # A(s): piecewise linear through the main address's reads (by CLK transition), the
        # interpolation an STA tool does (lib::interp, one load column)
        set pts [lsort -real -index 0 [lmap i $ia { list [lindex $S $i] [worst $what $i $l $rises] }]]
        set sx [lmap p $pts { lindex $p 0 }]
        set col [lmap p $pts { list [lindex $p 1] }]
        set pen 0.0
        for {set i 0} {$i < [llength $S]} {incr i} {
            if {$i in $ia} continue
            set pen [expr {max($pen, [worst $what $i $l $rises] - [lib::interp $sx {0} $col [lindex $S $i] 0])}]
        }
        for {set i 0} {$i < [llength $S]} {incr i} {
            lset rows $i $j [ns [expr {[lib::interp $sx {0} $col [lindex $S $i] 0] + $pen}]]
        }
        incr j
    }
    join [lmap row $rows { string cat "\"" [join $row {, }] "\"" }] ", \\\n              "
}
# (the simulation keeps the largest of each over the cycles at char::cslew)
set tclose $R(tclose)
set topen $R(topen)
set dck [expr {abs($R(tckr) - $R(tckf))}]
# the leaves' Liberty of this corner
set LL [lindex [lib::parse [slurp $leaflib]] 0 3]
proc leafmpw {c pin} {
    set v [lib::attr [lindex [lib::group [lindex [lib::group $::LL cell $c] 3] pin $pin] 3] min_pulse_width_high]
    if {$v eq ""} { die "no min_pulse_width_high on $c/$pin in the leaves' Liberty" }
    return $v
}
set settle_max 0
# (over every read: the reads differ in address as well as in CLK transition)
foreach key [array names R] { if {[lindex $key 0] eq "settle"} { set settle_max [expr {max($settle_max, $R($key))}] } }
set mpwh [format %.1f [expr {max($settle_max * 1e9, [leafmpw flit130_bitcell WWL] + $dck * 1e9)}]]
set mpwl [format %.1f [expr {[leafmpw flit130_addrlatch CLK] + ($topen - $tclose) * 1e9}]]
set ew [format %.1f [expr {$R(E_rw_int) * 1e15}]]
set er [format %.1f [expr {$R(E_r_int) * 1e15}]]
set leak [format %.1f [expr {$R(I_leak) * $VDD * 1e12}]]
array set cap {}
foreach p [concat $inpins CLK] {
    if {![info exists R([list cap $p])]} { die "$measf has no capacitance of $p" }
    set cap($p) [format %.3f [expr {$R([list cap $p]) * 1e15}]]
}
regexp {SIZE ([0-9.]+) BY ([0-9.]+) ;} [slurp $lef] -> lw lh

# ---- Liberty ----
set opc "${corner}_0p50v_25c"
set L {}
lappend L "/* $cell, corner $corner (kit section '$corner' of libs.tech/combined/sky130.lib.spice), VDD $VDD V, $char::TEMP C."
lappend L "   Written by char/macro_liberty.tcl from one ngspice session on the Magic extraction with parasitic C,"
lappend L "   clock period [num $R(period_ns)] ns (tests/cases/${cell}_analog.vec, macro/simcheck.tcl -meas). Units: ns, fF, V, fJ, pW."
lappend L "   CLK->Q measured (worst bit per table point). Setup and hold simulated on the extracted macro ([file tail $consf],"
lappend L "   make macro-constraints: char/macro_window.tcl); pulse widths composed from measured macro delays"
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
proc constraint_groups {kind} {
    set g {}
    foreach {ty i} {setup_rising 0 hold_rising 1} {
        lappend g "      timing () {" "        related_pin : \"CLK\";" "        timing_type : $ty;"
        foreach e {rise fall} {
            lappend g "        ${e}_constraint (scalar) { values (\"[format %.1f [lindex [dict get $::cons [list $kind $e]] $i]]\"); }"
        }
        lappend g "      }"
    }
    return $g
}
proc pincap {pins} { format %.3f [tcl::mathfunc::max {*}[lmap p $pins { set ::cap($p) }]] }
lappend L "    pin (WE) {" "      direction : input;" "      capacitance : $cap(WE);"
set L [concat $L [constraint_groups WE]]
lappend L "    }"
foreach b {WA RA D} {
    lappend L "    bus ($b) {" "      bus_type : ${b}_type;" "      direction : input;" "      capacitance : [pincap [bits $b]];"
    set L [concat $L [constraint_groups $b]]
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
puts "macro_liberty: $corner: wrote $outlib (energy write $ew fJ, read $er fJ per cycle; leakage $leak pW)"
