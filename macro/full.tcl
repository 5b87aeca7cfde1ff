# macro/full.tcl -- the macro's whole vector set (tests/cases/<cell>.vec: all-zero, all-one,
# checkerboard and inverse, walking one, hold, March C-) on the extracted macro in ngspice, as
# segments of macro/simcheck.tcl -cycles (each starts from the state the previous one was checked to
# end in), and the report of it. One cycle of the whole extracted macro costs tens of seconds of
# ngspice, so the ~400 cycles at two corners take hours of CPU: `make macro-full` runs them
# (in parallel, make -j) and writes docs/reports/macro_full.md; `make test` checks that the report
# belongs to the current layout, vectors, model and simulation sources (the digest of all of them)
# and that every cycle of both corners passed in it.
#   tclsh macro/full.tcl inputs                       the files the results depend on besides deck and vectors
#   tclsh macro/full.tcl starts VECFILE SEG           first cycle of each segment of SEG cycles
#   tclsh macro/full.tcl count VECFILE SEG FIRST      cycles in the segment that starts at FIRST
#   tclsh macro/full.tcl report CELL VECFILE SEG OUTDIR REPORT   (OUTDIR/<corner>/seg<F>.txt, <F>/)
#   tclsh macro/full.tcl check CELL VECFILE REPORT DECKDIR    (DECKDIR: a simcheck output folder of
#                                                     the current build: dut.spice, models.spice)
set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root macro vectors.tcl]
source [file join $root tcl pdk.tcl]
set corners {tt ss}

