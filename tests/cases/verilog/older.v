// ks_case_1 function model in the older port style
module ks_case_1 (A, B, Y, Z);
  input A, B;  // output Q in a comment is not a port
  output Y;
  inout Z;
  /* input W; */

  assign Y = A & B;
endmodule
