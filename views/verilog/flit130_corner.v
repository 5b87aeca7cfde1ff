// flit130_corner: array corner piece (wells, rails, taps), no logic (behavioural model, no power pins)
`timescale 1ns/1ps
module flit130_corner ();
endmodule
