// ks_case_1 function model in the ANSI port style
module ks_case_1 (input A, input wire B, output Y, inout Z);
  assign Y = A & B;
endmodule
