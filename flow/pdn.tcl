# flit130_block power grid (ORFS PDN_TCL). One supply: VPWR/VGND for the hd cells and for the
# macro (whose met4 straps are its VPWR/VGND pins). hd rails on met1, core straps met4
# (vertical) and met5 (horizontal); the macro's met4 straps reach the grid through met4-met5 vias
# where the block's met5 straps cross the macro (grid over the macro's boundary).
add_global_connection -net {VPWR} -inst_pattern {.*} -pin_pattern {^VPWR$} -power
add_global_connection -net {VPWR} -inst_pattern {.*} -pin_pattern {^VPB$}
add_global_connection -net {VGND} -inst_pattern {.*} -pin_pattern {^VGND$} -ground
add_global_connection -net {VGND} -inst_pattern {.*} -pin_pattern {^VNB$}
global_connect
set_voltage_domain -name {CORE} -power {VPWR} -ground {VGND}
define_pdn_grid -name {grid} -voltage_domains {CORE} -pins {met5}
add_pdn_stripe -grid {grid} -layer {met1} -width {0.48} -pitch {5.44} -offset {0} -followpins
add_pdn_stripe -grid {grid} -layer {met4} -width {1.600} -pitch {27.140} -offset {13.570}
add_pdn_stripe -grid {grid} -layer {met5} -width {1.600} -pitch {27.200} -offset {13.600}
add_pdn_connect -grid {grid} -layers {met1 met4}
add_pdn_connect -grid {grid} -layers {met4 met5}
define_pdn_grid -name {macro} -voltage_domains {CORE} -macro -cells {flit130_ram32x16} \
    -halo {2.0 2.0 2.0 2.0} -grid_over_boundary
add_pdn_connect -grid {macro} -layers {met4 met5}
