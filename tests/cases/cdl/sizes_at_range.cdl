* ks_case_1: sizes at both ends of the range the reader takes

.SUBCKT ks_case_1 A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
MN0 Y A VSS VSS sg13_lv_nmos m=1 w=100u l=10n ng=1
MP0 Y A VDD VDD sg13_lv_pmos m=1 w=1e-4 l=1e-8 ng=1
.ENDS
