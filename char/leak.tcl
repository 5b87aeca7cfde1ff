# flit130 latch leakage: how the Liberty writer measures it, its one set of constants (plain Tcl;
# sourced by char/liberty.tcl and by its planted case, tcl/views_mutants.tcl leakflat).
# char/cells.tcl holds the rest of the benches. The independent check, char/resim.tcl, needs none
# of them: it solves each written state's DC operating point, the value the holds approach.
#
# At 0.2-0.5 V a latch's supply current settles slowly after its state is set (TOOLNOTES): the
# excess decays with a time constant of about 0.3 ms at tt and 1 ms at ss (the slowest nodes are
# the inner nodes of the off clocked stacks, charged by pA). The former Liberty averaged about 2 us
# (tt; 6 us ss) after the state was set: 1.3-38x the settled value per state at tt (the cell means
# 11-18x) and 1.5-70x at ss, and its large D!=Q dependence was that transient.
# The writer holds each state for `settle` after its last input edge, then averages the supply
# current over two consecutive windows of `window`: the value written is the second window's, and
# the two must agree within `flat` (else the writer refuses to write the Liberty, naming the cell,
# the state and both values).
# Measured on the leaves' extractions: the two windows agree within 0.14 % (tt) and 0.42 % (ss);
# with half the settle time (0.5 ms, 2 ms) they were up to 0.77 % and 1.89 % apart, with 0.28 ms
# at tt 2.07 % (the planted case views-leakflat), with 0.3 ms 1.82 %. The second window is within
# 0.2 % (tt) and 0.6 % (ss) of the settled reference, the DC operating point of the written state
# (char/resim.tcl). For a single-exponential tail a 2 % limit leaves at most about 1.6 % (tt) and
# 1.2 % (ss) of excess in the second window (excess_B = apart x e^-w/tau / (1 - e^-w/tau)).
namespace eval char::leak {
    # settle time after the last input edge and averaging window, per corner (s)
    variable settle {tt 1.0e-3 ss 4.0e-3}
    variable window {tt 0.25e-3 ss 1.0e-3}
    # maximum transient step = window / ndiv (the holds have no input activity: about 750
    # iterations per corner; a step 2x or 5x finer (char/liberty.tcl -fine) moved no value by
    # more than 0.15 %)
    variable ndiv 50
    # the two windows' means may differ by at most this fraction of the second
    variable flat 0.02
}
# relative difference of the two windows (of the second one's magnitude; a mean below `res`, the
# solver's resolution, counts as res)
proc char::leak::apart {a b res} {
    expr {abs($a - $b) / max(abs($b), $res)}
}
