// ks_ppg_1 function model

`timescale 1ns / 1ps
`celldefine
module ks_ppg_1 (A, A_N, B, B_N, X, X2, NEG, NEG_N, PP);
  input A, A_N, B, B_N, X, X2, NEG, NEG_N;
  output PP;

  // X and X2 are never both high, and each pair's rails differ; any other state gives x
  wire legal = ~(X & X2) & (A ^ A_N) & (B ^ B_N) & (NEG ^ NEG_N);
  assign PP = legal ? (NEG ^ ((X & A) | (X2 & B))) : 1'bx;
endmodule
`endcelldefine
