# flit130 macro vectors (used by macro/simcheck.tcl and macro/irsimcheck.tcl): the format is
# described in macro/simcheck.tcl (`stop N`: N cycles with the clock held low, inputs held). vec::parse reads a file into memory cycles; vec::model runs
# the Verilog model (views/flit130_ram32x16.v) in Icarus on them and returns its Q at the end of
# the low and of the high phase of every cycle (bit strings, MSB first).
namespace eval vec { variable root [file normalize [file join [file dirname [info script]] ..]] }

proc vec::parse {vecf corner WORDS BITS} {
    if {![file exists $vecf]} { error "no vector file $vecf" }
    set fh [open $vecf]; set vtext [read $fh]; close $fh
    set period ""
    set cyc {}
    set ra 0; set wa 0; set d 0
    set ln 0
    foreach line [split $vtext \n] {
        incr ln
        regsub {#.*$} $line "" line
        set w [regexp -all -inline {\S+} $line]
        if {![llength $w]} continue
        set op [lindex $w 0]
        set bad "line $ln of [file tail $vecf]: '[string trim $line]'"
        switch -- $op {
            period_ns { if {[lindex $w 1] eq $corner} { set period [lindex $w 2] } ; continue }
            w  { if {[llength $w] != 3} { error $bad }
                 set wa [lindex $w 1]; set d [expr {"0x[lindex $w 2]"}]; lappend cyc [list $ra $wa 1 $d w] }
            r  { if {[llength $w] != 2} { error $bad }
                 set ra [lindex $w 1]; lappend cyc [list $ra $wa 0 $d r] }
            rw { if {[llength $w] != 4} { error $bad }
                 set ra [lindex $w 1]; set wa [lindex $w 2]; set d [expr {"0x[lindex $w 3]"}]
                 lappend cyc [list $ra $wa 1 $d rw] }
            n  { lappend cyc [list $ra $wa 0 $d n] }
            hold { for {set i 0} {$i < [lindex $w 1]} {incr i} { lappend cyc [list $ra $wa 0 $d hold] } }
            stop { for {set i 0} {$i < [lindex $w 1]} {incr i} { lappend cyc [list $ra $wa 0 $d stop] } }
            default { error $bad }
        }
        foreach a [list $ra $wa] { if {$a < 0 || $a >= $WORDS} { error "$bad: address out of range" } }
        if {$d >= (1 << $BITS)} { error "$bad: data wider than $BITS bits" }
    }
    if {$period eq ""} { error "no period_ns for corner $corner in $vecf" }
    return [list $period $cyc]
}

proc vec::dump {fh k WORDS} {
    for {set i 0} {$i < $WORDS} {incr i} { puts $fh "    \$display(\"M $k $i %b\", dut.mem\[$i\]);" }
}

# dumps: cycle indices k at whose start (before the rising edge) the model's memory is printed;
# k = the number of cycles prints it after the last. With dumps, returns {samples memories}, where
# memories is a dict k -> list of words (bit strings, MSB first, word 0 first).
proc vec::model {cyc P WORDS BITS AW outdir {dumps {}}} {
    variable root
    set model [file join $root views flit130_ram32x16.v]
    set tb [file join $outdir tb.v]
    set fh [open $tb w]
    puts $fh "`timescale 1ns/1ps"
    puts $fh "module tb;"
    puts $fh "  reg CLK = 0, WE = 0; reg \[[expr {$AW-1}]:0\] WA = 0, RA = 0; reg \[[expr {$BITS-1}]:0\] D = 0;"
    puts $fh "  wire \[[expr {$BITS-1}]:0\] Q;"
    puts $fh "  flit130_ram32x16 #(.WORDS($WORDS), .BITS($BITS), .AW($AW)) dut (.CLK(CLK), .WE(WE), .WA(WA), .D(D), .RA(RA), .Q(Q));"
    puts $fh "  initial begin"
    set k 0
    foreach c $cyc {
        lassign $c ra wa we d kind
        puts $fh "    CLK = 0; RA = $ra; WA = $wa; WE = $we; D = $d;"
        if {$k in $dumps} { vec::dump $fh $k $WORDS }
        puts $fh "    #([expr {$P/2.0 - 1}]); \$display(\"S $k 0 %b\", Q); #1;"
        puts $fh "    CLK = [expr {$kind eq "stop" ? 0 : 1}];"
        puts $fh "    #([expr {$P/2.0 - 1}]); \$display(\"S $k 1 %b\", Q); #1;"
        incr k
    }
    if {[llength $cyc] in $dumps} { vec::dump $fh [llength $cyc] $WORDS }
    puts $fh "    \$finish;"
    puts $fh "  end"
    puts $fh "endmodule"
    close $fh
    set vvp [file join $outdir tb.vvp]
    if {[catch {exec iverilog -g2005 -o $vvp -s tb $tb $model 2>@1} msg]} { error "iverilog: $msg" }
    if {[catch {exec vvp -n $vvp} vout]} { error "vvp: $vout" }
    set expect {}
    set mem [dict create]
    foreach line [split $vout \n] {
        if {[regexp {^S (\d+) (\d) (\S+)$} $line -> c h bits]} { lappend expect $bits }
        if {[regexp {^M (\d+) (\d+) (\S+)$} $line -> k i bits]} { dict lappend mem $k $bits }
    }
    if {[llength $expect] != 2*[llength $cyc]} { error "model gave [llength $expect] samples for [llength $cyc] cycles" }
    foreach k $dumps {
        if {![dict exists $mem $k] || [llength [dict get $mem $k]] != $WORDS} { error "model: no memory dump at cycle $k" }
    }
    if {[llength $dumps]} { return [list $expect $mem] }
    return $expect
}
