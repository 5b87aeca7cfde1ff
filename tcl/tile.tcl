# flit130 tiling procedures (run inside Magic): generate leaves from their Tcl sources and
# place them in rows. Used by the sign-off arrays, the abutment checks and the macro tiler.
source [file join [file dirname [info script]] paint.tcl]

namespace eval tile {
    variable width  ;# leaf name -> width (um), for leaves made in this session
    array set width {}
    variable pins   ;# leaf name -> its pins (as paint::pins)
    array set pins {}
    variable root [file normalize [file join [file dirname [info script]] ..]]
}

# generate leaf c (from cells/c.tcl) into dir, once per session; returns its width
proc tile::make {c dir} {
    variable width
    variable pins
    variable root
    if {[info exists width($c)]} { return $width($c) }
    set src [file join $root cells $c.tcl]
    if {![file exists $src]} { error "tile::make: no generator $src for leaf '$c'" }
    uplevel #0 [list source $src]
    if {[cellname list exists $c]} { error "tile::make: cell $c already exists in this session" }
    load $c -silent
    set paint::pins {}
    set width($c) [gen_$c $dir]
    set pins($c) $paint::pins
    return $width($c)
}

proc tile::um2i {v} { expr {round($v/$fp::grid)} }

# place an instance of c with its lower-left corner at (x,y) um, flipped upside down if flip,
# mirrored left-right if side; named id if given (Magic's default is <cell>_<n>)
proc tile::place {c x y flip {side 0} {id ""}} {
    set xi [tile::um2i $x]; set yi [tile::um2i $y]
    box values ${xi}i ${yi}i ${xi}i ${yi}i
    getcell $c child 0 0 parent ${xi}i ${yi}i
    if {$flip} { upsidedown }
    if {$side} { sideways }
    if {$id ne ""} { identify $id }
    select clear
}

# build cell `name` from rows listed bottom to top; each row is {flip {leaf leaf ...}};
# a leaf written leaf/h is mirrored left-right. Leaves abut left to right, rows abut at
# fp::row_h. Returns the width of the widest row.
proc tile::rows {name rows dir} {
    variable width
    foreach r $rows { foreach c [lindex $r 1] { tile::make [lindex [split $c /] 0] $dir } }
    load $name -silent
    set y 0.0; set wmax 0.0
    foreach r $rows {
        lassign $r flip cells
        set x 0.0
        foreach c $cells {
            lassign [split $c /] c m
            if {$m ni {"" h}} { error "tile::rows: unknown orientation '/$m' on $c" }
            tile::place $c $x $y $flip [expr {$m eq "h"}]
            set x [expr {$x + $width($c)}]
        }
        set wmax [expr {max($wmax, $x)}]
        set y [expr {$y + $fp::row_h}]
    }
    return $wmax
}

# Magic drc(full) error count of the current cell, with the rules that fired
proc tile::drc_total {} {
    select top cell
    drc style drc(full)
    drc check
    drc catchup
    set n [drc list count total]
    if {$n eq ""} { set n 0 }
    if {$n > 0} { foreach {why boxes} [drc listall why] { puts "  DRC: $why ([llength $boxes] boxes)" } }
    return $n
}
