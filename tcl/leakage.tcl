#!/usr/bin/env tclsh
# flit130 parallel-leakage study (issue 5, `make leakage`): the paper's claim (Wang &
# Chandrakasan, sec. IV.B and V.B) that parallel off devices degrade Ion/Ioff and break gates
# and bitlines at low voltage, and that the TG mux hierarchy avoids it -- measured on our own
# Magic-extracted layouts (with parasitic C; the benches are static, so C does not enter).
#
# Structures (all from extracted leaves, nothing re-drawn here):
#   mux2_tg    flit130_mux2_tg   (TG pair + inverter), the macro's level-3 mux
#   mux2_aoi   flit130_mux2_aoi  (static AOI22, same function and pins)
#   mux4_tg    flit130_mux4_tg   (the macro's level-1/2 mux)
#   tg_tree    one 32-word column of the macro's read path (docs/macro.md): bitcells,
#              8 mux4_tg (level 1), 2 mux4_tg (level 2), 1 mux2_tg (level 3); output y3
#   tri_bl     the paper's Fig. 12 flat read bitline: 32 flit130_trinv (inputs: the words' data),
#              all 32 outputs on one wire RBL (the output measured)
# TG tree: the bitcells are driven transparent (WWL = 1, WWLB = 0, WBL = data), so each word's Q
# is the real bitcell output inverter feeding the TGs (in the selected word's level-1 group; the
# other words are ideal sources, see lk::circuits). The tri-state bitline's inputs are gates
# (ideal word data), as are the leaf muxes' inputs.
#
# Method: one ngspice session per corner (kit sections sf and fs; the kit's sf is fast nfet /
# slow pfet, see TOOLNOTES and docs/reports/minvdd.md), 27 C; the session loads three circuits in
# turn (leaf muxes, TG tree, bitline: see lk::circuits for why) and loops over the vectors.
# For every input vector a DC sweep of VDD from vmax down to vmin in vstep (inputs and selects
# follow VDD); the vector's min VDD is the lowest point from which up to vmax the output stays
# resolved (>= hi*VDD for a 1, <= lo*VDD for a 0). Static: infinite cycle time.
# Ion/Ioff at vref: the contested node (where the selected path meets the unselected ones) is
# forced to the wrong rail (current = Ion of the selected path) and to the right rail (current =
# Ioff of all unselected paths). Contested node: mux2_aoi Y, mux2_tg Z, mux4_tg / tg_tree the
# level-1 TG node (M0 or M1) of the selected input, tri_bl RBL.
# Vectors: mux2_* all 8 (I0, I1, S; SB = ~S); mux4_tg all 64 (I0..I3, S1S0); tg_tree and tri_bl
# the paper's two worst cases (selected word 0, all others 1; and the reverse) at the first and
# the last address (every select 0, every select 1).
#
# usage:
#   tclsh tcl/leakage.tcl run   ?-out DIR? ?-report FILE? ?-plant NAME? ?-jobs N?
#   tclsh tcl/leakage.tcl check COMMITTED.md REGENERATED.md
# plants (the mutant test; each must change the report):
#   swapcorners  the kit README's corner naming (load fs where sf is meant and vice versa)

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tcl floorplan.tcl]
source [file join $root tcl pdk.tcl]

namespace eval lk {
    variable root $::root
    # ---- study settings (every number the report depends on) ----
    variable vmax  0.50
    variable vmin  0.05
    variable vstep 0.01
    variable vref  0.30
    variable hi    0.9
    variable lo    0.1
    variable temp  27
    # two vectors with the same min VDD whose margins there differ by less than this (fraction of
    # VDD) are a tie: the first in vector order is named worst (symmetric vectors stay stable)
    variable tie   1e-4
    variable corners {sf fs}
    variable words 32
    # the 32-word structures: the paper's two worst-case vectors at the first and last address
    variable addrs [list 0 [expr {$words-1}]]
    variable opts "gmin=1e-15 abstol=1e-15 vntol=1e-7 reltol=1e-4"
    variable r_on  1
    variable r_off 1e18
    variable leaves {flit130_bitcell flit130_mux2_tg flit130_mux4_tg flit130_mux2_aoi flit130_trinv}
    variable structs {mux2_tg mux2_aoi mux4_tg tg_tree tri_bl}
    variable label
    array set label {
        mux2_tg  "flit130_mux2_tg (TG, macro level 3)"
        mux2_aoi "flit130_mux2_aoi (static AOI22)"
        mux4_tg  "flit130_mux4_tg (TG, macro levels 1-2)"
        tg_tree  "TG tree, 32-word column"
        tri_bl   "flat tri-state bitline, 32 x flit130_trinv"
    }
    variable plant none
    variable jobs 2
}

