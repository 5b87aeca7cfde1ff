# char/macro_window.tcl -- the macro's input-capture window, simulated on its extraction: for each
# input kind (D, WA, RA, WE) and data edge (rise, fall), the latest data edge (50 %, relative to
# CLK rise 50 %) that its input latches still capture, and the earliest they no longer do.
#   usage: tclsh char/macro_window.tcl CELL CORNER SIMDIR OUTDIR ?-check LIB? ?-leaves DIR?
#   SIMDIR  a macro/simcheck.tcl -meas folder of this corner (dut.spice, models.spice, sim.sp,
#           meas.txt) beside the extraction it was made from (../CELL_pex.spice): the deck of the
#           whole extracted macro as that run simulated it; -leaves: the leaves' extractions
#           (default build/cells), to find the latch clocks (char/macro_nodes.tcl)
#   search (default): writes OUTDIR/window.txt, one line per kind and edge: KIND EDGE NEW OLD
#           (ns: a data edge at CLK + NEW is captured, at CLK + OLD it is not, OLD - NEW <= STEP);
#           the Liberty writer (char/macro_liberty.tcl) makes setup = -NEW and hold = OLD of it
#   -check LIB: each kind just inside and just outside the window LIB states (its setup_rising and
#           hold_rising per bus and edge), one verdict per kind: a data edge STEP before the
#           setup limit (CLK - setup - STEP) must be captured and one STEP after it must not; a
#           data edge STEP after the hold limit must not be captured and one STEP before it must
#   Planted (env WINDOW_PLANT=setup:KIND or hold:KIND, KIND all for every kind): -check reads that
#   kind's setup (or hold) 2 STEP smaller than LIB states, so that each probe lands one STEP past
#   the true limit; its verdict must be FAIL (mutant macro-window). setup+:KIND and hold+:KIND read
#   it 2 STEP larger: the window stated too wide must fail as well.
#
# The deck: the devices that decide a capture, cut from the whole macro's deck (SIMDIR/dut.spice):
# the clock buffer and delay chain, the latch-clock predecoder and what makes the latch clocks from
# it, every input latch
# (and the other latches, predecoders, drivers and tie cells, which cost little); the read tree,
# bitcells, word-line and write drivers and output latches are left out (a device goes when one
# of its nodes is an internal node of such a leaf: only that leaf's own devices reach one). A latch's storage loop is
# separated from its outputs by its output inverters, so what the outputs drive does not move the
# capture; the latch clocks do, and the cut deck's (lo falling after CLK rises: lo = !lob, so
# after lob has risen) must match the whole macro's (SIMDIR/meas.txt tclose, at the whole run's
# maximum time step) within CLKTOL, else nothing is written.
# Coupling capacitances to a node that keeps no device become capacitances to ground.
# A capture is read on the latch's storage node X (the drains of the input tri-state, found by
# structure: the node shared by the nfet and the pfet that the pin gates) at the end of the high
# phase: X = !D of the captured value; a level between 10 % and 90 % of VDD there is an error.
# Data edges and CLK edges have the Liberty's constraint transition (char::cslew, 20-80 %).
set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root char cells.tcl]
source [file join $root char libparse.tcl]
source [file join $root macro vectors.tcl]
source [file join $root tcl pdk.tcl]
source [file join $root tcl ngbound.tcl]

namespace eval win {
    variable STEPFR 3000     ;# resolution of the window: the cycle / STEPFR (tt 20 ns, ss 80 ns); the
                             ;# search stops at it, the check probes at it
    variable TMAXK 2         ;# maximum time step: TMAXK resolutions (the PWL corners of every clock and
                             ;# data edge are breakpoints); a 4x finer step moved no boundary by a step
    variable NC 4            ;# probe cycles per data edge in one transient
    variable MAXRUN 12       ;# the search gives up after this many transients (a count, not seconds)
    variable CLKTOL 0.01     ;# the cut deck's latch clocks against the whole macro's, at its time step
    variable kinds {D WA RA WE}
}

