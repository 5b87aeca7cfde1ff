// flit130_wldrv_x1: word-line driver (behavioural model, no power pins)
// WWL = A & B & C, WWLB = !WWL (X when the inputs do not define it)
`timescale 1ns/1ps
module flit130_wldrv_x1 (A, B, C, WWL, WWLB);
    input  A, B, C;
    output WWL, WWLB;
    and (WWL, A, B, C);
    not (WWLB, WWL);
endmodule
