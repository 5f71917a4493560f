// ks_narrow_1 function model

`timescale 1ns / 1ps
module ks_narrow_1 (A, Y);
  input A;
  output Y;

  assign Y = ~A;
endmodule
