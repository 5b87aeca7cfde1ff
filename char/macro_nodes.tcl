# flit130: find the clock nodes of the macro's latches inside its flat Magic extraction (used by
# macro/simcheck.tcl -meas, whose measurements feed the macro Liberty, char/macro_liberty.tcl).
# The extraction names internal nets after a leaf's own labels (flit130_addrlatch_7/Q), so a net
# is found by structure: each device of a leaf is recognised in one instance by its model and
# its source/drain (the leaf's internal nodes by local name, rails by name, ports as wildcards);
# a leaf port's node is the gate that every device the port gates has in the instance.
#   mnodes::find PEX LEAFDIR INPINS -> dict lo LO lob LOB ckp CKP
#   PEX: the macro's extraction; LEAFDIR: <leaf>/<leaf>_lvs.spice of each leaf; INPINS: the
#   macro's input pins latched by flit130_addrlatch cells (all must share one clock pair)
namespace eval mnodes { variable devs {} }

proc mnodes::slurp {f} { set h [open $f]; set t [read $h]; close $h; return $t }

proc mnodes::sig {m d s inst} {
    set t {}
    foreach x [list $d $s] {
        if {[string first / $x] >= 0} { lappend t "I:[lindex [split $x /] end]" } elseif {$x in {VPWR VGND}} { lappend t "R:$x" } else { lappend t "*" }
    }
    return [list $m [lsort $t]]
}

# leaf port -> node, for instance inst of leaf
proc mnodes::leafports {leafdir leaf inst} {
    variable devs
    set lt [slurp [file join $leafdir $leaf ${leaf}_lvs.spice]]
    set isig [dict create]
    foreach md $devs {
        lassign $md m g d s
        if {![string match "$inst/*" $d] && ![string match "$inst/*" $s]} continue
        set x {}
        foreach y [list $d $s] { lappend x [expr {[string match "$inst/*" $y] ? $y : ([string match "*/*" $y] ? "EXT" : $y)}] }
        dict lappend isig [sig $m {*}$x $inst] $g
    }
    set cand [dict create]
    foreach l [split $lt \n] {
        if {![regexp {^X\S*\s+(\S+)\s+(\S+)\s+(\S+)\s+\S+\s+(sky130_fd_pr__\S+)} $l -> d g s m]} continue
        if {[string first / $g] >= 0 || $g in {VPWR VGND}} continue
        set k [sig $m $d $s $inst]
        if {![dict exists $isig $k]} continue
        set gs [lsort -unique [lmap x [dict get $isig $k] { if {[string match "$inst/*" $x]} continue; set x }]]
        if {[dict exists $cand $g]} {
            set keep {}
            foreach x [dict get $cand $g] { if {$x in $gs} { lappend keep $x } }
            dict set cand $g $keep
        } else {
            dict set cand $g $gs
        }
    }
    set map [dict create]
    dict for {g xs} $cand { if {[llength $xs] == 1} { dict set map $g [lindex $xs 0] } }
    return $map
}

# the input latch of a pin: the addrlatch instance with a device gated by the pin
proc mnodes::latch_of {pin} {
    variable devs
    foreach md $devs {
        lassign $md m g d s
        if {$g ne $pin} continue
        foreach t [list $d $s] { if {[regexp {^(flit130_addrlatch_\d+)/} $t -> inst]} { return $inst } }
    }
    return ""
}

