* ks_ppg_1: counting case of four transistors, one device at m=2 and one at ng=2

.SUBCKT ks_ppg_1 A X PP VDD VSS
*.PININFO A:I X:I PP:O VDD:B VSS:B
MN0 PP X A VSS sg13_lv_nmos m=1 w=600.00n l=130.00n ng=1
MN1 PP A VSS VSS sg13_lv_nmos m=2 w=400.00n l=130.00n ng=1
MP0 PP A VDD VDD sg13_lv_pmos m=1 w=800.00n l=130.00n ng=2
.ENDS
