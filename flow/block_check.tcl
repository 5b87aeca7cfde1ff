# flit130 block: sign-off of the routed block (tclsh), after ORFS has written 6_final.*.
#   tclsh flow/block_check.tcl RESULTS_DIR MACRO_LEF OUTDIR
# One line per check, "PASS|FAIL block <step>: detail", and "CAUGHT|MISSED block <plant>: ..."
# for the planted errors each check must see:
#   drc-magic     Magic drc(full) on the merged GDS (block + macro GDS + hd cells): 0
#   drc-klayout   the kit's sky130A_mr.drc (feol, beol, offgrid) on the same GDS: 0 items
#   lvs           Magic extraction of the merged GDS with the macro as a BLACK BOX (its LEF
#                 abstract: pins only, power pins included) vs the routed netlist written by
#                 OpenROAD with power pins (write_verilog -include_pwr_gnd) + the kit's hd
#                 SPICE; netgen: "Circuits match uniquely" and no property error anywhere
#   power-straps  every VPWR/VGND met4 strap of the macro (its LEF, placed as in the DEF) has at
#                 least one met4-met5 via of its own net from the block's met5 straps
#   plants        drc-plant (a sub-minimum met2 square: both decks must count it),
#                 lvs-swap (two macro D pins swapped in the reference netlist: must not match),
#                 lvs-width (one nfet width changed in the hd reference SPICE: property errors),
#                 power-straps-wrongnet (VPWR straps counted with VGND's vias: all bare)
# OUTDIR/metrics.txt: key/value lines used by flow/block_report.tcl.
set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tcl pdk.tcl]
source [file join $root tcl klayout_drc.tcl]
if {[llength $argv] != 3} { puts stderr "usage: tclsh flow/block_check.tcl RESULTS_DIR MACRO_LEF OUTDIR"; exit 2 }
lassign $argv res lef out
set res [file normalize $res]; set lef [file normalize $lef]; set out [file normalize $out]
# the kit (tcl/pdk.tcl): refused by name before OUTDIR is touched or a tool starts
pdk::require "block_check: "
set hdspice [pdk::ref sky130_fd_sc_hd spice sky130_fd_sc_hd.spice]
set gds $res/6_final.gds
file delete -force $out
file mkdir $out
set magic [list magic -dnull -noconsole -rcfile [pdk::magicrc]]
proc slurp {f} { set h [open $f]; set t [read $h]; close $h; return $t }
proc spit {f t} { set h [open $f w]; puts -nonewline $h $t; close $h }
proc line {s msg} { puts "$s block $msg"; flush stdout }
proc now {} { clock milliseconds }
set metrics {}
proc metric {k v} { global metrics; lappend metrics "$k $v" }

if {![file exists $gds]} { line FAIL "drc-magic: no merged GDS $gds"; exit 1 }

# ---- Magic DRC ----
set t0 [now]
set env(BLOCK_MODE) drc; set env(GDS) $gds; set env(OUT) $out
catch {exec {*}$magic $root/flow/block_magic.tcl < /dev/null > $out/magic_drc.log 2>@1}
if {[file exists $out/magic_drc.txt] && [regexp {drc_count (\d+)} [slurp $out/magic_drc.txt] -> nm]} {
    line [expr {$nm == 0 ? "PASS" : "FAIL"}] "drc-magic: $nm errors on the merged GDS (drc(full))"
} else { set nm -1; line FAIL "drc-magic: no count (see $out/magic_drc.log)" }
metric drc_magic $nm
metric t_drc_magic [expr {([now] - $t0) / 1000.0}]

# ---- KLayout DRC ----
set t0 [now]
if {[catch {klayout_drc $gds flit130_block $out/klayout.lyrdb $out/klayout.log} nk]} {
    line FAIL "drc-klayout: $nk"; set nk -1
} else {
    line [expr {$nk == 0 ? "PASS" : "FAIL"}] "drc-klayout: $nk items (sky130A_mr.drc feol beol offgrid)"
}
metric drc_klayout $nk
metric t_drc_klayout [expr {([now] - $t0) / 1000.0}]

# ---- LVS: black-box abstract (the LEF without OBS: pins only) ----
set t0 [now]
set abs $out/macro_abstract.lef
set lt {}; set inobs 0
foreach l [split [slurp $lef] \n] {
    if {!$inobs && [regexp {^\s*OBS\s*$} $l]} { set inobs 1; continue }
    if {$inobs} { if {[regexp {^\s*END\s*$} $l]} { set inobs 0 }; continue }
    lappend lt $l
}
spit $abs [join $lt \n]
set env(BLOCK_MODE) ext; set env(ABSTRACT) $abs
catch {exec {*}$magic $root/flow/block_magic.tcl < /dev/null > $out/magic_ext.log 2>@1}
# reference: the routed netlist with power pins, and the macro as an empty module
spit $out/wv.tcl "read_db $res/6_final.odb\nwrite_verilog -include_pwr_gnd $out/flit130_block.pwr.v\n"
catch {exec openroad -no_init -exit $out/wv.tcl > $out/wv.log 2>@1}
spit $out/macro_bb.v "module flit130_ram32x16 (CLK, WE, WA, D, RA, Q, VPWR, VGND);
  input CLK, WE; input \[4:0\] WA, RA; input \[15:0\] D; output \[15:0\] Q; inout VPWR, VGND;
