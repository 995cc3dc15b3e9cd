* The kit's form with an NMOS of 0.742 um, off the 5 nm grid

.SUBCKT case_inv Y A VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
MP0 Y A VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MN0 Y A VSS VSS sg13_lv_nmos m=1 w=0.742u l=130.00n ng=1
.ENDS
