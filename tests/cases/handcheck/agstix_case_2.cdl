* Hand-check test buffer: two one-finger stages joined by the inner node

.SUBCKT agstix_case_2
+ X A VDD VSS
*.PININFO X:O A:I VDD:B VSS:B

xp_first
+ inner A VDD VDD
+ sg13_lv_pmos
+ w='1000n' l='130n' ng='1' m='1'

xn_first
+ inner A VSS VSS
+ sg13_lv_nmos
+ w='500n' l='130n' ng='1' m='1'

xp_output
+ X inner VDD VDD
+ sg13_lv_pmos
+ w='1000n' l='130n' ng='1' m='1'

xn_output
+ X inner VSS VSS
+ sg13_lv_nmos
+ w='500n' l='130n' ng='1' m='1'

.ENDS
