* A subcircuit whose first body line holds no parameters
.subckt ks_tapfill_1 VDD VSS
Cw0 VDD VSS 1.0e-16
.ends ks_tapfill_1
