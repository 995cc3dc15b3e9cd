* Hand-check test inverter: a two-finger PMOS over a one-finger NMOS

.SUBCKT agstix_case_1
+ Y A VDD VSS
*.PININFO Y:O A:I VDD:B VSS:B

xp
+ Y A VDD VDD
+ sg13_lv_pmos
+ w='2000n' l='130n' ng='2' m='1'

xn
+ Y A VSS VSS
+ sg13_lv_nmos
+ w='500n' l='130n' ng='1' m='1'

.ENDS
