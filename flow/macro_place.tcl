# flit130_block: place the flit130_ram32x16 macro (ORFS MACRO_PLACEMENT_TCL).
# Left part of the core with channels for its pins: control (left edge), Q (bottom), D (top);
# the glue sits to the right. Coordinates from flow/config.mk's BLOCK_MACRO_X/Y (um), which
# flow/block_floorplan.tcl puts on the met2 track grid (x and y multiples of 0.46), so that every
# macro pin (its met2 stubs are on that grid from the macro's corner) lands on a track. -exact:
# OpenROAD's own pin-to-track snapping moved the macro off it (it aligned 11 of 43 pins).
place_macro -macro_name u_ram -location [list $::env(BLOCK_MACRO_X) $::env(BLOCK_MACRO_Y)] \
    -orientation R0 -exact
