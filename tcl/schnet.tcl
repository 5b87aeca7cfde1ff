# schnet.tcl -- netlist one flit130 leaf-cell schematic with xschem (LVS style)
# and check the result.
#   usage: tclsh tcl/schnet.tcl CELL OUTDIR
# Writes OUTDIR/CELL.spice from sch/CELL.sch using the kit xschemrc.
# Fails (exit 1, message on stderr) unless:
#   - xschem ran and wrote the file, and it holds a `.subckt CELL` line;
#   - every device uses the model and L given by tcl/sizing.tcl, nf=1, a W that is a
#     whole multiple of the sizing width, and its body on VPWR (pfet) / VGND (nfet).
# Pins and connectivity are checked by LVS against the layout.
set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tcl sizing.tcl]

proc fail {msg} { puts stderr "FAIL schnet: $msg"; exit 1 }

if {[llength $argv] != 2} { fail "usage: tclsh tcl/schnet.tcl CELL OUTDIR" }
lassign $argv cell outdir
set sch [file join $root sch $cell.sch]
if {![file exists $sch]} { fail "no schematic $sch" }
source [file join $root tcl pdk.tcl]
if {[pdk::problem] ne ""} { fail [pdk::problem] }
set rc [pdk::xschemrc]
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
    } elseif {$found && [string match -nocase x* [lindex $w 0]]} {
        lappend devs $w
    } elseif {$found && [string tolower [lindex $w 0]] eq ".ends"} {
        break
    }
}
if {!$found} { fail "no .subckt $cell in $out" }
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
    # a wider device is a whole multiple of the unit width (drawn as that many fingers)
    if {[dict exists $p w]} {
        set m [expr {round([dict get $p w] / $W)}]
        if {$m >= 1} { set W [expr {$W * $m}] }
    }
    foreach {k v} [list w $W l $L nf 1] {
        if {![dict exists $p $k] || abs([dict get $p $k] - $v) > 1e-9} {
            fail "$cell $name: $k=[expr {[dict exists $p $k] ? [dict get $p $k] : {missing}}], expected $v"
        }
    }
    if {[lindex $d 4] ne $body} { fail "$cell $name: body [lindex $d 4], expected $body" }
}
puts "OK schnet $cell -> $out ([llength $devs] devices)"
exit 0