proc lk::slurp {f} { set h [open $f]; set t [read $h]; close $h; return $t }
proc lk::spit {f t} { set h [open $f w]; puts -nonewline $h $t; close $h }
proc lk::say {m} { puts "\[leakage\] $m"; flush stdout }
proc lk::bit {v i} { expr {($v >> $i) & 1} }

# ------------------------------------------------------------------ vectors
# Each vector: dict with the inputs of its structure, the expected output and the expected
# value of the contested node, plus a name for the report.
proc lk::vectors {s} {
    variable words
    set l {}
    switch -- $s {
        mux2_tg - mux2_aoi {
            for {set v 0} {$v < 8} {incr v} {
                set i0 [bit $v 0]; set i1 [bit $v 1]; set sel [bit $v 2]
                set z [expr {$sel ? $i1 : $i0}]
                set node [expr {$s eq "mux2_aoi" ? 1-$z : $z}]
                lappend l [dict create i0 $i0 i1 $i1 s $sel out [expr {1-$z}] node $node \
                    name "S=$sel I0=$i0 I1=$i1"]
            }
        }
        mux4_tg {
            for {set v 0} {$v < 64} {incr v} {
                set d [list [bit $v 0] [bit $v 1] [bit $v 2] [bit $v 3]]
                set sel [expr {$v >> 4}]
                set x [lindex $d $sel]
                lappend l [dict create d $d sel $sel out $x node $x pair [expr {$sel >> 1}] \
                    name "S1S0=[bit $sel 1][bit $sel 0] I0..I3=[join $d {}]"]
            }
        }
        tg_tree - tri_bl {
            variable addrs
            foreach {a p} [concat {*}[lmap a $addrs {list $a 0 $a 1}]] {
                set q {}
                for {set i 0} {$i < $words} {incr i} { lappend q [expr {$i == $a ? $p : 1-$p}] }
                # tree: mux4, mux4 keep the polarity, mux2 inverts; bitline: the trinv inverts
                set node [expr {$s eq "tri_bl" ? 1-$p : $p}]
                lappend l [dict create q $q a $a out [expr {1-$p}] node $node \
                    name "word $a = $p, others [expr {1-$p}]"]
            }
        }
    }
    return $l
}

# ------------------------------------------------------------------ leaves
# Magic: rebuild, check and extract each leaf (tcl/signoff_magic.tcl), two at a time
proc lk::extract {out} {
    variable leaves; variable root; variable jobs
    set rc [pdk::magicrc]
    set cmds {}
    foreach c $leaves {
        set d [file join $out cells $c]
        file delete -force $d; file mkdir $d
        set arr [expr {$c eq "flit130_bitcell" ? "4 4" : "2 2"}]
        lappend cmds "CELL=$c OUT='$d' ARRAY='$arr' magic -dnull -noconsole -rcfile '$rc' '[file join $root tcl signoff_magic.tcl]' < /dev/null > '$d/magic.log' 2>&1 || echo 'magic failed for $c'"
    }
    say "extracting [llength $leaves] leaves with Magic ($jobs at a time) ..."
    set script [file join $out extract.sh]
    spit $script "[join $cmds \n]\n"
    set msg [exec sh -c "xargs -P $jobs -d '\\n' -I CMD sh -c CMD < '$script'" 2>@1]
    foreach c $leaves {
        set f [file join $out cells $c ${c}_pex.spice]
        if {![file exists $f]} { error "extraction of $c failed: $msg (see [file join $out cells $c magic.log])" }
        set m [slurp [file join $out cells $c magic.txt]]
        if {![regexp {drc_tapped 0\s} $m] || ![regexp {drc_array 0\s} $m]} {
            error "$c: Magic DRC not clean ([string map {\n { }} $m]); run its sign-off"
        }
    }
    say "extraction done"
}

