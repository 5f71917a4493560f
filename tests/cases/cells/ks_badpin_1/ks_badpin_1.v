// ks_badpin_1 function model

`timescale 1ns / 1ps
module ks_badpin_1 (A);
  input A;
endmodule
