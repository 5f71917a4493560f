* Subcircuit lines, one continued, one with parameters
.SUBCKT cell_long Z A B
+ C VDD VSS
M0 Z A VSS VSS nch w=1u l=0.13u
.ENDS
.subckt cell_param Y A VDD VSS w=1u
.ends
