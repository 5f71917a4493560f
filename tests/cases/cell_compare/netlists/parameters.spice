* sg13g2_inv_1 with a parameter on its .subckt line
.subckt sg13g2_inv_1 Y A VDD VSS w=1u
X0 Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u
.ends sg13g2_inv_1
