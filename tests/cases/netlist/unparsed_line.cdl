* A resistor line inside the subcircuit

.SUBCKT case_inv Y A VDD VSS
*.PININFO Y:O A:I VDD:B VSS:B
xp Y A VDD VDD sg13_lv_pmos w='1120n' l='130n' ng='1' m='1'
R1 Y VSS 1k
.ENDS
