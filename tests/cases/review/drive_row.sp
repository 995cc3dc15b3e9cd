* Drive row probe: agstix_inv_6 against sg13g2_inv_8, both extracted, at 6 x C1 and 8 x C1
.lib cornerMOSlv.lib mos_tt
.include ../../build/extracted/agstix_inv_6.spice
.include ../../build/extracted/sg13g2_inv_8.spice
.include ../../build/extracted/sg13g2_inv_4.spice
.param vdd=1.2 c1=23.4f ramp={96.6p/0.6}
.temp 25
.options method=gear reltol=1e-4

vdd vdd 0 {vdd}
va a 0 pwl(0 0 100p 0 {100p+ramp} {vdd} 2n {vdd} {2n+ramp} 0)

* same input ramp into each cell
xours6 y6 a vdd 0 agstix_inv_6
xkit8at6 y8 a vdd 0 sg13g2_inv_8
xkit8at8 y88 a vdd 0 sg13g2_inv_8
xkit4at6 y4 a vdd 0 sg13g2_inv_4
cours6 y6 0 {6*c1}
ckit8at6 y8 0 {6*c1}
ckit8at8 y88 0 {8*c1}
ckit4at6 y4 0 {6*c1}

.control
set num_threads=1
tran 1p 4n
let half = 0.6
meas tran ours6_fall trig v(a) val=half rise=1 targ v(y6) val=half fall=1
meas tran ours6_rise trig v(a) val=half fall=1 targ v(y6) val=half rise=1
meas tran kit8_at6_fall trig v(a) val=half rise=1 targ v(y8) val=half fall=1
meas tran kit8_at6_rise trig v(a) val=half fall=1 targ v(y8) val=half rise=1
meas tran kit8_at8_fall trig v(a) val=half rise=1 targ v(y88) val=half fall=1
meas tran kit8_at8_rise trig v(a) val=half fall=1 targ v(y88) val=half rise=1
meas tran kit4_at6_fall trig v(a) val=half rise=1 targ v(y4) val=half fall=1
meas tran kit4_at6_rise trig v(a) val=half fall=1 targ v(y4) val=half rise=1
.endc
.end
