// flit130_bitcell: C2MOS write-port level latch (behavioural model, no power pins)
//   WWL=1, WWLB=0 : transparent, Q follows WBL
//   WWL=0, WWLB=1 : hold
//   any other WWL/WWLB combination (both on, both off, X/Z): Q = X
`timescale 1ns/1ps
module flit130_bitcell (WBL, WWL, WWLB, Q);
    input  WBL, WWL, WWLB;
    output Q;
    reg    Q;
    initial Q = 1'bx;
    always @(WBL or WWL or WWLB) begin
        if (WWL === 1'b1 && WWLB === 1'b0)
            Q <= (WBL === 1'b0 || WBL === 1'b1) ? WBL : 1'bx;
        else if (WWL === 1'b0 && WWLB === 1'b1)
            Q <= Q;
        else
            Q <= 1'bx;
    end
endmodule
