// flit130_tielo: constant logic 0 (behavioural model, no power pins)
`timescale 1ns/1ps
module flit130_tielo (LO);
    output LO;
    assign LO = 1'b0;
endmodule
