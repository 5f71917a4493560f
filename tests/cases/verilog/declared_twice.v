// A declared as input and as output
module ks_case_1 (A, B, Y, Z);
  input A, B;
  output Y, A;
  inout Z;
endmodule
