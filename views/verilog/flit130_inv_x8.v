// flit130_inv_x8: inverter, 8 parallel fingers (behavioural model, no power pins)
`timescale 1ns/1ps
module flit130_inv_x8 (A, Y);
    input  A;
    output Y;
    not (Y, A);
endmodule
