# flit130 macro sign-off (tclsh): tclsh macro/run.tcl WORDS BITS OUTDIR [step ...]
# Steps (default all but sim), each printing "PASS|FAIL flit130_ram<W>x<B> <step>: detail":
#   build        macro/build.tcl (place + route) and macro/finish.tcl (ports, GDS, extraction)
#   drc-magic    Magic drc(full) count 0 on the whole macro
#   drc-klayout  the kit's KLayout deck (feol, beol, offgrid) 0 items
#   lvs          netgen: flat Magic extraction vs the xschem netlist of sch/<cell>.sch
#                (tcl/macro_schnet.tcl); unique match and no property errors
#   switch       IRSIM on the extracted network, every cycle of tests/cases/<cell>.vec vs the model
#                (macro/irsimcheck.tcl)
#   sim-tt, sim-ss  extracted netlist with parasitic C vs the Verilog model (macro/simcheck.tcl),
#                on tests/cases/<cell>_analog.vec; the same session writes OUTDIR/sim_<corner>/meas.txt,
#                the numbers the macro Liberty is written from (char/macro_liberty.tcl; needs the
#                leaves' extractions in build/cells/)
# Before anything is deleted or written, the arguments are checked: the sizes (mac::check_params,
# macro/arch.tcl, the rule the tiler applies too), the step names, and OUTDIR (not a number or a
# step name, i.e. arguments in the wrong order; not the repository, a folder holding it, or a
# folder of the repository outside build/; for the build step, which deletes OUTDIR, an existing
# folder with files only if they include something a run of this script writes). A refusal is one line
# "FAIL <cell> <first step asked for>: reason" (<cell> flit130_ram?x? when a size is not a
# number) and exit status 1; OUTDIR is left as it was.
set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tcl pdk.tcl]
source [file join $root tcl klayout_drc.tcl]
source [file join $root macro arch.tcl]
set known {build drc-magic drc-klayout lvs switch sim-tt sim-ss}
if {[llength $argv] < 3} { puts stderr "usage: tclsh macro/run.tcl WORDS BITS OUTDIR \[step ...\] (steps: $known)"; exit 2 }
lassign $argv words bits out
set steps [lrange $argv 3 end]
if {$steps eq ""} { set steps {build drc-magic drc-klayout lvs} }
set isnum {^(0|[1-9][0-9]*)$}
set cell [expr {[regexp $isnum $words] && [regexp $isnum $bits] ? "flit130_ram${words}x${bits}" : "flit130_ram?x?"}]
proc refuse {step msg} {
    global cell
    puts "FAIL $cell $step: $msg"
    flush stdout
    exit 1
}
set order "the arguments are WORDS BITS OUTDIR \[step ...\], e.g. tclsh macro/run.tcl 32 16 build/macro/flit130_ram32x16 build"
set first [lindex $steps 0]
# the kit (tcl/pdk.tcl), refused by name before OUTDIR is touched or a tool starts
if {[pdk::problem] ne ""} { refuse $first [pdk::problem] }
# arguments in the wrong order: a folder or a step name where a size goes, a number or a step
# name where OUTDIR goes
foreach {k v} [list WORDS $words BITS $bits] {
    if {[regexp $isnum $v]} continue
    if {$v in $known} { refuse $first "$k '$v' is a step name: $order" }
    if {[string first / $v] >= 0 || [file exists $v]} { refuse $first "$k '$v' looks like a folder: $order" }
}
if {[catch {mac::check_params $words $bits} msg]} { refuse $first $msg }
if {[regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)$} $out]} { refuse $first "OUTDIR '$out' is a number: $order" }
if {$out in $known} { refuse $first "OUTDIR '$out' is a step name: $order" }
foreach s $steps {
    if {$s in $known} continue
    if {[regexp {^sim-(.*)$} $s -> c]} {
        refuse $s "unknown step '$s': [pdk::corner_problem $c {tt ss} "the sim steps are the sign-off's transients that the macro Liberty is written from; make macro-lowv runs sf and fs with macro/simcheck.tcl"]"
    }
    refuse $s "unknown step '$s'; the steps are: [join $known {, }]"
}
if {[string trim $out] eq ""} { refuse $first "OUTDIR is empty: $order" }
set out [file normalize $out]
# OUTDIR must be a folder of its own: the build step deletes it
set rp [file split $root]
set op [file split $out]
if {[file exists $out] && ![file isdirectory $out]} { refuse $first "OUTDIR $out is a file, not a folder" }
if {[lrange $rp 0 [expr {[llength $op] - 1}]] eq $op} {
    refuse $first "OUTDIR $out is the repository or a folder that holds it: $order"
}
if {[info exists env(HOME)] && $out eq [file normalize $env(HOME)]} { refuse $first "OUTDIR $out is the home folder: $order" }
if {[lrange $op 0 [expr {[llength $rp] - 1}]] eq $rp && ([lindex $op [llength $rp]] ne "build" || [llength $op] < [llength $rp] + 2)} {
    refuse $first "OUTDIR $out is in the repository but not in a folder under build/ (where build products go): $order"
}
# the build step deletes OUTDIR: an existing folder with files in it must hold something a run of
# this script writes there
set held {}
if {[file isdirectory $out]} {
    foreach f [glob -nocomplain -tails -directory $out * .*] { if {$f ni {. ..}} { lappend held $f } }
}
set ours [list build.log finish.log magic.txt $cell.gds $cell.lyrdb klayout.log sch lvs.out netgen.log irsim sim_tt sim_ss]
set mine 0
foreach f $held { if {$f in $ours} { set mine 1 } }
if {"build" in $steps && [llength $held] && !$mine} {
    refuse $first "OUTDIR $out holds files but nothing of a macro run (build.log, magic.txt, ...); the build step would delete it: give a folder of its own"
}
# Magic runs with address-space randomisation off (setarch -R): with it on, two extractions of
# the same layout differed in element order and in the last digit of some capacitances
# (measured), and the macro's simulation, and so its Liberty, with them; with it off two builds
# gave the same file.
set magic [list setarch -R magic -dnull -noconsole -rcfile [pdk::magicrc]]
set failed 0
proc report {status step {detail ""}} {
    global cell failed
    set line "$status $cell $step"
    if {$detail ne ""} { append line ": $detail" }
    puts $line
    flush stdout
    if {$status ne "PASS"} { incr failed }
}
proc progress {msg} { global cell; puts "\[macro $cell\] $msg"; flush stdout }
proc slurp {f} { set h [open $f]; set t [read $h]; close $h; return $t }
proc mvalue {key} {
    global out
    set f [file join $out magic.txt]
    if {![file exists $f]} { return "" }
    foreach l [split [slurp $f] \n] {
        if {[string match "$key *" $l]} { return [string trim [string range $l [string length $key] end]] }
    }
    return ""
}

