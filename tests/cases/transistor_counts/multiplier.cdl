* ks_case_1: inverter whose pMOS is two devices in parallel

.SUBCKT ks_case_1 A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
MN0 Y A VSS VSS sg13_lv_nmos m=1 w=600.00n l=130.00n ng=1
MP0 Y A VDD VDD sg13_lv_pmos m=2 w=400.00n l=130.00n ng=1
.ENDS
