* ks_nodesc_1: datasheet case without a cell description

.SUBCKT ks_nodesc_1 VDD VSS
*.PININFO VDD:B VSS:B
.ENDS
