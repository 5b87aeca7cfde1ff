# macro/simcheck.tcl -- extracted flit130 macro vs its Verilog model, at VDD = 0.5 V.
#   usage: tclsh macro/simcheck.tcl CELL CORNER NETLIST OUTDIR ?VECFILE? ?VDD?
#   CELL    flit130_ram<WORDS>x<BITS>; the model is views/flit130_ram32x16.v with those parameters
#   CORNER  a section of libs.tech/combined/sky130.lib.spice (tt ss sf fs ...)
#   NETLIST the Magic extraction with parasitic C (.subckt CELL ...)
#   VECFILE default tests/cases/CELL.vec;  VDD default 0.5
#   -meas FILE  also write the numbers the macro Liberty is made of (section 5 below; Q loads and
#               CLK transitions of the Liberty grid, char/cells.tcl, or -loads/-slews LIST);
#   -leaves DIR the leaves' extractions (default build/cells), to find the latch clocks and the
#               bitcells' nodes
#   -cycles FIRST COUNT  a segment: only cycles FIRST .. FIRST+COUNT-1 of the vector file (the model
#               still runs all of them). A segment that does not start at cycle 0 starts from the
#               model's memory at cycle FIRST: the supply is on from t = 0 and every bitcell's nodes
#               (Q, QB and its stack nodes) and the word lines are set to that state (.ic); one
#               warm-up cycle (the last clocked cycle before FIRST, without its write) fills the
#               output latches and is not compared. Every segment ends with the state check: each
#               bitcell's Q node is within 10 % of the level the model's memory gives at its end
#               (words the model has not written yet, X, start at 0 and are not checked: no vector
#               reads a word before writing it, the model would give X). Segments that split the
#               vector file therefore check all of it, each starting from the state the previous one
#               was checked to end in (make macro-full). Planted fault (env SIMCHECK_PLANT=flipword:W):
#               word W starts inverted; the state check must catch it (mutant macro-full-flipword).
# Prints one line `PASS CELL sim-CORNER: ...` or `FAIL CELL sim-CORNER: reason`.
#
# Vector file: '#' comments; `period_ns CORNER P` (one per corner: the full clock cycle; CLK is
# low for the first half, high for the second); then one memory cycle per line:
#   w A D        write word A (decimal) with data D (hex), read address unchanged
#   r A          read word A (no write)
#   rw RA WA D   read RA and write WA with D in the same cycle
#   n            no operation (inputs held)
#   hold N       N idle cycles (no write; the clock runs)
#   stop N       N cycles with the clock held low (leakage is measured there)
# read strictly (vec::parse, macro/vectors.tcl: field counts, integer counts and addresses, data of
# the macro's width, at least one cycle; errors name FILE:LINE) before anything is written in OUTDIR.
# Inputs change at the start of a cycle (CLK falls there); Q is sampled at the end of the low
# phase and at the end of the high phase of every cycle, and each sample must equal the model's Q
# (1 > 0.9 VDD, 0 < 0.1 VDD, anything between is X and fails; an X from the model also fails).
# Also reported: read access time (CLK rise -> last Q bit within 10 % of its final level), energy
# per cycle of each kind from the supply current, and the supply current in idle cycles (leakage).
set root [file normalize [file join [file dirname [info script]] ..]]
set CLOAD   5e-15
set EDGEFR  0.01      ;# input edges: fraction of the cycle
set STEPFR  0.01      ;# maximum time step: fraction of the cycle
# The macro is ~10k devices: KLU, and reltol 1e-3 / abstol 1e-12 (the leaf benches' 1e-4 / 1e-15
# made one 10 us cycle take over ten minutes). gmin stays at 1e-15 so that off devices are not
# shunted. Leakage-limited behaviour (retention) is judged by the leaf benches' tight options.
# Measured on the 16x8 with -meas (CLK->Q of every bit in three reads) against a reference run
# (reltol 1e-4, a five times finer maximum step): these options within 3 %; method=trap took 30 %
# less time but came out up to 8 % off, so gear stays.
set OPTIONS ".option gmin=1e-15 abstol=1e-12 vntol=1e-6 reltol=1e-3 method=gear klu"
set tag "? sim-?"
proc done {ok {msg ""}} {
    if {$ok} { puts "PASS $::tag: $msg"; exit 0 }
    puts "FAIL $::tag: $msg"; exit 1
}
set usage "usage: tclsh macro/simcheck.tcl CELL CORNER NETLIST OUTDIR ?VECFILE? ?VDD? ?-meas FILE? ?-leaves DIR? ?-slews LIST? ?-loads LIST? ?-cycles FIRST COUNT?"
set pos {}
set measf ""
set leafdir [file join $root build cells]
for {set k 0} {$k < [llength $argv]} {incr k} {
    set a [lindex $argv $k]
    # an option without its value(s) is refused (a trailing -meas must not be dropped silently)
    set nv [dict create -meas 1 -leaves 1 -slews 1 -loads 1 -cycles 2]
    if {[dict exists $nv $a] && $k + [dict get $nv $a] >= [llength $argv]} {
        puts "FAIL simcheck: option $a needs [dict get $nv $a] value(s); $usage"; exit 1
    }
    switch -- $a {
        -meas   { set measf [lindex $argv [incr k]] }
        -leaves { set leafdir [lindex $argv [incr k]] }
        -slews  { set mslews [lindex $argv [incr k]] }
        -loads  { set mloads [lindex $argv [incr k]] }
        -cycles { set segf [lindex $argv [incr k]]; set segn [lindex $argv [incr k]] }
        default { if {[string match -* $a]} { puts "FAIL simcheck: unknown option $a; $usage"; exit 1 }; lappend pos $a }
    }
}
if {[llength $pos] < 4 || [llength $pos] > 6} { puts "FAIL simcheck: $usage"; exit 1 }
lassign $pos cell corner netlist outdir vecf VDD
# Nothing is written (OUTDIR, the -meas file) before the arguments, the vectors and the netlist's
# presence are checked: a refused run leaves an existing OUTDIR as it was.
if {$VDD eq ""} { set VDD 0.5 }
set tag "$cell sim-$corner"
if {![regexp {^([0-9]+(\.[0-9]*)?|\.[0-9]+)([eE][-+]?[0-9]+)?$} $VDD] || !($VDD > 0 && $VDD < Inf)} {
    done 0 "VDD '$VDD' is not a positive number of volts"
}
if {$VDD != 0.5} { set tag "$cell sim-$corner-[format %.2f $VDD]V" }
if {![regexp {^flit130_ram(\d+)x(\d+)$} $cell -> WORDS BITS]} { done 0 "cell name $cell is not flit130_ram<WORDS>x<BITS>" }
source [file join $root macro arch.tcl]
if {[catch {mac::check_params $WORDS $BITS} msg]} { done 0 $msg }
if {$outdir eq ""} { done 0 "OUTDIR is empty" }
set AW 0; while {(1 << $AW) < $WORDS} { incr AW }
if {$vecf eq ""} { set vecf [file join $root tests cases $cell.vec] }
# the kit and the corner (tcl/pdk.tcl), refused by name before anything is written
source [file join $root tcl pdk.tcl]
if {[pdk::problem] ne ""} { done 0 [pdk::problem] }
if {[set kerr [pdk::corner_problem $corner]] ne ""} { done 0 $kerr }
set lib [pdk::lib]
set spinit [pdk::spinit]

