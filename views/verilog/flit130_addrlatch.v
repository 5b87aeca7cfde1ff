// flit130_addrlatch: C2MOS level latch with buffered true and complement outputs
// (behavioural model, no power pins)
//   CLK=1, CLKB=0 : transparent, Q follows D, QB = not D
//   CLK=0, CLKB=1 : hold
//   any other CLK/CLKB combination (both on, both off, X/Z): Q = QB = X
`timescale 1ns/1ps
module flit130_addrlatch (D, CLK, CLKB, Q, QB);
    input  D, CLK, CLKB;
    output Q, QB;
    reg    Q;
    initial Q = 1'bx;
    always @(D or CLK or CLKB) begin
        if (CLK === 1'b1 && CLKB === 1'b0)
            Q <= (D === 1'b0 || D === 1'b1) ? D : 1'bx;
        else if (CLK === 1'b0 && CLKB === 1'b1)
            Q <= Q;
        else
            Q <= 1'bx;
    end
    assign QB = ~Q;
endmodule
