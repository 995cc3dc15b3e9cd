* agstix_inv_1 with a capacitor to a net that is no port and no device terminal
.subckt agstix_inv_1 Y A VDD VSS
X0 Y A VDD VDD sg13_lv_pmos ad=0.3808p pd=2.92u as=0.3808p ps=2.92u w=1.12u l=0.13u pre_layout=0
X1 Y A VSS VSS sg13_lv_nmos ad=0.2516p pd=2.16u as=0.2516p ps=2.16u w=0.74u l=0.13u pre_layout=0
Cw0 A VDD 9.749e-17
Cw1 A stray 1e-17
.ends agstix_inv_1
