// flit130_predec2to4: 2-to-4 predecoder (behavioural model, no power pins)
// Y_i = EN & ({A1,A0} == i), active high (X where the inputs do not define an output)
`timescale 1ns/1ps
module flit130_predec2to4 (A0, A1, EN, Y0, Y1, Y2, Y3);
    input  A0, A1, EN;
    output Y0, Y1, Y2, Y3;
    wire a0b, a1b;
    not (a0b, A0);
    not (a1b, A1);
    and (Y0, EN, a1b, a0b);
    and (Y1, EN, a1b, A0);
    and (Y2, EN, A1, a0b);
    and (Y3, EN, A1, A0);
endmodule
