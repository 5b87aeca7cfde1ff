# flit130_block: place the flit130_ram32x16 macro (ORFS MACRO_PLACEMENT_TCL).
# Left part of the core with channels for its pins: control (left edge), Q (bottom), D (top);
# the glue sits to the right. Coordinates from flow/config.mk's BLOCK_MACRO_X/Y (um), snapped
# to the placement grid by OpenROAD.
place_macro -macro_name u_ram -location [list $::env(BLOCK_MACRO_X) $::env(BLOCK_MACRO_Y)] \
    -orientation R0
