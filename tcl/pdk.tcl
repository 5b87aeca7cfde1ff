# flit130: the process kit, one source of truth (sourced by the tclsh scripts; plain Tcl).
# The kit is $PDK_ROOT/$PDK (defaults /opt/pdk and sky130A). flit130 is drawn for sky130A only:
# any other PDK, or a PDK_ROOT without $PDK/libs.tech, is refused by name before a script writes
# anything or starts a tool.
#   pdk::problem              "" when the kit is usable, else the reason (names the value)
#   pdk::require ?PREFIX?     pdk::problem, and if there is one: print it (stderr) and exit 2
#   pdk::dir / tech ?PART..? / ref ?PART..?     $PDK_ROOT/$PDK, its libs.tech and libs.ref
#   pdk::magicrc pdk::netgen_setup pdk::klayout_drc pdk::lib pdk::fet_models pdk::spinit
#   pdk::combined_spinit pdk::xschemrc pdk::irsim_prm CORNER VOLT TEMP
#   pdk::files                the kit files the flow reads (tcl/deps.tcl checks them)
#   pdk::corners              the kit's corner sections (`.lib NAME` of libs.tech/combined/sky130.lib.spice)
#   pdk::corner_problem C ?SUPPORTED? ?WHY?    "" when C is a kit section (and in SUPPORTED, if
#                             given), else the reason: names C, the kit's sections, or WHY
namespace eval pdk {
    # the one kit flit130 is drawn for (layer names, rules, device names, the cells' sizes)
    variable want sky130A
    variable root [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}]
    variable name [expr {[info exists ::env(PDK)] ? $::env(PDK) : $want}]
    variable cornercache {}
}

proc pdk::problem {} {
    variable want; variable root; variable name
    if {$name ne $want} { return "PDK=$name: flit130 is drawn for $want only (set PDK=$want or leave PDK unset)" }
    if {$root eq ""} { return "PDK_ROOT is set but empty: it must be the folder that holds $want (default /opt/pdk)" }
    if {![file isdirectory [tech]]} { return "PDK_ROOT=$root has no $name (no folder [tech])" }
    return ""
}
proc pdk::require {{prefix ""}} {
    set p [problem]
    if {$p eq ""} return
    puts stderr "$prefix$p"
    exit 2
}

proc pdk::dir {} { variable root; variable name; file join $root $name }
proc pdk::tech {args} { file join [dir] libs.tech {*}$args }
proc pdk::ref {args} { file join [dir] libs.ref {*}$args }
proc pdk::magicrc {} { variable name; tech magic $name.magicrc }
proc pdk::netgen_setup {} { variable name; tech netgen ${name}_setup.tcl }
proc pdk::klayout_drc {} { variable name; tech klayout drc ${name}_mr.drc }
# the combined model library (its .lib sections are the corners) and its device models
proc pdk::lib {} { tech combined sky130.lib.spice }
proc pdk::fet_models {} { tech combined continuous models_fet.spice }
# ngspice start-up files: the ngspice folder's (most benches) and the combined folder's
proc pdk::spinit {} { tech ngspice spinit }
proc pdk::combined_spinit {} { tech combined spinit }
proc pdk::xschemrc {} { tech xschem xschemrc }
proc pdk::irsim_prm {corner volt temp} { variable name; tech irsim ${name}_${corner}_${volt}_${temp}.prm }
proc pdk::files {} {
    list [magicrc] [netgen_setup] [klayout_drc] [lib] [fet_models] [spinit] [combined_spinit] [xschemrc] \
        [irsim_prm tt nom 27]
}

proc pdk::corners {} {
    variable cornercache
    if {$cornercache ne ""} { return $cornercache }
    set f [lib]
    if {[catch {open $f} h]} { error "cannot read the kit's model library $f" }
    set t [read $h]; close $h
    set c {}
    foreach {- n} [regexp -all -inline -line {^\s*\.lib\s+(\S+)\s*$} $t] {
        if {$n ni $c} { lappend c $n }
    }
    if {![llength $c]} { error "the kit's model library $f has no .lib sections" }
    set cornercache $c
    return $c
}
proc pdk::corner_problem {corner {supported {}} {why ""}} {
    if {[catch {corners} all]} { return $all }
    if {$corner ni $all} {
        return "corner '$corner' is not a section of [lib] (its sections: [join $all { }])"
    }
    if {[llength $supported] && $corner ni $supported} {
        set m "corner '$corner' is not supported here: only [join $supported { and }]"
        if {$why ne ""} { append m " ($why)" }
        return $m
    }
    return ""
}
