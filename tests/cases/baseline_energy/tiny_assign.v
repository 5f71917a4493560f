// The tiny netlist with an assign statement

module tiny (a,
    b,
    y);
 input a;
 input [1:0] b;
 output y;

 wire \mid.net ;
 wire n2;
 assign n2 = a;

 sg13g2_nand2_1 \u1/nand  (.B(b[1]),
    .Y(\mid.net ),
    .A(a));
 sg13g2_inv_1 u2 (.A(\mid.net ),
    .Y(n2));
 sg13g2_a21oi_1 u3 (.B1(b[0]),
    .A2(a),
    .Y(y),
    .A1(n2));
endmodule
