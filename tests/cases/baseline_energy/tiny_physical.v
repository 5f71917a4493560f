// A kit inverter with a filler, a decap and an antenna diode

module physical (a,
    y);
 input a;
 output y;

 sg13g2_inv_1 u1 (.A(a),
    .Y(y));
 sg13g2_fill_1 FILLER_0_0 ();
 sg13g2_decap_4 FILLER_0_1 ();
 sg13g2_antennanp ANTENNA_u1_A (.A(a));
endmodule
