# flit130: an ngspice transient is bounded by a count of stored time points, never by seconds
# (sourced by tcl/simcheck.tcl and macro/simcheck.tcl; each states its K from measured counts).
#   ngbound::limit K TSTOP TMAX    N = K * TSTOP/TMAX; env SIMCHECK_PLANT=bound:N plants N instead
#   ngbound::planted               " (planted: ...)" when it is, else ""
#   ngbound::stopline N, countlines  the .control lines around the tran: `stop after N`, then the count
#                                  of stored points and the time reached, printed for the check
#   ngbound::check LOGTEXT N TSTOP LOG   "" when the run was not stopped, else the FAIL message
#   ngbound::points LOGTEXT        the stored time points the run printed ("?" if none)
# A run that reaches N stops there ("tran simulation interrupted") and is a FAIL with that count,
# on a slow machine as on a fast one. Check it before the log's error scan: an interrupted run's
# measurements fail (outside the simulated interval).
namespace eval ngbound {}

proc ngbound::limit {k tstop tmax} {
    set n [expr {$k * int(ceil($tstop / $tmax - 1e-6))}]
    if {[planted] ne "" && ![regexp {^bound:([1-9][0-9]*)$} $::env(SIMCHECK_PLANT) -> n]} {
        error "SIMCHECK_PLANT=$::env(SIMCHECK_PLANT): bound:N needs N >= 1"
    }
    return $n
}
proc ngbound::planted {} {
    if {[info exists ::env(SIMCHECK_PLANT)] && [string match bound:* $::env(SIMCHECK_PLANT)]} {
        return " (planted: SIMCHECK_PLANT=$::env(SIMCHECK_PLANT))"
    }
    return ""
}
proc ngbound::stopline {n} { return "stop after $n" }
proc ngbound::countlines {} {
    return "let tran_points = length(time)\nlet tran_tend = time\[length(time)-1\]\nprint tran_points\nprint tran_tend"
}
proc ngbound::check {ltext n tstop log} {
    if {![regexp {simulation interrupted} $ltext]} { return "" }
    set tend ""
    regexp -line {^tran_tend\s*=\s*(\S+)} $ltext -> tend
    set at [expr {[string is double -strict $tend] ? [format "%.3f us" [expr {$tend * 1e6}]] : "?"}]
    return [format "ngspice stopped at its bound of %d time points at t = %s of %.3f us%s (see %s)" \
        $n $at [expr {$tstop * 1e6}] [planted] $log]
}
proc ngbound::points {ltext} {
    if {[regexp -line {^tran_points\s*=\s*(\S+)} $ltext -> n] && [string is double -strict $n]} { return [expr {round($n)}] }
    return "?"
}
