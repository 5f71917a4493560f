* ks_narrow_1: placement case with a device below the contacted minimum width

.SUBCKT ks_narrow_1 A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
MN0 Y A VSS VSS sg13_lv_nmos m=1 w=295.00n l=130.00n ng=1
.ENDS
