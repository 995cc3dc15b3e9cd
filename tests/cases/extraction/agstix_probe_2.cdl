* agstix_probe_2, a buffer in the form of Hdl21's SPICE export, written for the extraction tests

.SUBCKT agstix_probe_2
+ X A VDD VSS 
*.PININFO X:O A:I VDD:B VSS:B

xp_first
+ inner A VDD VDD 
+ sg13_lv_pmos
+ w='1680n' l='130n' ng='2' m='1' 

xn_first
+ inner A VSS VSS 
+ sg13_lv_nmos
+ w='1110n' l='130n' ng='2' m='1' 

xp_output
+ X inner VDD VDD 
+ sg13_lv_pmos
+ w='1120n' l='130n' ng='1' m='1' 

xn_output
+ X inner VSS VSS 
+ sg13_lv_nmos
+ w='740n' l='130n' ng='1' m='1' 

.ENDS
