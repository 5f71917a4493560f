// ks_xor2_1 function model

`timescale 1ns / 1ps
`celldefine
module ks_xor2_1 (A, A_N, B, B_N, Y, Y_N);
  input A, A_N, B, B_N;
  output Y, Y_N;

  // Only the legal rail states reach the pass network; any other gives x
  wire legal = (A ^ A_N) & (B ^ B_N);
  assign Y = legal ? (A ^ B) : 1'bx;
  assign Y_N = legal ? ~(A ^ B) : 1'bx;
endmodule
`endcelldefine
