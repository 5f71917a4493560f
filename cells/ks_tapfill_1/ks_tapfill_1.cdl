* ks_tapfill_1: substrate and well tie with fill

.SUBCKT ks_tapfill_1 VDD VSS
*.PININFO VDD:B VSS:B
.ENDS
