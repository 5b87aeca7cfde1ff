// flit130_edge: array end cap (wells, rails, taps, dummy poly), no logic (behavioural model, no power pins)
`timescale 1ns/1ps
module flit130_edge ();
endmodule
