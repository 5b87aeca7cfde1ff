# schnet.tcl -- netlist one flit130 leaf-cell schematic with xschem (LVS style)
# and check the result.
#   usage: tclsh tcl/schnet.tcl CELL OUTDIR
# Writes OUTDIR/CELL.spice from sch/CELL.sch using the kit xschemrc.
# Fails (exit 1, message on stderr) unless:
#   - xschem ran and wrote the file, and it holds a `.subckt CELL` line;
#   - the .subckt pin order equals the specified order (table below);
#   - every device uses the model, L and W given by tcl/sizing.tcl
#     (W times the multiplier in the table, 1 by default).
set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tcl sizing.tcl]

proc fail {msg} { puts stderr "FAIL schnet: $msg"; exit 1 }

# specified pin orders
set pinorder {
    flit130_bitcell {WBL WWL WWLB Q VPWR VGND}
    flit130_tiehi   {HI VPWR VGND}
    flit130_tielo   {LO VPWR VGND}
    flit130_clkbuf  {A X VPWR VGND}
    flit130_tap     {VPWR VGND}
}
# width multipliers (cell,instance) -> factor, default 1
set wmul {flit130_clkbuf,XMP2 2 flit130_clkbuf,XMN2 2}
# expected device counts
set ndevs {flit130_bitcell 10 flit130_tiehi 2 flit130_tielo 2 flit130_clkbuf 4 flit130_tap 0}

if {[llength $argv] != 2} { fail "usage: tclsh tcl/schnet.tcl CELL OUTDIR" }
lassign $argv cell outdir
if {![dict exists $pinorder $cell]} { fail "unknown cell $cell" }
set sch [file join $root sch $cell.sch]
if {![file exists $sch]} { fail "no schematic $sch" }
if {![info exists env(PDK_ROOT)]} { set env(PDK_ROOT) /opt/pdk }
set rc [file join $env(PDK_ROOT) sky130A libs.tech xschem xschemrc]
if {![file exists $rc]} { fail "no xschemrc $rc" }
file mkdir $outdir
set outdir [file normalize $outdir]
set out [file join $outdir $cell.spice]
file delete -force $out
if {[catch {exec xschem -n -s -q -x --rcfile $rc \
        --tcl "set top_is_subckt 1; set lvs_netlist 1" \
        -o $outdir -N $cell.spice $sch 2>@1} msg]} {
    fail "xschem error on $cell: $msg"
}
if {![file exists $out]} { fail "xschem wrote no $out" }
set fh [open $out]; set text [read $fh]; close $fh
# join continuation lines
regsub -all {\n\+} $text " " text

set found 0; set devs {}
foreach line [split $text \n] {
    set w [regexp -all -inline {\S+} $line]
    if {[llength $w] == 0} continue
    if {[string tolower [lindex $w 0]] eq ".subckt" && [lindex $w 1] eq $cell} {
        set found 1
        set pins [lrange $w 2 end]
        set want [dict get $pinorder $cell]
        if {$pins ne $want} { fail "$cell pin order {$pins}, expected {$want}" }
    } elseif {$found && [string match -nocase x* [lindex $w 0]]} {
        lappend devs $w
    } elseif {$found && [string tolower [lindex $w 0]] eq ".ends"} {
        break
    }
}
if {!$found} { fail "no .subckt $cell in $out" }
if {[llength $devs] != [dict get $ndevs $cell]} {
    fail "$cell has [llength $devs] devices, expected [dict get $ndevs $cell]"
}
foreach d $devs {
    set name [lindex $d 0]
    set model [lindex $d 5]
    set p {}
    foreach kv [lrange $d 6 end] { if {[regexp {^(\w+)=(.*)$} $kv -> k v]} { dict set p [string tolower $k] $v } }
    if {$model eq $sizing::ndev} {
        set W $sizing::nw; set L $sizing::nl; set body VGND
    } elseif {$model eq $sizing::pdev} {
        set W $sizing::pw; set L $sizing::pl; set body VPWR
    } else { fail "$cell $name: model $model is neither $sizing::ndev nor $sizing::pdev" }
    set m 1
    if {[dict exists $wmul $cell,$name]} { set m [dict get $wmul $cell,$name] }
    set W [expr {$W * $m}]
    foreach {k v} [list w $W l $L nf 1] {
        if {![dict exists $p $k] || abs([dict get $p $k] - $v) > 1e-9} {
            fail "$cell $name: $k=[expr {[dict exists $p $k] ? [dict get $p $k] : {missing}}], expected $v"
        }
    }
    if {[lindex $d 4] ne $body} { fail "$cell $name: body [lindex $d 4], expected $body" }
}
puts "OK schnet $cell -> $out ([llength $devs] devices)"
exit 0
