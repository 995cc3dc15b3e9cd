* Test input for the characteriser: an inverter whose output is held low by an NMOS that is always on
.subckt agstix_inv_1 Y A VDD VSS
X0 inner A VDD VDD sg13_lv_pmos w=1.12u l=0.13u
X1 inner A VSS VSS sg13_lv_nmos w=0.74u l=0.13u
X2 Y VDD VSS VSS sg13_lv_nmos w=5u l=0.13u
.ends agstix_inv_1
