# flit130 OpenSTA check of a Liberty view (tclsh; runs `sta -no_init -exit`).
#   tclsh tcl/sta_check.tcl leaves TAG LIB WORKDIR
#   tclsh tcl/sta_check.tcl macro  TAG LIB VERILOG WORKDIR
# Prints "PASS|FAIL TAG step: detail" lines; exit 1 on any FAIL.
# leaves: OpenSTA reads the library (no error; every cell of the file is a lib cell), links a small
#   netlist that instantiates every cell (clkbuf -> outlatch -> clkbuf as the timed path), and:
#   sta-delay  the clkbuf A->X delay OpenSTA computes at input transition char::cslew and its real load
#              equals the table of the file interpolated here (char/libparse.tcl), both edges
#   sta-latch  the latch setup time OpenSTA applies is one of the file's setup_falling values of D
#   sta-mpw    the required clock pulse width OpenSTA checks is the file's min_pulse_width_high
# macro: the macro's timing against the clocking of its Verilog model's specify block: a clock with
#   the specify's high and low times, inputs arriving tSU before the rising edge (setup) and
#   changing tHD after it (hold), Q required tACC after the edge, the clock's pulse widths checked;
#   every check must be met (the Liberty numbers fit inside the model's clocking).
set root [file normalize [file join [file dirname [info script]] ..]]
# a path as the verdicts name it: relative to the repository when inside it (no machine paths in
# the datasheets made from these lines)
proc rel {p} {
    global root
    if {[string first $root/ $p] == 0} { return [string range $p [string length $root/] end] }
    return $p
}
source [file join $root char cells.tcl]
source [file join $root char libparse.tcl]
proc slurp {f} { set h [open $f]; set t [read $h]; close $h; return $t }
lassign $argv mode tag
set nfail 0
proc verdict {ok step detail} {
    global tag nfail
    puts "[expr {$ok ? "PASS" : "FAIL"}] $tag $step: $detail"
    flush stdout
    if {!$ok} { incr nfail }
}
proc runsta {work script} {
    set f [file join $work sta.tcl]
    set h [open $f w]; puts $h $script; close $h
    catch {exec sta -no_init -exit $f 2>@1} out
    set h [open [file join $work sta.log] w]; puts $h $out; close $h
    return $out
}
proc near {a b} { expr {abs($a - $b) <= 1e-3 * max(1.0, abs($b))} }

