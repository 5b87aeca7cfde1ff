# char/macro_specify.tcl -- the timing of the macro's Verilog model (its specify block) from the
# macro's Liberty views, so that the model is no faster than the slowest corner it claims:
#   tclsh char/macro_specify.tcl VIN VOUT VECFILE LIB ...
# VIN: the model (views/<macro>.v); VOUT: the same with its specparam values rewritten (VIN may be
# VOUT). The values (ns, rounded up to 1 ns):
#   tACC   the largest cell_rise / cell_fall of any arc of any LIB (corner, CLK slew, Q load)
#   tSU    the largest setup_rising of any input and data edge of any LIB, or 0 when every one is
#          negative (the inputs may change after the rising edge: docs/views.md)
#   tHD    the largest hold_rising of any input and data edge of any LIB
#   tHIGH, tLOW  half the slowest cycle VECFILE's analog runs pass at (its largest period_ns of
#          the LIBs' corners): the clocking the extracted macro is checked at
# make views-macro writes views/<macro>.v so; make test regenerates it and compares (views-specify).
# Planted (env SPECIFY_PLANT=acc:D or hd:D, D in ns, e.g. hd:-1): the largest CLK->Q delay (acc) or
# hold (hd) read D ns off before rounding; one rounding step either way must change the model
# (mutant-views-specify).
set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root char libparse.tcl]
proc die {msg} { puts stderr "macro_specify: $msg"; exit 1 }
proc slurp {f} { set h [open $f]; set t [read $h]; close $h; return $t }
if {[llength $argv] < 4} { die "usage: tclsh char/macro_specify.tcl VIN VOUT VECFILE LIB ..." }
lassign $argv vin vout vecf
set libs [lrange $argv 3 end]
foreach f [concat [list $vin $vecf] $libs] { if {![file exists $f]} { die "no file $f" } }
# every statement of a parsed Liberty, depth first, with the pin/bus it is inside
proc walk {stmts pin cb} {
    foreach s $stmts {
        if {[lindex $s 0] ne "group"} continue
        set p $pin
        if {[lindex $s 1] in {pin bus}} { set p [lindex $s 2 0] }
        {*}$cb $s $p
        walk [lindex $s 3] $p $cb
    }
}
array set mx {acc -1e99 su -1e99 hd -1e99}
set corners {}
proc visit {s pin} {
    global mx
    if {[lindex $s 1] ne "timing"} return
    set body [lindex $s 3]
    set tt [lib::attr $body timing_type]
    # (a CLK->Q arc: its delay tables; a constraint: its rise and fall constraints)
    set vals {}
    foreach g [expr {$tt eq "rising_edge" ? {cell_rise cell_fall} : {rise_constraint fall_constraint}}] {
        foreach grp [lib::groups $body $g] { foreach row [lib::table $grp] { lappend vals {*}$row } }
    }
    if {![llength $vals]} return
    set m [tcl::mathfunc::max {*}$vals]
    switch -- $tt {
        setup_rising { set k su }
        hold_rising  { set k hd }
        rising_edge  { set k acc }
        default      { return }
    }
    if {$m > $mx($k)} { set mx($k) $m }
}
foreach f $libs {
    if {[catch {lib::parse [slurp $f]} st]} { die "$f: $st" }
    set lg [lib::groups $st library]
    if {![llength $lg]} { die "$f: no library group" }
    if {![regexp {__([a-z]+)_0p50v} [file tail $f] -> c]} { die "$f: no corner in the file name (<cell>__<corner>_0p50v_25c.lib)" }
    lappend corners $c
    walk $lg "" visit
}
if {[info exists env(SPECIFY_PLANT)]} {
    if {![regexp {^(acc|hd):([-+]?[0-9.]+)$} $env(SPECIFY_PLANT) -> pk pd]} { die "SPECIFY_PLANT '$env(SPECIFY_PLANT)' is not acc:D or hd:D" }
    set mx($pk) [expr {$mx($pk) + $pd}]
}
foreach k {acc su hd} { if {$mx($k) < -1e98} { die "no [dict get {acc {CLK->Q delay} su setup_rising hd hold_rising} $k] arc in $libs" } }
# the slowest clock the analog vectors run at, among the corners
set P 0
foreach l [split [slurp $vecf] \n] {
    if {[regexp {^\s*period_ns\s+(\S+)\s+(\d+)\s*$} $l -> c p] && $c in $corners && $p > $P} { set P $p }
}
if {!$P} { die "$vecf: no period_ns for the corners $corners" }
set sp [dict create tACC [expr {ceil($mx(acc))}] tSU [expr {max(0, ceil($mx(su)))}] tHD [expr {ceil($mx(hd))}] \
            tHIGH [expr {$P / 2.0}] tLOW [expr {$P / 2.0}]]
set v [slurp $vin]
dict for {k x} $sp {
    if {![regsub "(specparam\\s+$k\\s*=\\s*)\[-0-9.\]+" $v "\\1[format %.1f $x]" v]} { die "$vin: no specparam $k" }
}
set h [open $vout w]; puts -nonewline $h $v; close $h
puts "macro_specify: $vout: [join [lmap {k x} $sp { format "%s %.1f" $k $x }] {, }] (from [join [lmap f $libs { file tail $f }] {, }])"
