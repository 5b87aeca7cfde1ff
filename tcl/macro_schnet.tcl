# macro_schnet.tcl -- netlist a flit130 memory-macro schematic (sch/flit130_ramWxB.sch) with
# xschem (LVS style, hierarchical) and check the result against docs/macro.md.
#   usage: tclsh tcl/macro_schnet.tcl CELL OUTDIR        (CELL = flit130_ram<WORDS>x<BITS>)
# Writes OUTDIR/CELL.spice. Fails (exit 1, "FAIL macro_schnet: ..." on stderr) unless:
#   - xschem wrote the file, with a `.subckt CELL` line whose ports are exactly
#     CLK WE WA[AW-1..0] D[BITS-1..0] RA[AW-1..0] Q[BITS-1..0] VPWR VGND;
#   - no two net names in any subckt differ only in case (SPICE readers would merge them);
#   - every leaf instance resolved (no "IS MISSING"), no unnamed nets (netN) are left;
#   - the instance count per leaf type is the one docs/macro.md implies for WORDS x BITS;
#   - each leaf subckt in the netlist has as many devices as its sch/ schematic draws, and the
#     flattened device count is the sum over instances;
#   - every net connects exactly the (leaf, pin) set that docs/macro.md gives it (the expected
#     connectivity is written out below from the spec's Netlist section, independently of the .sch).
set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tcl sizing.tcl]

proc fail {msg} { puts stderr "FAIL macro_schnet: $msg"; exit 1 }

if {[llength $argv] != 2} { fail "usage: tclsh tcl/macro_schnet.tcl CELL OUTDIR" }
lassign $argv cell outdir
if {![regexp {^flit130_ram(\d+)x(\d+)$} $cell -> WORDS BITS]} { fail "cell name $cell is not flit130_ram<WORDS>x<BITS>" }
if {$WORDS == 16} { set AW 4 } elseif {$WORDS == 32} { set AW 5 } else { fail "WORDS=$WORDS not in {16, 32}" }
if {$BITS < 1} { fail "BITS=$BITS" }
set NDLY $sizing::ndly
set schdir [file join $root sch]
set sch [file join $schdir $cell.sch]
if {![file exists $sch]} { fail "no schematic $sch" }
source [file join $root tcl pdk.tcl]
if {[pdk::problem] ne ""} { fail [pdk::problem] }
set rc [pdk::xschemrc]
if {![file exists $rc]} { fail "no xschemrc $rc" }
file mkdir $outdir
set outdir [file normalize $outdir]
set out [file join $outdir $cell.spice]
file delete -force $out
# the leaf symbols are found relative to the working directory: run xschem from sch/
set here [pwd]
cd $schdir
if {[catch {exec xschem -n -s -q -x --rcfile $rc \
        --tcl "set top_is_subckt 1; set lvs_netlist 1" \
        -o $outdir -N $cell.spice $cell.sch 2>@1} xmsg]} {
    # xschem exits non-zero (10) on netlisting errors such as an unconnected pin; check the
    # netlist it wrote first, for a precise message, and fail at the end in any case
    set xerr "xschem exited abnormally on $cell ($::errorCode): $xmsg"
}
cd $here
if {![file exists $out]} { fail "xschem wrote no $out[expr {[info exists xerr] ? "; $xerr" : ""}]" }
set fh [open $out]; set text [read $fh]; close $fh
if {[regexp -line {^\*.*IS MISSING.*$} $text m]} { fail "unresolved symbol: $m" }
regsub -all {\n\+} $text " " text

# ---- parse all subckts: name -> {ports, instance lines}
set subs {}
set cur {}
foreach line [split $text \n] {
    set w [regexp -all -inline {\S+} $line]
    if {[llength $w] == 0 || [string index [lindex $w 0] 0] eq "*"} continue
    set k [string tolower [lindex $w 0]]
    if {$k eq ".subckt"} {
        set cur [lindex $w 1]
        dict set subs $cur ports [lrange $w 2 end]
        dict set subs $cur inst {}
    } elseif {$k eq ".ends"} {
        set cur {}
    } elseif {$cur ne {} && [string match -nocase x* $k]} {
        dict with subs $cur { lappend inst $w }
    }
}
if {![dict exists $subs $cell]} { fail "no .subckt $cell in $out" }

# ---- SPICE is case-insensitive (ngspice and netgen merge RA[0] and ra[0]): xschem keeps two
# names that differ only in case apart, every reader of the netlist shorts them
dict for {name s} $subs {
    set seen {}
    foreach n [concat [dict get $s ports] {*}[lmap d [dict get $s inst] { lrange $d 1 end-1 }]] {
        if {[string match *=* $n]} continue
        set k [string tolower $n]
        if {[dict exists $seen $k] && [dict get $seen $k] ne $n} {
            fail "subckt $name: nets [dict get $seen $k] and $n differ only in case (one net to SPICE, netgen and ngspice)"
        }
        dict set seen $k $n
    }
}