if {$mode eq "leaves"} {
    lassign $argv - - libf work
    file mkdir $work
    set work [file normalize $work]
    set libf [file normalize $libf]
    set L [lib::parse [slurp $libf]]
    set lg [lindex $L 0 3]
    set cells [lmap g [lib::groups $lg cell] { lindex $g 2 0 }]
    foreach need {flit130_clkbuf flit130_outlatch} { if {$need ni $cells} { verdict 0 sta-read "$libf has no $need"; exit 1 } }
    # netlist: the timed path plus one instance of every other cell, inputs on port A
    set v {}
    lappend v "module sta_top (CLK, CLKB, A, Y);" "  input CLK, CLKB, A; output Y;" "  wire a1, q;"
    lappend v "  flit130_clkbuf u1 (.A(A), .X(a1));"
    lappend v "  flit130_outlatch u2 (.D(a1), .CLK(CLK), .CLKB(CLKB), .Q(q));"
    lappend v "  flit130_clkbuf u3 (.A(q), .X(Y));"
    set k 0
    foreach c $cells {
        set cb [lindex [lib::group $lg cell $c] 3]
        set conn {}
        foreach pg [lib::groups $cb pin] {
            set p [lindex $pg 2 0]
            if {[lib::attr [lindex $pg 3] direction] eq "input"} { lappend conn ".$p\(A)" } else { lappend conn ".$p\(n${k}_$p)" }
        }
        lappend v "  $c x$k ([join $conn {, }]);"
        incr k
    }
    lappend v "endmodule"
    set h [open [file join $work sta_top.v] w]; puts $h [join $v \n]; close $h
    set out [runsta $work [join [list \
        "read_liberty $libf" \
        "puts \"CELLS \[llength \[get_lib_cells */*\]\]\"" \
        "read_verilog [file join $work sta_top.v]" \
        "link_design sta_top" \
        "create_clock -name clk -period 100000 \[get_ports CLK\]" \
        "set_input_transition $char::cslew \[all_inputs\]" \
        "set_input_delay 0 -clock clk \[get_ports A\]" \
        "set_output_delay 0 -clock clk \[get_ports Y\]" \
        "set_load [lindex $char::loads 1] \[get_ports Y\]" \
        "report_checks -from \[get_ports A\] -to \[get_pins u2/D\] -digits 4" \
        "report_check_types -min_pulse_width -verbose -digits 4" \
        "report_dcalc -from \[get_pins u1/A\] -to \[get_pins u1/X\] -digits 4" \
        "puts STA_DONE"] \n]]
    set errs [regexp -all -line {^(Error|\[ERROR)} $out]
    regexp -line {^CELLS (\d+)} $out -> ncell
    set ok [expr {[regexp {STA_DONE} $out] && !$errs && [info exists ncell] && $ncell == [llength $cells]}]
    verdict $ok sta-read "[expr {[info exists ncell] ? $ncell : 0}] of [llength $cells] cells read, $errs errors, [regexp -all -line {^Warning} $out] warnings (see [rel $work]/sta.log)"
    # delay: OpenSTA's table value vs our interpolation at the load it used
    set cb [lindex [lib::group $lg cell flit130_clkbuf] 3]
    set tg [lindex [lib::groups [lindex [lib::group $cb pin X] 3] timing] 0]
    set tpl [lib::group $lg lu_table_template delay_template]
    set i1 [lmap x [split [lindex [lib::complex [lindex $tpl 3] index_1] 0] ,] { string trim $x }]
    set i2 [lmap x [split [lindex [lib::complex [lindex $tpl 3] index_2] 0] ,] { string trim $x }]
    set got {}
    set blocks {}
    foreach e {^ v} {
        set i [string first "A $e -> X" $out]
        if {$i < 0} continue
        set j [string first "......" $out $i]
        set blk [string range $out $i [expr {$j < 0 ? "end" : $j}]]
        if {[regexp {total_output_net_capacitance = ([0-9.]+)} $blk -> cap] && [regexp {Table value = ([-0-9.]+)\nPVT scale factor = [0-9.]+\nDelay} $blk -> tv]} {
            lappend blocks $e $cap $tv
        }
    }
    foreach {edge cap tv} $blocks {
        set g [expr {$edge eq "^" ? "cell_rise" : "cell_fall"}]
        set mine [lib::interp $i1 $i2 [lib::table [lib::group [lindex $tg 3] $g delay_template]] $char::cslew $cap]
        lappend got [list $g $cap $tv [format %.4f $mine]]
    }
    set ok [expr {[llength $got] == 2}]
    foreach g $got { if {![near [lindex $g 2] [lindex $g 3]]} { set ok 0 } }
    verdict $ok sta-delay "clkbuf A->X at $char::cslew ns: [join [lmap g $got { format "%s (%.4f fF) OpenSTA %s ns, table %s ns" {*}$g }] {; }]"
    # latch setup
    set dg [lindex [lib::group [lindex [lib::group $lg cell flit130_outlatch] 3] pin D] 3]
    set su {}
    foreach t [lib::groups $dg timing] {
        if {[lib::attr [lindex $t 3] timing_type] ne "setup_falling"} continue
        foreach g {rise_constraint fall_constraint} { lappend su [lindex [lib::table [lib::group [lindex $t 3] $g scalar]] 0 0] }
    }
    set ok 0; set st ""
    if {[regexp -line {library setup time\s+([-0-9.]+)} $out -> st]} { foreach s $su { if {[near [expr {abs($st)}] [expr {abs($s)}]]} { set ok 1 } } }
    verdict $ok sta-latch "outlatch D setup applied by OpenSTA: $st ns; file: [join $su {, }] ns"
    set mpw [lib::attr [lindex [lib::group [lindex [lib::group $lg cell flit130_outlatch] 3] pin CLK] 3] min_pulse_width_high]
    set rp ""
    regexp -line {([0-9.]+)\s+required pulse width \(high\)} $out -> rp
    verdict [expr {$rp ne "" && [near $rp $mpw]}] sta-mpw "outlatch CLK required pulse width (high) OpenSTA $rp ns, file $mpw ns"
} elseif {$mode eq "macro"} {
    lassign $argv - - libf vfile work
    file mkdir $work
    set work [file normalize $work]
    set libf [file normalize $libf]
    set vt [slurp $vfile]
    foreach n {tACC tSU tHD tHIGH tLOW} {
        if {![regexp "specparam\\s+$n\\s*=\\s*(\[0-9.\]+)" $vt -> sp($n)]} { verdict 0 sta-read "no specparam $n in $vfile"; exit 1 }
    }
    if {![regexp {module\s+(\w+)} $vt -> top]} { verdict 0 sta-read "no module in $vfile"; exit 1 }
    set L [lib::parse [slurp $libf]]
    set lg [lindex $L 0 3]
    set cg [lib::group $lg cell $top]
    if {$cg eq ""} { verdict 0 sta-read "no cell $top in $libf"; exit 1 }
    # a wrapper with the macro's buses as ports
    set pins {}
    foreach pg [lib::groups [lindex $cg 3] pin] { lappend pins [lindex $pg 2 0] }
    set buses {}
    foreach bg [lib::groups [lindex $cg 3] bus] { lappend buses [lindex $bg 2 0] [lindex $bg 3] }
    set ports {}; set decl {}; set conn {}
    foreach p $pins {
        set dir [lib::attr [lindex [lib::group [lindex $cg 3] pin $p] 3] direction]
        lappend ports $p; lappend decl "  [expr {$dir eq "input" ? "input" : "output"}] $p;"; lappend conn ".$p\($p)"
    }
    foreach {b body} $buses {
        set dir [lib::attr $body direction]
        set bt [lib::attr $body bus_type]
        set tg [lib::group $lg type $bt]
        set w [lib::attr [lindex $tg 3] bit_width]
        lappend ports $b; lappend decl "  [expr {$dir eq "input" ? "input" : "output"}] \[[expr {$w-1}]:0\] $b;"; lappend conn ".$b\($b)"
    }
    set v [list "module sta_macro ([join $ports {, }]);" {*}$decl "  $top u0 ([join $conn {, }]);" "endmodule"]
    set h [open [file join $work sta_macro.v] w]; puts $h [join $v \n]; close $h
    set P [expr {$sp(tHIGH) + $sp(tLOW)}]
    set ins [lsearch -all -inline -not -exact [lmap p $ports { set p }] Q]
    set ins [lsearch -all -inline -not -exact $ins CLK]
    set out [runsta $work [join [list \
        "read_liberty $libf" \
        "read_verilog [file join $work sta_macro.v]" \
        "link_design sta_macro" \
        "create_clock -name clk -period $P -waveform {0 $sp(tHIGH)} \[get_ports CLK\]" \
        "set_input_transition $char::cslew \[all_inputs\]" \
        "set_input_delay -max [expr {$P - $sp(tSU)}] -clock clk \[get_ports {$ins}\]" \
        "set_input_delay -min $sp(tHD) -clock clk \[get_ports {$ins}\]" \
        "set_output_delay [expr {$P - $sp(tACC)}] -clock clk \[get_ports Q*\]" \
        "set_load [lindex $char::loads 1] \[get_ports Q*\]" \
        "report_checks -path_delay max -group_path_count 1000 -digits 4" \
        "report_checks -path_delay min -group_path_count 1000 -digits 4" \
        "report_check_types -min_pulse_width -violators -digits 4" \
        "report_wns -digits 4" "report_tns -digits 4" \
        "puts STA_DONE"] \n]]
    set errs [regexp -all -line {^(Error|\[ERROR)} $out]
    verdict [expr {[regexp {STA_DONE} $out] && !$errs}] sta-read "$top read and linked, $errs errors (see [rel $work]/sta.log)"
    set viol [regexp -all {VIOLATED} $out]
    set met [regexp -all {slack \(MET\)} $out]
    verdict [expr {$viol == 0 && $met > 0}] sta-specify \
        "clock $P ns (high $sp(tHIGH), low $sp(tLOW)), inputs tSU $sp(tSU) ns before / tHD $sp(tHD) ns after the rising edge, Q by tACC $sp(tACC) ns: $met checks met, $viol violated"
} else {
    puts "FAIL sta_check: mode must be leaves or macro"; exit 2
}
exit [expr {$nfail ? 1 : 0}]
