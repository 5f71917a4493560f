// the module is never closed
module ks_case_1 (A, B, Y, Z);
  input A, B;
  output Y;
  inout Z;
