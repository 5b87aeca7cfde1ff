# flit130 sign-off of one leaf (tclsh). Usage: tclsh tcl/signoff.tcl CELL [OUTDIR]
# Steps, each printing one line "PASS|FAIL CELL step[: detail]":
#   build       rebuild from cells/CELL.tcl in Magic (GDS + between-taps + abutment array)
#   drc-magic   Magic drc(full) count 0 on the cell between taps and on the array
#   drc-klayout the kit's KLayout deck (feol, beol, offgrid) 0 items on the same two layouts
#   lvs         netgen: Magic extraction vs the xschem netlist; unique match and no property errors
#   connect     (leaves without devices: tap, edge, corner) instead of lvs: the extracted
#               nodes are exactly VPWR and the substrate is VGND
#   sim-tt/ss   ngspice on the extracted netlist with parasitic C vs the Verilog model (tcl/simcheck.tcl)
# Results also go to OUTDIR/results.txt. Exit 1 if any step fails.
set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tcl floorplan.tcl]
source [file join $root tcl pdk.tcl]
source [file join $root tcl klayout_drc.tcl]
# The steps a leaf gets: a leaf with vectors (tests/cases/CELL.vec) has devices and gets LVS and
# the two simulations; a leaf without is a tap/edge cell and gets the connectivity check (a leaf
# whose schematic disagrees with that FAILs its lvs/connect step, nothing is skipped).
#   tclsh tcl/signoff.tcl -steps CELL   prints them (make test expects one verdict line each)
proc plan {cell} {
    global root
    if {[file exists [file join $root tests cases $cell.vec]]} { return {build drc-magic drc-klayout lvs sim-tt sim-ss} }
    return {build drc-magic drc-klayout connect}
}
if {[lindex $argv 0] eq "-steps" && [llength $argv] == 2} { puts [plan [lindex $argv 1]]; exit 0 }
if {[llength $argv] < 1} { puts stderr "usage: tclsh tcl/signoff.tcl CELL \[OUTDIR\] | -steps CELL"; exit 2 }
set cell [lindex $argv 0]
set out [file normalize [expr {[llength $argv] > 1 ? [lindex $argv 1] : [file join $root build cells $cell]}]]
if {![file exists [file join $root cells $cell.tcl]]} { puts stderr "signoff: no generator cells/$cell.tcl"; exit 2 }
# the kit (tcl/pdk.tcl): refused by name before OUTDIR is touched or a tool starts
pdk::require "signoff: "
# abutment arrays: columns x rows (rows mirrored about the shared rail)
set arrays {flit130_bitcell {4 4}}
file delete -force $out
file mkdir $out
set results {}
set failed 0
proc report {status step {detail ""}} {
    global cell results failed
    set line "$status $cell $step"
    if {$detail ne ""} { append line ": $detail" }
    puts $line
    flush stdout
    lappend results $line
    if {$status ne "PASS"} { incr failed }
}
proc finish {} {
    global out results failed
    set f [open [file join $out results.txt] w]
    puts $f [join $results \n]
    close $f
    exit [expr {$failed ? 1 : 0}]
}
proc slurp {f} { set h [open $f]; set t [read $h]; close $h; return $t }

# ---- build + Magic DRC + extraction ----
set env(CELL) $cell
set env(OUT) $out
set env(ARRAY) [expr {[dict exists $arrays $cell] ? [dict get $arrays $cell] : "2 2"}]
set rc [catch {exec magic -dnull -noconsole -rcfile [pdk::magicrc] \
        [file join $root tcl signoff_magic.tcl] < /dev/null > [file join $out magic.log] 2>@1} err]
set mt [file join $out magic.txt]
if {![file exists $mt] || ![file exists [file join $out $cell.gds]]} {
    report FAIL build "Magic did not finish (see [file join $out magic.log])"
    finish
}
report PASS build
set m [slurp $mt]
regexp {drc_tapped (\d+)} $m -> dt
regexp {drc_array (\d+)} $m -> da
report [expr {$dt == 0 && $da == 0 ? "PASS" : "FAIL"}] drc-magic "between taps $dt, array $env(ARRAY) $da"

