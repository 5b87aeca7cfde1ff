# sharedmodels.tcl -- one copy of the kit's transistor models per device geometry, for large decks.
#
# The kit's devices (libs.tech/combined/continuous/models_fet.spice) are subcircuits that hold
# their binned .model cards, and some cards depend on the instance's size (rdsw = {swx_nrds},
# swx_nrds = {89.1*nf/w+443.5}). ngspice therefore copies every bin of the model for every
# instance: about 650 kB and ~4 ms of set-up per transistor (the 9760-device macro: 6 GB, 70 s
# before the first time point, and each Newton iteration walks ~400k empty models).
# This writes, for each geometry {device w l nf} a deck uses, a subcircuit
# <device>__<tag> with the kit's own text (parameters, M line, delvto) and the kit's model cards
# moved out of it, renamed per geometry, with each size-dependent card value given as a global
# .param of the same expression at that geometry. The models, their bins and the corner
# parameters are the kit's; only where ngspice keeps them changes. A card that depends on a
# per-instance value other than the geometry (ad, as, pd, ps, ...) is refused with an error.
#   smod::devname DEVICE W L ?NF?    the subcircuit name to use for that geometry
#   smod::write FILE GEOMS            GEOMS: list of {DEVICE W L NF}; writes the include file
#                                    (the kit's models_fet.spice: tcl/pdk.tcl)
#   smod::rewrite LINE               an X line of a kit device -> the same line on the shared copy
#                                    (records the geometry in smod::used)
source [file join [file dirname [info script]] pdk.tcl]
namespace eval smod {
    variable used {}
    # the kit subcircuit's parameters that an extracted device line sets per instance besides the
    # geometry: a model card depending on one of them (directly or through another parameter)
    # cannot be shared
    variable perinst {ad as pd ps nrd nrs sa sb sd}
}

proc smod::tag {v} { string map {. p - m} [format %g $v] }

proc smod::devname {dev w l {nf 1}} {
    return "${dev}__w[smod::tag $w]_l[smod::tag $l][expr {$nf == 1 ? "" : "_nf$nf"}]"
}

# an extracted device line: X<name> d g s b sky130_fd_pr__<dev> k=v ... with w= and l= (nf= optional)
proc smod::rewrite {line} {
    variable used
    if {![regexp {^(X\S*\s+\S+\s+\S+\s+\S+\s+\S+\s+)(sky130_fd_pr__\S+)(\s.*)$} $line -> head dev rest]} {
        return $line
    }
    if {![regexp {\sw=(\S+)} $rest -> w] || ![regexp {\sl=(\S+)} $rest -> l]} {
        error "sharedmodels: device line without w= and l=: $line"
    }
    set nf 1
    regexp {\snf=(\S+)} $rest -> nf
    if {[regexp {\smult=} $rest]} { error "sharedmodels: mult= on a device line is not handled: $line" }
    set g [list $dev $w $l $nf]
    if {$g ni $used} { lappend used $g }
    return "$head[smod::devname $dev $w $l $nf]$rest"
}

# the kit's subcircuit of DEV: {header-lines model-lines} (continuations joined)
proc smod::kitblock {dev} {
    set f [pdk::fet_models]
    if {![file exists $f]} { error "sharedmodels: $f not found" }
    set h [open $f]; set t [read $h]; close $h
    if {![regexp -line -indices "^\\.subckt\\s+$dev\\s.*$" $t idx]} { error "sharedmodels: no .subckt $dev in $f" }
    set s [lindex $idx 0]
    if {![regexp -start $s -line -indices "^\\.ends\\s+$dev\\s*$" $t edx]} { error "sharedmodels: no .ends $dev in $f" }
    set body [string range $t $s [expr {[lindex $edx 0] - 1}]]
    set lines {}
    foreach l [split $body \n] {
        if {[regexp {^\s*\*} $l] || [string trim $l] eq ""} continue
        if {[string match "+*" $l] && [llength $lines]} {
            lset lines end "[lindex $lines end] [string range $l 1 end]"
        } else {
            lappend lines $l
        }
    }
    set hdr {}; set mods {}
    foreach l $lines {
        if {[string match ".model*" $l] || [llength $mods]} { lappend mods $l } else { lappend hdr $l }
    }
    if {![llength $mods]} { error "sharedmodels: $dev holds no .model cards" }
    return [list $hdr $mods]
}