# ---- (1) vectors, (2) the Verilog model on the same cycles (macro/vectors.tcl) ----
source [file join $root macro vectors.tcl]
# the period is looked up by corner, or by corner@VDD (e.g. sf@0.30) away from 0.5 V
set ckey [expr {$VDD == 0.5 ? $corner : "$corner@[format %.2f $VDD]"}]
if {[catch {vec::parse $vecf $ckey $WORDS $BITS} res]} { done 0 $res }
lassign $res period cyc
set ncyc [llength $cyc]
set P $period
set seg [info exists segf]
if {$seg} {
    if {![regexp {^(0|[1-9][0-9]*)$} $segf] || ![regexp {^(0|[1-9][0-9]*)$} $segn] || $segn < 1 || $segf + $segn > $ncyc} {
        done 0 "-cycles $segf $segn: FIRST and COUNT must be decimal integers, COUNT >= 1, within the $ncyc cycles of $vecf"
    }
    if {$measf ne ""} { done 0 "-cycles and -meas do not go together (the Liberty needs the whole analog set)" }
    set segl [expr {$segf + $segn}]
    set tag "$tag cycles $segf-[expr {$segl - 1}]"
}
# -meas grids: the Liberty's (char/cells.tcl) unless -slews/-loads name others (the macro's arc
# re-simulation, char/macro_resim.tcl, uses points off the grid)
source [file join $root char cells.tcl]
if {$measf eq "" && ([info exists mslews] || [info exists mloads])} { done 0 "-slews and -loads go with -meas" }
if {![info exists mslews]} { set mslews $char::slews }
if {![info exists mloads]} { set mloads $char::loads }
if {$measf ne ""} {
    foreach {o l} [list -slews $mslews -loads $mloads] {
        if {![llength $l]} { done 0 "$o: an empty list" }
        foreach v $l {
            if {![string is double -strict $v] || !($v > 0 && $v < Inf)} { done 0 "$o: '$v' is not a positive number" }
        }
    }
    # one read cycle (r) per CLK transition, each edge (20-80 % -> 0-100 %: / 0.6) within a quarter cycle
    set nr 0
    foreach c $cyc { if {[lindex $c 4] eq "r"} { incr nr } }
    if {$nr != [llength $mslews]} {
        done 0 "-meas needs one read cycle (r) per CLK transition ([llength $mslews]: $mslews); $vecf has $nr"
    }
    # (the other cycles take char::cslew)
    set used $mslews
    if {$nr < [llength $cyc]} { lappend used $char::cslew }
    foreach sl $used {
        if {$sl / 0.6 * 1e-9 >= $P * 1e-9 / 4} { done 0 "CLK transition $sl ns does not fit a quarter of the ${P} ns cycle" }
    }
}
if {![file isfile $netlist]} { done 0 "no netlist $netlist" }
if {($measf ne "" || $seg) && ![file isdirectory $leafdir]} { done 0 "no leaves' extractions folder $leafdir (-leaves)" }
if {[file exists $outdir] && ![file isdirectory $outdir]} { done 0 "OUTDIR $outdir is a file, not a folder" }
# a failed run leaves no measurement file behind
if {$measf ne ""} { file delete $measf }
file mkdir $outdir
set outdir [file normalize $outdir]
if {$seg} {
    if {[catch {vec::model $cyc $P $WORDS $BITS $AW $outdir [list $segf $segl]} res]} { done 0 $res }
    lassign $res expect mem
    # the warm-up cycle: the last clocked cycle before the segment, without its write
    set warm {}
    for {set j [expr {$segf - 1}]} {$j >= 0} {incr j -1} {
        if {[lindex $cyc $j 4] ne "stop"} { lassign [lindex $cyc $j] ra wa we d; set warm [list [list $ra $wa 0 $d warm]]; break }
    }
    set xs [string repeat x $BITS]
    set expect [concat [lrepeat [expr {2 * [llength $warm]}] $xs] [lrange $expect [expr {2 * $segf}] [expr {2 * $segl - 1}]]]
    set cyc [concat $warm [lrange $cyc $segf [expr {$segl - 1}]]]
    set ncyc [llength $cyc]
} elseif {[catch {vec::model $cyc $P $WORDS $BITS $AW $outdir} expect]} { done 0 $expect }

