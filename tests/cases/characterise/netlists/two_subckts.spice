* ks_xor2_1 case netlist that defines the cell twice
.subckt ks_xor2_1 A A_N B B_N Y Y_N VDD VSS
X0 VDD Y_N Y VDD sg13_lv_pmos w=0.4u l=0.13u
X1 Y_N Y VDD VDD sg13_lv_pmos w=0.4u l=0.13u
X2 A_N B Y VSS sg13_lv_nmos w=0.6u l=0.13u
X3 Y_N B_N A_N VSS sg13_lv_nmos w=0.6u l=0.13u
X4 A B Y_N VSS sg13_lv_nmos w=0.6u l=0.13u
X5 Y B_N A VSS sg13_lv_nmos w=0.6u l=0.13u
.ends ks_xor2_1
.subckt ks_xor2_1 A A_N B B_N Y Y_N VDD VSS
X0 VDD Y_N Y VDD sg13_lv_pmos w=0.4u l=0.13u
X1 Y_N Y VDD VDD sg13_lv_pmos w=0.4u l=0.13u
X2 A_N B Y VSS sg13_lv_nmos w=0.6u l=0.13u
X3 Y_N B_N A_N VSS sg13_lv_nmos w=0.6u l=0.13u
X4 A B Y_N VSS sg13_lv_nmos w=0.6u l=0.13u
X5 Y B_N A VSS sg13_lv_nmos w=0.6u l=0.13u
.ends ks_xor2_1
