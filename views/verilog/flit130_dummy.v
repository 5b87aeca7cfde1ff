// flit130_dummy: dummy bitcell, inputs tied inside (WWL=1, WWLB=0, WBL=0): Q is always 0
// (behavioural model, no power pins)
`timescale 1ns/1ps
module flit130_dummy (Q);
    output Q;
    assign Q = 1'b0;
endmodule
