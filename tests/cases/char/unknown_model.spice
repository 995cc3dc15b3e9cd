* Test input for the characteriser: an inverter on a device model that the kit does not have
.subckt agstix_inv_1 Y A VDD VSS
X0 Y A VDD VDD sg13_lv_nonesuch w=1.12u l=0.13u
X1 Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u
.ends agstix_inv_1
