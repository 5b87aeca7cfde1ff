// flit130_clkbuf: non-inverting two-stage buffer (behavioural model, no power pins)
`timescale 1ns/1ps
module flit130_clkbuf (A, X);
    input  A;
    output X;
    buf (X, A);
endmodule
