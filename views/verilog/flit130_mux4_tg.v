// flit130_mux4_tg: 4:1 transmission-gate read mux (behavioural model, no power pins)
//   Y = I[{S1,S0}] when S0B = ~S0 and S1B = ~S1; X otherwise (or when the selected input is X)
`timescale 1ns/1ps
module flit130_mux4_tg (I0, I1, I2, I3, S0, S0B, S1, S1B, Y);
    input  I0, I1, I2, I3, S0, S0B, S1, S1B;
    output Y;
    wire s0ok = (S0 === 1'b0 && S0B === 1'b1) || (S0 === 1'b1 && S0B === 1'b0);
    wire s1ok = (S1 === 1'b0 && S1B === 1'b1) || (S1 === 1'b1 && S1B === 1'b0);
    wire m0 = (S0 === 1'b1) ? I1 : I0;
    wire m1 = (S0 === 1'b1) ? I3 : I2;
    wire n  = (S1 === 1'b1) ? ~m1 : ~m0;
    assign Y = (s0ok && s1ok) ? ~n : 1'bx;
endmodule
