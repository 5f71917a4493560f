* ks_case_1: inverter whose pMOS is one device of two fingers

.SUBCKT ks_case_1 A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
MN0 Y A VSS VSS sg13_lv_nmos m=1 w=600.00n l=130.00n ng=1
MP0 Y A VDD VDD sg13_lv_pmos m=1 w=800.00n l=130.00n ng=2
.ENDS