# ---- KLayout deck ----
set kl {}
foreach v {tapped array} {
    if {[catch {klayout_drc [file join $out ${cell}_$v.gds] ${cell}_$v \
            [file join $out ${cell}_$v.lyrdb] [file join $out klayout_$v.log]} n]} { set n "($n)" }
    lappend kl [list $v $n]
}
set klok [expr {[llength $kl] == 2 && [lindex $kl 0 1] eq "0" && [lindex $kl 1 1] eq "0"}]
report [expr {$klok ? "PASS" : "FAIL"}] drc-klayout [join $kl ", "]

# ---- LVS; a leaf without devices (tap, edge, corner) gets the connectivity check instead ----
proc connect_check {} {
    # every extracted node is one of the leaf's ports (no floating well or stray net),
    # the substrate is VGND and every port other than VGND is a node
    global out cell
    set ext [slurp [file join $out $cell.ext]]
    set names {}
    foreach {- n} [regexp -all -inline -line {^node "([^"]+)"} $ext] { lappend names $n }
    set ports {}
    foreach {- n} [regexp -all -inline -line {^port "([^"]+)"} $ext] { if {$n ne "VGND"} { lappend ports $n } }
    set sub ""
    regexp -line {^substrate "([^"]+)"} $ext -> sub
    set names [lsort -unique $names]; set ports [lsort -unique $ports]
    set ok [expr {$names eq $ports && [llength $ports] > 0 && $sub eq "VGND"}]
    report [expr {$ok ? "PASS" : "FAIL"}] connect "nodes {$names}, substrate {$sub} (want {$ports}, {VGND})"
}
set sdir [file join $out sch]
set ndev -1
if {[catch {exec tclsh [file join $root tcl schnet.tcl] $cell $sdir 2>@1} msg]} {
    report FAIL lvs "schematic netlist: $msg"
} else {
    regexp {\((\d+) devices\)} $msg -> ndev
}
set steps [plan $cell]
if {$ndev >= 0 && ($ndev == 0) != ("connect" in $steps)} {
    report FAIL [expr {"connect" in $steps ? "connect" : "lvs"}] \
        "the schematic has $ndev devices but the leaf [expr {$ndev ? "has no vectors tests/cases/$cell.vec" : "has vectors"}]"
} elseif {$ndev == 0} {
    connect_check
} elseif {$ndev > 0} {
    set rpt [file join $out lvs.out]
    catch {exec netgen -batch lvs "[file join $out ${cell}_lvs.spice] $cell" \
        "[file join $sdir $cell.spice] $cell" [pdk::netgen_setup] $rpt \
        > [file join $out netgen.log] 2>@1}
    set t [expr {[file exists $rpt] ? [slurp $rpt] : ""}]
    set uniq [regexp {Circuits match uniquely\.} $t]
    set prop [regexp {Property errors were found\.} $t]
    set final [regexp {Final result: Circuits match uniquely\.} $t]
    if {$uniq && $final && !$prop} {
        report PASS lvs "unique match, no property errors"
    } else {
        report FAIL lvs "[expr {$uniq ? "" : "no unique match; "}][expr {$prop ? "property errors; " : ""}]see $rpt"
    }
}

# ---- extracted simulation vs the Verilog model (every leaf with devices has vectors) ----
if {"sim-tt" in $steps} {
    foreach corner {tt ss} {
        set sd [file join $out sim_$corner]
        catch {exec tclsh [file join $root tcl simcheck.tcl] $cell $corner \
                [file join $out ${cell}_pex.spice] $sd 2>@1} msg
        set line ""
        foreach l [split $msg \n] { if {[regexp "^(PASS|FAIL) $cell sim-$corner" $l]} { set line $l } }
        if {$line eq ""} {
            report FAIL sim-$corner "simcheck gave no verdict: [string range $msg 0 300]"
        } else {
            regexp "^(PASS|FAIL) $cell sim-$corner:? ?(.*)$" $line -> st det
            report $st sim-$corner $det
        }
    }
}
finish