endmodule
"
proc lvs {name ref hd} {
    global out
    spit $out/$name.tcl "set lay \[readnet spice $out/flit130_block.spice\]
set sch \[readnet spice $hd\]
readnet verilog $out/macro_bb.v \$sch
readnet verilog $ref \$sch
lvs \"\$lay flit130_block\" \"\$sch flit130_block\" [pdk::netgen_setup] $out/$name.out -blackbox
"
    catch {exec netgen -batch source $out/$name.tcl > $out/$name.log 2>@1}
    if {![file exists $out/$name.out]} { return {0 0 "no report"} }
    set r [slurp $out/$name.out]
    set match [regexp {Final result:\s*Circuits match uniquely\.} $r]
    set perr [regexp -nocase {property error} $r]
    set d ""
    foreach {- a b} [regexp -all -inline {Number of devices: (\d+)\s*\|Number of devices: (\d+)} $r] {
        set d "top level $a / $b instances"
    }
    return [list $match $perr $d]
}
if {![file exists $out/flit130_block.spice] || ![file exists $out/flit130_block.pwr.v]} {
    line FAIL "lvs: no extraction or no reference netlist (see $out/magic_ext.log, $out/wv.log)"
    set lvsok 0
} else {
    lassign [lvs lvs $out/flit130_block.pwr.v $hdspice] m p d
    set lvsok [expr {$m && !$p}]
    line [expr {$lvsok ? "PASS" : "FAIL"}] "lvs: [expr {$m ? "circuits match uniquely" : "no unique match"}], [expr {$p ? "property errors" : "no property errors"}]; $d (macro as a black box)"
}
metric lvs [expr {$lvsok ? "match" : "FAIL"}]
metric t_lvs [expr {([now] - $t0) / 1000.0}]

# ---- the macro's power straps reach the block's grid ----
# every VPWR/VGND met4 rectangle of the macro's LEF (placed as in the DEF) must carry at least
# one met4-met5 via (pdngen's via5_6_*) of the same net from the block's met5 straps
proc strap_vias {def lef pinnet vianet} {
    if {![regexp {\- u_ram flit130_ram32x16 \+ (?:FIXED|PLACED) \( (\d+) (\d+) \) (\S+)} $def -> ox oy orient]} { return "no placement" }
    if {$orient ne "N"} { return "orientation $orient not handled" }
    if {![regexp "PIN $pinnet\n(.*?)\n\\s*END $pinnet\n" $lef -> pin]} { return "no pin $pinnet" }
    set rects {}
    set layer ""
    foreach l [split $pin \n] {
        regexp {LAYER\s+(\S+)} $l -> layer
        if {$layer eq "met4" && [regexp {RECT\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)} $l -> a b c d]} {
            lappend rects [list [expr {$ox + round($a * 1000)}] [expr {$oy + round($b * 1000)}] \
                                [expr {$ox + round($c * 1000)}] [expr {$oy + round($d * 1000)}]]
        }
    }
    if {![llength $rects]} { return "no met4 rectangles for $pinnet" }
    if {![regexp "\n    - $vianet \\(.*?\n(.*?);\n" $def -> routes]} { return "no special net $vianet" }
    set vias [regexp -all -inline {\( (\d+) (\d+) \) via5_6_\S*} $routes]
    set bare 0; set total 0
    foreach r $rects {
        lassign $r x0 y0 x1 y1
        set n 0
        foreach {- x y} $vias { if {$x >= $x0 && $x <= $x1 && $y >= $y0 && $y <= $y1} { incr n } }
        if {$n == 0} { incr bare }
        incr total $n
    }
    return [list [llength $rects] $bare $total]
}
set def [slurp $res/6_final.def]
set lt [slurp $lef]
set sv {}; set ok 1
foreach net {VPWR VGND} {
    set r [strap_vias $def $lt $net $net]
    if {[llength $r] != 3} { set ok 0; lappend sv "$net: $r"; continue }
    lassign $r n bare vias
    if {$bare} { set ok 0 }
    lappend sv "$net $n straps, $vias vias, $bare without"
}
metric straps [join $sv {; }]
line [expr {$ok ? "PASS" : "FAIL"}] "power-straps: macro met4 straps on the block grid (met4-met5 vias): [join $sv {; }]"
# the same count against the other net's vias must find bare straps
set r [strap_vias $def $lt VPWR VGND]
line [expr {[llength $r] == 3 && [lindex $r 1] == [lindex $r 0] ? "CAUGHT" : "MISSED"}] "power-straps-wrongnet: VPWR straps counted with VGND's vias: [join $r /] (straps/bare/vias)"

