// One ks_xor2_1 whose pairs come from input ports, for timing through each rail

module through_a_n (a, a_n, b, b_n, y, y_n);
  input a, a_n, b, b_n;
  output y, y_n;

  ks_xor2_1 cell (.A(a), .A_N(a_n), .B(b), .B_N(b_n), .Y(y), .Y_N(y_n));
endmodule
