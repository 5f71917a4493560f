* ks_xor2_1 stand-in with the extracted cell's ports
.subckt ks_xor2_1 A A_N B B_N Y Y_N VDD VSS
X0 A_N B Y VSS sg13_lv_nmos w=0.6u l=0.13u
.ends ks_xor2_1
