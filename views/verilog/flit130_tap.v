// flit130_tap: well/substrate tap, no logic (behavioural model, no power pins)
`timescale 1ns/1ps
module flit130_tap ();
endmodule