# devices of a flattened extracted subckt: {name d g s b model}
proc lk::devices {text cell} {
    set in 0; set devs {}; set ports {}
    foreach line [split $text \n] {
        set w [regexp -all -inline {\S+} $line]
        if {[string tolower [lindex $w 0]] eq ".subckt" && [lindex $w 1] eq $cell} { set in 1; set ports [lrange $w 2 end]; continue }
        if {$in && [string tolower [lindex $w 0]] eq ".ends"} break
        if {$in && [string match X* [lindex $w 0]]} { lappend devs [lrange $w 0 5] }
    }
    return [list $ports $devs]
}
# the TG node fed from the two inputs in: the net that has >= 4 devices whose source/drain joins
# it to one of them (the 2 n + 2 p devices of a TG pair)
proc lk::tgnode {devs ports in} {
    array set n {}
    foreach d $devs {
        lassign $d - dr - sr
        foreach {a b} [list $dr $sr $sr $dr] {
            if {$b in $in && $a ni $ports} { incr n($a) }
        }
    }
    set hit {}
    foreach k [array names n] { if {$n($k) >= 4} { lappend hit $k } }
    if {[llength $hit] != 1} { error "no unique TG node fed by {$in} (found {$hit})" }
    return [lindex $hit 0]
}
# all leaves in one library; the TG muxes also as _p copies whose contested nodes are ports
proc lk::library {out} {
    set lib {}
    foreach c $lk::leaves {
        set t [slurp [file join $out cells $c ${c}_pex.spice]]
        regsub -all {\n\+} $t " " t
        append lib "* ---- $c (Magic extraction with parasitic C)\n"
        foreach line [split $t \n] { if {![regexp -nocase {^\s*\.end\s*$} $line]} { append lib $line \n } }
        set probes {}
        switch -- $c {
            flit130_mux2_tg { set probes {{I0 I1}} }
            flit130_mux4_tg { set probes {{I0 I1} {I2 I3}} }
        }
        if {[llength $probes]} {
            lassign [devices $t $c] ports devs
            set extra {}
            foreach p $probes { lappend extra [tgnode $devs $ports $p] }
            say "$c: contested TG nodes [join $extra {, }]"
            regsub -line "^\\.subckt $c (.*)$" $t ".subckt ${c}_p \\1 [join $extra { }]" tp
            regsub -line "^\\.ends.*$" $tp ".ends" tp
            append lib "* ---- ${c}_p: the same, contested nodes as extra ports\n"
            foreach line [split $tp \n] { if {![regexp -nocase {^\s*\.end\s*$} $line] && ![regexp {^\*} $line]} { append lib $line \n } }
        }
    }
    spit [file join $out leaves.spice] $lib
}

