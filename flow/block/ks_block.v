// knit-slice routed block

module ks_block (x, parity, parity_n);
  input [3:0] x;
  output parity, parity_n;

  wire [3:0] x_true, x_false;
  wire high, low, pp0, s0, s0_n, s1, s1_n, p, p_n;

  // Split each input into a dual-rail pair with kit cells
  sg13g2_buf_1 true0 (.A(x[0]), .X(x_true[0]));
  sg13g2_buf_1 true1 (.A(x[1]), .X(x_true[1]));
  sg13g2_buf_1 true2 (.A(x[2]), .X(x_true[2]));
  sg13g2_buf_1 true3 (.A(x[3]), .X(x_true[3]));
  sg13g2_inv_1 false0 (.A(x[0]), .Y(x_false[0]));
  sg13g2_inv_1 false1 (.A(x[1]), .Y(x_false[1]));
  sg13g2_inv_1 false2 (.A(x[2]), .Y(x_false[2]));
  sg13g2_inv_1 false3 (.A(x[3]), .Y(x_false[3]));

  // Hold the selects and the unused multiple with kit tie cells
  sg13g2_tiehi hold_high (.L_HI(high));
  sg13g2_tielo hold_low (.L_LO(low));

  // Form x[0] ^ x[1] as a partial product negated by x[0], then split it into a dual-rail pair
  // X is held high so that A always passes. B and B_N are held to a legal pair, which X2 never lets through.
  ks_ppg_1 ppg0 (.A(x_true[1]), .A_N(x_false[1]), .B(low), .B_N(high), .X(high), .X2(low),
                 .NEG(x_true[0]), .NEG_N(x_false[0]), .PP(pp0));
  ks_regen_1 regen0 (.A(pp0), .Y(s0), .Y_N(s0_n));

  // Chain the parity through gate inputs, so every pass input is driven by a kit cell
  ks_xor2_1 stage1 (.A(x_true[2]), .A_N(x_false[2]), .B(s0), .B_N(s0_n), .Y(s1), .Y_N(s1_n));
  ks_xor2_1 stage2 (.A(x_true[3]), .A_N(x_false[3]), .B(s1), .B_N(s1_n), .Y(p), .Y_N(p_n));

  // Restore both output rails into kit buffers
  sg13g2_buf_1 out_true (.A(p), .X(parity));
  sg13g2_buf_1 out_false (.A(p_n), .X(parity_n));

  // Keep one tie and fill slice in the row
  (* keep *) ks_tapfill_1 tie0 ();
endmodule