proc mnodes::find {pex leafdir inpins} {
    variable devs
    set nt [slurp $pex]
    regsub -all {\n\+} $nt " " nt
    set devs {}
    foreach l [split $nt \n] {
        if {[regexp {^X\S*\s+(\S+)\s+(\S+)\s+(\S+)\s+\S+\s+(sky130_fd_pr__\S+)} $l -> d g s m]} { lappend devs [list $m $g $d $s] }
    }
    set clknodes {}
    foreach p $inpins {
        set inst [latch_of $p]
        if {$inst eq ""} { error "input $p does not drive an flit130_addrlatch directly" }
        set m [leafports $leafdir flit130_addrlatch $inst]
        if {![dict exists $m D] || [dict get $m D] ne $p} { error "input $p: latch $inst has D = [expr {[dict exists $m D] ? [dict get $m D] : "?"}]" }
        foreach k {CLK CLKB} { if {![dict exists $m $k]} { error "latch $inst: no $k found" } }
        lappend clknodes [list [dict get $m CLK] [dict get $m CLKB]]
    }
    set clknodes [lsort -unique $clknodes]
    if {[llength $clknodes] != 1} { error "the input latches do not share one clock pair: $clknodes" }
    lassign [lindex $clknodes 0] lo lob
    set ckp ""
    foreach md $devs {
        lassign $md m g d s
        foreach t [list $d $s] {
            if {[regexp {^(flit130_outlatch_\d+)/} $t -> inst]} {
                set om [leafports $leafdir flit130_outlatch $inst]
                if {[dict exists $om CLK]} { set ckp [dict get $om CLK]; break }
            }
        }
        if {$ckp ne ""} break
    }
    if {$ckp eq ""} { error "no flit130_outlatch clock found in the extraction" }
    return [dict create lo $lo lob $lob ckp $ckp]
}

# ---- the bitcells: their nodes in the flat extraction, for the state a segment of the macro's
# transient starts from (macro/simcheck.tcl -cycles) and the state it ends in.
# The tiler names each bitcell bit_r<word>_b<bit> (macro/tiler.tcl mac::bitname), so an internal
# node of a bitcell is bit_r<w>_b<b>/<its local name in the leaf>. The bitcell's own extraction
# (LEAFDIR/flit130_bitcell/flit130_bitcell_lvs.spice) says by structure which local node is QB
# (the gate of the inverter that drives port Q) and which are the stack nodes: pf/nf between a
# clocked device and the device gated by Q (feedback), pw/nw between a clocked device and the
# device gated by WBL (write). The ports' nets in the macro are then read off the instance's
# devices: Q is what the inverter drives, WBL/WWL/WWLB the gates of the devices that the leaf's
# extraction shows gated by them.
#   mnodes::bitcells PEX LEAFDIR -> dict {word bit} -> dict Q QB WWL WWLB WBL pf nf pw nw -> net
proc mnodes::bitcells {pex leafdir} {
    set leaf flit130_bitcell
    set lt [slurp [file join $leafdir $leaf ${leaf}_lvs.spice]]
    set ld {}
    foreach l [split $lt \n] {
        if {[regexp {^X\S*\s+(\S+)\s+(\S+)\s+(\S+)\s+\S+\s+(sky130_fd_pr__\S+)} $l -> d g s m]} {
            lappend ld [list $m [loc $g] [loc $d] [loc $s]]
        }
    }
    if {![llength $ld]} { error "$leaf: no devices in its extraction" }
    set role [dict create]
    foreach t $ld {
        lassign $t m g d s
        if {[lsort [list $d $s]] in {{Q VGND} {Q VPWR}} && [string match L:* $g]} { dict set role QB $g }
    }
    if {![dict exists $role QB]} { error "$leaf: no inverter driving Q in its extraction" }
    set qb [dict get $role QB]
    foreach t $ld {
        lassign $t m g d s
        set k [expr {[string match *nfet* $m] ? "n" : "p"}]
        foreach {a b} [list $d $s $s $d] {
            if {$a eq $qb && [string match L:* $b] && $g in {Q WBL}} { dict set role [expr {$g eq "Q" ? "${k}f" : "${k}w"}] $b }
        }
    }
    foreach r {pf nf pw nw} { if {![dict exists $role $r]} { error "$leaf: stack node $r not found in its extraction" } }
    # template devices whose drain and source are local nodes or rails: {model {d s}} -> gate
    set tmpl {}
    foreach t $ld {
        lassign $t m g d s
        if {[regexp {^(L:|VPWR$|VGND$)} $d] && [regexp {^(L:|VPWR$|VGND$)} $s]} { lappend tmpl [list $m [lsort [list $d $s]] $g] }
    }
    # the macro's devices, grouped by the bitcell instance their drain or source belongs to
    set nt [slurp $pex]
    regsub -all {\n\+} $nt " " nt
    set byinst [dict create]
    foreach l [split $nt \n] {
        if {![regexp {^X\S*\s+(\S+)\s+(\S+)\s+(\S+)\s+\S+\s+(sky130_fd_pr__\S+)} $l -> d g s m]} continue
        set insts {}
        foreach t [list $d $s $g] { if {[regexp {^(bit_r\d+_b\d+)/} $t -> i] && $i ni $insts} { lappend insts $i } }
        foreach i $insts { dict lappend byinst $i [list $m $g $d $s] }
    }
    if {![dict size $byinst]} { error "no bitcell instances named bit_r<word>_b<bit> in $pex" }
    set out [dict create]
    dict for {inst dl} $byinst {
        regexp {^bit_r(\d+)_b(\d+)$} $inst -> w b
        set n [dict create]
        dict for {r lname} $role { dict set n $r "$inst/[string range $lname 2 end]" }
        set glob [lmap x {QB pf nf pw nw} { dict get $n $x }]
        foreach t $dl {
            lassign $t m g d s
            # Q: the inverter's output (gate QB, the other terminal a rail)
            if {$g eq [dict get $n QB]} {
                foreach {a c} [list $d $s $s $d] { if {$a in {VPWR VGND} && $c ni $glob} { dict set n Q $c } }
            }
            # ports gating the template's rail/local devices
            set key [lsort [lmap x [list $d $s] { expr {[string match "$inst/*" $x] ? "L:[string range $x [string length $inst/] end]" : $x} }]]
            foreach tt $tmpl {
                lassign $tt tm tk tg
                if {$tm eq $m && $tk eq $key && ![string match L:* $tg]} { dict set n $tg $g }
            }
        }
        foreach p {Q WWL WWLB WBL} { if {![dict exists $n $p]} { error "bitcell $inst: port $p not found" } }
        dict set out [list $w $b] $n
    }
    return $out
}
# a leaf node name: L:<local> for an internal node, else the port/rail name
proc mnodes::loc {x} { expr {[string first / $x] >= 0 ? "L:[lindex [split $x /] end]" : $x} }

