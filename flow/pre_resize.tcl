# flit130_block, ORFS hook before repair_design (PRE_RESIZE_TCL, flow/config.mk): the nets from
# the macro's Q pins are left as routed wires, not buffered. The macro's Liberty gives Q
# transitions of hundreds of ns to microseconds (0.5 V); no hd buffer can bring such a net
# within the hd library's max_transition (the buffer's own input sees the same slew), and with
# them open repair_design ran for minutes and OpenROAD died with signal 11 (measured). The
# violations stay in the timing reports (docs/reports/block.md).
set n 0
foreach pin [get_pins u_ram/Q*] {
    foreach net [get_nets -of_objects $pin] { set_dont_touch $net; incr n }
}
puts "flit130 pre_resize: $n macro Q nets set dont_touch"
if {$n == 0} { error "flit130 pre_resize: no net on u_ram/Q*" }
