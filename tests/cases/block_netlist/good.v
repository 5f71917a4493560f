// ks_block netlist in the form that write_verilog gives, with escaped names

module ks_block (parity,
    parity_n,
    x);
 output parity;
 output parity_n;
 input [3:0] x;

 wire high;
 wire low;
 wire p;
 wire p_n;
 wire pp0;
 wire s0;
 wire s0_n;
 wire s1;
 wire s1_n;
 wire net1;
 wire net2;
 wire net3;
 wire net4;
 wire \x_false[0] ;
 wire \x_false[1] ;
 wire \x_false[2] ;
 wire \x_false[3] ;

 sg13g2_inv_1 false0 (.Y(\x_false[0] ),
    .A(net1));
 sg13g2_inv_1 false1 (.Y(\x_false[1] ),
    .A(net2));
 sg13g2_inv_1 false2 (.Y(\x_false[2] ),
    .A(net3));
 sg13g2_inv_1 false3 (.Y(\x_false[3] ),
    .A(net4));
 sg13g2_tiehi hold_high (.L_HI(high));
 sg13g2_tielo hold_low (.L_LO(low));
 sg13g2_buf_1 input1 (.A(x[0]),
    .X(net1));
 sg13g2_buf_1 input2 (.A(x[1]),
    .X(net2));
 sg13g2_buf_1 input3 (.A(x[2]),
    .X(net3));
 sg13g2_buf_1 input4 (.A(x[3]),
    .X(net4));
 sg13g2_buf_1 output5 (.A(p),
    .X(parity));
 sg13g2_buf_1 output6 (.A(p_n),
    .X(parity_n));
 ks_ppg_1 \chain/ppg0  (.A(net2),
    .A_N(\x_false[1] ),
    .B(low),
    .B_N(high),
    .NEG(net1),
    .NEG_N(\x_false[0] ),
    .PP(pp0),
    .X(high),
    .X2(low));
 ks_regen_1 \chain/regen0  (.A(pp0),
    .Y(s0),
    .Y_N(s0_n));
 ks_xor2_1 stage1 (.A(net3),
    .A_N(\x_false[2] ),
    .B(s0),
    .B_N(s0_n),
    .Y(s1),
    .Y_N(s1_n));
 ks_xor2_1 stage2 (.A(net4),
    .A_N(\x_false[3] ),
    .B(s1),
    .B_N(s1_n),
    .Y(p),
    .Y_N(p_n));
endmodule
