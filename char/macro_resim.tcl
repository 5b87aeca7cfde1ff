# flit130: one arc of the macro's Liberty re-simulated (issue 7's 10 % check, for the macro).
#   tclsh char/macro_resim.tcl CELL CORNER LIB MEAS      (tclsh char/macro_resim.tcl -point: X Y)
#   MEAS: the -meas file of macro/simcheck.tcl run on tests/cases/<CELL>_resim.vec with -slews X
#         -loads Y, one read in which every Q bit switches, at a CLK transition X (ns) and a Q
#         load Y (fF) that are not grid points of the tables
# The worst bit's CLK->Q (rise and fall) is compared with the value the committed Liberty's
# cell_rise / cell_fall tables give at (X, Y) by the interpolation an STA tool does
# (char/libparse.tcl lib::interp). PASS when |table - sim| <= 10 % of sim for both edges.
# The re-simulation is a second ngspice session of its own (make test macro-resim-<corner>):
# other cycles, other CLK transition, other load than the session the tables come from.
set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root char libparse.tcl]
set TOL 0.10
proc slurp {f} { set h [open $f]; set t [read $h]; close $h; return $t }
# -point: the re-simulation point, as char/resim.tcl takes it for the leaves: the geometric means
# of the 2nd and 3rd grid points of char/cells.tcl (CLK transition ns, Q load fF)
if {[lindex $argv 0] eq "-point"} {
    source [file join $root char cells.tcl]
    puts [format "%.1f %.2f" [expr {sqrt([lindex $char::slews 1] * [lindex $char::slews 2])}] \
                             [expr {sqrt([lindex $char::loads 1] * [lindex $char::loads 2])}]]
    exit 0
}
lassign $argv cell corner libf measf
set tag "$cell arc-resim-$corner"
proc done {ok msg} { puts "[expr {$ok ? "PASS" : "FAIL"}] $::tag: $msg"; exit [expr {!$ok}] }
# the kit and the corner (a section of the kit's model library: tcl/pdk.tcl), refused by name
source [file join $root tcl pdk.tcl]
if {[pdk::problem] ne ""} { done 0 [pdk::problem] }
if {[set kerr [pdk::corner_problem $corner]] ne ""} { done 0 $kerr }
foreach f [list $libf $measf] { if {![file exists $f]} { done 0 "no file $f" } }
array set R {}
foreach line [split [slurp $measf] \n] { if {[string trim $line] ne ""} { lassign $line k v; set R($k) $v } }
foreach k {corner slews loads qload} { if {![info exists R($k)]} { done 0 "$measf has no $k" } }
if {$R(corner) ne $corner} { done 0 "$measf is of corner $R(corner)" }
if {[llength $R(slews)] != 1 || [llength $R(loads)] != 1} { done 0 "$measf: one CLK transition and one load expected, got {$R(slews)} {$R(loads)}" }
set x $R(slews); set y $R(loads)
# the Liberty's Q timing group
set L [lindex [lib::parse [slurp $libf]] 0 3]
set cg [lib::group $L cell $cell]
if {$cg eq ""} { done 0 "no cell $cell in $libf" }
set qg [lib::group [lindex $cg 3] bus Q]
if {$qg eq ""} { done 0 "no bus Q in $libf" }
set tg [lindex [lib::groups [lindex $qg 3] timing] 0]
set tmpl [lib::group $L lu_table_template delay_template]
set idx1 [lmap v [split [lindex [lib::complex [lindex $tmpl 3] index_1] 0] ,] { string trim $v }]
set idx2 [lmap v [split [lindex [lib::complex [lindex $tmpl 3] index_2] 0] ,] { string trim $v }]
foreach v [concat $idx1 $idx2] { if {$v == $x || $v == $y} { done 0 "($x ns, $y fF) is on the table grid" } }
set msg {}
set ok 1
foreach {grp rises} {cell_rise 1 cell_fall 0} {
    set rows [lib::table [lib::group [lindex $tg 3] $grp delay_template]]
    set tab [lib::interp $idx1 $idx2 $rows $x $y]
    set sim ""
    foreach k [array names R] {
        if {[lindex $k 0] eq "d" && [lindex $k 1] == 0 && [lindex $k 3] == $rises} {
            set v [expr {$R($k) * 1e9}]
            if {$sim eq "" || $v > $sim} { set sim $v }
        }
    }
    if {$sim eq ""} { set ok 0; lappend msg "$grp: no Q edge simulated"; continue }
    set err [expr {($tab - $sim) / $sim}]
    if {abs($err) > $TOL} { set ok 0 }
    lappend msg [format "%s table %.1f ns, simulated %.1f ns (%+.1f %%)" $grp $tab $sim [expr {100 * $err}]]
}
done $ok "CLK transition $x ns, Q load $y fF (off the grid): [join $msg {; }]; tolerance 10 %"
