* ks_ppg_1: single-rail Booth partial-product generator

.SUBCKT ks_ppg_1 A A_N B B_N X X2 NEG NEG_N PP VDD VSS
*.PININFO A:I A_N:I B:I B_N:I X:I X2:I NEG:I NEG_N:I PP:O VDD:B VSS:B
* selection, A and B and their complements are pass inputs, X and X2 gate inputs
MN0 M X A VSS sg13_lv_nmos m=1 w=600.00n l=130.00n ng=1
MN1 M_N X A_N VSS sg13_lv_nmos m=1 w=600.00n l=130.00n ng=1
MN2 M X2 B VSS sg13_lv_nmos m=1 w=600.00n l=130.00n ng=1
MN3 M_N X2 B_N VSS sg13_lv_nmos m=1 w=600.00n l=130.00n ng=1
* zero digit, taken when X and X2 are both low
MP2 Z X VDD VDD sg13_lv_pmos m=1 w=600.00n l=130.00n ng=1
MP3 M_N X2 Z VDD sg13_lv_pmos m=1 w=600.00n l=130.00n ng=1
MN4 M M_N VSS VSS sg13_lv_nmos m=1 w=400.00n l=130.00n ng=1
* REGEN pair of the selected product
MP0 M M_N VDD VDD sg13_lv_pmos m=1 w=400.00n l=130.00n ng=1
MP1 M_N M VDD VDD sg13_lv_pmos m=1 w=400.00n l=130.00n ng=1
* negation, NEG and NEG_N are pass inputs steered by the restored pair
MN5 Q M NEG VSS sg13_lv_nmos m=1 w=600.00n l=130.00n ng=1
MN6 Q M_N NEG_N VSS sg13_lv_nmos m=1 w=600.00n l=130.00n ng=1
MN7 Q_N M NEG_N VSS sg13_lv_nmos m=1 w=600.00n l=130.00n ng=1
MN8 Q_N M_N NEG VSS sg13_lv_nmos m=1 w=600.00n l=130.00n ng=1
* REGEN pair of the negated product
MP4 Q Q_N VDD VDD sg13_lv_pmos m=1 w=400.00n l=130.00n ng=1
MP5 Q_N Q VDD VDD sg13_lv_pmos m=1 w=400.00n l=130.00n ng=1
* output inverter, two fingers each
MN9 PP Q VSS VSS sg13_lv_nmos m=1 w=1.48u l=130.00n ng=2
MP6 PP Q VDD VDD sg13_lv_pmos m=1 w=2.24u l=130.00n ng=2
.ENDS