# ------------------------------------------------------------------ decks
# Three circuits (the structures' sizes differ by 100x: a DC point costs per device of the whole
# circuit, so the 64-vector leaf sweeps must not carry the 32-word structures), each its own
# file, loaded in turn by one ngspice session per corner. Inputs are E sources (gain 0/1 of
# VDD) altered per vector, so they follow the VDD sweep.
proc lk::esrc {n} { return "E_$n $n 0 vpwr 0 0\n" }
# force branch k: flev (EF, gain 0/1 of VDD) -> VM_k (current) -> RF_k (switch) -> node
proc lk::force {k node} { return "VM_$k flev fm_$k 0\nRF_$k fm_$k $node $lk::r_off\n" }
proc lk::header {out corner section what} {
    set pdk [pdk::lib]
    set d "* flit130 leakage study: $what; corner $corner (kit section $section), $lk::temp C\n"
    append d ".lib $pdk $section\n.include [file join $out leaves.spice]\n"
    append d ".option $lk::opts\n.temp $lk::temp\n"
    append d "VDD vpwr 0 $lk::vmax\nEF flev 0 vpwr 0 0\n"
}
# the three circuits: {name structures columns netlist}
proc lk::circuits {out corner section} {
    variable words
    # leaf muxes: mux2 pair on shared ideal inputs, mux4
    set d [header $out $corner $section "leaf muxes"]
    foreach n {m2_i0 m2_i1 m2_s m2_sb} { append d [esrc $n] }
    append d "XAOI m2_i0 m2_i1 m2_s m2_sb y_aoi vpwr 0 flit130_mux2_aoi\n"
    append d "XTG2 m2_i0 m2_i1 m2_s m2_sb y_tg2 vpwr 0 z_tg2 flit130_mux2_tg_p\n"
    append d [force aoi y_aoi] [force tg2 z_tg2]
    foreach n {m4_i0 m4_i1 m4_i2 m4_i3 m4_s0 m4_s0b m4_s1 m4_s1b} { append d [esrc $n] }
    append d "XTG4 m4_i0 m4_i1 m4_i2 m4_i3 m4_s0 m4_s0b m4_s1 m4_s1b y_tg4 vpwr 0 p_tg4_0 p_tg4_1 flit130_mux4_tg_p\n"
    append d [force tg4_0 p_tg4_0] [force tg4_1 p_tg4_1] ".end\n"
    set c [list [list leaf {mux2_tg mux2_aoi mux4_tg} {y_tg2 y_aoi y_tg4} $d]]
    # TG tree (docs/macro.md read tree): transparent bitcells, 8 + 2 mux4_tg, 1 mux2_tg
    set d [header $out $corner $section "TG tree, $words words"]
    for {set i 0} {$i < $words} {incr i} { append d [esrc d$i] }
    foreach n {ra0 rab0 ra1 rab1 ra2 rab2 ra3 rab3 ra4 rab4} { append d [esrc $n] }
    # real bitcells in the level-1 groups of the vectors' addresses (the selected word and the three
    # words whose off TGs meet it); elsewhere Q = data from an ideal source: those words only set
    # the levels of the unselected level-2 inputs (checked: the same curves within 1.4 mV)
    set groups [lsort -unique [lmap a $lk::addrs {expr {$a >> 2}}]]
    for {set i 0} {$i < $words} {incr i} {
        if {($i >> 2) in $groups} {
            append d "XBT$i d$i vpwr 0 qt$i vpwr 0 flit130_bitcell\n"
        } else {
            append d "EQ$i qt$i 0 d$i 0 1\n"
        }
    }
    for {set g 0} {$g < $words/4} {incr g} {
        set q {}; foreach k {0 1 2 3} { lappend q qt[expr {4*$g+$k}] }
        append d "XM1_$g [join $q] ra0 rab0 ra1 rab1 y1_$g vpwr 0 pt${g}_0 pt${g}_1 flit130_mux4_tg_p\n"
        append d [force tree${g}_0 pt${g}_0] [force tree${g}_1 pt${g}_1]
    }
    for {set h 0} {$h < $words/16} {incr h} {
        set q {}; foreach k {0 1 2 3} { lappend q y1_[expr {4*$h+$k}] }
        append d "XM2_$h [join $q] ra2 rab2 ra3 rab3 y2_$h vpwr 0 flit130_mux4_tg\n"
    }
    append d "XM3 y2_0 y2_1 ra4 rab4 y_tree vpwr 0 flit130_mux2_tg\n.end\n"
    lappend c [list tree {tg_tree} {y_tree} $d]
    # flat tri-state bitline: the trinv inputs are gates, driven by ideal word data
    set d [header $out $corner $section "flat tri-state bitline, $words words"]
    for {set i 0} {$i < $words} {incr i} {
        append d [esrc d$i] [esrc en$i] [esrc enb$i]
        append d "XTRI$i d$i en$i enb$i rbl vpwr 0 flit130_trinv\n"
    }
    append d [force bl rbl] ".end\n"
    lappend c [list bl {tri_bl} {rbl} $d]
    return $c
}
# per vector of a structure: the E-source gains and the force branch of its contested node
proc lk::stimulus {s x} {
    variable words
    set a {}
    switch -- $s {
        mux2_tg - mux2_aoi {
            lappend a m2_i0 [dict get $x i0] m2_i1 [dict get $x i1] m2_s [dict get $x s] m2_sb [expr {1-[dict get $x s]}]
            set k [expr {$s eq "mux2_tg" ? "tg2" : "aoi"}]
        }
        mux4_tg {
            foreach k {0 1 2 3} { lappend a m4_i$k [lindex [dict get $x d] $k] }
            set sel [dict get $x sel]
            lappend a m4_s0 [bit $sel 0] m4_s0b [expr {1-[bit $sel 0]}] m4_s1 [bit $sel 1] m4_s1b [expr {1-[bit $sel 1]}]
            set k tg4_[dict get $x pair]
        }
        tg_tree {
            set ad [dict get $x a]
            for {set i 0} {$i < $words} {incr i} { lappend a d$i [lindex [dict get $x q] $i] }
            for {set k 0} {$k < 5} {incr k} { lappend a ra$k [bit $ad $k] rab$k [expr {1-[bit $ad $k]}] }
            set k tree[expr {$ad >> 2}]_[expr {($ad & 3) >> 1}]
        }
        tri_bl {
            set ad [dict get $x a]
            for {set i 0} {$i < $words} {incr i} {
                lappend a d$i [lindex [dict get $x q] $i] en$i [expr {$i == $ad}] enb$i [expr {$i != $ad}]
            }
            set k bl
        }
    }
    return [list $a $k]
}
# the session: load each circuit, run its vectors (the structures of a circuit run their vector
# lists side by side; a shorter list repeats)
proc lk::session {out corner section} {
    variable vmax; variable vmin; variable vstep; variable vref; variable r_on; variable r_off
    set ctl "* flit130 leakage study, corner $corner (kit section $section)\n.control\nset noaskquit\n"
    foreach c [circuits $out $corner $section] {
        lassign $c cn ss cols net
        spit [file join $out $corner $cn.cir] $net
        append ctl "source [file join $out $corner $cn.cir]\necho LKCIRCUIT $cn\n"
        set nv 0
        foreach s $ss { set vl($s) [vectors $s]; set nv [expr {max($nv, [llength $vl($s)])}] }
        for {set v 0} {$v < $nv} {incr v} {
            set on {}
            foreach s $ss {
                lassign [stimulus $s [lindex $vl($s) [expr {$v % [llength $vl($s)]}]]] a k
                foreach {n g} $a { append ctl "alter @e_$n\[gain\] = $g\n" }
                lappend on $k
            }
            append ctl "alter @vdd\[dc\] = $vmax\n"
            append ctl "dc VDD $vmax $vmin -$vstep\n"
            append ctl "wrdata [file join $out $corner ${cn}_$v.txt] [join [lmap n $cols {string cat v($n)}] { }]\n"
            # forced contested nodes at vref
            append ctl "alter @vdd\[dc\] = $vref\n"
            foreach k $on { append ctl "alter @rf_$k\[resistance\] = $r_on\n" }
            foreach g {0 1} {
                append ctl "alter @ef\[gain\] = $g\nop\necho LKOP $cn $v $g\n"
                append ctl "print [join [lmap k $on {string cat i(vm_$k)}] { }]\n"
            }
            foreach k $on { append ctl "alter @rf_$k\[resistance\] = $r_off\n" }
            append ctl "echo LKDONE $cn $v\n"
        }
    }
    append ctl "quit\n.endc\n.end\n"
    return $ctl
}

