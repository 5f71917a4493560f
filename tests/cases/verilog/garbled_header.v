// the port list has no parentheses
module ks_case_1 A, B, Y, Z;
  input A, B;
  output Y;
  inout Z;
endmodule