proc slurp {f} { set h [open $f]; set t [read $h]; close $h; return $t }
proc ncycles {vecf cell} {
    regexp {^flit130_ram(\d+)x(\d+)$} $cell -> W B
    lassign [vec::parse $vecf tt $W $B] period cyc
    return [llength $cyc]
}
# what the results depend on besides the extracted deck and the vectors: the Verilog model, the
# sources that simulate and judge (char/cells.tcl: the temperature; tcl/pdk.tcl: which kit files)
# and the kit's model library (corner sections and parameters). mk/macro_full.mk makes every segment
# depend on all of these files.
# (the Verilog model and char/cells.tcl first: the digest reads them in part)
proc inputs {} {
    global root
    set files [list [file join $root views flit130_ram32x16.v] [file join $root char cells.tcl]]
    foreach f {macro/simcheck.tcl macro/vectors.tcl macro/arch.tcl char/macro_nodes.tcl tcl/sharedmodels.tcl tcl/pdk.tcl tcl/ngbound.tcl} {
        lappend files [file join $root $f]
    }
    lappend files [pdk::lib] {*}[lsort [glob -nocomplain [pdk::tech combined continuous *.spice]]]
    return $files
}
# the digest: the deck and the models it runs on (as simcheck writes them), the vectors, inputs.
# Two inputs count only by what the run takes from them: the Verilog model without its comments
# and specify block (timing annotations: the run compares Q at the sampling points) and, of
# char/cells.tcl, the temperature char::TEMP (the rest is the leaves' and the Liberty's grids).
proc digest {deckdir vecf} {
    set whole [lassign [inputs] model cellsf]
    set files [list [file join $deckdir dut.spice] [file join $deckdir models.spice] $vecf {*}$whole]
    foreach f [concat $files $model $cellsf] { if {![file exists $f]} { error "digest: $f missing" } }
    set sums [lmap l [split [string trim [exec md5sum {*}$files]] \n] { lindex $l 0 }]
    set v [slurp $model]
    regsub -all {(?n)//.*$} $v "" v
    regsub -all {\mspecify\M.*?\mendspecify\M} $v "" v
    set v [string trim [regsub -all {\s+} $v " "]]
    lappend sums [lindex [exec md5sum << $v] 0]
    if {![info exists ::char::TEMP]} { source $cellsf }
    lappend sums "temp=$::char::TEMP"
    return [lindex [exec md5sum << [join $sums ""]] 0]
}
proc starts {n seg} {
    set s {}
    for {set f 0} {$f < $n} {incr f $seg} { lappend s $f }
    return $s
}

set cmd [lindex $argv 0]
# the modes that read the kit's model library refuse a wrong kit by name (tcl/pdk.tcl)
if {$cmd in {inputs report check}} { pdk::require "macro/full.tcl: " }
switch -- $cmd {
    inputs {
        puts [inputs]
    }
    starts {
        lassign $argv - vecf seg
        puts [starts [ncycles $vecf flit130_ram32x16] $seg]
    }
    count {
        lassign $argv - vecf seg f
        puts [expr {min($seg, [ncycles $vecf flit130_ram32x16] - $f)}]
    }
    report {
        lassign $argv - cell vecf seg outdir report
        set n [ncycles $vecf $cell]
        array set rows {}
        set sum {}
        set dig ""
        foreach c $corners {
            set ok 0; set nseg 0; set tacc 0
            foreach f [starts $n $seg] {
                set l [expr {min($f + $seg, $n) - 1}]
                set rf [file join $outdir $c seg$f.txt]
                set line "FAIL $cell sim-$c cycles $f-$l: no result ($rf)"
                if {[file exists $rf]} {
                    foreach x [split [slurp $rf] \n] { if {[regexp {^(PASS|FAIL) } $x]} { set line $x } }
                }
                incr nseg
                if {[string match PASS* $line]} { incr ok }
                set detail [regsub "^(PASS|FAIL) $cell sim-$c cycles \[0-9-\]+: " $line ""]
                # energies and leakage of a segment include the settling after its .ic start: the
                # characterised numbers are docs/reports/macro.md's
                # (and no run times: they stay in the segments' result files under build/macro/full/)
                set detail [regsub -all { (E_\S+|I_leak_nA|ngspice_s)=\S+} $detail ""]
                if {[regexp {t_access_ns=(\d+)} $line -> ta] && $ta > $tacc} { set tacc $ta }
                lappend rows($c) "| $f-$l | [lindex $line 0] | $detail |"
                # every segment must have simulated the same deck
                set dd [file join $outdir $c $f]
                if {[catch {digest $dd $vecf} d1]} { set d1 "none" }
                if {$dig eq ""} { set dig $d1 } elseif {$d1 ne $dig} { set dig "none" }
            }
            lappend sum "| $c | 0-[expr {$n - 1}] | $nseg | $ok of $nseg PASS | $tacc ns |"
        }
        set L {}
        lappend L "# Full vector set on the extracted macro: $cell" ""
        lappend L "Written by \`make macro-full\` (macro/full.tcl), not by \`make test\`: the whole vector set of"
        lappend L "tests/cases/$cell.vec ($n cycles: all-zero, all-one, checkerboard and its inverse, walking one,"
        lappend L "a hold with the clock stopped, March C-) on the Magic extraction of the whole macro with parasitic C,"
        lappend L "in ngspice at 0.5 V, kit sections tt and ss (macro/simcheck.tcl; options, Q sampling and the"
        lappend L "model comparison as in docs/reports/macro.md). It runs as segments of $seg cycles: a segment after"
        lappend L "the first starts from the model's memory at its first cycle (every bitcell's nodes and the word"
        lappend L "lines set with .ic, the supply on, one warm-up cycle that is not compared), and every segment"
        lappend L "ends with a state check (each of the 512 bitcells' Q node within 10 % of the level the model's"
        lappend L "memory gives). Each segment therefore starts from the state the one before it was checked to"
        lappend L "end in, and every cycle and every sample of Q is compared with the Verilog model in Icarus."
        lappend L "" "\`make test\` recomputes the digest below from the current build and sources and fails if it"
        lappend L "differs (the report is then stale: run \`make macro-full\`) or if any segment below did not pass."
        lappend L "" "inputs-digest: $dig" ""
        if {$dig eq "none"} { lappend L "(none: a segment's deck is missing or the segments simulated different decks)" "" }
        lappend L "| corner | cycles | segments | result | read access, slowest (CLK rise -> last Q bit settled; Q load: macro/simcheck.tcl CLOAD) |" "|---|---|---|---|---|"
        foreach s $sum { lappend L $s }
        foreach c $corners {
            lappend L "" "## $c" "" "| cycles | result | detail |" "|---|---|---|"
            foreach r $rows($c) { lappend L $r }
        }
        set h [open $report w]; puts $h [join $L \n]; close $h
        puts "macro-full: wrote $report ([join $sum { }])"
    }
    check {
        lassign $argv - cell vecf report deckdir
        set tag "$cell full-vector-set"
        if {![file exists $report]} { puts "FAIL $tag: no report $report (make macro-full)"; exit 1 }
        set t [slurp $report]
        if {[catch {digest $deckdir $vecf} now]} { puts "FAIL $tag: $now"; exit 1 }
        if {![regexp -line {^inputs-digest: (.*)$} $t -> was]} { puts "FAIL $tag: $report has no inputs-digest line"; exit 1 }
        if {$was ne $now} {
            puts "FAIL $tag: $report is stale: it was made from inputs with digest $was, the current build and sources give $now (run make macro-full)"
            exit 1
        }
        set n [ncycles $vecf $cell]
        set msg {}
        foreach c $corners {
            # the segments' rows must cover cycles 0 .. n-1 with PASS
            if {![regexp "## $c\n(.*?)(\n## |$)" $t -> sect]} { puts "FAIL $tag: no section for $c in $report"; exit 1 }
            set next 0
            foreach {- f l r} [regexp -all -inline -line {^\| (\d+)-(\d+) \| (\S+) \|} $sect] {
                if {$f != $next || $r ne "PASS"} { puts "FAIL $tag: $c cycles $f-$l: $r in $report (expected cycles from $next, PASS)"; exit 1 }
                set next [expr {$l + 1}]
            }
            if {$next != $n} { puts "FAIL $tag: $c: $report covers cycles 0-[expr {$next - 1}] of $n"; exit 1 }
            lappend msg "$c $n cycles PASS"
        }
        puts "PASS $tag: [join $msg {, }] in $report (inputs-digest matches the current build)"
    }
    default { puts stderr "usage: tclsh macro/full.tcl inputs|starts|count|report|check ..."; exit 2 }
}
