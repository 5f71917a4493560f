// Y listed but not declared
module ks_case_1 (A, B, Y, Z);
  input A, B;
  inout Z;
endmodule
