// W declared but not in the port list
module ks_case_1 (A, B, Y, Z);
  input A, B, W;
  output Y;
  inout Z;
endmodule
