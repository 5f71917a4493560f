* ks_buf_1: datasheet case

.SUBCKT ks_buf_1 A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
MN0 N A VSS VSS sg13_lv_nmos m=1 w=600.00n l=130.00n ng=1
MP0 N A VDD VDD sg13_lv_pmos m=1 w=400.00n l=130.00n ng=1
MN1 Y N VSS VSS sg13_lv_nmos m=1 w=600.00n l=130.00n ng=1
MP1 Y N VDD VDD sg13_lv_pmos m=1 w=400.00n l=130.00n ng=1
.ENDS
