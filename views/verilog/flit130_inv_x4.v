// flit130_inv_x4: inverter, 4 parallel fingers (behavioural model, no power pins)
`timescale 1ns/1ps
module flit130_inv_x4 (A, Y);
    input  A;
    output Y;
    not (Y, A);
endmodule