# the model's Q is X until the first read of a written word: those leading samples are not
# compared (counted in the verdict); any X after the first defined sample fails
set skip 0
while {$skip < [llength $expect] && [regexp {[xXzZ]} [lindex $expect $skip]]} { incr skip }

# ---- (3) SPICE deck ----
# Q loads: CLOAD, or with -meas the Liberty's output loads char::loads, one per pair of bits
# (bits 2k and 2k+1 switch opposite ways in the alternating patterns, so every load sees a rise
# and a fall), cycled over the bits
if {$measf ne ""} {
    source [file join $root char macro_nodes.tcl]
    set inpins {}
    foreach b {WA RA} { for {set i 0} {$i < $AW} {incr i} { lappend inpins "$b\[$i\]" } }
    lappend inpins WE
    for {set i 0} {$i < $BITS} {incr i} { lappend inpins "D\[$i\]" }
    if {[catch {mnodes::find $netlist $leafdir $inpins} cknodes]} { done 0 "latch clocks: $cknodes" }
    if {[catch {mnodes::selects $leafdir $AW} selnodes]} { done 0 "read selects: $selnodes" }
}
proc qload {b} {
    if {$::measf eq ""} { return $::CLOAD }
    return [expr {[lindex $::mloads [expr {($b / 2) % [llength $::mloads]}]] * 1e-15}]
}
set fh [open $netlist]; set ntext [read $fh]; close $fh
regsub -all {\n\+} $ntext " " ntext
if {![regexp -line "^\\.subckt $cell (.*)$" $ntext -> plist]} { done 0 "no .subckt $cell in $netlist" }
set nodes {}
foreach p [regexp -all -inline {\S+} $plist] {
    if {[regexp {^([A-Z]+)\[(\d+)\]$} $p -> b i]} { lappend nodes [string tolower $b]$i
    } elseif {$p eq "VPWR"} { lappend nodes vpwr
    } elseif {$p eq "VGND"} { lappend nodes 0
    } elseif {$p in {CLK WE}} { lappend nodes [string tolower $p]
    } else { done 0 "unexpected port $p on .subckt $cell" }
}
foreach need {vpwr 0 clk we} { if {$need ni $nodes} { done 0 "port for $need missing on .subckt $cell" } }
# Parasitics: Magic's capacitances, with every coupling capacitance between two signal nodes
# lumped to ground at both ends (Miller factor 1) and those under CMIN dropped. With the ~65k
# coupling capacitors kept as such, one cycle of the macro took over half an hour.
set CMIN 0.01
# Magic's extraction of one layout is not the same file twice: element order and the last digit
# of some capacitances change between runs (measured on two builds of one commit). So that one
# layout always gives one deck (the macro Liberty is compared byte for byte with its regeneration),
# the capacitances are summed per node (to VGND, and to VPWR where drawn so), each sum rounded to
# three significant digits, written in node order, and the devices sorted by their text.
set dut [file join $outdir dut.spice]
set nc 0; set nd 0
set head {}; set tail {}; set devs {}
array set cg {}; array set cp {}
set fi [open $netlist]
while {[gets $fi line] >= 0} {
    # C name a b value[f|p] (a bare value is in farads), maybe with a "$ **FLOATING" remark
    if {[regexp {^C\S* (\S+) (\S+) ([-0-9.eE+]+)(f|p)?(?:\s+\$.*)?$} $line -> a b v u]} {
        set v [expr {$u eq "f" ? $v : ($u eq "p" ? $v * 1e3 : $v * 1e15)}]
        if {$v < $CMIN} { incr nd; continue }
        incr nc
        foreach {x y} [list $a $b $b $a] {
            if {$x in {VGND VPWR}} continue
            if {$y eq "VPWR"} { set cp($x) [expr {[info exists cp($x)] ? $cp($x) + $v : $v}] } \
            else { set cg($x) [expr {[info exists cg($x)] ? $cg($x) + $v : $v}] }
        }
        continue
    }
    if {[regexp {^X\S* (.*)$} $line -> rest]} { lappend devs $rest; continue }
    if {[llength $devs] || [array size cg]} { lappend tail $line } else { lappend head $line }
}
close $fi
# the devices on one shared copy of the kit's models per geometry (tcl/sharedmodels.tcl): the
# kit's subcircuits copy every model bin per instance (6 GB and a minute of set-up here)
source [file join $root tcl sharedmodels.tcl]
set fo [open $dut w]
foreach l $head { puts $fo $l }
set k 0
if {[catch {
    foreach d [lsort $devs] { puts $fo [smod::rewrite "X$k $d"]; incr k }
    smod::write [file join $outdir models.spice] $smod::used
} err]} { done 0 $err }
set k 0
foreach n [lsort [array names cg]] { puts $fo "Cg$k $n VGND [format %.3g $cg($n)]f"; incr k }
set k 0
foreach n [lsort [array names cp]] { puts $fo "Cp$k $n VPWR [format %.3g $cp($n)]f"; incr k }
foreach l $tail { puts $fo $l }
close $fo
# The tie nets start at their DC values (the tie cells' steady state, which the leaf DC test
# checks): from 0 V, the one tie-high cell charges its net (16 write-driver enables, the phase
# splitters' clocks, the predecoder enables) in tens of microseconds at tt, and every clock
# phase waits for it. Found from the devices: the diode-connected device of each tie cell and
# the output device whose gate it holds.
# one pass over the netlist: the devices whose gate is inside a tie cell
set tiedevs {}
set fi [open $dut]
while {[gets $fi line] >= 0} {
    if {[regexp {^X\S+ (\S+) (\S+) \S+ \S+ sky130_fd_pr__} $line -> d g] && [regexp {^flit130_tie(?:hi|lo)_\d+/} $g]} {
        lappend tiedevs $d $g
    }
}
close $fi
set diodes {}
foreach {d g} $tiedevs {
    if {$d eq $g} { regexp {^flit130_tie(hi|lo)_} $g -> k; lappend diodes $g $k }
}
if {[llength $diodes] != 4} { done 0 "tie cells not found in the netlist (diodes: {$diodes})" }
set ics {}
foreach {d g} $tiedevs {
    foreach {tn k} $diodes {
        if {$g eq $tn && $d ne $g} {
            if {$k eq "hi"} { lappend ics $d $VDD $tn 0 } else { lappend ics $d 0 $tn $VDD }
        }
    }
}
if {[llength $ics] != 8} { done 0 "tie outputs not found (got {$ics})" }
file copy -force $spinit [file join $outdir .spiceinit]
set h [open [file join $outdir .spiceinit] a]; puts $h "set num_threads=1"; close $h
set T [expr {$P * 1e-9}]
set te [expr {$T * $EDGEFR}]
set deck [file join $outdir sim.sp]
set fh [open $deck w]
puts $fh "* $cell $corner VDD=$VDD cycle=${P}ns cycles=$ncyc"
puts $fh ".lib $lib $corner"
puts $fh ".include [file join $outdir models.spice]"
puts $fh ".include $dut"
puts $fh $OPTIONS
puts $fh ".temp $char::TEMP"
# the supply ramps up in the first input edge time and the transient starts from 0 V everywhere
# (uic): the operating point of the whole macro is not solved (gmin stepping took minutes)
# (a segment after cycle 0 starts with its memory state set: the supply is on from t = 0)
if {$seg && $segf > 0} {
    puts $fh "VPWR vpwr 0 $VDD"
} else {
    puts $fh "VPWR vpwr 0 PWL(0 0 [format %.4e $te] $VDD)"
}
# PWL of one input from its value per cycle; CLK from the half cycles
# (edges: the 0-100 % time of the edge at each half cycle; default te for all)
proc pwl {vals {edges {}}} {
    global T te VDD
    set pts [list 0 [expr {[lindex $vals 0] * $VDD}]]
    set prev [lindex $vals 0]
    set c 0
    foreach v $vals {
        if {$v != $prev} {
            set t0 [expr {$c * $T / 2.0}]
            set e [expr {[llength $edges] ? [lindex $edges $c] : $te}]
            lappend pts [format %.6e $t0] [expr {$prev * $VDD}] [format %.6e [expr {$t0 + $e}]] [expr {$v * $VDD}]
            set prev $v
        }
        incr c
    }
    return "PWL([join $pts { }])"
}
set ck {}
foreach c $cyc { lappend ck 0 [expr {[lindex $c 4] eq "stop" ? 0 : 1}] }
# CLK edges: te, or with -meas the Liberty's CLK transitions (20-80 % -> 0-100 %: / 0.6): the
# read cycles (kind r) take char::slews in order, every other cycle char::cslew
set ckedge {}
if {$measf ne ""} {
    set nr 0
    foreach c $cyc {
        if {[lindex $c 4] eq "r"} {
            set sl [lindex $mslews $nr]; incr nr
        } else {
            set sl $char::cslew
        }
        set e [expr {$sl / 0.6 * 1e-9}]
        lappend ckedge $e $e
    }
}
puts $fh "VCLK clk 0 [pwl $ck $ckedge]"
set sig(we) {}
foreach c $cyc { lassign $c ra wa we d; lappend sig(we) $we $we }
puts $fh "VWE we 0 [pwl $sig(we)]"
for {set i 0} {$i < $AW} {incr i} {
    foreach n {ra wa} j {0 1} {
        set v {}
        foreach c $cyc { set b [expr {([lindex $c $j] >> $i) & 1}]; lappend v $b $b }
        puts $fh "V$n$i $n$i 0 [pwl $v]"
    }
}
for {set i 0} {$i < $BITS} {incr i} {
    set v {}
    foreach c $cyc { set b [expr {([lindex $c 3] >> $i) & 1}]; lappend v $b $b }
    puts $fh "Vd$i d$i 0 [pwl $v]"
    puts $fh "CL$i q$i 0 [qload $i]"
}
puts $fh "XDUT [join $nodes { }] $cell"
set icl {}
foreach {n v} $ics { lappend icl "v(xdut.[string tolower $n])=$v" }
puts $fh ".ic [join $icl { }]"
# segments: the bitcells' nodes (the state check at the end; a segment that does not start at
# cycle 0 starts from the model's memory with .ic)
if {$seg} {
    source [file join $root char macro_nodes.tcl]
    source [file join $root macro arch.tcl]
    if {[catch {mnodes::bitcells $netlist $leafdir} cells]} { done 0 "bitcells: $cells" }
    if {[dict size $cells] != $WORDS * $BITS} { done 0 "found [dict size $cells] bitcells, not [expr {$WORDS * $BITS}]" }
    # the level of a bitcell's Q node for word w, bit b of a memory dump (1/0)
    proc cellbit {words w b} {
        set bit [string index [lindex $words $w] end-$b]
        if {$bit ni {0 1}} { return $bit }
        return [expr {[mac::cell_holds_d $::WORDS] ? $bit : 1 - $bit}]
    }
    if {$segf > 0} {
        set icl {}
        set wls {}
        dict for {wb n} $cells {
            lassign $wb w b
            # a word the model has as X (not written yet) is never read before it is written
            # (the model's Q would be X and fail): any state will do, 0 is set
            set v [cellbit [dict get $mem $segf] $w $b]
            if {$v ni {0 1}} { set v 0 }
            if {[info exists env(SIMCHECK_PLANT)] && $env(SIMCHECK_PLANT) eq "flipword:$w"} { set v [expr {1 - $v}] }
            set q [expr {$v * $VDD}]; set qb [expr {(1 - $v) * $VDD}]
            foreach {k x} [list Q $q QB $qb pf $VDD nf 0 pw $qb nw $qb] { lappend icl "v(xdut.[string tolower [dict get $n $k]])=$x" }
            foreach {k x} [list WWL 0 WWLB $VDD] {
                set net [string tolower [dict get $n $k]]
                if {$net ni $wls} { lappend wls $net; lappend icl "v(xdut.$net)=$x" }
            }
        }
        if {[llength $wls] != 2 * $WORDS} { done 0 "found [llength $wls] word-line nets, not [expr {2 * $WORDS}]" }
        set k 0
        while {$k < [llength $icl]} { puts $fh ".ic [join [lrange $icl $k [expr {$k + 7}]] { }]"; incr k 8 }
    }
}
set tstop [expr {$ncyc * $T}]
set tmax [expr {$T * $STEPFR}]
set save {}
for {set i 0} {$i < $BITS} {incr i} { lappend save v(q$i) }
# -meas: the latch clocks and the input sources' currents (pin capacitance) too
set inputs [list we]
for {set i 0} {$i < $AW} {incr i} { lappend inputs ra$i wa$i }
for {set i 0} {$i < $BITS} {incr i} { lappend inputs d$i }
# (saved, not written: the state check measures them at the end)
set csave {}
if {$seg} {
    dict for {wb n} $cells { lappend csave "v(xdut.[string tolower [dict get $n Q]])" }
}
if {$measf ne ""} {
    foreach k {lo lob ckp} { lappend save "v(xdut.[string tolower [dict get $cknodes $k]])" }
    dict for {k n} $selnodes { lappend save "v(xdut.[string tolower $n])" }
    foreach n $inputs { lappend save "i(v$n)" }
    lappend save "i(vclk)"
}
# The run's bound is a count, never seconds: ngspice stores at most BOUNDK * tstop/tmax time points
# (`stop after N`). The maximum step alone needs tstop/tmax (100 a cycle); the clock and input edges
# and the step control add the rest. Measured on the 32x16 extraction: the analog set with -meas
# 937 points for 600 at tt, 998 for 600 at ss (1.66); the arc re-simulation set 483 for 300 (tt);
# the segment 40-41 of the full set with its warm-up cycle 467 (tt) and 462 (ss) for 300; at
# 0.3 V (make macro-lowv, analog set) 840 (sf) and 788 (fs) for 600. Four
# times tstop/tmax is 2.4x the most a run needed: a 20-cycle segment of make macro-full may store
# 8400. A run that reaches the bound stops there and is a FAIL with that count, on a slow machine
# as on a fast one. Planted (env SIMCHECK_PLANT=bound:N): a bound of N.
set BOUNDK 4
source [file join $root tcl ngbound.tcl]
if {[catch {ngbound::limit $BOUNDK $tstop $tmax} bound]} { done 0 $bound }
puts $fh ".control"
puts $fh "save [join [concat $save $csave] { }] clk i(VPWR)"
puts $fh [ngbound::stopline $bound]
puts $fh "tran [format %.4e $tmax] [format %.6e $tstop] 0 [format %.4e $tmax] uic"
puts $fh [ngbound::countlines]
puts $fh "wrdata [file join $outdir wave.txt] v(clk) i(VPWR) [join $save { }]"
if {$seg} {
    # the bitcells' Q at the end (when Q is sampled), for the state check
    dict for {wb n} $cells {
        puts $fh "meas tran cq_[join $wb _] find v(xdut.[string tolower [dict get $n Q]]) at=[format %.6e [expr {$ncyc * $T - $te}]]"
    }
}
puts $fh "quit"
puts $fh ".endc"
puts $fh ".end"
close $fh
set log [file join $outdir sim.log]
set t0 [clock milliseconds]
set wf [file join $outdir wave.txt]
if {[info exists env(SIMCHECK_REUSE)] && [file exists $wf]} {
    # re-read an earlier run's waveform (same deck) instead of simulating again
    set rc 0
} else {
    set rc [catch {exec sh -c "cd '$outdir' && exec ngspice -b '$deck' > '$log' 2>&1"} emsg]
}
set secs [expr {([clock milliseconds] - $t0) / 1000.0}]
set fh [open $log]; set ltext [read $fh]; close $fh
# the bound first: an interrupted run's measurements fail (outside the simulated interval)
if {[set stopped [ngbound::check $ltext $bound $tstop $log]] ne ""} { done 0 $stopped }
foreach line [split $ltext \n] {
    if {[regexp -nocase {^\s*error|fatal|timestep too small|singular matrix|unknown subckt|could not find} $line]} {
        done 0 "ngspice reported '[string trim $line]' (see $log)"
    }
}
set wf [file join $outdir wave.txt]
if {$rc || ![file exists $wf]} { done 0 "ngspice failed (see $log)" }

