* ks_xor2_1: counting case with the RPL XOR2 network

.SUBCKT ks_xor2_1 A A_N B B_N Y Y_N VDD VSS
*.PININFO A:I A_N:I B:I B_N:I Y:O Y_N:O VDD:B VSS:B
MN0 Y B_N A VSS sg13_lv_nmos m=1 w=600.00n l=130.00n ng=1
MN1 Y B A_N VSS sg13_lv_nmos m=1 w=600.00n l=130.00n ng=1
MN2 Y_N B_N A_N VSS sg13_lv_nmos m=1 w=600.00n l=130.00n ng=1
MN3 Y_N B A VSS sg13_lv_nmos m=1 w=600.00n l=130.00n ng=1
MP0 Y Y_N VDD VDD sg13_lv_pmos m=1 w=400.00n l=130.00n ng=1
MP1 Y_N Y VDD VDD sg13_lv_pmos m=1 w=400.00n l=130.00n ng=1
.ENDS
