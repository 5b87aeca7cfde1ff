// flit130_tiehi: constant logic 1 (behavioural model, no power pins)
`timescale 1ns/1ps
module flit130_tiehi (HI);
    output HI;
    assign HI = 1'b1;
endmodule
