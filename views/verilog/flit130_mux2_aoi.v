// flit130_mux2_aoi: 2:1 static AOI22 mux (behavioural model, no power pins); the same function
// as flit130_mux2_tg. Y = ~(S ? I1 : I0) when SB = ~S; X otherwise (or when the selected input is X).
`timescale 1ns/1ps
module flit130_mux2_aoi (I0, I1, S, SB, Y);
    input  I0, I1, S, SB;
    output Y;
    assign Y = (S === 1'b0 && SB === 1'b1) ? ~I0 :
               (S === 1'b1 && SB === 1'b0) ? ~I1 : 1'bx;
endmodule
