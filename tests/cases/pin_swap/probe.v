// Pin swap probe with one ks_xor2_1 and a kit XOR2 on the late path

module probe (a, b, c, y, y_n);
  input a, b, c;
  output y, y_n;

  wire a_true, a_false, b_true, b_false, s;

  // Split a and b into dual-rail pairs with kit cells
  sg13g2_buf_1 split_a_true (.A(a), .X(a_true));
  sg13g2_inv_1 split_a_false (.A(a), .Y(a_false));
  sg13g2_buf_1 split_b_true (.A(b), .X(b_true));
  sg13g2_inv_1 split_b_false (.A(b), .Y(b_false));

  ks_xor2_1 gate (.A(a_true), .A_N(a_false), .B(b_true), .B_N(b_false), .Y(s), .Y_N(y_n));

  // Put the late net s on the kit XOR2's slower pin, so the resizer has a legal swap to make
  sg13g2_xor2_1 control (.A(s), .B(c), .X(y));
endmodule