if {"build" in $steps} {
    file delete -force $out
    file mkdir $out
    progress "build: placing and routing (Magic) ..."
    set t0 [clock seconds]
    set env(WORDS) $words; set env(BITS) $bits; set env(OUT) $out; set env(NAME) $cell
    catch {exec {*}$magic [file join $root macro build.tcl] < /dev/null > [file join $out build.log] 2>@1}
    set err [mvalue error]
    if {$err ne "" || [mvalue placed] eq ""} {
        if {$err eq ""} { set err "Magic did not finish (see [file join $out build.log])" }
        report FAIL build $err
        exit 1
    }
    progress "build: ports, DRC, GDS and extraction (Magic) ..."
    catch {exec {*}$magic [file join $root macro finish.tcl] < /dev/null > [file join $out finish.log] 2>@1}
    if {[mvalue extract_s] eq "" || ![file exists [file join $out $cell.gds]]} {
        report FAIL build "Magic finish step did not complete (see [file join $out finish.log])"
        exit 1
    }
    progress "build: done in [expr {[clock seconds]-$t0}] s"
    report PASS build "[mvalue size_um] um"
}
if {"drc-magic" in $steps} {
    set d [mvalue drc]
    progress "drc-magic: [mvalue drc_s] s (in the build)"
    report [expr {$d eq "0" ? "PASS" : "FAIL"}] drc-magic "count [expr {$d eq "" ? "missing" : $d}]"
}
if {"drc-klayout" in $steps} {
    progress "drc-klayout ..."
    set t0 [clock seconds]
    if {[catch {klayout_drc [file join $out $cell.gds] $cell [file join $out $cell.lyrdb] \
            [file join $out klayout.log]} n]} { set n "($n)" }
    progress "drc-klayout: done in [expr {[clock seconds]-$t0}] s"
    report [expr {$n eq "0" ? "PASS" : "FAIL"}] drc-klayout "$n items"
}
if {"lvs" in $steps} {
    progress "lvs: xschem netlist and netgen ..."
    set t0 [clock seconds]
    set sdir [file join $out sch]
    if {[catch {exec tclsh [file join $root tcl macro_schnet.tcl] $cell $sdir 2>@1} msg]} {
        report FAIL lvs "schematic netlist: [string range $msg 0 300]"
    } else {
        set rpt [file join $out lvs.out]
        catch {exec netgen -batch lvs "[file join $out ${cell}_lvs.spice] $cell" \
            "[file join $sdir $cell.spice] $cell" [pdk::netgen_setup] $rpt \
            > [file join $out netgen.log] 2>@1}
        set t [expr {[file exists $rpt] ? [slurp $rpt] : ""}]
        set final [regexp {Final result: Circuits match uniquely\.} $t]
        set prop [regexp {Property errors were found\.} $t]
        if {$final && !$prop} {
            progress "lvs: done in [expr {[clock seconds]-$t0}] s"
            report PASS lvs "unique match, no property errors"
        } else {
            report FAIL lvs "[expr {$final ? "" : "no unique match; "}][expr {$prop ? "property errors; " : ""}]see $rpt"
        }
    }
}
if {"switch" in $steps} {
    progress "switch-level: IRSIM on the extracted network, full vector set ..."
    catch {exec tclsh [file join $root macro irsimcheck.tcl] $cell [file join $out $cell.sim] \
            [file join $out irsim] 2>@1} msg
    set line ""
    foreach l [split $msg \n] { if {[regexp "^(PASS|FAIL) $cell switch-level" $l]} { set line $l } }
    if {$line eq ""} { report FAIL switch-level "no verdict: [string range $msg 0 300]" } \
    else { puts $line; if {![string match PASS* $line]} { incr failed } }
}
foreach corner {tt ss} {
    if {"sim-$corner" ni $steps} continue
    progress "sim-$corner: extracted transient vs the Verilog model ..."
    set sd [file join $out sim_$corner]
    catch {exec tclsh [file join $root macro simcheck.tcl] $cell $corner \
            [file join $out ${cell}_pex.spice] $sd [file join $root tests cases ${cell}_analog.vec] \
            -meas [file join $sd meas.txt] -leaves [file join $root build cells] 2>@1} msg
    set line ""
    foreach l [split $msg \n] { if {[regexp "^(PASS|FAIL) $cell sim-$corner" $l]} { set line $l } }
    if {$line eq ""} {
        report FAIL sim-$corner "no verdict: [string range $msg 0 300]"
    } else {
        puts $line
        if {![string match PASS* $line]} { incr failed }
    }
}
exit [expr {$failed ? 1 : 0}]
