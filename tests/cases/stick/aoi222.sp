* Y = !(A1 A2 + B1 B2 + C1 C2), two fingers per device
* NMOS: three series pairs from Y to VSS. PMOS: three parallel pairs in series from VDD to Y.
.subckt aoi222 A1 A2 B1 B2 C1 C2 Y VDD VSS
*.PININFO A1:I A2:I B1:I B2:I C1:I C2:I Y:O VDD:B VSS:B
MNA1 Y  A1 na  VSS sg13_lv_nmos w=1.48u l=0.13u ng=2
MNA2 na A2 VSS VSS sg13_lv_nmos w=1.48u l=0.13u ng=2
MNB1 Y  B1 nb  VSS sg13_lv_nmos w=1.48u l=0.13u ng=2
MNB2 nb B2 VSS VSS sg13_lv_nmos w=1.48u l=0.13u ng=2
MNC1 Y  C1 nc  VSS sg13_lv_nmos w=1.48u l=0.13u ng=2
MNC2 nc C2 VSS VSS sg13_lv_nmos w=1.48u l=0.13u ng=2
MPA1 pa A1 VDD VDD sg13_lv_pmos w=2.24u l=0.13u ng=2
MPA2 pa A2 VDD VDD sg13_lv_pmos w=2.24u l=0.13u ng=2
MPB1 pb B1 pa  VDD sg13_lv_pmos w=2.24u l=0.13u ng=2
MPB2 pb B2 pa  VDD sg13_lv_pmos w=2.24u l=0.13u ng=2
MPC1 Y  C1 pb  VDD sg13_lv_pmos w=2.24u l=0.13u ng=2
MPC2 Y  C2 pb  VDD sg13_lv_pmos w=2.24u l=0.13u ng=2
.ends
