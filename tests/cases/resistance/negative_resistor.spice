* agstix_probe_1 with a resistance that is negative, written for the resistance tests
.subckt agstix_probe_1 Y A VDD VSS
X0 Y__drain A VDD VDD sg13_lv_pmos ad=0.3808p pd=2.92u as=0.3808p ps=2.92u w=1.12u l=0.13u pre_layout=0
X1 Y__drain A VSS VSS sg13_lv_nmos ad=0.2516p pd=2.16u as=0.2516p ps=2.16u w=0.74u l=0.13u pre_layout=0
Cw0 A Y__drain 9e-17
Rw0 Y__drain Y -12.5
.ends agstix_probe_1
