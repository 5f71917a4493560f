// One ks_xor2_1 for the power check

module power_check (a, a_n, b, b_n, y, y_n);
  input a, a_n, b, b_n;
  output y, y_n;

  ks_xor2_1 u_xor (.A(a), .A_N(a_n), .B(b), .B_N(b_n), .Y(y), .Y_N(y_n));
endmodule