proc die {msg} { puts "FAIL $::tag: $msg"; exit 1 }
proc slurp {f} { set h [open $f]; set t [read $h]; close $h; return $t }
proc num {v} { format %.6e $v }

set tag "? window"
set usage "usage: tclsh char/macro_window.tcl CELL CORNER SIMDIR OUTDIR ?-check LIB? ?-leaves DIR?"
set pos {}
set checklib ""
for {set k 0} {$k < [llength $argv]} {incr k} {
    set a [lindex $argv $k]
    switch -- $a {
        -check  { if {$k + 1 >= [llength $argv]} { die "-check needs a Liberty file; $usage" }; set checklib [lindex $argv [incr k]] }
        -leaves { if {$k + 1 >= [llength $argv]} { die "-leaves needs a folder; $usage" }; incr k }
        default { if {[string match -* $a]} { die "unknown option $a; $usage" }; lappend pos $a }
    }
}
if {[llength $pos] != 4} { die $usage }
lassign $pos cell corner simdir outdir
set tag "$cell window-$corner"
if {![regexp {^flit130_ram(\d+)x(\d+)$} $cell -> WORDS BITS]} { die "cell name $cell is not flit130_ram<WORDS>x<BITS>" }
source [file join $root macro arch.tcl]
if {[catch {mac::check_params $WORDS $BITS} msg]} { die $msg }
if {[pdk::problem] ne ""} { die [pdk::problem] }
if {[set kerr [pdk::corner_problem $corner]] ne ""} { die $kerr }
if {$checklib ne "" && ![file isfile $checklib]} { die "no Liberty file $checklib" }
foreach f {dut.spice models.spice sim.sp meas.txt .spiceinit} {
    if {![file exists [file join $simdir $f]]} { die "no $f in $simdir (a macro/simcheck.tcl -meas run of $corner)" }
}
if {[file exists $outdir] && ![file isdirectory $outdir]} { die "OUTDIR $outdir is a file, not a folder" }
set AW 0; while {(1 << $AW) < $WORDS} { incr AW }
set VDD $char::VDD
# the cycle: the analog vector set's period at this corner (the whole macro's run)
set vecf [file join $root tests cases ${cell}_analog.vec]
if {![file exists $vecf]} { set vecf [file join $root tests cases flit130_ram32x16_analog.vec] }
if {[catch {vec::parse $vecf $corner 32 16} res]} { die $res }
set T [expr {[lindex $res 0] * 1e-9}]
set STEP [expr {$T / $win::STEPFR}]
set TMAX [expr {$STEP * $win::TMAXK}]
if {[info exists env(WINDOW_TMAXDIV)]} { set TMAX [expr {$TMAX / $env(WINDOW_TMAXDIV)}] }
set meas [dict create]
foreach l [split [slurp [file join $simdir meas.txt]] \n] { if {[llength $l] == 2} { dict set meas {*}$l } }
foreach k {tclose topen corner} { if {![dict exists $meas $k]} { die "$simdir/meas.txt has no $k" } }
if {[dict get $meas corner] ne $corner} { die "$simdir/meas.txt is of corner [dict get $meas corner], not $corner" }

# ---- the pins of each kind, in port order
set pins [dict create D {} WA {} RA {} WE WE]
for {set i 0} {$i < $BITS} {incr i} { dict lappend pins D "D\[$i\]" }
for {set i 0} {$i < $AW} {incr i} { dict lappend pins WA "WA\[$i\]"; dict lappend pins RA "RA\[$i\]" }

