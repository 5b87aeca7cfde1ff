# flit130_inv_x16: inverter Y = !A with 16 parallel fingers, one row; a select-line / latch-clock
# driver of the macro. Lanes, tracks and pins: the header of tcl/inv.tcl (lanes 0 .. 32).
source [file join [file dirname [info script]] .. tcl inv.tcl]

proc gen_flit130_inv_x16 {dir} { inv::gen flit130_inv_x16 16 $dir }
