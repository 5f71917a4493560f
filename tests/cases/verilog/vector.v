// a vector port
module ks_case_1 (A, Y);
  input [1:0] A;
  output Y;
endmodule