# ------------------------------------------------------------------ run
proc lk::run {args} {
    variable root; variable corners; variable jobs; variable plant
    set out [file join $root build leakage]
    set report ""
    set nosim 0
    foreach {k v} $args {
        switch -- $k {
            -out    { set out $v }
            -report { set report $v }
            -plant  { set plant $v }
            -jobs   { set jobs $v }
            -nosim  { set nosim $v }
            default { error "unknown option $k" }
        }
    }
    if {$plant ni {none swapcorners}} { error "unknown plant '$plant'" }
    set out [file normalize $out]
    file mkdir $out
    set t0 [clock seconds]
    # -nosim 1: reuse the simulation outputs already in $out
    if {!$nosim} { sim $out $t0 }
    set res {}
    foreach c $corners {
        set log [slurp [file join $out $c leakage.log]]
        foreach l [split $log \n] {
            if {[regexp -nocase {^\s*error|fatal|singular matrix|timestep too small|unknown subckt|could not find} $l]} {
                error "ngspice $c: '[string trim $l]' (see [file join $out $c leakage.log])"
            }
        }
        if {[regexp -all {LKDONE} $log] != [nsweeps]} { error "ngspice $c: the session did not finish (see [file join $out $c leakage.log])" }
        dict set res $c [analyse $out $c $log]
    }
    set md [render $res]
    set dst [expr {$report eq "" ? [file join $out leakage.md] : $report}]
    spit $dst $md
    if {[file normalize $dst] ne [file join $out leakage.md]} { spit [file join $out leakage.md] $md }
    plot $out $res
    say "report: $dst; plot: [file join $out leakage.png] ([expr {[clock seconds]-$t0}] s)"
}

# DC sweeps per session: the longest vector list of each circuit
proc lk::nsweeps {} {
    set ntot 0
    foreach c [circuits /nowhere sf sf] {
        set n 0; foreach s [lindex $c 1] { set n [expr {max($n, [llength [vectors $s]])}] }
        incr ntot $n
    }
    return $ntot
}

# extract the leaves, write the decks, run one ngspice session per corner ($jobs at a time)
proc lk::sim {out t0} {
    variable corners; variable jobs; variable plant
    extract $out
    library $out
    set runs {}
    foreach c $corners {
        set sec $c
        if {$plant eq "swapcorners"} { set sec [dict get {sf fs fs sf} $c] }
        set dir [file join $out $c]
        file delete -force $dir; file mkdir $dir
        file copy -force [pdk::spinit] [file join $dir .spiceinit]
        set h [open [file join $dir .spiceinit] a]; puts $h "set num_threads=1"; close $h
        spit [file join $dir leakage.sp] [session $out $c $sec]
        lappend runs "cd '$dir' && OMP_NUM_THREADS=1 ngspice -b leakage.sp > leakage.log 2>&1 < /dev/null || echo 'ngspice failed at $c'; echo 'LKSESSION $c'"
    }
    set ntot [nsweeps]
    say "ngspice: [llength $corners] sessions ([join $corners {, }]), $jobs at a time; $ntot DC sweeps each ..."
    spit [file join $out sim.sh] "[join $runs \n]\n"
    # read the sessions' end lines as they come (a blocking read: no clock, no polling); progress is
    # the count of finished sweeps in a session's log when it ends
    set ch [open "|sh -c {xargs -P $jobs -d '\\n' -I CMD sh -c CMD < '[file join $out sim.sh]'} 2>@1" r]
    set fails {}
    while {[gets $ch line] >= 0} {
        if {[regexp {^LKSESSION (\S+)$} $line -> c]} {
            set lf [file join $out $c leakage.log]
            set n [expr {[file exists $lf] ? [regexp -all {LKDONE} [slurp $lf]] : 0}]
            say "  session $c ended: $n/$ntot sweeps done"
            continue
        }
        lappend fails $line
    }
    if {[catch {close $ch} e]} { lappend fails $e }
    spit [file join $out sim.out] [join $fails \n]
    set fails [string trim [join $fails \n]]
    if {$fails ne ""} { error "ngspice: $fails" }
}

