* A width with a unit the reader does not take

.SUBCKT case_inv Y A VDD VSS
*.PININFO Y:O A:I VDD:B VSS:B
xp Y A VDD VDD sg13_lv_pmos w='1120n' l='130n' ng='1' m='1'
xn Y A VSS VSS sg13_lv_nmos w='0.74um' l='130n' ng='1' m='1'
.ENDS
