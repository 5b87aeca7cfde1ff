// flit130_wdrv: write driver, WBL = D AND WE (behavioural model, no power pins)
`timescale 1ns/1ps
module flit130_wdrv (D, WE, WBL);
    input  D, WE;
    output WBL;
    and (WBL, D, WE);
endmodule
