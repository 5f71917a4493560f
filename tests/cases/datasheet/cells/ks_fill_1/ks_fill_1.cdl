* ks_fill_1: datasheet case

.SUBCKT ks_fill_1 VDD VSS
*.PININFO VDD:B VSS:B
.ENDS
