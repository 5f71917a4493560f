* ks_xor2_1: schematic cut off inside a device line

.SUBCKT ks_xor2_1 A A_N B B_N Y Y_N VDD VSS
*.PININFO A:I A_N:I B:I B_N:I Y:O Y_N:O VDD:B VSS:B
MN0 Y B_N A VSS sg13_lv_nmos m=1 w=600.00n l=130.00n ng=1
MN1 Y B
