# macro/drivers.tcl -- the macro's latch-clock and read-select drivers (docs/macro.md "Drivers")
# judged on the extracted macro's transients, from the -meas files of macro/simcheck.tcl
# (make test's sim_tt and sim_ss runs):
#   tclsh macro/drivers.tcl CELL MEAS ...     one MEAS (OUTDIR/sim_<corner>/meas.txt) per corner
# Two verdicts per corner, against tcl/sizing.tcl:
#   PASS|FAIL CELL drivers-<corner> latch-clock: where the input latches close (every CLK rise of
#             the run) lob and lo cross VDD/2 within lopair_fr of the high phase of each other (the
#             reopening skew, after the write, is reported beside it)
#   PASS|FAIL CELL drivers-<corner> read-selects: every select line's every edge 10-90 % within
#             selswing_fr of the high phase
# Planted (env DRIVERS_PLANT=under|over): each limit set one part in 1000 under (must FAIL) or over
# (must PASS) the measured value (mutant-macro-drivers).
set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tcl sizing.tcl]
if {[llength $argv] < 2} { puts "FAIL drivers: usage: tclsh macro/drivers.tcl CELL MEAS ..."; exit 1 }
set cell [lindex $argv 0]
set plant [expr {[info exists env(DRIVERS_PLANT)] ? $env(DRIVERS_PLANT) : ""}]
if {$plant ni {"" under over}} { puts "FAIL $cell drivers: DRIVERS_PLANT '$plant' is not under or over"; exit 1 }
set bad 0
proc verdict {ok line} { global bad; if {!$ok} { set bad 1 }; puts "[expr {$ok ? "PASS" : "FAIL"}] $line" }
proc limit {lim val} {
    switch -- $::plant { under { return [expr {$val * 0.999}] } over { return [expr {$val * 1.001}] } }
    return $lim
}
foreach mf [lrange $argv 1 end] {
    if {![file exists $mf]} { verdict 0 "$cell drivers: no measurement file $mf"; continue }
    set h [open $mf]; set M [dict create]
    foreach l [split [read $h] \n] { if {[llength $l] == 2} { dict set M {*}$l } }
    close $h
    foreach k {corner period_ns lopair_close lopair_open} {
        if {![dict exists $M $k]} { verdict 0 "$cell drivers: $mf has no $k (not a -meas file of this simcheck)"; continue 2 }
    }
    set c [dict get $M corner]
    set hp [expr {[dict get $M period_ns] * 1e-9 / 2.0}]
    set sk [dict get $M lopair_close]
    set lim [limit [expr {$sizing::lopair_fr * $hp}] $sk]
    verdict [expr {$sk <= $lim}] [format "%s drivers-%s latch-clock: lob and lo %.0f ns apart where the input latches close (limit %.0f ns, %.1f %% of the %.0f ns high phase; %.0f ns where they reopen)" \
        $cell $c [expr {$sk * 1e9}] [expr {$lim * 1e9}] [expr {100.0 * $lim / $hp}] [expr {$hp * 1e9}] [expr {[dict get $M lopair_open] * 1e9}]]
    set sw {}; set few {}
    dict for {k v} $M {
        if {[llength $k] != 2} continue
        if {[lindex $k 0] eq "selswing"} { lappend sw [lindex $k 1] $v }
        if {[lindex $k 0] eq "seledges" && $v < 2} { lappend few "[lindex $k 1] ($v)" }
    }
    if {![llength $sw]} { verdict 0 "$cell drivers-$c read-selects: no select-line measurement in $mf"; continue }
    if {[llength $few]} { verdict 0 "$cell drivers-$c read-selects: lines that did not switch both ways in the run: [join $few {, }] ($mf)"; continue }
    set worst ""; set wv -1
    foreach {n v} $sw { if {$v > $wv} { set wv $v; set worst $n } }
    set lim [limit [expr {$sizing::selswing_fr * $hp}] $wv]
    verdict [expr {$wv <= $lim}] [format "%s drivers-%s read-selects: %d lines, slowest %s 10-90 %% in %.0f ns (limit %.0f ns, %.1f %% of the high phase)" \
        $cell $c [expr {[llength $sw] / 2}] $worst [expr {$wv * 1e9}] [expr {$lim * 1e9}] [expr {100.0 * $lim / $hp}]]
}
exit $bad
