// Kit-cell signed 8x8 multiplier

module kit_mult8 (a, b, p);
  input [7:0] a, b;
  output [15:0] p;

  assign p = $signed(a) * $signed(b);
endmodule
