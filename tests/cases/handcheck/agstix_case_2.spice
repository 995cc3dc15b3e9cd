* agstix_case_2 as Magic would extract it
.subckt agstix_case_2 X A VDD VSS
X0 inner A VDD VDD sg13_lv_pmos ad=0.5p pd=3u as=0.5p ps=3u w=1u l=0.13u pre_layout=0
X1 inner A VSS VSS sg13_lv_nmos ad=0.2p pd=1.8u as=0.2p ps=1.8u w=0.5u l=0.13u pre_layout=0
X2 X inner VDD VDD sg13_lv_pmos ad=0.5p pd=3u as=0.5p ps=3u w=1u l=0.13u pre_layout=0
X3 X inner VSS VSS sg13_lv_nmos ad=0.2p pd=1.8u as=0.2p ps=1.8u w=0.5u l=0.13u pre_layout=0
Cw0 A VDD 1e-16
Cw1 A inner 5e-17
Cw2 A X 1e-18
Cw3 inner VSS 2e-16
Cw4 inner X 4e-17
Cw5 X VSS 3e-16
.ends agstix_case_2
