* Y = !(A1 A2 A3 + B + C), one finger per device
* NMOS: the stack Y, A1, A3, A2 to VSS beside B and C. PMOS: A1, A2, A3 in parallel, then C, then B in series from VDD to Y.
.subckt aoi311 A1 A2 A3 B C Y VDD VSS
*.PININFO A1:I A2:I A3:I B:I C:I Y:O VDD:B VSS:B
MNA1 Y  A1 n1  VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
MNA3 n1 A3 n2  VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
MNA2 n2 A2 VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
MNB  Y  B  VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
MNC  Y  C  VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
MPA1 pa A1 VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
MPA2 pa A2 VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
MPA3 pa A3 VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
MPC  pc C  pa  VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
MPB  Y  B  pc  VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
.ends
