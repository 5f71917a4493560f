// ks_halfsite_1 function model

`timescale 1ns / 1ps
module ks_halfsite_1 ();
endmodule
