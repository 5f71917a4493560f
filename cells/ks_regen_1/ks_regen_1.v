// ks_regen_1 function model

`timescale 1ns / 1ps
`celldefine
module ks_regen_1 (A, Y, Y_N);
  input A;
  output Y, Y_N;

  // Give x on both rails for an input that is x or z
  buf (Y, A);
  not (Y_N, A);
endmodule
`endcelldefine
