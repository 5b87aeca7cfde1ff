# flit130 characterisation: what each leaf is, for the Liberty writer (char/liberty.tcl) and the
# arc re-simulation check (char/resim.tcl). One entry per leaf with timing or leakage:
#   kind     comb (outputs are functions of the inputs), latch (level latch, transparent while
#            the enable is high), const (outputs are constants: leakage only)
#   inputs   input pins, in the Verilog model's order
#   outputs  {pin function ...}: Liberty function strings (! & | and parentheses). For latches
#            the function is IQ or IQN (the latch state)
#   comp     {secondary primary ...}: the secondary pin is always driven as the complement of the
#            primary (S/SB, CLK/CLKB, WWL/WWLB); it is characterised with its primary and the
#            function does not name it
#   latch    {enable E data D}: enable pin (high = transparent) and data pin
#   tied     inputs that move together in the leakage states (all 0 or all 1), to keep the number
#            of operating points small (mux4 data inputs: 8 states instead of 64)
# The grids and bench constants are here too, so both the writer and the check read one source.
namespace eval char {
    variable VDD 0.5
    variable TEMP 25
    # NLDM index: input transition (20-80 %, ns) x output load (fF)
    variable slews {30 300 3000}
    variable loads {1 8 64}
    # constraints (setup, hold, min pulse width) are measured at this input transition (ns) and load (fF)
    variable cslew 300
    variable cload 1
    # settle time per corner (ns): a window lasts ramp + settle * (1 + load / 8 fF); every
    # measured output must have reached its final rail (within 5 % VDD) at the end of its window
    variable settle {tt 1500 ss 5000}
    # TOOLNOTES options for leakage-limited benches
    variable options ".option gmin=1e-15 abstol=1e-15 vntol=1e-7 reltol=1e-4 method=gear"
    # maximum transient step = stop time / tdiv (-fine: / 5 tdiv). With tdiv 250 a 1 fF output's
    # 20-80 % time came out up to 70 % off; 1000 keeps delays within 2.3 % of a fixed 0.5 ns step
    # (char/resim.tcl -at 30 1, tt) at the fastest grid point
    variable tdiv 1000
    # bisection steps for setup, hold and min pulse width (one per transient; the answer must move
    # both ends of the search range, else the range is too narrow and the writer stops)
    variable nbisect 10
    variable cells [dict create]
}

# the solver's absolute current tolerance in those options (A): a current below it is not
# resolved (a tie cell's supply current is ~1e-18 A of rounding residue, either sign)
proc char::abstol {} {
    if {![regexp {abstol=(\S+)} $char::options -> a]} { error "char::options has no abstol" }
    return $a
}
proc char::cell {name args} { dict set char::cells $name [dict merge {comp {} latch {} tied {}} $args] }

char::cell flit130_clkbuf     kind comb  inputs {A}        outputs {X "A"}
char::cell flit130_wdrv       kind comb  inputs {D WE}     outputs {WBL "D&WE"}
char::cell flit130_wldrv_x1   kind comb  inputs {A B C}    outputs {WWL "A&B&C" WWLB "!(A&B&C)"}
char::cell flit130_wldrv_x2   kind comb  inputs {A B C}    outputs {WWL "A&B&C" WWLB "!(A&B&C)"}
char::cell flit130_predec2to4 kind comb  inputs {A0 A1 EN} \
    outputs {Y0 "EN&!A1&!A0" Y1 "EN&!A1&A0" Y2 "EN&A1&!A0" Y3 "EN&A1&A0"}
char::cell flit130_mux2_tg    kind comb  inputs {I0 I1 S SB} comp {SB S} \
    outputs {Y "!((S&I1)|(!S&I0))"}
char::cell flit130_mux4_tg    kind comb  inputs {I0 I1 I2 I3 S0 S0B S1 S1B} comp {S0B S0 S1B S1} tied {I0 I1 I2 I3} \
    outputs {Y "(!S1&!S0&I0)|(!S1&S0&I1)|(S1&!S0&I2)|(S1&S0&I3)"}
char::cell flit130_outlatch   kind latch inputs {D CLK CLKB} comp {CLKB CLK} latch {enable CLK data D} \
    outputs {Q "IQ"}
char::cell flit130_addrlatch  kind latch inputs {D CLK CLKB} comp {CLKB CLK} latch {enable CLK data D} \
    outputs {Q "IQ" QB "IQN"}
