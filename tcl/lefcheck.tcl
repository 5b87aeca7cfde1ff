# flit130 LEF check (tclsh): a LEF view against the GDS it abstracts.
#   usage: tclsh tcl/lefcheck.tcl CELL LEF GDS WORKDIR ?-grid?
# The GDS is read by KLayout (tcl/gds_nets.rb: connectivity of li1/met1..met5 through the vias,
# nets named by their labels); every judgement below is made here. Prints, and exits 1 on any FAIL:
#   lef-size  SIZE equals the top cell's prBoundary (235/4) in the GDS, or where it has none, the
#             bounding box of everything drawn; -ORIGIN is its lower left corner (LEF geometry is in
#             the cell's own coordinates, the same as the GDS)
#   lef-pins  every PIN RECT on a routing layer (li1, met1..met5) lies wholly on drawn shapes of
#             that layer that belong to the net carrying the pin's label, at the same coordinates;
#             an nwell pin rect lies on drawn nwell; a pwell pin rect lies inside the boundary and
#             off nwell (Magic writes no pwell layer to GDS); every pin has at least one shape
#   lef-obs   for every routing layer with drawn shapes, every drawn shape (all nets) is covered by
#             the union of that layer's OBS and PIN rects
#   lef-grid  (with -grid, for the macro) every signal pin is on met2, has a stub within one met2
#             pitch of the cell's edge (its shapes nearest to the edge), and each stub is centred on the met2 track grid of
#             tcl/floorplan.tcl counted from the cell's lower left corner: at the top/bottom edge
#             x = fp::m2_off + k * fp::m2_pitch, at the left/right edge y = fp::m2_off + k * fp::m2_pitch
#             (the same pitch and offset as the kit's met2 routing tracks in both directions)
set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tcl floorplan.tcl]
if {[llength $argv] < 4} { puts "FAIL lefcheck: usage: tclsh tcl/lefcheck.tcl CELL LEF GDS WORKDIR ?-grid?"; exit 2 }
lassign $argv cell lef gds work
set grid [expr {[lsearch -exact $argv -grid] >= 0}]
set routing {li1 met1 met2 met3 met4 met5}
set nfail 0
proc verdict {ok step detail} {
    global cell nfail
    puts "[expr {$ok ? "PASS" : "FAIL"}] $cell $step: $detail"
    if {!$ok} { incr nfail }
}
proc slurp {f} { set h [open $f]; set t [read $h]; close $h; return $t }

# ---- GDS side ----
file mkdir $work
set nets [file join $work $cell.nets]
file delete -force $nets
if {[catch {exec klayout -b -r [file join $root tcl gds_nets.rb] -rd gds=[file normalize $gds] \
        -rd cell=$cell -rd out=$nets 2>@1} msg] || ![file exists $nets]} {
    verdict 0 lef-gds "KLayout could not read $gds: [string range $msg 0 300]"
    exit 1
}
set dbu ""; set bnd NONE
array set net {}      ;# "layer,netname" -> rects {x1 y1 x2 y2} in dbu
array set drawn {}    ;# layer -> every drawn rect on it
set nwell {}
foreach line [split [slurp $nets] \n] {
    set w [split $line " "]
    switch -- [lindex $w 0] {
        DBU { set dbu [lindex $w 1] }
        BOUNDARY { set bnd [lrange $w 1 end] }
        BBOX { set bbox [lrange $w 1 end] }
        R {
            lassign $w - l n x1 y1 x2 y2
            set r [list $x1 $y1 $x2 $y2]
            lappend drawn($l) $r
            # a net that carries several labels is named "A,B" by KLayout
            foreach nn [split $n ,] { lappend net($l,$nn) $r }
        }
        W { lappend nwell [lrange $w 2 end] }
    }
}
if {$dbu eq ""} { verdict 0 lef-gds "no DBU in $nets"; exit 1 }
proc um2d {v} { expr {round($v / $::dbu)} }

