# flit130_wldrv_x2: word-line driver, row pitch; same function, pins, tracks and check as
# flit130_wldrv_x1 (22 devices). The inverters driving WWL and WWLB have two fingers each, and
# the NAND3 is two stacks in parallel (mirrored about the shared Y contact): with one stack the
# heavier Y node (six gates) made WWLB settle 1.95 us after an input edge at 0.5 V ss (2 fF),
# too close to the 2 us cycle; with two stacks 1.4 us (pre-layout).
# Lanes and tracks: see the header of cells/flit130_wldrv_x1.tcl (x2 lane list).
source [file join [file dirname [info script]] flit130_wldrv_x1.tcl]

proc gen_flit130_wldrv_x2 {dir} { flit130_wldrv_x1_gen flit130_wldrv_x2 2 $dir }
