# Rectangle algebra on integer coordinates {x1 y1 x2 y2} (tclsh), shared by tcl/lefcheck.tcl and
# tcl/views_lef.tcl.
namespace eval rects {}
# what is left of rect r after removing every cutter (a list of disjoint rects)
proc rects::minus {r cutters} {
    set left [list $r]
    foreach c $cutters {
        lassign $c cx1 cy1 cx2 cy2
        set next {}
        foreach p $left {
            lassign $p x1 y1 x2 y2
            if {$cx1 >= $x2 || $cx2 <= $x1 || $cy1 >= $y2 || $cy2 <= $y1} { lappend next $p; continue }
            if {$cy1 > $y1} { lappend next [list $x1 $y1 $x2 $cy1] }
            if {$cy2 < $y2} { lappend next [list $x1 $cy2 $x2 $y2] }
            set ya [expr {max($y1,$cy1)}]; set yb [expr {min($y2,$cy2)}]
            if {$cx1 > $x1} { lappend next [list $x1 $ya $cx1 $yb] }
            if {$cx2 < $x2} { lappend next [list $cx2 $ya $x2 $yb] }
        }
        set left $next
        if {![llength $left]} break
    }
    return $left
}
proc rects::overlaps {a b} {
    lassign $a ax1 ay1 ax2 ay2; lassign $b bx1 by1 bx2 by2
    expr {$ax1 < $bx2 && $bx1 < $ax2 && $ay1 < $by2 && $by1 < $ay2}
}
# a list of rects minus a list of rects
proc rects::diff {rs cutters} {
    set out {}
    foreach r $rs { lappend out {*}[rects::minus $r $cutters] }
    return $out
}
# read a tcl/gds_nets.rb dump: returns a dict dbu, boundary, bbox, nwell, net {layer,net -> rects}, drawn {layer -> rects}
proc rects::readnets {file} {
    set h [open $file]; set t [read $h]; close $h
    set d [dict create dbu "" boundary NONE bbox {} nwell {} net {} drawn {}]
    foreach line [split $t \n] {
        set w [split $line " "]
        switch -- [lindex $w 0] {
            DBU { dict set d dbu [lindex $w 1] }
            BOUNDARY { dict set d boundary [lrange $w 1 end] }
            BBOX { dict set d bbox [lrange $w 1 end] }
            R {
                lassign $w - l n x1 y1 x2 y2
                set r [list $x1 $y1 $x2 $y2]
                dict lappend d drawn_$l $r
                foreach nn [split $n ,] { dict lappend d net_$l,$nn $r }
            }
            W { dict lappend d nwell [lrange $w 2 end] }
        }
    }
    return $d
}