# ---- LEF side ----
set t [slurp $lef]
if {![regexp "\nMACRO $cell\n(.*?)\nEND $cell\n" $t -> body]} { verdict 0 lef-parse "no MACRO $cell in $lef"; exit 1 }
set size {}; set origin {}
regexp {\n\s*SIZE ([0-9.]+) BY ([0-9.]+) ;} $body -> sw sh
regexp {\n\s*ORIGIN ([-0-9.]+) ([-0-9.]+) ;} $body -> ox oy
array set pin {}      ;# "pinname" -> list of {layer x1 y1 x2 y2} (dbu)
array set use {}
array set lefl {}     ;# layer -> pin + OBS rects
set obs {}
set cur ""; set layer ""; set inobs 0
foreach line [split $body \n] {
    set l [string trim $line]
    if {[regexp {^PIN (\S+)$} $l -> cur]} { set pin($cur) {}; set use($cur) SIGNAL; set inobs 0; continue }
    if {[regexp {^END (\S+)$} $l -> e] && $e eq $cur} { set cur ""; continue }
    if {$l eq "OBS"} { set inobs 1; set cur ""; continue }
    if {$inobs && $l eq "END"} { set inobs 0; continue }
    if {$cur ne "" && [regexp {^USE (\S+) ;} $l -> u]} { set use($cur) $u }
    if {[regexp {^LAYER (\S+) ;} $l -> layer]} continue
    if {[regexp {^RECT ([-0-9.]+) ([-0-9.]+) ([-0-9.]+) ([-0-9.]+) ;} $l -> a b c d]} {
        # LEF geometry is in the cell's own (GDS) coordinates; ORIGIN only says where its lower left is
        set r [list [um2d $a] [um2d $b] [um2d $c] [um2d $d]]
        if {$cur ne ""} { lappend pin($cur) [concat $layer $r] }
        if {$inobs} { lappend obs [concat $layer $r] }
        if {$cur ne "" || $inobs} { lappend lefl($layer) $r }
        continue
    }
    if {[regexp {^(POLYGON|PATH)} $l]} { verdict 0 lef-parse "$l: only RECT geometry is handled"; exit 1 }
}

# rectangle algebra: tcl/rects.tcl
source [file join $root tcl rects.tcl]
proc rminus {r cutters} { rects::minus $r $cutters }
proc overlaps {a b} { rects::overlaps $a $b }
proc fmtr {r} { join [lmap v $r {format %.3f [expr {$v * $::dbu}]}] " " }

# ---- lef-size ----
if {![info exists sw] || ![info exists ox]} {
    verdict 0 lef-size "no SIZE or ORIGIN in $lef"
} else {
    set what "prBoundary"
    if {$bnd eq "NONE"} { set bnd $bbox; set what "bounding box (no prBoundary in the top cell)" }
    lassign $bnd bx1 by1 bx2 by2
    set ok [expr {[um2d $ox] == -$bx1 && [um2d $oy] == -$by1
                  && [um2d $sw] == $bx2 - $bx1 && [um2d $sh] == $by2 - $by1}]
    verdict $ok lef-size "SIZE $sw x $sh, ORIGIN $ox $oy; GDS $what [fmtr $bnd]"
}

# ---- lef-pins ----
set bad {}; set nshape 0
foreach p [lsort [array names pin]] {
    if {![llength $pin($p)]} { lappend bad "$p has no shape"; continue }
    foreach s $pin($p) {
        set l [lindex $s 0]; set r [lrange $s 1 end]
        incr nshape
        if {$l in $routing} {
            if {![info exists net($l,$p)]} { lappend bad "$p $l [fmtr $r]: no drawn $l on a net labelled $p"; continue }
            set rest [rminus $r $net($l,$p)]
        } elseif {$l eq "nwell"} {
            set rest [rminus $r $nwell]
        } elseif {$l eq "pwell"} {
            set rest {}
            if {$bnd eq "NONE"} { lappend bad "$p pwell: no boundary"; continue }
            lassign $bnd bx1 by1 bx2 by2; lassign $r x1 y1 x2 y2
            if {$x1 < $bx1 || $y1 < $by1 || $x2 > $bx2 || $y2 > $by2} { set rest [list $r] }
            foreach n $nwell { if {[overlaps $r $n]} { set rest [list $r] } }
        } else {
            lappend bad "$p: pin on layer $l, which this check does not know"; continue
        }
        if {[llength $rest]} { lappend bad "$p $l [fmtr $r]: [llength $rest] part(s) off the drawn $l of net $p, e.g. [fmtr [lindex $rest 0]]" }
    }
}
verdict [expr {![llength $bad] && $nshape > 0}] lef-pins \
    [expr {[llength $bad] ? [join [lrange $bad 0 4] "; "] : "$nshape shapes of [array size pin] pins on their nets' drawn shapes"}]