# per structure: per vector min VDD, curves, Ion, Ioff
proc lk::analyse {out c log} {
    variable structs; variable hi; variable lo
    # forced currents: "LKOP circuit v g", then "i(vm_k) = value" lines
    set cur {}
    set cn ""; set v ""; set g ""
    foreach l [split $log \n] {
        if {[regexp {^LKOP (\w+) (\d+) (\d)} $l -> cn v g]} continue
        if {$v ne "" && [regexp {^i\(vm_(\w+)\)\s*=\s*(\S+)} $l -> k val]} { dict set cur $cn $v $g $k $val }
    }
    # where each structure's output is: circuit and wrdata column
    set where {}
    foreach ci [circuits $out $c $c] {
        lassign $ci cn ss cols
        foreach s $ss { dict set where $s [list $cn [expr {2*[lsearch $ss $s]+1}]] }
    }
    set r {}
    foreach s $structs {
        lassign [dict get $where $s] cn col
        set vl [vectors $s]
        set wv -1; set wi -1; set wm 0
        for {set i 0} {$i < [llength $vl]} {incr i} {
            set x [lindex $vl $i]
            set f [file join $out $c ${cn}_$i.txt]
            if {![file exists $f]} { error "$c: no sweep $f" }
            set pts {}
            foreach l [split [slurp $f] \n] {
                set w [regexp -all -inline {\S+} $l]
                if {[llength $w] <= $col} continue
                lappend pts [list [format %.3f [lindex $w 0]] [expr {[lindex $w $col] / [lindex $w 0]}]]
            }
            if {[llength $pts] == 0} { error "$c: empty sweep $f" }
            set pts [lsort -real -decreasing -index 0 $pts]
            # lowest VDD from which upward every point resolves (999: not even at vmax)
            set vm 999
            foreach p $pts {
                lassign $p vdd lev
                if {!([dict get $x out] ? $lev >= $hi : $lev <= $lo)} break
                set vm $vdd
            }
            # margin at that VDD (at vmax if it never resolves): breaks ties between vectors
            set at [expr {$vm > 10 ? [lindex $pts 0 0] : $vm}]
            set lev [lindex [lsearch -inline -exact -index 0 $pts [format %.3f $at]] 1]
            set mg [expr {[dict get $x out] ? $lev - $hi : $lo - $lev}]
            dict set r $s vec $i [dict create vmin $vm pts $pts]
            # the worst vector: highest min VDD, then the least margin there
            if {$wi < 0 || $vm > $wv + 1e-9 || (abs($vm-$wv) < 1e-9 && $mg < $wm - $lk::tie)} { set wv $vm; set wi $i; set wm $mg }
        }
        # Ion / Ioff of the worst vector at vref
        set x [lindex $vl $wi]
        lassign [stimulus $s $x] - k
        set n [dict get $x node]
        if {![dict exists $cur $cn $wi 0 $k] || ![dict exists $cur $cn $wi 1 $k]} { error "$c: no forced current for $s vector $wi" }
        # force to the wrong rail: the selected path's current; to the right rail: the others'
        dict set r $s ion  [expr {abs([dict get $cur $cn $wi [expr {1-$n}] $k])}]
        dict set r $s ioff [expr {abs([dict get $cur $cn $wi $n $k])}]
        dict set r $s worst $wi
        dict set r $s vmin $wv
    }
    return $r
}

proc lk::fmtv {v} { expr {$v > 10 ? "> $lk::vmax V" : [format "%.3f V" $v]} }
proc lk::fmti {i} {
    foreach {u s} {uA 1e-6 nA 1e-9 pA 1e-12 fA 1e-15} { if {$i >= $s} { return [format "%.3g %s" [expr {$i/$s}] $u] } }
    return [format "%.3g fA" [expr {$i/1e-15}]]
}

