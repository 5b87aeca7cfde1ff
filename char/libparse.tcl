# Minimal Liberty reader (tclsh) for the checks and datasheets: turns a .lib into nested lists.
#   lib::parse TEXT -> list of statements; a statement is one of
#     {group TYPE ARGS BODY}    e.g. cell (x) { ... }      (BODY: list of statements)
#     {attr NAME VALUE}         e.g. area : 3.1 ;
#     {complex NAME ARGS}       e.g. index_1 ("1, 2") ;
# ARGS are the comma-separated arguments with quotes removed.
namespace eval lib { variable toks {}; variable pos 0 }

proc lib::parse {text} {
    regsub -all {/\*.*?\*/} $text "" text
    regsub -all {\\\n} $text " " text
    set ::lib::toks [lib::tokens $text]
    set ::lib::pos 0
    set out [lib::stmts]
    if {$::lib::pos < [llength $::lib::toks]} { error "liberty: unexpected '[lindex $::lib::toks $::lib::pos]'" }
    return $out
}
proc lib::tokens {text} {
    set toks {}
    set re {\s*("(?:[^"\\]|\\.)*"|[{}();:,]|[^\s{}();:,"]+)}
    set i 0; set n [string length $text]
    while {$i < $n} {
        if {![regexp -start $i -indices $re $text all tok]} break
        if {[lindex $all 1] < [lindex $all 0]} break
        lappend toks [string range $text {*}$tok]
        set i [expr {[lindex $all 1] + 1}]
    }
    return $toks
}
proc lib::peek {} { lindex $::lib::toks $::lib::pos }
proc lib::next {} { set t [lindex $::lib::toks $::lib::pos]; incr ::lib::pos; return $t }
proc lib::unq {t} { if {[string index $t 0] eq "\""} { return [string range $t 1 end-1] }; return $t }
proc lib::stmts {} {
    set out {}
    while {$::lib::pos < [llength $::lib::toks] && [lib::peek] ne "\}"} {
        set name [lib::next]
        set t [lib::next]
        if {$t eq ":"} {
            set v {}
            while {[lib::peek] ni {; \}}} { lappend v [lib::unq [lib::next]] }
            if {[lib::peek] eq ";"} { lib::next }
            lappend out [list attr $name [join $v " "]]
        } elseif {$t eq "("} {
            set args {}; set cur {}
            while {[set a [lib::next]] ne ")"} {
                if {$a eq ","} { lappend args [join $cur " "]; set cur {} } else { lappend cur [lib::unq $a] }
                if {$::lib::pos >= [llength $::lib::toks]} { error "liberty: unclosed ( after $name" }
            }
            if {[llength $cur] || [llength $args]} { lappend args [join $cur " "] }
            if {[lib::peek] eq "\{"} {
                lib::next
                set body [lib::stmts]
                if {[lib::next] ne "\}"} { error "liberty: unclosed group $name" }
                lappend out [list group $name $args $body]
            } else {
                if {[lib::peek] eq ";"} { lib::next }
                lappend out [list complex $name $args]
            }
        } else {
            error "liberty: unexpected '$t' after '$name'"
        }
    }
    return $out
}
# helpers on statement lists
proc lib::groups {stmts type} { lmap s $stmts { if {[lindex $s 0] eq "group" && [lindex $s 1] eq $type} { set s } else continue } }
proc lib::group {stmts type name} {
    foreach s $stmts { if {[lindex $s 0] eq "group" && [lindex $s 1] eq $type && [lindex $s 2 0] eq $name} { return $s } }
    return ""
}
proc lib::attr {stmts name {default ""}} {
    foreach s $stmts { if {[lindex $s 0] eq "attr" && [lindex $s 1] eq $name} { return [lindex $s 2] } }
    return $default
}
proc lib::complex {stmts name} {
    foreach s $stmts { if {[lindex $s 0] eq "complex" && [lindex $s 1] eq $name} { return [lindex $s 2] } }
    return ""
}
# values of a table group as a list of rows (numbers)
proc lib::table {grp} {
    set v [lib::complex [lindex $grp 3] values]
    lmap row $v { lmap x [split $row ,] { string trim $x } }
}
# bilinear interpolation (and extrapolation from the nearest two points) like an STA tool
proc lib::interp {idx1 idx2 rows x y} {
    proc seg {idx v} {
        set n [llength $idx]
        if {$n == 1} { return {0 0 0} }
        set i 0
        while {$i < $n - 2 && $v > [lindex $idx [expr {$i+1}]]} { incr i }
        set a [lindex $idx $i]; set b [lindex $idx [expr {$i+1}]]
        return [list $i [expr {$i+1}] [expr {($v - $a) / double($b - $a)}]]
    }
    lassign [seg $idx1 $x] i0 i1 fx
    lassign [seg $idx2 $y] j0 j1 fy
    set v00 [lindex $rows $i0 $j0]; set v01 [lindex $rows $i0 $j1]
    set v10 [lindex $rows $i1 $j0]; set v11 [lindex $rows $i1 $j1]
    expr {$v00*(1-$fx)*(1-$fy) + $v10*$fx*(1-$fy) + $v01*(1-$fx)*$fy + $v11*$fx*$fy}
}
