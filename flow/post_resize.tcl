# flit130_block, ORFS hook after repair_design (POST_RESIZE_TCL, flow/config.mk): the macro's Q
# nets were kept from buffering there (flow/pre_resize.tcl); they are released again so that the
# router's antenna repair may put a diode on them.
set n 0
foreach pin [get_pins u_ram/Q*] {
    foreach net [get_nets -of_objects $pin] { unset_dont_touch $net; incr n }
}
puts "flit130 post_resize: $n macro Q nets released"
