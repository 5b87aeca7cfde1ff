# flit130 block: Magic batch steps on the merged GDS (block + macro GDS + hd cells).
# Environment: BLOCK_MODE = drc | ext | plant, GDS (merged GDS), OUT (output directory),
#   ABSTRACT (ext only: the macro's LEF without OBS, so the macro is a black box).
#   drc    drc(full) on the whole block: writes OUT/magic_drc.txt "drc_count N" + rules
#   ext    the macro read first as its abstract (gds noduplicates keeps it), the rest from
#          the GDS; extraction for LVS -> OUT/flit130_block.spice (macro = black-box subckt)
#   plant  a 0.10 x 0.10 um met2 square (met2.1 width 0.14) in an empty corner of the die ->
#          OUT/planted.gds, which both DRC decks must flag
set mode $env(BLOCK_MODE)
set out  $env(OUT)
file mkdir $out
if {$mode eq "ext"} {
    lef read $env(ABSTRACT)
    gds noduplicates true
}
gds flatglob *_DEF_FILL
gds flatglob VIA_*
gds read $env(GDS)
load flit130_block
select top cell
switch $mode {
    drc {
        drc style drc(full)
        drc check
        drc catchup
        set n [drc list count total]
        set f [open $out/magic_drc.txt w]
        puts $f "drc_count $n"
        foreach {why boxes} [drc listall why] {
            puts $f "rule [llength $boxes] $why"
            foreach b [lrange $boxes 0 4] {
                puts $f "  at (um) [lmap v $b {format %.3f [expr {$v * 0.005}]}]"
            }
        }
        close $f
    }
    ext {
        if {![string match *LEFview* [cellname property flit130_ram32x16]]} {
            puts "ERROR: flit130_ram32x16 is not the abstract view"
            exit 1
        }
        extract path $out
        extract no all
        extract all
        ext2spice lvs
        ext2spice -p $out -o $out/flit130_block.spice
        feedback save $out/ext_feedback.txt
    }
    plant {
        box values 1um 1um 1.1um 1.1um
        paint m2
        gds write $out/planted.gds
    }
}
quit -noprompt
