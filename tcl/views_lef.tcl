# flit130 LEF view of one cell (tclsh), Magic's `lef write` as the engine.
#   usage: tclsh tcl/views_lef.tcl CELL SOURCE OUT.lef ?-class "CORE"? ?-mode toplayer|hide?
#            ?-gds GDS -power "met3 met4" ?-pinhalo D?? ?-verilog MODEL.v?
# SOURCE is the cell's .mag (the sign-off's or the tiler's rebuild; ports and their classes are
# in it) or a .gds. The LEF is written as Magic writes it: no date or path is in the file, so
# a regenerated LEF is byte-equal to the committed one when the layout is the same.
# Leaves use -mode toplayer (pins are every shape of the pin's net on its label layer, all other
# drawn metal is OBS shape by shape); the macro uses -mode hide (Magic's abstract: pins on their
# label layer, each routing layer's remaining area one OBS block) with -gds, which completes the
# abstract from the GDS's connectivity (tcl/gds_nets.rb): power pins become every shape of their
# net on the -power layers (the straps); drawn metal that Magic left in neither a pin nor the OBS
# joins its pin when it is on that pin's net and the OBS otherwise; the OBS is cut back from the
# pins. -verilog fills DIRECTION for pins Magic wrote without one (from the model's declarations).
# -pinhalo D (with -gds): within D um of every signal pin shape the OBS of that layer is the drawn
# metal of other nets shape by shape instead of Magic's merged block (room for a router's via).
set root [file normalize [file join [file dirname [info script]] ..]]
if {[llength $argv] < 3} { puts stderr "usage: tclsh tcl/views_lef.tcl CELL SOURCE OUT.lef ?-class C? ?-mode toplayer|hide?"; exit 2 }
lassign $argv cell src out
set opts [dict create -class CORE -mode toplayer -gds "" -power "" -verilog "" -pinhalo 0]
foreach {k v} [lrange $argv 3 end] {
    if {![dict exists $opts $k]} { puts stderr "views_lef: unknown option $k"; exit 2 }
    dict set opts $k $v
}
# the kit (tcl/pdk.tcl): refused by name before anything is written or Magic starts
source [file join $root tcl pdk.tcl]
pdk::require "views_lef: "
if {![file exists $src]} { puts stderr "views_lef: no source $src"; exit 1 }
source [file join $root tcl rects.tcl]

