#!/usr/bin/env tclsh
# flit130 word-line driver report (issue 4): which driver the macro uses and why, from
# simulated slopes of the Magic-extracted drivers driving 16 extracted bitcells at 0.5 V.
#
# usage:
#   tclsh tcl/wldrv_report.tcl ?-cells DIR | -signoff? ?-out DIR? ?-report FILE? ?-fine?
#       regenerate: extract (or reuse), simulate tt and ss, write the report
#       (default -out build/wldrv, -report docs/reports/wldrv.md)
#   tclsh tcl/wldrv_report.tcl --check ?-cells DIR | -signoff?
#       regenerate into build/wldrv/wldrv.md and compare with the committed
#       docs/reports/wldrv.md: same recommended driver, same period, every number within 5 %.
#       Prints `PASS wldrv report-matches` or `FAIL wldrv report-matches: ...`; exit 0 / 1.
#   (default) extract flit130_wldrv_x1, flit130_wldrv_x2 and flit130_bitcell afresh with the
#               sign-off's Magic step (tcl/signoff_magic.tcl, env as tcl/signoff.tcl sets it) into
#               OUT/cells/<leaf>/<leaf>_pex.spice
#   -signoff    run the full tclsh tcl/signoff.tcl <leaf> OUT/cells/<leaf> instead (DRC, LVS,
#               simulation too; minutes); a leaf that fails its sign-off stops the report
#   -cells DIR  reuse existing extractions: DIR/<leaf>_pex.spice or DIR/<leaf>/<leaf>_pex.spice
#   -fine       step check: maximum step 5x finer (not with --check; needs -report FILE)
# env WLDRV_PLANT=ttonly  (mutant for proving the check) runs the ss column with kit section tt.
#
# Bench: one ngspice session per corner (tt, ss; sections of libs.tech/combined/sky130.lib.spice)
# holding both drivers, each with its own 16 bitcells on WWL/WWLB (WBL held at VDD, Q starting
# at 0 so turn-on writes every cell). Input A switches (edge 1 % of the period), B and C are tied
# high. Period P = period_ns of tests/cases/flit130_wldrv_x2.vec; A rises at 0.1 P and falls at
# 4.1 P (every edge completes inside its window), the run ends at 8.1 P.
#
# Recommendation rule (applied mechanically, stated at the top of the report):
#   the macro uses the smallest driver (fewest extracted devices) whose slowest 10-90 % word-line
#   edge (WWL or WWLB, rising or falling) at ss is <= 25 % of P and whose larger |WWL-WWLB 50 %
#   skew| at ss (turn-on or turn-off) is <= 10 % of P. If no driver meets it, the macro uses the
#   driver that meets it at the shortest period (stated in the report, with a WARNING line).

set root [file normalize [file join [file dirname [info script]] ..]]

# ---- settings (everything the report depends on) ----
set VDD      0.5
set NLOAD    16
set DRIVERS  {flit130_wldrv_x1 flit130_wldrv_x2}
set BITCELL  flit130_bitcell
set CORNERS  {tt ss}
set VECFILE  [file join $root tests cases flit130_wldrv_x2.vec]
set EDGEFR   0.01      ;# input edge / P
set TONFR    0.1       ;# A rises at TONFR*P
set TOFFFR   4.1       ;# A falls at TOFFFR*P
set STOPFR   8.1       ;# end of the transient / P
set STEPFR   [expr {1.0/500}] ;# maximum step / P (checked against a 5x finer step: see report)
set EDGELIM  0.25      ;# rule: slowest 10-90 % edge at ss <= EDGELIM * P
set SKEWLIM  0.10      ;# rule: worst |skew| at ss <= SKEWLIM * P
set RULECORNER ss
set TOL      0.05      ;# --check: relative tolerance per number

