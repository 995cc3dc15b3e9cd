*********************************************************
*** kpex.spice without its capacitors
*********************************************************

.SUBCKT agstix_probe_2 VDD X A VSS
X$1 \$2 A VSS VSS sg13_lv_nmos w=5.55e-07 l=1.3e-07 as=1.887e-13 ad=1.0545e-13
+ ps=1.79e-06 pd=9.35e-07
X$2 X \$2 VSS VSS sg13_lv_nmos w=7.4e-07 l=1.3e-07 as=1.406e-13 ad=2.516e-13
+ ps=1.12e-06 pd=2.16e-06
X$3 \$2 A VDD VDD sg13_lv_pmos w=8.4e-07 l=1.3e-07 as=2.856e-13 ad=2.856e-13
+ ps=2.36e-06 pd=2.36e-06
X$4 X \$2 VDD VDD sg13_lv_pmos w=1.12e-06 l=1.3e-07 as=3.808e-13 ad=3.808e-13
+ ps=2.92e-06 pd=2.92e-06
.ENDS agstix_probe_2
