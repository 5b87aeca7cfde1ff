# flit130 "no kit cell copied" proof (tclsh; engine tcl/kitxor.drc in KLayout).
# Usage:
#   tclsh tcl/kitxor.tcl [--work DIR] LEAF.gds ...    check our leaves against the kit
#   tclsh tcl/kitxor.tcl --selftest OUTDIR            prove the check can fail
# Each leaf is compared with every cell of the kit libraries sky130_fd_sc_hd, sky130_fd_sc_hdll
# and sky130_fd_bd_sram (GDS read where it lies under $PDK_ROOT). For kit cells of the leaf's size
# in any of the 8 orientations, diff 65/20, tap 65/44, poly 66/20, li1 67/20 and met1 68/20 are
# XORed after aligning the boxes; all XORs empty = "equal to a kit cell". One KLayout run reads
# every kit library once and compares all leaves. Prints per library
#   PASS|FAIL kit <lib>: scanned N cells in F GDS files      (no file or no cell: FAIL)
# and per leaf
#   PASS <leaf> kit-xor: compared with N same-size kit cells, none equal
#   FAIL <leaf> kit-xor: equal to <lib>/<cell> (<orientation>)   | FAIL <leaf> kit-xor: <reason>
# Exit 1 on any FAIL or error. Work files (lists, results, log) go to --work (default build/kitxor).
set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tcl pdk.tcl]
set libs {sky130_fd_sc_hd sky130_fd_sc_hdll sky130_fd_bd_sram}

proc usage {} {
    puts stderr "usage: tclsh tcl/kitxor.tcl \[--work DIR\] LEAF.gds ...\n       tclsh tcl/kitxor.tcl --selftest OUTDIR"
    exit 2
}
proc slurp {f} { set h [open $f]; set t [read $h]; close $h; return $t }
proc spit {f t} { set h [open $f w]; puts -nonewline $h $t; close $h }

# kit GDS files of a library: the first layout of the kit that has any
proc kit_files {kitroot lib} {
    foreach pat [list [file join $kitroot $::pdk::name libs.ref $lib gds *.gds] \
                     [file join $kitroot $lib gds *.gds] \
                     [file join $kitroot $lib cells * *.gds]] {
        set f [lsort [glob -nocomplain -types f $pat]]
        if {[llength $f]} { return $f }
    }
    return {}
}