set QUANT {wwl_rise wwl_fall wwlb_rise wwlb_fall don_wwl don_wwlb doff_wwl doff_wwlb skew_on skew_off}
set HEAD  {"WWL rise" "WWL fall" "WWLB rise" "WWLB fall" "on: A->WWL" "on: A->WWLB" \
           "off: A->WWL" "off: A->WWLB" "skew on" "skew off"}

proc die {msg} { puts stderr "wldrv_report: $msg"; exit 2 }
proc slurp {f} { set h [open $f]; set t [read $h]; close $h; return $t }
proc spit {f t} { set h [open $f w]; puts -nonewline $h $t; close $h }

# ---- arguments ----
set check 0; set fine 0; set signoff 0; set cellsdir ""; set out [file join $root build wldrv]; set report ""
for {set i 0} {$i < [llength $argv]} {incr i} {
    set a [lindex $argv $i]
    switch -- $a {
        --check { set check 1 }
        -cells  { set cellsdir [file normalize [lindex $argv [incr i]]] }
        -out    { set out [file normalize [lindex $argv [incr i]]] }
        -report { set report [file normalize [lindex $argv [incr i]]] }
        -fine   { set fine 1 }
        -signoff { set signoff 1 }
        default { die "unknown argument '$a' (usage: see header of tcl/wldrv_report.tcl)" }
    }
}
set committed [file join $root docs reports wldrv.md]
if {$check} {
    set out [file join $root build wldrv]
    set report [file join $out wldrv.md]
} elseif {$report eq ""} {
    set report $committed
}
if {$fine} {
    if {$check} { die "-fine is a step check: not with --check" }
    set STEPFR [expr {$STEPFR/5.0}]
}
set plant [expr {[info exists env(WLDRV_PLANT)] ? $env(WLDRV_PLANT) : ""}]
if {$plant ni {"" ttonly}} { die "unknown WLDRV_PLANT '$plant' (known: ttonly)" }
if {($plant ne "" || $fine) && $report eq $committed} {
    die "a planted or -fine run must not overwrite $committed: use --check or -report FILE"
}
source [file join $root tcl pdk.tcl]
if {[pdk::problem] ne ""} { die [pdk::problem] }
set lib [pdk::lib]
set spinit [pdk::spinit]
foreach f [list $lib $spinit $VECFILE] { if {![file exists $f]} { die "missing $f" } }
set t0 [clock milliseconds]

# ---- period from the driver's vectors ----
if {![regexp -line {^\s*period_ns\s+([0-9.eE+-]+)} [slurp $VECFILE] -> PERIOD]} {
    die "no period_ns in $VECFILE"
}
set P [expr {$PERIOD * 1e-9}]