proc lk::render {res} {
    variable structs; variable corners; variable label; variable vref; variable vstep
    set md "# Parallel leakage: TG read mux vs static AOI mux, TG tree vs flat tri-state bitline\n\n"
    append md "Generated by `make leakage` (`tcl/leakage.tcl`); `make test` regenerates it and compares.\n"
    append md "Magic-extracted leaves (`flit130_mux2_tg`, `flit130_mux4_tg`, `flit130_mux2_aoi`, `flit130_trinv`,\n"
    append md "`flit130_bitcell`), ngspice DC at 27 C. Corners: the kit's `sf` = fast nfet / slow pfet (the\n"
    append md "paper's FS, weak pull-up), `fs` = slow nfet / fast pfet (weak pull-down). Static: min VDD is\n"
    append md "for an infinite cycle time (parasitic C is in the netlists but does not enter a DC result).\n"
    append md "Min VDD: lowest VDD (step [format %.0f [expr {$vstep*1000}]] mV, $lk::vmin..$lk::vmax V) from which upward the output stays\n"
    append md "within [expr {int($lk::lo*100)}] % / [expr {int($lk::hi*100)}] % of VDD, worst over the vectors. Ion/Ioff at [format %.2f $vref] V and the worst vector:\n"
    append md "the contested node forced to the wrong rail (Ion, selected path) and to the right one (Ioff, all\n"
    append md "unselected paths). Vectors: mux2 all 8, mux4 all 64; the $lk::words-word structures the paper's worst cases,\n"
    append md "selected word = 0 / others 1 and the reverse, at addresses [join $lk::addrs { and }] (all selects 0, all 1).\n"
    append md "TG tree (docs/macro.md read tree): transparent bitcells (WWL = 1, WBL = data) drive the level-1 inputs\n"
    append md "of the selected word's group of 4, ideal sources the others; tri-state bitline and leaf muxes: ideal\n"
    append md "inputs (the trinv input is a gate).\n\n"
    append md "| structure | corner | min VDD | worst vector | contested node | Ion | Ioff | Ion/Ioff |\n"
    append md "|---|---|---|---|---|---|---|---|\n"
    array set node {mux2_tg "Z (TG node)" mux2_aoi "Y" mux4_tg "level-1 TG node" tg_tree "level-1 TG node" tri_bl "RBL"}
    foreach s $structs {
        foreach c $corners {
            set r [dict get $res $c $s]
            set x [lindex [vectors $s] [dict get $r worst]]
            append md "| $label($s) | $c | [fmtv [dict get $r vmin]] | [dict get $x name] | $node($s) | [fmti [dict get $r ion]] | [fmti [dict get $r ioff]] | [format %.3g [expr {[dict get $r ion]/max([dict get $r ioff],1e-30)}]] |\n"
        }
    }
    # verdicts
    append md "\n"
    foreach c $corners {
        set t [dict get $res $c mux2_tg vmin]; set a [dict get $res $c mux2_aoi vmin]
        set tr [dict get $res $c tg_tree vmin]; set b [dict get $res $c tri_bl vmin]
        append md "- $c: mux2 TG [fmtv $t] vs AOI [fmtv $a]: [expr {$t < $a - 1e-9 ? "the TG mux resolves every vector at a lower supply" : "the TG mux does NOT resolve at a lower supply than the AOI mux"}];\n"
        append md "  32 words: TG tree [fmtv $tr] vs flat tri-state bitline [fmtv $b]: [expr {$tr < $b - 1e-9 ? "the TG tree resolves every vector at a lower supply" : "the TG tree does NOT resolve at a lower supply than the flat bitline"}].\n"
    }
    # reading: ratios at vref, from the table
    append md "\nAt [format %.2f $vref] V the contested node's Ion/Ioff (worst vector, per corner [join $corners {, }]):"
    foreach s {mux2_tg mux2_aoi tri_bl} {
        append md " $s [join [lmap c $corners {format %.3g [expr {[dict get $res $c $s ion]/max([dict get $res $c $s ioff],1e-30)}]}] {, }];"
    }
    set bl [lmap c $corners {expr {[dict get $res $c tri_bl ion] < [dict get $res $c tri_bl ioff]}}]
    append md " [expr {"1" in $bl ? "on the flat bitline the [expr {$lk::words-1}] disabled tri-states out-leak the enabled one (Ion/Ioff < 1), so RBL" : "the flat bitline's RBL"}] needs the\n"
    append md "highest supply. The AOI's two-high output stack delivers [join [lmap c $corners {fmti [dict get $res $c mux2_aoi ion]}] {, }] against [join [lmap c $corners {fmti [dict get $res $c mux2_aoi ioff]}] {, }]\n"
    append md "through its off devices; a TG node sees one on TG (from a driven input) against one off TG.\n"
    set same [expr {[dict get $res sf mux2_tg vmin] == [dict get $res sf mux4_tg vmin] && [dict get $res fs mux2_tg vmin] == [dict get $res fs mux4_tg vmin]}]
    if {$same} {
        append md "mux2_tg and mux4_tg share their min VDD at both corners: their TG nodes have Ion/Ioff in the\n"
        append md "hundreds or more, so the limit is the output inverter (the sizing study's inverter floor,\n"
        append md "docs/reports/minvdd.md), not parallel leakage.\n"
    }
    append md "\nPlot of output / VDD against VDD at each structure's worst vector: `build/leakage/leakage.png`.\n"
    return $md
}

