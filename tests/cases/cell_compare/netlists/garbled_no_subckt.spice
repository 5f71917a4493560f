* ks_xor2_1 with its .subckt line cut off
X0 A_N B Y VSS sg13_lv_nmos w=0.6u l=0.13u
.ends ks_xor2_1