# Run the check; returns {exitcode lines}. pdk: kit root; leaves: GDS paths; work: scratch dir.
proc kitxor {pdk leaves work} {
    global root libs
    file mkdir $work
    set lines {}
    set bad 0
    set kl {}
    foreach lib $libs {
        set fs [kit_files $pdk $lib]
        if {![llength $fs]} {
            lappend lines "FAIL kit $lib: kit library not found (no GDS under $pdk for $lib)"
            incr bad
        }
        foreach f $fs { lappend kl "$lib\t$f" }
    }
    set names {}
    foreach g $leaves { lappend names [file rootname [file tail $g]] }
    set ok {}
    foreach g $leaves n $names {
        if {![file readable $g]} {
            lappend lines "FAIL $n kit-xor: leaf GDS not readable ($g)"
            incr bad
        } else { lappend ok [file normalize $g] }
    }
    if {![llength $kl] || ![llength $ok]} {
        foreach g $ok { lappend lines "FAIL [file rootname [file tail $g]] kit-xor: not checked (no kit GDS)" ; incr bad }
        return [list [expr {$bad ? 1 : 0}] $lines]
    }
    spit [file join $work kits.txt] [join $kl \n]\n
    spit [file join $work leaves.txt] [join $ok \n]\n
    set res [file join $work results.txt]
    set log [file join $work klayout.log]
    file delete -force $res
    set rc [catch {exec klayout -b -r [file join $root tcl kitxor.drc] -rd mode=check \
        -rd kits=[file join $work kits.txt] -rd leaves=[file join $work leaves.txt] \
        -rd out=$res -rd work=$work > $log 2>@1} err]
    set r [expr {[file exists $res] ? [slurp $res] : ""}]
    if {$rc || ![regexp -line {^DONE$} $r]} {
        lappend lines "FAIL kit-xor: KLayout did not finish (see $log)"
        foreach g $ok { lappend lines "FAIL [file rootname [file tail $g]] kit-xor: not checked (KLayout error)" }
        return [list 1 $lines]
    }
    set same {}; set eq {}; set lerr {}; set kit {}; set kerr {}; set knote {}
    foreach l [split $r \n] {
        switch -regexp -matchvar m -- $l {
            {^KIT (\S+) (\d+) (\d+)$}          { dict set kit [lindex $m 1] [lrange $m 2 3] }
            {^KITERR (\S+) (.*)$}              { dict lappend kerr [lindex $m 1] [lindex $m 2] }
            {^KITNOTE (\S+) (.*)$}             { dict lappend knote [lindex $m 1] [lindex $m 2] }
            {^LEAF (.+) (\d+)$}                { dict set same [lindex $m 1] [lindex $m 2] }
            {^LEAFERR (\S+) (.*)$}             { dict set lerr [lindex $m 1] [lindex $m 2] }
            {^EQUAL (\S+) (\S+) (\S+) (\S+)$}  { dict lappend eq [lindex $m 1] "[lindex $m 2]/[lindex $m 3] ([lindex $m 4])" }
        }
    }
    foreach lib $libs {
        if {![dict exists $kit $lib]} { continue }
        lassign [dict get $kit $lib] nc nf
        set st [expr {$nc > 0 && ![dict exists $kerr $lib] ? "PASS" : "FAIL"}]
        set det "scanned $nc cells in $nf GDS files"
        if {$nc == 0} { append det " (kit library not found / empty)" }
        if {[dict exists $knote $lib]} { append det "; [join [dict get $knote $lib] {; }]" }
        if {[dict exists $kerr $lib]} { append det "; [join [dict get $kerr $lib] {; }]" }
        lappend lines "$st kit $lib: $det"
        if {$st ne "PASS"} { incr bad }
    }
    foreach g $ok {
        set n [file rootname [file tail $g]]
        if {[dict exists $lerr $g]} {
            lappend lines "FAIL $n kit-xor: leaf not usable: [dict get $lerr $g]"; incr bad
        } elseif {[dict exists $eq $g]} {
            lappend lines "FAIL $n kit-xor: equal to [join [dict get $eq $g] {; }]"; incr bad
        } elseif {[dict exists $same $g]} {
            lappend lines "PASS $n kit-xor: compared with [dict get $same $g] same-size kit cells, none equal"
        } else {
            lappend lines "FAIL $n kit-xor: no verdict from KLayout"; incr bad
        }
    }
    return [list [expr {$bad ? 1 : 0}] $lines]
}

if {![llength $argv]} { usage }
# the kit (tcl/pdk.tcl): refused by name before anything is written or KLayout starts
pdk::require "kitxor: "
set pdk $pdk::root