char::cell flit130_bitcell    kind latch inputs {WBL WWL WWLB} comp {WWLB WWL} latch {enable WWL data WBL} \
    outputs {Q "IQ"}
char::cell flit130_tiehi      kind const inputs {}         outputs {HI "1"}
char::cell flit130_tielo      kind const inputs {}         outputs {LO "0"}
char::cell flit130_dummy      kind const inputs {}         outputs {Q "0"}

# Liberty function -> Tcl expression over an array of pin values (0/1)
proc char::texpr {f arr} {
    regsub -all {&} $f {\&\&} f
    regsub -all {\|} $f {||} f
    regsub -all {([A-Za-z_][A-Za-z0-9_]*)} $f "\$${arr}(\\1)" f
    return $f
}
# the independent inputs (secondaries of comp pairs are driven from their primaries)
proc char::primaries {c} {
    set d [dict get $char::cells $c]
    lmap p [dict get $d inputs] { if {[dict exists [dict get $d comp] $p]} continue; set p }
}
# every assignment of the primaries, as lists of values in primaries order
proc char::assignments {n} {
    set out {}
    for {set k 0} {$k < (1 << $n)} {incr k} {
        set a {}
        for {set b [expr {$n-1}]} {$b >= 0} {incr b -1} { lappend a [expr {($k >> $b) & 1}] }
        lappend out $a
    }
    return $out
}
# full pin values (array name v) from a primary assignment
proc char::fill {c prim vals vname} {
    upvar 1 $vname v
    foreach p $prim x $vals { set v($p) $x }
    foreach {s p} [dict get $char::cells $c comp] { set v($s) [expr {!$v($p)}] }
}
proc char::eval_out {c o vname} {
    upvar 1 $vname v
    expr [char::texpr [dict get $char::cells $c outputs $o] v]
}
# leakage states: every assignment of the primaries, the tied ones moving together
proc char::leakstates {c} {
    set prim [char::primaries $c]
    set tied [dict get $char::cells $c tied]
    set free [lmap p $prim { if {$p in $tied} continue; set p }]
    set vars $free
    if {[llength $tied]} { lappend vars __tied }
    set out {}
    foreach a [char::assignments [llength $vars]] {
        set full {}
        foreach p $prim {
            if {$p in $tied} { lappend full [lindex $a end] } else { lappend full [lindex $a [lsearch -exact $free $p]] }
        }
        lappend out $full
    }
    return $out
}

# A canonical copy of an extracted netlist: Magic writes the same parasitic capacitors and devices
# in a different order from run to run, which changes ngspice's matrix order and the last digits of
# its results. Here every element line of the subcircuit is rewritten with its two-terminal nodes
# (capacitors, resistors) in sorted order, the lines are sorted (devices, then the rest) and
# renumbered; the circuit is the same. Returns the path of the copy (dir/canon_<file>).
proc char::canon {netlist dir} {
    set h [open $netlist]; set t [read $h]; close $h
    regsub -all {\r} $t "" t
    regsub -all {\n\+} $t " " t
    set head {}; set devs {}; set rest {}; set tail {}
    set in 0
    foreach l [split $t \n] {
        set w [regexp -all -inline {\S+} $l]
        set k [string tolower [string index [lindex $w 0] 0]]
        if {[string tolower [lindex $w 0]] eq ".subckt"} { set in 1; lappend head [join $w " "]; continue }
        if {[string tolower [lindex $w 0]] eq ".ends"} { set in 0; lappend tail [join $w " "]; continue }
        if {!$in || [llength $w] == 0 || $k eq "*"} { if {!$in} { lappend head $l }; continue }
        regsub {\s*\$.*$} [join $w " "] "" l2
        set w [regexp -all -inline {\S+} $l2]
        if {$k eq "x"} {
            lappend devs [lrange $w 1 end]
        } elseif {$k in {c r}} {
            lappend rest [concat $k [lsort [lrange $w 1 2]] [lrange $w 3 end]]
        } else {
            lappend rest [concat $k [lrange $w 1 end]]
        }
    }
    set out $head
    set i 0
    foreach d [lsort $devs] { lappend out "X$i [join $d { }]"; incr i }
    set i 0
    foreach r [lsort $rest] { lappend out "[string toupper [lindex $r 0]]$i [join [lrange $r 1 end] { }]"; incr i }
    lappend out {*}$tail
    file mkdir $dir
    set f [file join $dir canon_[file tail $netlist]]
    set h [open $f w]; puts $h [join $out \n]; close $h
    return $f
}