# ---- extracted netlists ----
file mkdir $out
set leaves [concat $DRIVERS [list $BITCELL]]
set pex [dict create]
if {$cellsdir ne ""} {
    foreach c $leaves {
        set f ""
        foreach cand [list [file join $cellsdir ${c}_pex.spice] [file join $cellsdir $c ${c}_pex.spice]] {
            if {[file exists $cand]} { set f $cand; break }
        }
        if {$f eq ""} { die "no ${c}_pex.spice under $cellsdir" }
        dict set pex $c $f
    }
} elseif {$signoff} {
    # full sign-off of every leaf at once (the OS shares the cores); a failing leaf stops the report
    set pipes {}
    foreach c $leaves {
        set d [file join $out cells $c]
        lappend pipes $c $d [open "|tclsh [list [file join $root tcl signoff.tcl]] $c [list $d] 2>@1" r]
    }
    foreach {c d h} $pipes {
        set log [read $h]
        if {[catch {close $h}] || ![file exists [file join $d ${c}_pex.spice]]} {
            set bad {}
            foreach l [split $log \n] { if {[string match FAIL* $l]} { lappend bad $l } }
            die "sign-off of $c failed: [join $bad {; }] (see [file join $d results.txt])"
        }
        dict set pex $c [file join $d ${c}_pex.spice]
    }
} else {
    # the sign-off's own Magic step (tcl/signoff_magic.tcl, env as tcl/signoff.tcl sets it): rebuild
    # from cells/<leaf>.tcl and extract with parasitic C; the same <leaf>_pex.spice without the
    # DRC/LVS/simulation steps (those take minutes; `make test` and -signoff run them)
    set pipes {}
    foreach c $leaves {
        set d [file join $out cells $c]
        file delete -force $d; file mkdir $d
        set env(CELL) $c; set env(OUT) $d
        set env(ARRAY) [expr {$c eq "flit130_bitcell" ? "4 4" : "2 2"}]
        lappend pipes $c $d [open "|magic -dnull -noconsole -rcfile [list [pdk::magicrc]] [list [file join $root tcl signoff_magic.tcl]] < /dev/null 2>@1" r]
    }
    foreach {c d h} $pipes {
        spit [file join $d magic.log] [read $h]
        catch {close $h}
        if {![file exists [file join $d magic.txt]] || ![file exists [file join $d ${c}_pex.spice]]} {
            die "Magic extraction of $c failed (see [file join $d magic.log])"
        }
        dict set pex $c [file join $d ${c}_pex.spice]
    }
}
# ports (by name) and device count of each leaf
set ports [dict create]; set ndev [dict create]
foreach c $leaves {
    set t [slurp [dict get $pex $c]]
    if {![regexp -line "^\\.subckt $c (.*)\$" $t -> pl]} { die "[dict get $pex $c] has no .subckt $c" }
    dict set ports $c [string trim $pl]
    dict set ndev $c [regexp -all -line {^X\S*\s} $t]
}
proc inst {name cell conn} {
    # instance line with the connections conn (port -> net) in the subcircuit's port order
    set l "X$name"
    foreach p [dict get $::ports $cell] {
        if {![dict exists $conn $p]} { die "$cell port $p has no connection in the bench" }
        append l " [dict get $conn $p]"
    }
    if {[dict size $conn] != [llength [dict get $::ports $cell]]} {
        die "$cell ports {[dict get $::ports $cell]} do not match the bench's {[dict keys $conn]}"
    }
    return "$l $cell"
}