# ---- (4) compare, timing, energy ----
# wrdata: columns t v(clk) t i t q0 t q1 ... ; read the samples in one pass
# cycle numbers in messages are the vector file's
set coff [expr {$seg ? $segf - [llength $warm] : 0}]
set fh [open $wf]
set hi [expr {0.9 * $VDD}]; set lo [expr {0.1 * $VDD}]
set ns [expr {2 * $ncyc}]
set s 0
set tsamp [expr {($s + 1) * $T / 2.0 - $te}]
set prev {}
set qint 0.0; set tprev 0.0; set iprev 0.0
set charge {}   ;# per half cycle
set lastq {}
set tacc 0.0
set rise_t {}
while {[gets $fh line] >= 0 && $s < $ns} {
    set w [regexp -all -inline {\S+} $line]
    set t [lindex $w 0]
    set i [lindex $w 3]
    # supply charge (trapezoid); the source current is negative when it delivers
    set qint [expr {$qint + ($t - $tprev) * (-($i + $iprev) / 2.0)}]
    set tprev $t; set iprev $i
    set q {}
    for {set b 0} {$b < $BITS} {incr b} { lappend q [lindex $w [expr {5 + 2*$b}]] }
    while {$s < $ns && $t >= $tsamp} {
        # sample: the last point at or before tsamp
        set use [expr {$prev eq "" ? $q : $prev}]
        set bits ""
        for {set b [expr {$BITS-1}]} {$b >= 0} {incr b -1} {
            set v [lindex $use $b]
            append bits [expr {$v > $hi ? 1 : ($v < $lo ? 0 : "X")}]
        }
        set e [lindex $expect $s]
        if {$s < $skip} { set e $bits }
        if {$bits ne $e} {
            close $fh
            done 0 [format "cycle %d %s phase: Q expected %s got %s (t = %.1f ns)" [expr {$s/2 + $coff}] \
                [expr {$s % 2 ? "high" : "low"}] $e $bits [expr {$tsamp*1e9}]]
        }
        lappend charge $qint
        set qint 0.0
        incr s
        set tsamp [expr {($s + 1) * $T / 2.0 - $te}]
    }
    # access time: in high phases, the last time any Q bit is more than 10 % of VDD from the
    # level it ends the phase at (found afterwards from the recorded crossings)
    if {$s % 2 == 1} {
        set e [lindex $expect $s]
        for {set b 0} {$b < $BITS} {incr b} {
            set want [string index $e [expr {$BITS-1-$b}]]
            set v [lindex $q $b]
            if {($want eq "1" && $v < $hi) || ($want eq "0" && $v > $lo)} {
                set dt [expr {$t - (($s - 1) / 2 + 0.5) * $T}]
                if {$dt > $tacc} { set tacc $dt }
            }
        }
    }
    set prev $q
}
close $fh
if {$s < $ns} { done 0 "waveform ended after $s of $ns samples (see $log)" }
# energy per cycle kind (both halves), leakage from hold cycles
array set en {}
array set cnt {}
set k 0
foreach c $cyc {
    set kind [lindex $c 4]
    set qc [expr {[lindex $charge [expr {2*$k}]] + [lindex $charge [expr {2*$k+1}]]}]
    set en($kind) [expr {[info exists en($kind)] ? $en($kind) + $qc * $VDD : $qc * $VDD}]
    incr cnt($kind)
    incr k
}
set rep "cycles=$ncyc (first $skip samples undefined in the model) cycle_ns=$P t_access_ns=[format %.0f [expr {$tacc*1e9}]]"
foreach kind {w r rw n hold stop} {
    if {[info exists cnt($kind)]} {
        append rep " E_$kind\_pJ=[format %.3f [expr {$en($kind)/$cnt($kind)*1e12}]]"
    }
}
if {[info exists cnt(stop)]} {
    append rep " I_leak_nA=[format %.2f [expr {$en(stop)/$cnt(stop)/$VDD/$T*1e9}]]"
}
append rep " ngspice_s=[format %.0f $secs] tran_points=[ngbound::points $ltext] tran_bound=$bound"
# segments: the state check (every bitcell's Q node at the end vs the model's memory)
if {$seg} {
    set got [dict create]
    foreach line [split $ltext \n] {
        if {[regexp {^cq_(\d+)_(\d+)\s*=\s*(\S+)} $line -> w b v]} { dict set got [list $w $b] $v }
    }
    set bad {}
    set nx 0
    dict for {wb n} $cells {
        lassign $wb w b
        if {![dict exists $got $wb]} { done 0 "state check: no final value of word $w bit $b (see $log)" }
        set v [dict get $got $wb]
        set want [cellbit [dict get $mem $segl] $w $b]
        # X in the model: a word not written yet, whose state nothing depends on
        if {$want ni {0 1}} { incr nx; continue }
        set is [expr {$v > $hi ? 1 : ($v < $lo ? 0 : "X")}]
        if {$is ne $want} { lappend bad [format "word %d bit %d: Q node %.3f V, the model's memory gives %s" $w $b $v $want] }
    }
    if {[llength $bad]} { done 0 "state check after cycle [expr {$segl - 1}]: [llength $bad] bitcell(s) differ; [join [lrange $bad 0 3] {; }]" }
    append rep " state_check=[expr {[dict size $got] - $nx}]_cells[expr {$nx ? "(${nx}_not_written)" : ""}]"
}

# ---- (5) -meas: the numbers the macro Liberty is written from (char/macro_meas.tcl) ----
if {$measf ne ""} { source [file join $root char macro_meas.tcl] }
set fh [open [file join $outdir result.txt] w]; puts $fh $rep; close $fh
done 1 $rep
