*********************************************************
*** kpex.spice with a resistor, which the CC mode never writes
*********************************************************

.SUBCKT agstix_probe_2 VDD X A VSS
X$1 \$2 A VSS VSS sg13_lv_nmos w=5.55e-07 l=1.3e-07 as=1.887e-13 ad=1.0545e-13
+ ps=1.79e-06 pd=9.35e-07
X$2 X \$2 VSS VSS sg13_lv_nmos w=7.4e-07 l=1.3e-07 as=1.406e-13 ad=2.516e-13
R1 X VSS 100
X$3 \$2 A VDD VDD sg13_lv_pmos w=8.4e-07 l=1.3e-07 as=2.856e-13 ad=2.856e-13
+ ps=2.36e-06 pd=2.36e-06
X$4 X \$2 VDD VDD sg13_lv_pmos w=1.12e-06 l=1.3e-07 as=3.808e-13 ad=3.808e-13
+ ps=2.92e-06 pd=2.92e-06
Cext_1 \$2 A 0.2f
Cext_2 \$2 VSS 0.4f
Cext_3 \$2 X 0.5f
Cext_4 A VDD 0.1f
Cext_5 A VSS 150a
Cext_7 VDD VSS 0.25f
Cext_8 VSS X 3e-16
.ENDS agstix_probe_2