# ---- decks: one per corner, both drivers ----
set btpl [slurp [file join $root spice wldrv bench.sp]]
set dtpl [slurp [file join $root spice wldrv dut.sp]]
proc fmt {x} { return [format %.6g $x] }
set ton [expr {$TONFR*$P}]; set toff [expr {$TOFFFR*$P}]; set tr [expr {$EDGEFR*$P}]
set tstop [expr {$STOPFR*$P}]
set duts ""
foreach c $DRIVERS {
    regexp {_(x\d+)$} $c -> d
    set drv [inst ${d}_drv $c [dict create A a B vdd C vdd WWL wwl_$d WWLB wwlb_$d VPWR vdd VGND 0]]
    set loads {}; set ics {}
    for {set k 1} {$k <= $NLOAD} {incr k} {
        lappend loads [inst ${d}_c$k $BITCELL \
            [dict create WBL wbl WWL wwl_$d WWLB wwlb_$d Q q_${d}_$k VPWR vdd VGND 0]]
        lappend ics "v(q_${d}_$k)=0"
    }
    append duts [string map [list @D@ $d @CELL@ $c @NLOAD@ $NLOAD @DRIVER_INST@ $drv \
        @LOAD_INSTS@ [join $loads \n] @ICS@ [join $ics " "] \
        @V10@ [fmt [expr {0.1*$VDD}]] @V90@ [fmt [expr {0.9*$VDD}]] @HALF@ [fmt [expr {0.5*$VDD}]] \
        @TOFF@ [fmt $toff] @TQEND@ [fmt [expr {0.99*$tstop}]]] $dtpl] \n
}
set includes {}
foreach c $leaves { lappend includes ".include \"[dict get $pex $c]\"" }
set runs {}
foreach corner $CORNERS {
    set section $corner
    if {$plant eq "ttonly"} { set section tt }
    set rd [file join $out $corner]
    file mkdir $rd
    # the kit's spinit as .spiceinit, plus one solver thread: the two corners run side by side
    # (ngspice defaults to 2 threads; 4 threads on 2 cores took 4x longer, same numbers)
    spit [file join $rd .spiceinit] "[slurp $spinit]\nset num_threads=1\n"
    set deck [string map [list @CORNER@ $corner @SECTION@ $section @LIB@ $lib @VDD@ $VDD \
        @HALF@ [fmt [expr {0.5*$VDD}]] @TON@ [fmt $ton] @TONE@ [fmt [expr {$ton+$tr}]] \
        @TOFF@ [fmt $toff] @TOFFE@ [fmt [expr {$toff+$tr}]] @TSTOP@ [fmt $tstop] \
        @TMAX@ [fmt [expr {$STEPFR*$P}]] @INCLUDES@ [join $includes \n] @DUTS@ $duts] $btpl]
    spit [file join $rd wldrv_$corner.sp] $deck
    set here [pwd]; cd $rd
    lappend runs $corner $rd [open "|ngspice -b wldrv_$corner.sp 2>@1" r]
    cd $here
}
# ---- measurements (seconds -> ns) ----
set res [dict create]
foreach {corner rd h} $runs {
    set log [read $h]
    set rc [catch {close $h}]
    spit [file join $rd ngspice.log] $log
    set m [dict create]
    foreach {- k v} [regexp -all -inline -line {^\s*(\w+)\s*=\s*([-+0-9.eE]+)} $log] {
        dict set m [string tolower $k] $v
    }
    foreach c $DRIVERS {
        regexp {_(x\d+)$} $c -> d
        foreach q {wwl_rise wwl_fall wwlb_rise wwlb_fall don_wwl don_wwlb doff_wwl doff_wwlb qfirst qlast} {
            if {![dict exists $m ${d}_$q]} {
                die "ngspice $corner: measurement ${d}_$q missing (rc $rc, see [file join $rd ngspice.log])"
            }
        }
        foreach q {qfirst qlast} {
            if {[dict get $m ${d}_$q] < 0.9*$VDD} {
                die "ngspice $corner: $c did not write its load (${d}_$q = [dict get $m ${d}_$q] V)"
            }
        }
        foreach q {wwl_rise wwl_fall wwlb_rise wwlb_fall don_wwl don_wwlb doff_wwl doff_wwlb} {
            dict set res $c $corner $q [expr {[dict get $m ${d}_$q] * 1e9}]
        }
        # skew: WWL 50 % crossing minus WWLB 50 % crossing (ns, signed)
        dict set res $c $corner skew_on  [expr {[dict get $res $c $corner don_wwl] - [dict get $res $c $corner don_wwlb]}]
        dict set res $c $corner skew_off [expr {[dict get $res $c $corner doff_wwl] - [dict get $res $c $corner doff_wwlb]}]
    }
}