if {[lindex $argv 0] eq "--selftest"} {
    if {[llength $argv] != 2} { usage }
    set out [file normalize [lindex $argv 1]]
    file delete -force $out
    file mkdir $out
    set t0 [clock milliseconds]
    set missed {}
    proc expect {what ok detail} {
        global missed
        puts "[expr {$ok ? "ok    " : "WRONG "}] $what: $detail"
        if {!$ok} { lappend missed $what }
    }
    # 1. copies of kit cells, taken out of the kit GDS now (into OUTDIR only): an hd cell in
    #    four orientations plus a near-copy control, and an sram cell (per-cell GDS files) in R270
    set hd [lindex [kit_files $pdk sky130_fd_sc_hd] 0]
    set kc sky130_fd_sc_hd__inv_1
    set sc sky130_fd_bd_sram__openram_dp_cell
    set sg [lsearch -inline [kit_files $pdk sky130_fd_bd_sram] */$sc.gds]
    set fakes [list $hd $kc "flit130_fake:0 flit130_fake_r90:1 flit130_fake_mx:4 flit130_fake_mxr90:5 flit130_fake_moved:0:moved" \
                    $sg $sc "flit130_fake_sram_r270:3"]
    foreach {g c copies} $fakes {
        if {$g eq "" || [catch {exec klayout -b -r [file join $root tcl kitxor.drc] -rd mode=fake \
                -rd kitgds=$g -rd kitcell=$c -rd outdir=$out -rd copies=$copies > [file join $out fake.log] 2>@1}]} {
            puts "MISSED kit-xor-selftest: could not copy $c out of the kit (see [file join $out fake.log])"
            exit 1
        }
    }
    # garbage "GDS": an unreadable leaf must FAIL, never pass
    spit [file join $out flit130_garbage.gds] "this is not a GDS stream\n"
    # expected: exactly this kit cell in exactly this orientation (inv_1 and dp_cell have no symmetry)
    set cases [list flit130_fake sky130_fd_sc_hd/$kc R0 flit130_fake_r90 sky130_fd_sc_hd/$kc R90 \
                    flit130_fake_mx sky130_fd_sc_hd/$kc MX flit130_fake_mxr90 sky130_fd_sc_hd/$kc MXR90 \
                    flit130_fake_sram_r270 sky130_fd_bd_sram/$sc R270]
    set leaves {}
    foreach {n - -} $cases { lappend leaves [file join $out $n.gds] }
    lappend leaves [file join $out flit130_fake_moved.gds] [file join $out flit130_garbage.gds]
    lassign [kitxor $pdk $leaves [file join $out work]] rc lines
    foreach l $lines { puts "  | $l" }
    expect "run exit code" [expr {$rc == 1}] "rc $rc (want 1)"
    foreach {n k o} $cases {
        set l [lsearch -inline -regexp $lines "^\\S+ $n kit-xor"]
        expect "$n caught" [expr {$l eq "FAIL $n kit-xor: equal to $k ($o)"}] $l
    }
    set l [lsearch -inline -regexp $lines {^\S+ flit130_fake_moved kit-xor}]
    expect "control (one poly moved 10 nm) passes" [regexp {^PASS flit130_fake_moved kit-xor: compared with [1-9]\d* same-size} $l] $l
    set l [lsearch -inline -regexp $lines {^\S+ flit130_garbage kit-xor}]
    expect "unreadable leaf fails" [regexp {^FAIL flit130_garbage kit-xor: leaf not usable} $l] $l
    foreach lib $libs {
        set l [lsearch -inline -regexp $lines "^\\S+ kit $lib:"]
        expect "$lib scanned" [regexp "^PASS kit $lib: scanned \[1-9\]" $l] $l
    }
    # 2. no kit at all: every leaf FAILs, "kit library not found"
    file mkdir [file join $out nokit]
    lassign [kitxor [file join $out nokit] [list [file join $out flit130_fake_moved.gds]] [file join $out work_nokit]] rc lines
    foreach l $lines { puts "  | $l" }
    expect "missing kit fails" [expr {$rc == 1 && [llength [lsearch -all -regexp $lines {^FAIL kit .*kit library not found}]] == [llength $libs] && [llength [lsearch -regexp $lines {^FAIL flit130_fake_moved kit-xor}]] == 1}] "rc $rc"
    set s [format %.1f [expr {([clock milliseconds] - $t0) / 1000.0}]]
    if {[llength $missed]} {
        puts "MISSED kit-xor-selftest: [join $missed {, }] (${s}s)"
        exit 1
    }
    puts "CAUGHT kit-xor-selftest: copies of $kc (R0, R90, MX, MXR90) and $sc (R270) equal to the kit cell, moved-poly control passes, unreadable leaf and missing kit fail (${s}s)"
    exit 0
}

set work [file join $root build kitxor]
if {[lindex $argv 0] eq "--work"} {
    if {[llength $argv] < 3} { usage }
    set work [file normalize [lindex $argv 1]]
    set argv [lrange $argv 2 end]
}
if {![llength $argv]} { usage }
set t0 [clock milliseconds]
lassign [kitxor $pdk $argv $work] rc lines
foreach l $lines { puts $l }
puts "kit-xor: [llength $argv] leaves in [format %.1f [expr {([clock milliseconds] - $t0) / 1000.0}]]s"
exit $rc
