# flit130_inv_x4: inverter Y = !A with 4 parallel fingers, one row; a select-line / latch-clock
# driver of the macro. Lanes, tracks and pins: the header of tcl/inv.tcl (lanes 0 .. 8).
source [file join [file dirname [info script]] .. tcl inv.tcl]

proc gen_flit130_inv_x4 {dir} { inv::gen flit130_inv_x4 4 $dir }