# ---- planted errors ----
set env(BLOCK_MODE) plant; set env(OUT) $out/plant
catch {exec {*}$magic $root/flow/block_magic.tcl < /dev/null > $out/magic_plant.log 2>@1}
set env(BLOCK_MODE) drc; set env(GDS) $out/plant/planted.gds
catch {exec {*}$magic $root/flow/block_magic.tcl < /dev/null > $out/plant/magic_drc.log 2>@1}
set pm -1; set pk -1
catch { regexp {drc_count (\d+)} [slurp $out/plant/magic_drc.txt] -> pm }
catch { set pk [klayout_drc $out/plant/planted.gds flit130_block $out/plant/klayout.lyrdb $out/plant/klayout.log] }
line [expr {$pm > 0 && $pk > 0 ? "CAUGHT" : "MISSED"}] "drc-plant: 0.10 um met2 square: Magic $pm, KLayout $pk"

if {[file exists $out/flit130_block.pwr.v]} {
    set v [slurp $out/flit130_block.pwr.v]
    # swap the nets on the macro's D[0] and D[1] (the last two of its .D({15..0}) list)
    set i0 [string first "flit130_ram32x16 u_ram (" $v]
    set i1 [string first ".D(\{" $v $i0]
    set i2 [string first "\})" $v $i1]
    set nets [split [string range $v [expr {$i1 + 4}] [expr {$i2 - 1}]] ,]
    if {$i0 >= 0 && $i1 > $i0 && [llength $nets] == 16} {
        set nets [lreplace $nets 14 15 [lindex $nets 15] [lindex $nets 14]]
        spit $out/swap.v [string replace $v [expr {$i1 + 4}] [expr {$i2 - 1}] [join $nets ,]]
        lassign [lvs lvs_swap $out/swap.v $hdspice] m p d
        line [expr {!$m ? "CAUGHT" : "MISSED"}] "lvs-swap: macro D\[0\]/D\[1\] nets swapped in the reference: [expr {$m ? "still matched" : "no match"}]"
    } else { line MISSED "lvs-swap: could not find the macro's D bus in the netlist" }
    regsub -all {(sky130_fd_pr__nfet_01v8 [^\n]*w=)420000u} [slurp $hdspice] {\1520000u} hd2
    spit $out/hd_width.spice $hd2
    lassign [lvs lvs_width $out/flit130_block.pwr.v $out/hd_width.spice] m p d
    line [expr {$p ? "CAUGHT" : "MISSED"}] "lvs-width: nfet W 0.42 -> 0.52 in the hd reference: [expr {$p ? "property errors" : "no property error"}]"
}

# ---- metrics for the report ----
set logdir [string map {/results/ /logs/} $res]
set rj ""
catch { set rj [slurp $logdir/6_report.json] }
foreach {k pat} {
    inst_area      {"finish__design__instance__area":\s*([0-9.eE+-]+)}
    macro_area     {"finish__design__instance__area__class:macro":\s*([0-9.eE+-]+)}
    fill_area      {"finish__design__instance__area__class:fill_cell":\s*([0-9.eE+-]+)}
    inst_count     {"finish__design__instance__count":\s*([0-9.eE+-]+)}
    fill_count     {"finish__design__instance__count__class:fill_cell":\s*([0-9.eE+-]+)}
    setup_ws       {"finish__timing__setup__ws":\s*([0-9.eE+-]+)}
    hold_ws        {"finish__timing__hold__ws":\s*([0-9.eE+-]+)}
    max_slew_viol  {"finish__timing__drv__max_slew":\s*([0-9.eE+-]+)}
    max_cap_viol   {"finish__timing__drv__max_cap":\s*([0-9.eE+-]+)}
} { if {[regexp $pat $rj -> val]} { metric $k $val } }
catch {
    set rr [slurp $logdir/5_2_route.json]
    regexp {"detailedroute__route__wirelength":\s*([0-9.]+)} $rr -> wl; metric wirelength $wl
    regexp {"detailedroute__route__drc_errors":\s*([0-9]+)} $rr -> de; metric drt_drc $de
}
set def [slurp $res/6_final.def]
regexp {DIEAREA \( (\d+) (\d+) \) \( (\d+) (\d+) \)} $def -> x0 y0 x1 y1
metric die "[expr {($x1 - $x0) / 1000.0}] [expr {($y1 - $y0) / 1000.0}]"
spit $out/metrics.txt "[join $metrics \n]\n"