proc smod::write {file geoms} {
    variable perinst
    set out [list "* flit130: the kit's transistor models, one copy per geometry (tcl/sharedmodels.tcl)" \
                  "* from [pdk::fet_models]"]
    set gi 0
    foreach g $geoms {
        lassign $g dev w l nf
        lassign [smod::kitblock $dev] hdr mods
        # the subcircuit's local parameters: name -> expression (defaults, then this geometry)
        set subline [lindex $hdr 0]
        set local [dict create]
        foreach l2 [lrange $hdr 1 end] {
            if {![string match ".param*" $l2]} continue
            foreach {- k v} [regexp -all -inline {(\w+)\s*=\s*(\{[^\}]*\}|[^\s\{]+)} [string range $l2 6 end]] {
                dict set local [string tolower $k] [string trim $v "{}"]
            }
        }
        foreach {- k v} [regexp -all -inline {(\w+)\s*=\s*(\S+)} [regsub {^\.subckt\s+\S+(\s+\S+){4}} $subline ""]] {
            dict set local [string tolower $k] $v
        }
        dict set local w $w; dict set local l $l; dict set local nf $nf
        # the M line's model name (binned: <base>.1 ...)
        set mline [lsearch -inline -regexp $hdr {^M}]
        if {![regexp {^M\S*\s+\S+\s+\S+\s+\S+\s+\S+\s+(\S+)} $mline -> base]} { error "sharedmodels: no M line in $dev" }
        set nbase "smod[incr gi]_$base"
        # model cards: any {expression} using a local parameter becomes a global .param at this geometry
        set params {}
        set newmods {}
        set pn 0
        foreach m $mods {
            set m [regsub "^\\.model\\s+$base\\." $m ".model $nbase."]
            set res ""
            set pos 0
            foreach r [regexp -all -inline -indices {\{[^\}]*\}} $m] {
                lassign $r a b
                set e [string range $m [expr {$a + 1}] [expr {$b - 1}]]
                append res [string range $m $pos [expr {$a - 1}]]
                # substitute the local parameters (they may refer to each other) down to globals
                set uses {}
                for {set k 0} {$k < 10} {incr k} {
                    set e2 $e
                    foreach tok [regexp -all -inline {[A-Za-z_]\w*} $e] {
                        set pk [string tolower $tok]
                        if {![dict exists $local $pk]} continue
                        if {$pk in $perinst} { error "sharedmodels: a model card of $dev depends on the per-instance parameter '$pk'" }
                        lappend uses $pk
                        set e2 [regsub -all -nocase "(^|\[^A-Za-z0-9_\])${pk}(?!\[A-Za-z0-9_\])" $e2 "\\1([dict get $local $pk])"]
                    }
                    if {$e2 eq $e} break
                    set e $e2
                }
                if {$k == 10} { error "sharedmodels: the parameters of $dev refer to each other in a loop" }
                if {[llength $uses]} {
                    set key $e
                    if {![dict exists $params $key]} { dict set params $key "smod${gi}_p[incr pn]" }
                    append res "\{[dict get $params $key]\}"
                } else {
                    append res "\{$e\}"
                }
                set pos [expr {$b + 1}]
            }
            append res [string range $m $pos end]
            lappend newmods $res
        }
        set name [smod::devname $dev $w $l $nf]
        lappend out "" "* $dev w=$w l=$l nf=$nf"
        dict for {e p} $params { lappend out ".param $p = \{$e\}" }
        lappend out [regsub {^\.subckt\s+\S+} $subline ".subckt $name"]
        foreach l2 [lrange $hdr 1 end] {
            if {[string match "M*" $l2]} { set l2 [regsub "^(M\\S*\\s+\\S+\\s+\\S+\\s+\\S+\\s+\\S+\\s+)${base}(\\s)" $l2 "\\1$nbase\\2"] }
            lappend out $l2
        }
        lappend out ".ends $name"
        foreach m $newmods { lappend out $m }
    }
    set h [open $file w]; puts $h [join $out \n]; close $h
}
