* ks_regen_1: single-rail to dual-rail converter

.SUBCKT ks_regen_1 A Y Y_N VDD VSS
*.PININFO A:I Y:O Y_N:O VDD:B VSS:B
* input inverter
MN0 A_I A VSS VSS sg13_lv_nmos m=1 w=400.00n l=130.00n ng=1
MP0 A_I A VDD VDD sg13_lv_pmos m=1 w=600.00n l=130.00n ng=1
* pull-downs and REGEN pair
MN1 Q_N A VSS VSS sg13_lv_nmos m=1 w=600.00n l=130.00n ng=1
MN2 Q A_I VSS VSS sg13_lv_nmos m=1 w=600.00n l=130.00n ng=1
MP1 Q Q_N VDD VDD sg13_lv_pmos m=1 w=400.00n l=130.00n ng=1
MP2 Q_N Q VDD VDD sg13_lv_pmos m=1 w=400.00n l=130.00n ng=1
* output inverters
MN3 Y Q_N VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MP3 Y Q_N VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MN4 Y_N Q VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MP4 Y_N Q VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
.ENDS