# the node that devices gated by g pull to a rail, other than nodes of instance skip
proc mnodes::railpull {g skip what} {
    variable devs
    set ys {}
    foreach md $devs {
        lassign $md m gg d s
        if {$gg ne $g} continue
        foreach {a b} [list $d $s $s $d] {
            if {$a in {VPWR VGND} && ![string match "$skip/*" $b] && $b ni $ys} { lappend ys $b }
        }
    }
    if {[llength $ys] != 1} { error "$what: devices gated by $g drive [llength $ys] nodes ({$ys}), not one" }
    return [lindex $ys 0]
}

# ---- the read-select lines (docs/macro.md "Drivers"). RA[i]'s latch drives rq (its Q) and rqb
# (QB): the leaf's extraction names the local node gating the inverter that drives each; ra<i> is
# the one node that devices gated by rqb pull to a rail, rab<i> the one for rq (the drivers'
# outputs). mnodes::find must have read the extraction first.
#   mnodes::selects LEAFDIR AW -> dict ra0 NODE rab0 NODE ...
proc mnodes::selects {leafdir aw} {
    variable devs
    set lt [slurp [file join $leafdir flit130_addrlatch flit130_addrlatch_lvs.spice]]
    set gl {}
    foreach l [split $lt \n] {
        if {![regexp {^X\S*\s+(\S+)\s+(\S+)\s+(\S+)\s+\S+\s+(sky130_fd_pr__\S+)} $l -> d g s m]} continue
        foreach {a b} [list $d $s $s $d] {
            if {$a in {Q QB} && $b in {VPWR VGND} && [string match L:* [loc $g]]} { dict set gl $a [string range [loc $g] 2 end] }
        }
    }
    foreach p {Q QB} { if {![dict exists $gl $p]} { error "flit130_addrlatch: no inverter driving $p in its extraction" } }
    set out [dict create]
    for {set i 0} {$i < $aw} {incr i} {
        set pin "RA\[$i\]"
        set inst [latch_of $pin]
        if {$inst eq ""} { error "input $pin does not drive an flit130_addrlatch directly" }
        foreach {k p} {ra QB rab Q} {
            set q [railpull $inst/[dict get $gl $p] $inst "$pin's latch $p"]
            dict set out $k$i [railpull $q $inst "select $k$i"]
        }
    }
    return $out
}