# ---- ports
set want {CLK WE}
for {set i [expr {$AW-1}]} {$i >= 0} {incr i -1} { lappend want "WA\[$i\]" }
for {set i [expr {$BITS-1}]} {$i >= 0} {incr i -1} { lappend want "D\[$i\]" }
for {set i [expr {$AW-1}]} {$i >= 0} {incr i -1} { lappend want "RA\[$i\]" }
for {set i [expr {$BITS-1}]} {$i >= 0} {incr i -1} { lappend want "Q\[$i\]" }
lappend want VPWR VGND
set got [dict get $subs $cell ports]
if {$got ne $want} { fail "$cell ports\n  got:  $got\n  want: $want" }

# ---- leaf port lists (from the netlisted leaf subckts) and device counts
set leafdev {}
dict for {name s} $subs {
    if {$name eq $cell} continue
    set n 0
    foreach d [dict get $s inst] {
        if {[string match sky130_fd_pr__* [lindex $d end-4]] || [lsearch -glob $d sky130_fd_pr__*] >= 0} { incr n } \
        else { fail "leaf $name holds a non-device instance [lindex $d 0]: the leaves must be flat" }
    }
    # the leaf schematic draws this many devices
    set lf [file join $schdir $name.sch]
    if {![file exists $lf]} { fail "no leaf schematic $lf" }
    set fh [open $lf]; set lt [read $fh]; close $fh
    set drawn [regexp -all -line {^C \{sky130_fd_pr/} $lt]
    if {$n != $drawn} { fail "leaf $name: $n devices in the netlist, $drawn drawn in $lf" }
    dict set leafdev $name $n
}

# ---- expected instances and connectivity (docs/macro.md, Netlist section)
# conn: net -> list of leaf.pin ; icount: leaf -> count
set conn {}; set icount {}
proc I {leaf args} {
    global conn icount
    dict incr icount flit130_$leaf
    foreach {pin net} [concat $args {VPWR VPWR VGND VGND}] { dict lappend conn $net flit130_$leaf.$pin }
}
I tiehi HI tie_hi
I tielo LO tie_lo
I clkbuf A CLK X ck
I addrlatch D ck CLK tie_hi CLKB tie_lo Q ckp QB ckn
proc dly {i} { global NDLY; expr {$i == 0 ? "ck" : ($i == $NDLY ? "ckdel" : "dly\[$i\]")} }
for {set i 0} {$i < $NDLY} {incr i} { I clkbuf A [dly $i] X [dly [expr {$i+1}]] }
I predec2to4 A0 ck A1 ckdel EN tie_hi Y0 lopen Y1 pl1 Y2 pl2 Y3 pl3
I inv_x$sizing::latchdrv A lopen Y lob
I inv_x$sizing::latchdrv A lob Y lo
for {set i 0} {$i < $AW} {incr i} {
    I addrlatch D RA\[$i\] CLK lo CLKB lob Q rq\[$i\] QB rqb\[$i\]
    foreach n [sizing::seldrv $WORDS $BITS $i] {
        I inv_x$n A rqb\[$i\] Y ral\[$i\]
        I inv_x$n A rq\[$i\] Y rab\[$i\]
    }
    I addrlatch D WA\[$i\] CLK lo CLKB lob Q wal\[$i\] QB wab\[$i\]
}
I addrlatch D WE CLK lo CLKB lob Q wel QB web
for {set b 0} {$b < $BITS} {incr b} { I addrlatch D D\[$b\] CLK lo CLKB lob Q dq\[$b\] QB db\[$b\] }
I predec2to4 A0 wal\[0\] A1 wal\[1\] EN tie_hi Y0 pa\[0\] Y1 pa\[1\] Y2 pa\[2\] Y3 pa\[3\]
I predec2to4 A0 wal\[2\] A1 wal\[3\] EN tie_hi Y0 pb\[0\] Y1 pb\[1\] Y2 pb\[2\] Y3 pb\[3\]
I predec2to4 A0 [expr {$WORDS == 32 ? "wal\[4\]" : "tie_lo"}] A1 web EN ckp Y0 pc\[0\] Y1 pc\[1\] Y2 pc2 Y3 pc3
for {set r 0} {$r < $WORDS} {incr r} {
    I wldrv_x2 A pa\[[expr {$r & 3}]\] B pb\[[expr {($r >> 2) & 3}]\] C pc\[[expr {$r >> 4}]\] WWL wwl\[$r\] WWLB wwlb\[$r\]
}
for {set b 0} {$b < $BITS} {incr b} {
    I wdrv D [expr {$WORDS == 32 ? "db\[$b\]" : "dq\[$b\]"}] WE tie_hi WBL wbl\[$b\]
}
for {set r 0} {$r < $WORDS} {incr r} {
    for {set b 0} {$b < $BITS} {incr b} { I bitcell WBL wbl\[$b\] WWL wwl\[$r\] WWLB wwlb\[$r\] Q q\[$r\]\[$b\] }
}
for {set g 0} {$g < $WORDS / 4} {incr g} {
    for {set b 0} {$b < $BITS} {incr b} {
        set r0 [expr {4*$g}]
        I mux4_tg I0 q\[$r0\]\[$b\] I1 q\[[expr {$r0+1}]\]\[$b\] I2 q\[[expr {$r0+2}]\]\[$b\] I3 q\[[expr {$r0+3}]\]\[$b\] \
            S0 ral\[0\] S0B rab\[0\] S1 ral\[1\] S1B rab\[1\] Y y1\[$g\]\[$b\]
    }
}
for {set h 0} {$h < $WORDS / 16} {incr h} {
    for {set b 0} {$b < $BITS} {incr b} {
        set g0 [expr {4*$h}]
        I mux4_tg I0 y1\[$g0\]\[$b\] I1 y1\[[expr {$g0+1}]\]\[$b\] I2 y1\[[expr {$g0+2}]\]\[$b\] I3 y1\[[expr {$g0+3}]\]\[$b\] \
            S0 ral\[2\] S0B rab\[2\] S1 ral\[3\] S1B rab\[3\] Y y2\[$h\]\[$b\]
    }
}
for {set b 0} {$b < $BITS} {incr b} {
    if {$WORDS == 32} {
        I mux2_tg I0 y2\[0\]\[$b\] I1 y2\[1\]\[$b\] S ral\[4\] SB rab\[4\] Y y3\[$b\]
        I outlatch D y3\[$b\] CLK ckp CLKB ckn Q Q\[$b\]
    } else {
        I outlatch D y2\[0\]\[$b\] CLK ckp CLKB ckn Q Q\[$b\]
    }
}

# ---- instance counts and device count
set gotcount {}; set gconn {}; set ndev 0
foreach d [dict get $subs $cell inst] {
    set leaf [lindex $d end]
    if {![dict exists $leafdev $leaf]} { fail "instance [lindex $d 0] of $leaf: no such leaf subckt in $out" }
    dict incr gotcount $leaf
    incr ndev [dict get $leafdev $leaf]
    set lp [dict get $subs $leaf ports]
    set nets [lrange $d 1 end-1]
    if {[llength $nets] != [llength $lp]} { fail "[lindex $d 0]: [llength $nets] nets for [llength $lp] pins of $leaf" }
    foreach p $lp n $nets {
        if {[regexp {^net\d+$} $n]} { fail "[lindex $d 0] pin $p on an unnamed net $n (unconnected label?)" }
        dict lappend gconn $n $leaf.$p
    }
}
set report {}
set wantdev 0
foreach leaf [lsort [dict keys [dict merge $icount $gotcount]]] {
    set w [expr {[dict exists $icount $leaf] ? [dict get $icount $leaf] : 0}]
    set g [expr {[dict exists $gotcount $leaf] ? [dict get $gotcount $leaf] : 0}]
    if {$w != $g} { fail "$cell: $g instances of $leaf, docs/macro.md implies $w" }
    if {![dict exists $leafdev $leaf]} { fail "no leaf subckt $leaf" }
    incr wantdev [expr {$w * [dict get $leafdev $leaf]}]
    lappend report "$leaf=$g"
}
if {$ndev != $wantdev} { fail "$cell: flattened device count $ndev, expected $wantdev" }

# ---- connectivity, net by net
set nbad 0
foreach n [lsort -unique [concat [dict keys $conn] [dict keys $gconn]]] {
    set w [expr {[dict exists $conn $n] ? [lsort [dict get $conn $n]] : {}}]
    set g [expr {[dict exists $gconn $n] ? [lsort [dict get $gconn $n]] : {}}]
    if {$w ne $g} {
        if {[incr nbad] <= 10} { puts stderr "net $n:\n  got:  $g\n  want: $w" }
    }
}
if {$nbad} { fail "$cell: $nbad nets differ from docs/macro.md (first ones above)" }
if {[info exists xerr]} { fail $xerr }
puts "OK macro_schnet $cell -> $out ([llength [dict get $subs $cell inst]] instances: [join $report {, }]; $ndev devices flat; [dict size $gconn] nets checked)"
exit 0