# ---- rule ----
# per driver at RULECORNER: E = slowest 10-90 % edge, S = worst |skew|; it meets the rule at a
# period P' iff E <= EDGELIM*P' and S <= SKEWLIM*P', i.e. P' >= Pmin = max(E/EDGELIM, S/SKEWLIM).
set order [lsort -command {apply {{a b} { expr {[dict get $::ndev $a] - [dict get $::ndev $b]} }}} $DRIVERS]
set chosen ""; set why {}; set pmin [dict create]
foreach c $order {
    set r [dict get $res $c $RULECORNER]
    set e [tcl::mathfunc::max {*}[lmap q {wwl_rise wwl_fall wwlb_rise wwlb_fall} {dict get $r $q}]]
    set s [tcl::mathfunc::max [expr {abs([dict get $r skew_on])}] [expr {abs([dict get $r skew_off])}]]
    set pm [expr {max($e/$EDGELIM, $s/$SKEWLIM)}]
    dict set pmin $c $pm
    set ok [expr {$pm <= $PERIOD}]
    lappend why [format "%s (%d devices): slowest %s edge %.4g ns (%.1f %% of P), worst |skew| %.4g ns (%.1f %% of P); meets the rule for P >= %.4g ns -> %s at P = %s ns" \
        $c [dict get $ndev $c] $RULECORNER $e [expr {100*$e/$PERIOD}] $s [expr {100*$s/$PERIOD}] $pm \
        [expr {$ok ? "meets" : "fails"}] [fmt $PERIOD]]
    if {$ok && $chosen eq ""} { set chosen $c }
}
if {$chosen ne ""} {
    set status "$chosen meets the rule at P = [fmt $PERIOD] ns."
} else {
    # none meets it: the driver that meets it at the shortest period (ties: fewer devices)
    set chosen [lindex [lsort -command {apply {{a b} {
        set d [expr {[dict get $::pmin $a] - [dict get $::pmin $b]}]
        expr {$d < 0 ? -1 : ($d > 0 ? 1 : 0)}
    }}} $order] 0]
    set status [format "NO driver meets the rule at P = %s ns. The macro uses %s, the one that meets it at the shortest period: P >= %.4g ns. The leaf period in tests/cases is too short for a 16-cell word line at %s %s V." \
        [fmt $PERIOD] $chosen [dict get $pmin $chosen] $RULECORNER $VDD]
    puts "wldrv_report: WARNING: $status"
}

# ---- report ----
set md "# Word-line driver: which one the macro uses (issue 4)\n\n"
append md "Regenerated by `tclsh tcl/wldrv_report.tcl` (checked by `tclsh tcl/wldrv_report.tcl --check`).\n\n"
append md "**Rule.** The macro uses the smallest driver (fewest extracted devices) whose slowest 10-90 %\n"
append md "word-line edge (WWL or WWLB, rising or falling) at $RULECORNER is <= [expr {int(round($EDGELIM*100))}] % of the leaf cycle\n"
append md "period P and whose worst |WWL-WWLB skew| at $RULECORNER (turn-on or turn-off) is <= [expr {int(round($SKEWLIM*100))}] % of P, with\n"
append md "P = period_ns of tests/cases/flit130_wldrv_x2.vec. If no driver meets it, the macro uses the\n"
append md "driver that meets it at the shortest period, and the report states that period.\n\n"
append md "**Recommended: $chosen**\n\n"
append md "$status\n\n"
append md "period_ns: [fmt $PERIOD]\n\n"
foreach w $why { append md "- $w\n" }
append md "\nWhy this rule: in a write cycle the word line has to open, the cell has to take the data and\n"
append md "the word line has to close again before the next cycle. Each edge gets at most a quarter of\n"
append md "the cycle, so half the cycle is left for the write itself at the slow corner. While WWL and\n"
append md "WWLB disagree (the skew window) the cell is neither cleanly writing nor cleanly holding and\n"
append md "WBL must not change, so that window (a hold time) is kept to a tenth of the cycle. The slow\n"
append md "corner decides because it is the slowest; tt is reported for reference.\n\n"
append md "Bench: Magic extractions (the sign-off's tcl/signoff_magic.tcl: leaf between taps, parasitic C, no R) of\n"
append md "each driver driving $NLOAD extracted $BITCELL cells on WWL/WWLB, VDD = $VDD V, 27 C, kit sections tt and ss of\n"
append md "libs.tech/combined/sky130.lib.spice (ss: slow nfet and slow pfet), one ngspice session per corner\n"
append md "with both drivers (spice/wldrv/bench.sp, spice/wldrv/dut.sp). WBL held at VDD and every Q starting\n"
append md "at 0, so turn-on writes all $NLOAD cells (checked: Q of the first and the last cell > 0.9 VDD).\n"
append md "A switches with [fmt [expr {$EDGEFR*$PERIOD}]] ns edges and stays high [fmt [expr {($TOFFFR-$TONFR)*$PERIOD}]] ns so that every edge completes\n"
append md "(the edges are measured, not cut off by the period); B and C held high. Max step P/[expr {int(round(1.0/$STEPFR))}].\n"
append md "Word-line wire resistance is not modelled (C only).\n"
append md "Times in ns; edges 10-90 % of VDD; delays from A at 50 % to the word line at 50 %; skew = WWL 50 %\n"
append md "crossing minus WWLB 50 % crossing (positive: WWL later).\n\n"
append md "| driver | corner | [join $HEAD { | }] |\n"
append md "|---|---|[string repeat ---| [llength $HEAD]]\n"
foreach c $DRIVERS {
    foreach corner $CORNERS {
        set row "| $c | $corner |"
        foreach q $QUANT { append row " [format %.4g [dict get $res $c $corner $q]] |" }
        append md "$row\n"
    }
}
if {$plant ne ""} { append md "\nPLANTED FAULT: WLDRV_PLANT=$plant (not a valid report)\n" }
spit $report $md
set secs [expr {([clock milliseconds]-$t0)/1000.0}]
puts "wldrv_report: wrote $report ($chosen; [format %.1f $secs] s)"

