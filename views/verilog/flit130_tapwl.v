// flit130_tapwl: well/substrate tap with word-line feedthrough, no logic
`timescale 1ns/1ps
module flit130_tapwl (inout WWL, inout WWLB);
endmodule
