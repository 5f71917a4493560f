* ks_case_1: schematic with an input pair, an output and an inout

.SUBCKT ks_case_1 A B Y Z VDD VSS
*.PININFO A:I B:I Y:O Z:B VDD:B VSS:B
MN0 Y A Z VSS sg13_lv_nmos m=1 w=600.00n l=130.00n ng=1
MP0 Y B VDD VDD sg13_lv_pmos m=1 w=400.00n l=130.00n ng=1
.ENDS