proc lk::plot {out res} {
    variable structs; variable corners; variable label
    if {[auto_execok gnuplot] eq ""} { say "gnuplot missing: no plot"; return }
    set gp "set terminal pngcairo size 1200,500 noenhanced\nset output '[file join $out leakage.png]'\n"
    append gp "set multiplot layout 1,[llength $corners]\nset key bottom right font ',8'\n"
    append gp "set xlabel 'VDD (V)'\nset ylabel 'output / VDD (worst vector)'\nset yrange \[-0.05:1.05\]\n"
    foreach c $corners {
        set pl {}
        foreach s $structs {
            set r [dict get $res $c $s]
            set w [dict get $r worst]
            set f [file join $out $c curve_$s.dat]
            set t ""
            foreach p [dict get $r vec $w pts] { append t [join $p " "] \n }
            spit $f $t
            lappend pl "'$f' using 1:2 with lines lw 2 title '$s ([string map {' {}} [dict get [lindex [vectors $s] $w] name]])'"
        }
        append gp "set title 'corner $c (kit section), 27 C, static'\n"
        append gp "plot [join $pl {, }], 0.9 dt 2 lc rgb 'gray' notitle, 0.1 dt 2 lc rgb 'gray' notitle\n"
    }
    append gp "unset multiplot\n"
    spit [file join $out leakage.gp] $gp
    exec gnuplot [file join $out leakage.gp]
}

# ------------------------------------------------------------------ check
# the table rows must agree: same structures, corners, worst vectors and nodes; min VDD within
# one sweep step; Ion, Ioff and Ion/Ioff within 2 %; the verdict lines identical
proc lk::rows {f} {
    set rows {}
    foreach l [split [slurp $f] \n] {
        if {[regexp {^\| (flit130|TG|flat)} $l]} { lappend rows [lrange [split $l |] 1 end-1] }
    }
    return $rows
}
proc lk::num {cell} {
    set cell [string trim $cell]
    if {[regexp {^>} $cell]} { return 999 }
    if {![regexp {^([-0-9.eE+]+)\s*(\S*)$} $cell -> v u]} { return "" }
    set m [dict create V 1 uA 1e-6 nA 1e-9 pA 1e-12 fA 1e-15 "" 1]
    if {![dict exists $m $u]} { return "" }
    return [expr {$v * [dict get $m $u]}]
}
proc lk::check {a b} {
    variable vstep
    foreach f [list $a $b] { if {![file exists $f]} { puts "FAIL leakage report-matches (missing $f)"; exit 1 } }
    set ra [rows $a]; set rb [rows $b]
    set bad {}
    if {[llength $ra] == 0} { lappend bad "no table rows in $a" }
    if {[llength $ra] != [llength $rb]} { lappend bad "[llength $ra] vs [llength $rb] table rows" }
    foreach x $ra y $rb {
        if {$x eq "" || $y eq ""} break
        set tag "[string trim [lindex $x 0]] [string trim [lindex $x 1]]"
        foreach i {0 1 3 4} {
            if {[string trim [lindex $x $i]] ne [string trim [lindex $y $i]]} { lappend bad "$tag: '[string trim [lindex $x $i]]' vs '[string trim [lindex $y $i]]'" }
        }
        set va [num [lindex $x 2]]; set vb [num [lindex $y 2]]
        if {$va eq "" || $vb eq "" || abs($va-$vb) > $vstep + 1e-9} { lappend bad "$tag: min VDD [string trim [lindex $x 2]] vs [string trim [lindex $y 2]]" }
        foreach i {5 6 7} {
            set va [num [lindex $x $i]]; set vb [num [lindex $y $i]]
            if {$va eq "" || $vb eq "" || abs($va-$vb) > 0.02*max(abs($va),abs($vb))} { lappend bad "$tag: [string trim [lindex $x $i]] vs [string trim [lindex $y $i]]" }
        }
    }
    set va [regexp -all -inline -line {^.*(resolves|does NOT).*$} [slurp $a]]
    set vb [regexp -all -inline -line {^.*(resolves|does NOT).*$} [slurp $b]]
    set sa {}; foreach {l -} $va { lappend sa [regsub -all {[0-9.]+ V} $l V] }
    set sb {}; foreach {l -} $vb { lappend sb [regsub -all {[0-9.]+ V} $l V] }
    if {$sa ne $sb} { lappend bad "verdict lines differ" }
    if {[llength $bad]} {
        foreach m [lrange $bad 0 9] { puts "  differs: $m" }
        puts "FAIL leakage report-matches ([llength $bad] differences: [lindex $bad 0])"
        exit 1
    }
    puts "PASS leakage report-matches: [llength $ra] rows, min VDD within [expr {int($vstep*1000)}] mV, currents within 2 %"
}

# ------------------------------------------------------------------ entry
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    switch -- [lindex $argv 0] {
        run   {
            # the kit (tcl/pdk.tcl): refused by name before anything is written or a tool starts
            if {[pdk::problem] ne ""} { puts "FAIL leakage run: [pdk::problem]"; exit 2 }
            if {[catch {lk::run {*}[lrange $argv 1 end]} e]} { puts "FAIL leakage run: $e"; exit 1 }
        }
        check { lk::check [lindex $argv 1] [lindex $argv 2] }
        default { puts stderr "usage: tclsh tcl/leakage.tcl run ?-out DIR? ?-report F? ?-plant swapcorners? ?-jobs N? | check A B"; exit 2 }
    }
}