# ---- completion of Magic's abstract (hide mode) ----
proc complete {t gds power vfile work halo} {
    global root cell
    # parse: head (up to the first PIN), pins {name {attrs} {layer rects ...}}, OBS, tail
    if {![regexp {^(.*?\n)(  PIN .*?\n)(  OBS\n.*?\n  END\n)?(END \S+\n.*)$} $t -> head pinst obst tail]} {
        error "views_lef: cannot parse Magic's LEF"
    }
    set dbu 0.001
    proc d {v} { expr {round($v / 0.001)} }
    set pins {}; set order {}
    foreach {- name body} [regexp -all -inline {  PIN (\S+)\n(.*?)\n  END \1\n} $pinst] {
        set attrs {}; set geo [dict create]; set layer ""
        foreach l [split $body \n] {
            set l [string trim $l]
            if {[regexp {^LAYER (\S+) ;} $l -> layer]} continue
            if {[regexp {^RECT ([-0-9.]+) ([-0-9.]+) ([-0-9.]+) ([-0-9.]+) ;} $l -> a b c e]} { dict lappend geo $layer [list [d $a] [d $b] [d $c] [d $e]]; continue }
            if {$l in {PORT END} || $l eq ""} continue
            lappend attrs $l
        }
        lappend order $name
        dict set pins $name [list $attrs $geo]
    }
    set obs [dict create]; set layer ""
    foreach l [split $obst \n] {
        set l [string trim $l]
        if {[regexp {^LAYER (\S+) ;} $l -> layer]} continue
        if {[regexp {^RECT ([-0-9.]+) ([-0-9.]+) ([-0-9.]+) ([-0-9.]+) ;} $l -> a b c e]} { dict lappend obs $layer [list [d $a] [d $b] [d $c] [d $e]] }
    }
    # directions from the Verilog model
    if {$vfile ne ""} {
        set h [open $vfile]; set vt [read $h]; close $h
        regsub -all {//[^\n]*} $vt "" vt
        set dirs [dict create]
        foreach {- kw rng names} [regexp -all -inline {\m(input|output|inout)\s+(\[[^]]*\])?\s*([A-Za-z_][\w\s,]*?);} $vt] {
            foreach n [split $names ,] { dict set dirs [string trim $n] [string toupper $kw] }
        }
        foreach name $order {
            lassign [dict get $pins $name] attrs geo
            if {[lsearch -glob $attrs "DIRECTION *"] >= 0} continue
            regsub {\[\d+\]$} $name "" base
            if {![dict exists $dirs $base]} continue
            set attrs [linsert $attrs 0 "DIRECTION [dict get $dirs $base] ;" "USE SIGNAL ;"]
            dict set pins $name [list $attrs $geo]
        }
    }
    if {$gds ne ""} {
        set nets $work.nets
        if {[catch {exec klayout -b -r [file join $root tcl gds_nets.rb] -rd gds=[file normalize $gds] -rd cell=$cell -rd out=$nets 2>@1} m]} {
            error "views_lef: KLayout could not read $gds: $m"
        }
        set N [rects::readnets $nets]
        file delete $nets
        if {abs([dict get $N dbu] - $dbu) > 1e-12} { error "views_lef: GDS database unit [dict get $N dbu] is not 0.001 um" }
        # power pins: every shape of the net on the power layers
        foreach name $order {
            lassign [dict get $pins $name] attrs geo
            if {[lsearch -regexp $attrs {^USE (POWER|GROUND) ;}] < 0} continue
            foreach l $power {
                if {[dict exists $N net_$l,$name]} { dict set geo $l [dict get $N net_$l,$name] }
            }
            dict set pins $name [list $attrs $geo]
        }
        # drawn metal in neither a pin nor the OBS: to its pin when on a pin's net, else to the OBS
        foreach l {li1 met1 met2 met3 met4 met5} {
            if {![dict exists $N drawn_$l]} continue
            set cov [expr {[dict exists $obs $l] ? [dict get $obs $l] : {}}]
            foreach name $order { lassign [dict get $pins $name] - geo; if {[dict exists $geo $l]} { lappend cov {*}[dict get $geo $l] } }
            foreach r [dict get $N drawn_$l] {
                foreach piece [rects::minus $r $cov] {
                    set home ""
                    foreach name $order {
                        if {[dict exists $N net_$l,$name] && ![llength [rects::minus $piece [dict get $N net_$l,$name]]]} { set home $name; break }
                    }
                    if {$home ne ""} {
                        lassign [dict get $pins $home] attrs geo
                        dict lappend geo $l $piece
                        dict set pins $home [list $attrs $geo]
                    } else {
                        dict lappend obs $l $piece
                    }
                    lappend cov $piece
                }
            }
        }
        # the OBS cut back from the pins (a router must reach them)
        foreach l [dict keys $obs] {
            set cut {}
            foreach name $order { lassign [dict get $pins $name] - geo; if {[dict exists $geo $l]} { lappend cut {*}[dict get $geo $l] } }
            if {[llength $cut]} { dict set obs $l [rects::diff [dict get $obs $l] $cut] }
        }
        # pin halo: around every signal pin shape, within $halo, the OBS is the drawn metal of
        # the layer itself (other nets' shapes, exactly), not Magic's merged block: a router
        # treats a merged block as wide metal (met2: 0.28 um spacing from 3 um width), so a via
        # dropped on the pin would see a violation where the drawn metal leaves room
        if {$halo > 0} {
            set hd [d $halo]
            foreach l [dict keys $obs] {
                set regions {}; set pinr {}
                foreach name $order {
                    lassign [dict get $pins $name] attrs geo
                    if {![dict exists $geo $l]} continue
                    lappend pinr {*}[dict get $geo $l]
                    if {[lsearch -regexp $attrs {^USE (POWER|GROUND) ;}] >= 0} continue
                    foreach r [dict get $geo $l] {
                        lassign $r x1 y1 x2 y2
                        lappend regions [list [expr {$x1 - $hd}] [expr {$y1 - $hd}] [expr {$x2 + $hd}] [expr {$y2 + $hd}]]
                    }
                }
                if {![llength $regions]} continue
                set keep [rects::diff [dict get $obs $l] $regions]
                if {[dict exists $N drawn_$l]} {
                    foreach r [dict get $N drawn_$l] {
                        lassign $r ax1 ay1 ax2 ay2
                        foreach g $regions {
                            if {![rects::overlaps $r $g]} continue
                            lassign $g bx1 by1 bx2 by2
                            lappend keep {*}[rects::minus [list [expr {max($ax1,$bx1)}] [expr {max($ay1,$by1)}] [expr {min($ax2,$bx2)}] [expr {min($ay2,$by2)}]] $pinr]
                        }
                    }
                }
                dict set obs $l $keep
            }
        }
    }
    # write in Magic's layout
    proc f {v} { format %.3f [expr {$v * 0.001}] }
    set o $head
    foreach name $order {
        lassign [dict get $pins $name] attrs geo
        append o "  PIN $name\n"
        foreach a $attrs { append o "    $a\n" }
        append o "    PORT\n"
        foreach l [dict keys $geo] {
            append o "      LAYER $l ;\n"
            foreach r [dict get $geo $l] { append o "        RECT [f [lindex $r 0]] [f [lindex $r 1]] [f [lindex $r 2]] [f [lindex $r 3]] ;\n" }
        }
        append o "    END\n  END $name\n"
    }
    if {[dict size $obs]} {
        append o "  OBS\n"
        foreach l [dict keys $obs] {
            if {![llength [dict get $obs $l]]} continue
            append o "      LAYER $l ;\n"
            foreach r [dict get $obs $l] { append o "        RECT [f [lindex $r 0]] [f [lindex $r 1]] [f [lindex $r 2]] [f [lindex $r 3]] ;\n" }
        }
        append o "  END\n"
    }
    append o $tail
    return $o
}
set out [file normalize $out]
file mkdir [file dirname $out]
set tmp [file rootname $out].tmp.lef
file delete -force $tmp
set env(LEF_CELL) $cell
set env(LEF_SRC) [file normalize $src]
set env(LEF_OUT) $tmp
set env(LEF_CLASS) [dict get $opts -class]
set env(LEF_MODE) [dict get $opts -mode]
set log $out.log
catch {exec magic -dnull -noconsole -rcfile [pdk::magicrc] \
        [file join $root tcl views_lef_magic.tcl] < /dev/null > $log 2>@1}
set h [open $log]; set lt [read $h]; close $h
if {[regexp {LEFERROR: ([^\n]*)} $lt -> m] || ![file exists $tmp]} {
    puts stderr "views_lef: Magic wrote no LEF for $cell (see $log)"; exit 1
}
set h [open $tmp]; set t [read $h]; close $h
file delete $tmp
if {![regexp "\nMACRO $cell\n" $t] || ![regexp {SIZE [0-9.]+ BY [0-9.]+ ;} $t]} {
    puts stderr "views_lef: $out has no MACRO $cell with a SIZE"; exit 1
}
if {[dict get $opts -gds] ne "" || [dict get $opts -verilog] ne ""} {
    set t [complete $t [dict get $opts -gds] [dict get $opts -power] [dict get $opts -verilog] [file rootname $out] [dict get $opts -pinhalo]]
}
set h [open $out w]; puts -nonewline $h $t; close $h
file delete $log
puts "views_lef: $cell -> $out ([regexp -all {\n  PIN } $t] pins)"
