* ks_badpin_1: frame case with its signal pin off the pin grid

.SUBCKT ks_badpin_1 A VDD VSS
*.PININFO A:I VDD:B VSS:B
.ENDS
