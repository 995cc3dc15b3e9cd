* agstix_case_1 as Magic would extract it, each finger a device of its own
.subckt agstix_case_1 Y A VDD VSS
X0 Y A VDD VDD sg13_lv_pmos ad=0.5p pd=3u as=0.4p ps=2.8u w=1u l=0.13u pre_layout=0
X1 VDD A Y VDD sg13_lv_pmos ad=0.4p pd=2.8u as=0p ps=0u w=1u l=0.13u pre_layout=0
X2 Y A VSS VSS sg13_lv_nmos ad=0.2p pd=1.8u as=0.2p ps=1.8u w=0.5u l=0.13u pre_layout=0
Cw0 A VDD 1e-16
Cw1 A VSS 1e-16
Cw2 A Y 5e-17
Cw3 Y VSS 2e-16
Cw4 VDD Y 1e-16
.ends agstix_case_1
