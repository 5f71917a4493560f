// ks_tapfill_1 function model

`timescale 1ns / 1ps
`celldefine
module ks_tapfill_1 ();
endmodule
`endcelldefine
