// flit130_mux2_tg: 2:1 transmission-gate read mux with output inverter (behavioural model,
// no power pins). Y = ~(S ? I1 : I0) when SB = ~S; X otherwise (or when the selected input is X).
`timescale 1ns/1ps
module flit130_mux2_tg (I0, I1, S, SB, Y);
    input  I0, I1, S, SB;
    output Y;
    assign Y = (S === 1'b0 && SB === 1'b1) ? ~I0 :
               (S === 1'b1 && SB === 1'b0) ? ~I1 : 1'bx;
endmodule
