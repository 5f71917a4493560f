* sg13g2_inv_1 with its ports and no devices
.subckt sg13g2_inv_1 Y A VDD VSS
Cw0 A VSS 1e-16
.ends sg13g2_inv_1
