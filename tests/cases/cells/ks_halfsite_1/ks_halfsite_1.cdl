* ks_halfsite_1: frame case of one and a half sites

.SUBCKT ks_halfsite_1 VDD VSS
*.PININFO VDD:B VSS:B
.ENDS