# ---- check ----
proc parse {t} {
    # -> dict: chosen, period, rows (driver corner -> list of numbers)
    set r [dict create chosen "" period "" rows {}]
    regexp -line {^\*\*Recommended: (\S+)\*\*} $t -> ch; if {[info exists ch]} { dict set r chosen $ch }
    regexp -line {^period_ns: (\S+)} $t -> pe; if {[info exists pe]} { dict set r period $pe }
    set rows {}
    foreach line [split $t \n] {
        if {![string match "| flit130_*" $line]} continue
        set f [lmap x [lrange [split $line |] 1 end-1] {string trim $x}]
        dict set rows "[lindex $f 0] [lindex $f 1]" [lrange $f 2 end]
    }
    dict set r rows $rows
    return $r
}
if {$check} {
    if {![file exists $committed]} { puts "FAIL wldrv report-matches: no $committed"; exit 1 }
    set a [parse [slurp $committed]]; set b [parse $md]
    set errs {}
    if {[dict get $a chosen] eq "" || [dict get $a chosen] ne [dict get $b chosen]} {
        lappend errs "recommended driver committed '[dict get $a chosen]', regenerated '[dict get $b chosen]'"
    }
    if {[dict get $a period] ne [dict get $b period]} {
        lappend errs "period_ns committed '[dict get $a period]', regenerated '[dict get $b period]'"
    }
    set ra [dict get $a rows]; set rb [dict get $b rows]
    if {[lsort [dict keys $ra]] ne [lsort [dict keys $rb]] || [dict size $rb] == 0} {
        lappend errs "table rows committed {[dict keys $ra]}, regenerated {[dict keys $rb]}"
    } else {
        foreach k [dict keys $rb] {
            set va [dict get $ra $k]; set vb [dict get $rb $k]
            if {[llength $va] != [llength $QUANT]} { lappend errs "$k: committed row has [llength $va] numbers"; continue }
            foreach q $QUANT x $va y $vb {
                if {![string is double -strict $x]} { lappend errs "$k $q: committed '$x' is not a number"; continue }
                set ok [expr {$x == $y || abs($y - $x) <= $TOL * abs($x)}]
                if {!$ok} { lappend errs "$k $q committed $x ns, regenerated $y ns" }
            }
        }
    }
    if {[llength $errs]} {
        puts "FAIL wldrv report-matches: [join $errs {; }]"
        exit 1
    }
    puts "PASS wldrv report-matches"
    exit 0
}
exit 0
