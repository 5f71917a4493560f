// two modules in one function model
module ks_case_1 (A, Y);
  input A;
  output Y;
endmodule
module ks_case_2 (A);
  input A;
endmodule
