# flit130 macro vectors (used by macro/simcheck.tcl and macro/irsimcheck.tcl): the format is
# described in macro/simcheck.tcl (`stop N`: N cycles with the clock held low, inputs held). vec::parse reads a file into memory cycles; vec::model runs
# the Verilog model (views/flit130_ram32x16.v) in Icarus on them and returns its Q at the end of
# the low and of the high phase of every cycle (bit strings, MSB first).
namespace eval vec {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    # the most memory cycles a file may expand to (hold/stop N make N cycles each): the full set
    # has 399; a mistyped count must not fill the memory
    variable maxcyc 100000
}

# vec::parse is strict: every line is one of
#   period_ns CORNER P   P a number > 2 (ns; the model samples Q 1 ns before the end of each
#                        half cycle), one line per CORNER
#   w A D | r A | rw RA WA D | n | hold N | stop N
# with addresses A decimal integers in 0..WORDS-1, data D exactly ceil(BITS/4) hex digits with a
# value below 2^BITS, counts N decimal integers >= 1; the file holds at least one cycle and a
# period for the corner asked for. Anything else is an error naming the file and the line:
#   FILE:LINE: what is wrong: the line
# Returns {period cycles}, each cycle {ra wa we d kind} (addresses and data as decimal integers).
proc vec::parse {vecf corner WORDS BITS} {
    variable maxcyc
    if {![file isfile $vecf]} { error "$vecf: no such vector file" }
    set fh [open $vecf]; set vtext [read $fh]; close $fh
    # data: exactly this many hex digits
    set nd [expr {($BITS + 3) / 4}]
    set forms {period_ns "period_ns CORNER P" w "w A D" r "r A" rw "rw RA WA D" n "n" hold "hold N" stop "stop N"}
    set periods [dict create]  ;# corner -> {P line}
    set cyc {}
    set ra 0; set wa 0; set d 0
    set ln 0
    foreach line [split $vtext \n] {
        incr ln
        set text [string trim $line]
        regsub {#.*$} $line "" line
        set w [regexp -all -inline {\S+} $line]
        if {![llength $w]} continue
        set op [lindex $w 0]
        set at "$vecf:$ln"
        if {![dict exists $forms $op]} {
            error "$at: unknown operation '$op' (period_ns, w, r, rw, n, hold, stop): $text"
        }
        set form [dict get $forms $op]
        if {[llength $w] != [llength $form]} {
            error "$at: '$op' takes [expr {[llength $form] - 1}] field(s) ($form), this line has [expr {[llength $w] - 1}]: $text"
        }
        set f [lrange $w 1 end]
        switch -- $op {
            period_ns {
                lassign $f c p
                if {[dict exists $periods $c]} {
                    error "$at: a second period_ns for corner $c (the first is on line [lindex [dict get $periods $c] 1]): $text"
                }
                if {![regexp {^([0-9]+(\.[0-9]*)?|\.[0-9]+)([eE][-+]?[0-9]+)?$} $p] || ![string is double -strict $p]
                    || !($p > 2 && $p < Inf)} {
                    error "$at: period '$p' is not a number of ns above 2 (the model samples Q 1 ns before each half cycle ends): $text"
                }
                dict set periods $c [list $p $ln]
                continue
            }
            w  { set wa [vec::addr $f 0 $WORDS $at $text]; set d [vec::data $f 1 $BITS $nd $at $text]; set new [list [list $ra $wa 1 $d w]] }
            r  { set ra [vec::addr $f 0 $WORDS $at $text]; set new [list [list $ra $wa 0 $d r]] }
            rw { set ra [vec::addr $f 0 $WORDS $at $text]; set wa [vec::addr $f 1 $WORDS $at $text]
                 set d [vec::data $f 2 $BITS $nd $at $text]; set new [list [list $ra $wa 1 $d rw]] }
            n  { set new [list [list $ra $wa 0 $d n]] }
            hold - stop {
                set v [lindex $f 0]
                if {![regexp {^[0-9]+$} $v] || [set v [vec::dec $v]] < 1} {
                    error "$at: $op count '[lindex $f 0]' is not a decimal integer >= 1: $text"
                }
                if {[llength $cyc] + $v > $maxcyc} {
                    error "$at: $op $v makes more than $maxcyc cycles (vec::maxcyc): $text"
                }
                set new [lrepeat $v [list $ra $wa 0 $d $op]]
            }
        }
        if {[llength $cyc] + [llength $new] > $maxcyc} { error "$at: more than $maxcyc cycles (vec::maxcyc): $text" }
        lappend cyc {*}$new
    }
    set miss {}
    if {![dict exists $periods $corner]} { lappend miss "no period_ns line for corner $corner" }
    if {![llength $cyc]} { lappend miss "no memory cycles (w, r, rw, n, hold, stop)" }
    if {[llength $miss]} { error "$vecf: [join $miss {; }]" }
    return [list [lindex [dict get $periods $corner] 0] $cyc]
}
# a string of decimal digits as an integer (leading zeros are not octal)
proc vec::dec {s} {
    set s [string trimleft $s 0]
    return [expr {$s eq "" ? 0 : $s}]
}
# field i of f: an address in 0..WORDS-1
proc vec::addr {f i WORDS at text} {
    set a [lindex $f $i]
    if {![regexp {^[0-9]+$} $a]} { error "$at: address '$a' is not a decimal integer: $text" }
    set v [vec::dec $a]
    if {$v >= $WORDS} { error "$at: address $a is out of range (0..[expr {$WORDS - 1}]): $text" }
    return $v
}
# field i of f: data, exactly nd hex digits, below 2^BITS
proc vec::data {f i BITS nd at text} {
    set h [lindex $f $i]
    if {![regexp {^[0-9a-fA-F]+$} $h]} { error "$at: data '$h' is not hex: $text" }
    if {[string length $h] != $nd} {
        error "$at: data '$h' has [string length $h] hex digit(s), $BITS bits take exactly $nd: $text"
    }
    set v [expr {"0x$h"}]
    if {$v >= (1 << $BITS)} { error "$at: data '$h' is wider than $BITS bits: $text" }
    return $v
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
