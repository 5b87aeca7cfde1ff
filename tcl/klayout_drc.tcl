# Run the kit's KLayout DRC deck (feol, beol, offgrid) on one GDS and return the number of
# items, or an error if the deck produced no report or an empty rule database (a deck that
# checked nothing is not a pass). Used by tcl/signoff.tcl and tcl/abut.tcl. The deck is the
# kit's (tcl/pdk.tcl; the calling script refuses a wrong kit before it gets here).
source [file join [file dirname [info script]] pdk.tcl]
proc klayout_drc {gds top report log} {
    set deck [pdk::klayout_drc]
    file delete -force $report
    catch {exec klayout -b -r $deck -rd input=$gds -rd top_cell=$top -rd report=$report \
        -rd feol=1 -rd beol=1 -rd offgrid=1 > $log 2>@1}
    if {![file exists $report]} { error "no report (see $log)" }
    set h [open $report]; set t [read $h]; close $h
    if {[regexp -all {<category>} $t] == 0} { error "empty rule database (see $log)" }
    return [regexp -all {<item>} $t]
}
