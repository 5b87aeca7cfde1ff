// flit130_trinv: C2MOS tri-state inverter (behavioural model, no power pins).
// Y = ~A when EN = 1 and ENB = 0; high impedance when EN = 0 and ENB = 1; X otherwise.
`timescale 1ns/1ps
module flit130_trinv (A, EN, ENB, Y);
    input  A, EN, ENB;
    output Y;
    assign Y = (EN === 1'b1 && ENB === 1'b0) ? ~A :
               (EN === 1'b0 && ENB === 1'b1) ? 1'bz : 1'bx;
endmodule
