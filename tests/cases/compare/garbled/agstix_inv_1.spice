* Test input for the comparison: an extraction cut off in the middle of a device line
.subckt agstix_inv_1 Y A VDD VSS
X0 Y A VDD VDD sg13_lv_pmos ad=0.3808p pd=2.92u as=0.3808p ps=2.92u w=1.12u l=0.13u pre_layout=0
X1 Y A VSS VSS sg13_lv_nm