# ---- lef-obs ----
set bad {}; set nl {}
foreach l $routing {
    if {![info exists drawn($l)]} continue
    lappend nl $l
    set cov [expr {[info exists lefl($l)] ? $lefl($l) : {}}]
    set nun 0
    foreach r $drawn($l) {
        set rest [rminus $r $cov]
        if {[llength $rest]} { incr nun; if {$nun <= 2} { lappend bad "$l [fmtr [lindex $rest 0]] not covered" } }
    }
    if {$nun > 2} { lappend bad "$l: $nun drawn shapes not covered" }
}
verdict [expr {![llength $bad] && [llength $nl]}] lef-obs \
    [expr {[llength $bad] ? [join $bad "; "] : "drawn [join $nl {, }] covered by OBS and pins"}]

# ---- lef-grid (macro) ----
if {$grid} {
    set bad {}; set n 0; set nv 0; set nh 0
    set pitch [um2d $fp::m2_pitch]; set off [um2d $fp::m2_off]
    lassign [expr {$bnd eq "NONE" ? $bbox : $bnd}] ex1 ey1 ex2 ey2
    foreach p [lsort [array names pin]] {
        if {$use($p) ni {SIGNAL CLOCK}} continue
        set edge 0
        # the access stubs: the pin's shapes nearest to the cell's edge, within one met2 pitch
        # (the others are pads and jogs inside)
        set dmin ""
        foreach s $pin($p) {
            lassign $s l x1 y1 x2 y2
            set dd [expr {min($y1 - $ey1, $ey2 - $y2, $x1 - $ex1, $ex2 - $x2)}]
            if {$dmin eq "" || $dd < $dmin} { set dmin $dd }
        }
        foreach s $pin($p) {
            lassign $s l x1 y1 x2 y2
            if {$l ne "met2"} { lappend bad "$p has a shape on $l, not met2"; continue }
            if {$dmin >= $pitch || min($y1 - $ey1, $ey2 - $y2, $x1 - $ex1, $ex2 - $x2) != $dmin} continue
            set tb [expr {min($y1 - $ey1, $ey2 - $y2) == $dmin}]
            set lr [expr {!$tb}]
            incr n; incr edge
            if {$tb} {
                # top/bottom edge: centre x on a met2 track from the left edge
                incr nv
                set c2 [expr {$x1 + $x2 - 2*$ex1}]    ;# twice the centre, exact in integers
                if {($c2 - 2*$off) % (2*$pitch) != 0} {
                    lappend bad "$p centre x [format %.4f [expr {$c2 * $dbu / 2.0}]] from the left edge is off the met2 grid"
                }
            } else {
                # left/right edge: centre y on a met2 track from the bottom edge
                incr nh
                set c2 [expr {$y1 + $y2 - 2*$ey1}]
                if {($c2 - 2*$off) % (2*$pitch) != 0} {
                    lappend bad "$p centre y [format %.4f [expr {$c2 * $dbu / 2.0}]] from the bottom edge is off the met2 grid"
                }
            }
        }
        if {!$edge} { lappend bad "$p has no shape at the cell's edge" }
    }
    verdict [expr {![llength $bad] && $n > 0}] lef-grid \
        [expr {[llength $bad] ? "[llength $bad] problems: [join [lrange $bad 0 4] {; }]" : "$n met2 signal pin stubs on the grid fp::m2_off $fp::m2_off + k * fp::m2_pitch $fp::m2_pitch from the lower left corner ($nv at top/bottom: x, $nh at left/right: y)"}]
}
exit [expr {$nfail ? 1 : 0}]
