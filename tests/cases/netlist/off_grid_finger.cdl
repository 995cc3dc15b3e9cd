* A PMOS of 5.625 um in six fingers, 0.9375 um each, off the 5 nm grid

.SUBCKT case_inv Y A VDD VSS
*.PININFO Y:O A:I VDD:B VSS:B
xp Y A VDD VDD sg13_lv_pmos w='5.625u' l='130n' ng='6' m='1'
xn Y A VSS VSS sg13_lv_nmos w='4440n' l='130n' ng='6' m='1'
.ENDS
