# flit130_block. The block clock: 240 us (the macro at ss 0.5 V needs CLK high and low >= 120 us,
# views/flit130_ram32x16.v); the macro's CLK is its inverse (flow/flit130_block.v).
# NB: the hd Liberty is 1.8 V and the macro's 0.5 V: these constraints are checked against two
# different supplies at once (docs/reports/block.md says what that means).
set clk_period 240000
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 1.0 [get_clocks clk]
set non_clk_inputs [lsearch -inline -all -not -exact [all_inputs] [get_ports clk]]
set_input_delay  [expr {0.2 * $clk_period}] -clock clk $non_clk_inputs
set_output_delay [expr {0.2 * $clk_period}] -clock clk [all_outputs]
set_load 0.02 [all_outputs]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X $non_clk_inputs
