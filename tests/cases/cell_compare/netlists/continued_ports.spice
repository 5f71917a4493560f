* sg13g2_xor2_1 with its ports continued on a second line
.subckt sg13g2_xor2_1 X A
+ B VDD VSS
X0 X A VSS VSS sg13_lv_nmos w=0.74u l=0.13u
.ends sg13g2_xor2_1
