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
# Parameters the generator cannot build are refused by the tiler with a message (FAIL build).
set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tcl pdk.tcl]
source [file join $root tcl klayout_drc.tcl]
if {[llength $argv] < 3} { puts stderr "usage: tclsh macro/run.tcl WORDS BITS OUTDIR \[step ...\]"; exit 2 }
lassign $argv words bits out
set steps [lrange $argv 3 end]
if {$steps eq ""} { set steps {build drc-magic drc-klayout lvs} }
set cell flit130_ram${words}x${bits}
set out [file normalize $out]
# the kit (tcl/pdk.tcl) and the steps (a sim step's corner), refused by name before OUTDIR is
# touched or a tool starts
if {[pdk::problem] ne ""} { puts "FAIL $cell: [pdk::problem]"; exit 2 }
set known {build drc-magic drc-klayout lvs switch sim-tt sim-ss}
foreach s $steps {
    if {[regexp {^sim-(.*)$} $s -> c]} {
        set e [pdk::corner_problem $c {tt ss} "the sim steps are the sign-off's transients that the macro Liberty is written from; make macro-lowv runs sf and fs with macro/simcheck.tcl"]
        if {$e ne ""} { puts "FAIL $cell $s: $e"; exit 2 }
    } elseif {$s ni $known} {
        puts "FAIL $cell $s: unknown step '$s' (steps: $known)"; exit 2
    }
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
    report PASS build "[mvalue size_um] um, [expr {[clock seconds]-$t0}] s"
}
if {"drc-magic" in $steps} {
    set d [mvalue drc]
    report [expr {$d eq "0" ? "PASS" : "FAIL"}] drc-magic "count [expr {$d eq "" ? "missing" : $d}] ([mvalue drc_s] s)"
}
if {"drc-klayout" in $steps} {
    progress "drc-klayout ..."
    set t0 [clock seconds]
    if {[catch {klayout_drc [file join $out $cell.gds] $cell [file join $out $cell.lyrdb] \
            [file join $out klayout.log]} n]} { set n "($n)" }
    report [expr {$n eq "0" ? "PASS" : "FAIL"}] drc-klayout "$n items ([expr {[clock seconds]-$t0}] s)"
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
            report PASS lvs "unique match, no property errors ([expr {[clock seconds]-$t0}] s)"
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