# ---- the cut deck
set dropped {flit130_mux4_tg flit130_mux2_tg flit130_outlatch flit130_wldrv_x2 flit130_wdrv}
proc leafof {node} {
    if {![regexp {^([^/]+)/(.+)$} $node -> inst loc]} { return "" }
    if {[regexp {^bit_r\d+_b\d+$} $inst]} { return [list flit130_bitcell $loc] }
    if {[regexp {^(.*)_\d+$} $inst -> leaf]} { return [list $leaf $loc] }
    return ""
}
set head {}; set devs {}; set caps {}; set tail {}
foreach line [split [slurp [file join $simdir dut.spice]] \n] {
    if {[regexp {^X} $line]} { lappend devs $line } \
    elseif {[regexp {^C} $line]} { lappend caps $line } \
    elseif {![llength $devs] && ![llength $caps]} { lappend head $line } \
    else { lappend tail $line }
}
set kept {}; set live [dict create]
set ndev [llength $devs]
# (a device line: Xn D G S B model ...; the pins' nfet/pfet gate lists for the storage nodes)
set gated [dict create]
foreach d $devs {
    set w [regexp -all -inline {\S+} $d]
    lassign $w - dn gn sn bn model
    set drop 0
    foreach x [list $dn $gn $sn] {
        set lf [leafof $x]
        if {$lf ne "" && [lindex $lf 0] in [concat $dropped flit130_bitcell] && [string match a_*# [lindex $lf 1]]} { set drop 1 }
    }
    if {$drop} continue
    lappend kept $d
    foreach x [list $dn $gn $sn] { dict set live $x 1 }
    dict lappend gated $gn [list [string match *nfet* $model] $dn $sn]
}
if {![llength $kept]} { die "no device kept from $simdir/dut.spice" }
# the storage node X of each input pin's latch
set xnode [dict create]
dict for {kind pl} $pins {
    foreach p $pl {
        if {![dict exists $gated $p]} { die "input $p gates no device in $simdir/dut.spice" }
        set ns {}; set ps {}
        foreach g [dict get $gated $p] { lassign $g isn a b; if {$isn} { lappend ns $a $b } else { lappend ps $a $b } }
        set x {}
        foreach a $ns { if {$a in $ps && $a ni $x} { lappend x $a } }
        if {[llength $x] != 1} { die "input $p: the node its nfet and pfet share is not one node ({$x})" }
        dict set xnode $p [lindex $x 0]
    }
}
file mkdir $outdir
set outdir [file normalize $outdir]
set cut [file join $outdir cut.spice]
set fo [open $cut w]
foreach l $head { puts $fo $l }
foreach d $kept { puts $fo $d }
set k 0
foreach c $caps {
    # C name a b value: a node that keeps no device (and is not a port or rail) goes to ground
    set w [regexp -all -inline {\S+} $c]
    lassign $w - a b v
    set la [expr {[dict exists $live $a] || [string first / $a] < 0}]
    set lb [expr {[dict exists $live $b] || [string first / $b] < 0}]
    if {!$la && !$lb} continue
    if {!$la} { set a VGND }
    if {!$lb} { set b VGND }
    if {$a eq $b} continue
    puts $fo "Cw$k $a $b $v"; incr k
}
foreach l $tail { puts $fo $l }
close $fo
file copy -force [file join $simdir models.spice] [file join $outdir models.spice]
file copy -force [file join $simdir .spiceinit] [file join $outdir .spiceinit]
# the whole macro's deck: its subckt instance line (node order) and the tie cells' .ic
set simsp [slurp [file join $simdir sim.sp]]
if {![regexp -line {^XDUT .*$} $simsp xline]} { die "no XDUT line in $simdir/sim.sp" }
set ics [regexp -all -inline -line {^\.ic .*$} $simsp]
# the whole macro's solver options (its step control too)
set opts [regexp -all -inline -line {^\.option .*$} $simsp]
if {![llength $opts]} { die "no .option line in $simdir/sim.sp" }

# ---- one transient: a settle cycle, then NC cycles of rising-data probes and NC of falling.
# probes: list of {pin cycle offset_s edge}; returns dict pin,cycle -> captured new (1/0)
set ncyc [expr {1 + 2 * $win::NC}]
set cedge [expr {$char::cslew * 1e-9 / 0.6}]     ;# 0-100 % of a 20-80 % transition
proc tr {t0 v0 v1} { global cedge; list [num [expr {$t0 - $cedge/2}]] $v0 [num [expr {$t0 + $cedge/2}]] $v1 }
proc run {name probes {ncyc ""} {tmax ""}} {
    global T cedge VDD outdir corner xline ics xnode pins lo_meas
    if {$ncyc eq ""} { set ncyc $::ncyc }
    if {$tmax eq ""} { set tmax $::TMAX }
    set dir [file join $outdir $name]
    file mkdir $dir
    foreach f {.spiceinit} { file copy -force [file join $outdir $f] [file join $dir $f] }
    set deck [file join $dir sim.sp]
    set fh [open $deck w]
    puts $fh "* $::cell $corner input-capture window: $name"
    puts $fh ".lib [pdk::lib] $corner"
    puts $fh ".include [file join $outdir models.spice]"
    puts $fh ".include [file join $outdir cut.spice]"
    foreach o $::opts { puts $fh $o }
    puts $fh ".temp $char::TEMP"
    puts $fh "VPWR vpwr 0 PWL(0 0 [num $cedge] $VDD)"
    # CLK: low first half, high second half of every cycle
    set ck [list 0 0]
    for {set c 0} {$c < $ncyc} {incr c} {
        lappend ck {*}[tr [expr {$c * $T + $T/2}] 0 $VDD]
        if {$c < $ncyc - 1} { lappend ck {*}[tr [expr {($c + 1) * $T}] $VDD 0] }
    }
    puts $fh "VCLK clk 0 PWL($ck)"
    # each input: the value before its probe from the start of the cycle (the latches are closed
    # then), the edge at CLK rise + offset; no probe in a cycle: held at 0
    set byp [dict create]
    foreach p $probes { lassign $p pin c off e; dict set byp $pin,$c [list $off $e] }
    set nodes [lrange [regexp -all -inline {\S+} $xline] 1 end-1]
    dict for {kind pl} $pins {
        foreach pin $pl {
            set v 0
            set pts [list 0 0]
            for {set c 0} {$c < $ncyc} {incr c} {
                if {![dict exists $byp $pin,$c]} {
                    if {$v != 0} { lappend pts {*}[tr [expr {$c * $T + $cedge}] $VDD 0]; set v 0 }
                    continue
                }
                lassign [dict get $byp $pin,$c] off e
                set old [expr {$e eq "rise" ? 0 : 1}]
                if {$v != $old} { lappend pts {*}[tr [expr {$c * $T + $cedge}] [expr {$v * $VDD}] [expr {$old * $VDD}]] }
                lappend pts {*}[tr [expr {$c * $T + $T/2 + $off}] [expr {$old * $VDD}] [expr {(1 - $old) * $VDD}]]
                set v [expr {1 - $old}]
            }
            puts $fh "V[string map {[ _ ] {}} $pin] [node $pin] 0 PWL($pts)"
        }
    }
    puts $fh $xline
    foreach l $ics { puts $fh $l }
    set tstop [expr {$ncyc * $T}]
    set bound [ngbound::limit 4 $tstop $tmax]
    set save {v(clk)}
    dict for {p x} $xnode { lappend save "v(xdut.[string tolower $x])" }
    lappend save "v(xdut.[string tolower [dict get $lo_meas lo]])"
    puts $fh ".control"
    puts $fh "save [join $save { }]"
    puts $fh [ngbound::stopline $bound]
    puts $fh "tran [num $tmax] [num $tstop] 0 [num $tmax] uic"
    puts $fh [ngbound::countlines]
    # captures: X at the end of each high phase
    foreach p $probes {
        lassign $p pin c
        puts $fh "meas tran x_[string map {[ _ ] {}} $pin]_$c find v(xdut.[string tolower [dict get $xnode $pin]]) at=[num [expr {($c + 1) * $T - $cedge}]]"
    }
    # the latch clock lo: falling after the settle cycle's CLK rise, rising after its fall
    set lo "v(xdut.[string tolower [dict get $lo_meas lo]])"
    puts $fh "meas tran t_close trig v(clk) val=[expr {$VDD/2}] rise=1 targ $lo val=[expr {$VDD/2}] fall=1"
    puts $fh "meas tran t_open trig v(clk) val=[expr {$VDD/2}] fall=1 targ $lo val=[expr {$VDD/2}] td=[num $T] rise=1"
    puts $fh "quit"
    puts $fh ".endc"
    puts $fh ".end"
    close $fh
    set log [file join $dir sim.log]
    if {[catch {exec sh -c "cd '$dir' && exec ngspice -b '$deck' > '$log' 2>&1"}]} { die "ngspice failed on $name (see $log)" }
    set lt [slurp $log]
    if {[set stopped [ngbound::check $lt $bound $tstop $log]] ne ""} { die "$name: $stopped" }
    set res [dict create]
    foreach k {t_close t_open} {
        if {![regexp -line "^$k\\s+=\\s+(\\S+)" $lt -> v]} { die "$name: no $k in $log" }
        dict set res $k $v
    }
    foreach p $probes {
        lassign $p pin c
        set m x_[string tolower [string map {[ _ ] {}} $pin]]_$c
        if {![regexp -line "^$m\\s+=\\s+(\\S+)" $lt -> x]} { die "$name: no measurement $m in $log" }
        # X = !D: the captured value is 1 - X
        if {$x > 0.1 * $VDD && $x < 0.9 * $VDD} { die [format "%s: %s's latch undecided at the end of cycle %d's high phase (X = %.3f V)" $name $pin $c $x] }
        set cap [expr {$x < 0.5 * $VDD ? 1 : 0}]
        dict set res $pin,$c $cap
    }
    return $res
}
proc node {pin} {
    if {[regexp {^([A-Z]+)\[(\d+)\]$} $pin -> b i]} { return [string tolower $b]$i }
    return [string tolower $pin]
}
# the latch clock lo, for the comparison with the whole macro (char/macro_nodes.tcl)
source [file join $root char macro_nodes.tcl]
set leafdir [file join $root build cells]
set ia [lsearch $argv -leaves]
if {$ia >= 0} { set leafdir [lindex $argv [expr {$ia + 1}]] }
# (on the Magic extraction the run was made from: dut.spice names the shared model copies)
set pex [file join [file dirname [file normalize $simdir]] ${cell}_pex.spice]
if {![file exists $pex]} { die "no extraction $pex beside $simdir" }
if {[catch {mnodes::find $pex $leafdir [concat {*}[dict values $pins]]} lo_meas]} { die "latch clocks: $lo_meas" }
# was the captured value the one after the edge? (rise: new = 1)
proc isnew {cap e} { expr {$e eq "rise" ? $cap == 1 : $cap == 0} }
# the cut deck against the whole macro: two cycles at the whole run's maximum step
proc clocks_match {} {
    global meas simsp T
    if {![regexp -line {^tran \S+ \S+ 0 (\S+)} $simsp -> tm]} { die "no tran line in the whole macro's sim.sp" }
    set res [run clocks {} 2 $tm]
    # (the closing edge: lo falls after lob has risen, lo = !lob; meas.txt's topen mixes CLK slews)
    foreach {k m} {t_close tclose} {
        set a [dict get $res $k]; set b [dict get $meas $m]
        if {abs($a - $b) > $::win::CLKTOL * $b} {
            die [format "the cut deck's latch clock differs from the whole macro's: %s %.1f ns, whole macro %.1f ns (limit %.0f %%)" $k [expr {$a*1e9}] [expr {$b*1e9}] [expr {100*$::win::CLKTOL}]]
        }
    }
    return [format "latch clock lo falls %.1f ns after CLK rise in the cut deck, %.1f ns in the whole macro" \
        [expr {[dict get $res t_close]*1e9}] [expr {[dict get $meas tclose]*1e9}]]
}

# ---- check mode: the stated window, just inside and just outside
if {$checklib ne ""} {
    if {[catch {lib::parse [slurp $checklib]} top]} { die "$checklib: $top" }
    set cellg [lib::group [lindex $top 0 3] cell $cell]
    if {$cellg eq ""} { die "$checklib has no cell $cell" }
    set S $STEP
    set probes {}; set expect {}
    foreach kind $win::kinds {
        set g [lib::group [lindex $cellg 3] [expr {$kind eq "WE" ? "pin" : "bus"}] $kind]
        if {$g eq ""} { die "$checklib: no pin or bus $kind" }
        set lim [dict create]
        foreach tg [lib::groups [lindex $g 3] timing] {
            set tt [lib::attr [lindex $tg 3] timing_type]
            if {$tt ni {setup_rising hold_rising}} continue
            foreach {e key} {rise rise_constraint fall fall_constraint} {
                set tb [lib::group [lindex $tg 3] $key ""]
                if {$tb eq ""} { set tb [lindex [lib::groups [lindex $tg 3] $key] 0] }
                if {$tb eq ""} { die "$checklib: $kind $tt has no $key" }
                set v [lindex [lib::table $tb] 0 0]
                dict set lim $tt,$e [expr {$v * 1e-9}]
            }
        }
        foreach e {rise fall} {
            foreach tt {setup_rising hold_rising} { if {![dict exists $lim $tt,$e]} { die "$checklib: $kind has no $tt $e constraint" } }
            set su [dict get $lim setup_rising,$e]; set ho [dict get $lim hold_rising,$e]
            if {[info exists env(WINDOW_PLANT)]} {
                if {$env(WINDOW_PLANT) in [list setup:$kind setup:all]} { set su [expr {$su - 2*$S}] }
                if {$env(WINDOW_PLANT) in [list hold:$kind hold:all]} { set ho [expr {$ho - 2*$S}] }
                if {$env(WINDOW_PLANT) in [list setup+:$kind setup+:all]} { set su [expr {$su + 2*$S}] }
                if {$env(WINDOW_PLANT) in [list hold+:$kind hold+:all]} { set ho [expr {$ho + 2*$S}] }
            }
            # {offset, captured new?, what}
            foreach {off want what} [list [expr {-$su - $S}] 1 "setup inside" [expr {-$su + $S}] 0 "setup outside" \
                                          [expr {$ho + $S}] 0 "hold inside" [expr {$ho - $S}] 1 "hold outside"] {
                lappend expect [list $kind $e $off $want $what $su $ho]
            }
        }
    }
    # spread each kind's 8 probes over its latches and the NC cycles of its edge
    foreach kind $win::kinds {
        set pl [dict get $pins $kind]
        foreach e {rise fall} {
            set mine [lsearch -all -inline -index 1 [lsearch -all -inline -index 0 $expect $kind] $e]
            if {[llength $mine] > $win::NC * [llength $pl]} { die "$kind: [llength $mine] probes do not fit $win::NC cycles of [llength $pl] latch(es)" }
            set slot 0
            foreach x $mine {
                set pin [lindex $pl [expr {$slot % [llength $pl]}]]
                set c [expr {1 + ($e eq "fall" ? $win::NC : 0) + $slot / [llength $pl]}]
                lappend probes [list $pin $c [lindex $x 2] $e]
                dict set where $kind,$e,[lindex $x 4] [list $pin $c]
                incr slot
            }
        }
    }
    set cm [clocks_match]
    set res [run check $probes]
    set failed 0
    foreach kind $win::kinds {
        set bad {}; set txt {}
        foreach x [lsearch -all -inline -index 0 $expect $kind] {
            lassign $x - e off want what su ho
            lassign [dict get $where $kind,$e,$what] pin c
            set got [isnew [dict get $res $pin,$c] $e]
            if {$got != $want} {
                lappend bad [format "%s %s: data edge at CLK%+.0f ns %s" $e $what [expr {$off*1e9}] [expr {$got ? "captured" : "not captured"}]]
            }
            if {$what eq "setup inside"} { lappend txt [format "%s setup %.0f hold %.0f" $e [expr {$su*1e9}] [expr {$ho*1e9}]] }
        }
        if {[llength $bad]} {
            puts "FAIL $tag $kind: [join $bad {; }] (stated in [file tail $checklib]; step [expr {$S*1e9}] ns)"
            incr failed
        } else {
            puts "PASS $tag $kind: [join $txt {, }] ns: captured [expr {$S*1e9}] ns inside each limit, not [expr {$S*1e9}] ns outside ([file tail $checklib]; $cm)"
        }
    }
    exit [expr {$failed ? 1 : 0}]
}

# ---- search: per kind and edge, a bracket {new old} narrowed by a grid of the kind's probes
set br [dict create]
foreach kind $win::kinds { foreach e {rise fall} { dict set br $kind,$e [list [expr {-$T/4}] [expr {$T/4}]] } }
set found 0
for {set r 0} {$r < $win::MAXRUN} {incr r} {
    set probes {}
    set grid [dict create]
    set open 0
    foreach kind $win::kinds {
        set pl [dict get $pins $kind]
        foreach e {rise fall} {
            lassign [dict get $br $kind,$e] a b
            if {$b - $a <= $STEP * 1.0001} continue
            incr open
            set M [expr {$win::NC * [llength $pl]}]
            for {set m 0} {$m < $M} {incr m} {
                set off [expr {$a + ($b - $a) * ($m + 1) / ($M + 1.0)}]
                set pin [lindex $pl [expr {$m % [llength $pl]}]]
                set c [expr {1 + ($e eq "fall" ? $win::NC : 0) + $m / [llength $pl]}]
                lappend probes [list $pin $c $off $e]
                dict lappend grid $kind,$e [list $off $pin $c]
            }
        }
    }
    if {!$open} { set found 1; break }
    puts "\[window $corner\] transient [expr {$r + 1}]: [llength $probes] probes"
    flush stdout
    if {$r == 0} { set cm [clocks_match] }
    set res [run r$r $probes]
    dict for {ke pts} $grid {
        lassign [split $ke ,] kind e
        lassign [dict get $br $ke] a b
        # the bracket: up to the first probe not captured everything was (na), from the last probe
        # captured nothing is (nb); between them captures may alternate (the latch resolving at
        # its closing edge), but over no more than one resolution step
        set pts [lsort -real -index 0 $pts]
        set na $a; set nb $b; set first ""; set last ""
        foreach p $pts {
            lassign $p off pin c
            if {[isnew [dict get $res $pin,$c] $e]} { set last $off } elseif {$first eq ""} { set first $off }
        }
        foreach p $pts { lassign $p off; if {$first eq "" || $off < $first} { set na $off } }
        foreach p [lreverse $pts] { lassign $p off; if {$last eq "" || $off > $last} { set nb $off } }
        if {$first ne "" && $last ne "" && $last - $first > $STEP} {
            die [format "%s %s data: captured at CLK%+.1f ns but not at CLK%+.1f ns, more than a step (%.1f ns) earlier (not monotonic)" $kind $e [expr {$last*1e9}] [expr {$first*1e9}] [expr {$STEP*1e9}]]
        }
        dict set br $ke [list $na $nb]
    }
    # the ends of the first bracket are assumed, not simulated: a boundary on them is refused
    if {$r == 0} {
        dict for {ke ab} $br {
            lassign $ab a b
            if {$a == -$T/4} { die "$ke: no probe was captured (window before CLK - T/4)" }
            if {$b == $T/4} { die "$ke: every probe was captured (window after CLK + T/4)" }
        }
    }
}
if {!$found} { die "the search did not reach [expr {$STEP*1e9}] ns in $win::MAXRUN transients" }
set L {}
foreach kind $win::kinds {
    foreach e {rise fall} {
        lassign [dict get $br $kind,$e] a b
        lappend L [format "%s %s %.1f %.1f" $kind $e [expr {$a*1e9}] [expr {$b*1e9}]]
    }
}
set fh [open [file join $outdir window.txt] w]
puts $fh "# $cell $corner input-capture window (ns from CLK rise): KIND EDGE NEW OLD; $cm; [llength $kept] of $ndev devices"
puts $fh [join $L \n]
close $fh
puts "PASS $tag: [llength $L] boundaries within [format %.1f [expr {$STEP*1e9}]] ns in $r transients ($cm); [file join $outdir window.txt]"
