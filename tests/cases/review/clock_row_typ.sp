* Clock row probe: agstix_clkbuf_8 rise and fall delay and output slew at 8 x C1 and the reference slew, typ corner
.lib cornerMOSlv.lib mos_tt
* the clock-row target copies the netlist under test, extracted or schematic, into the run folder
.include agstix_clkbuf_8.spice
.param vdd=1.2 load={8*23.4f} ramp={96.6p/0.6}
.csparam half={vdd/2} low={0.2*vdd} high={0.8*vdd}
.temp 25
.options method=gear reltol=1e-4

vdd vdd 0 {vdd}
va a 0 pwl(0 0 100p 0 {100p+ramp} {vdd} 2n {vdd} {2n+ramp} 0)
xclock x a vdd 0 agstix_clkbuf_8
cload x 0 {load}

.control
set num_threads=1
tran 1p 4n

* A measurement that does not trigger leaves its vector alone, so each starts below zero and the run stops on one still there.
foreach result rise_delay fall_delay rise_slew fall_slew
  let $result = -1
end

* delays, 50 % to 50 %
meas tran rise_delay trig v(a) val=$&half rise=1 targ v(x) val=$&half rise=1
meas tran fall_delay trig v(a) val=$&half fall=1 targ v(x) val=$&half fall=1

* output slews, 20 % to 80 %
meas tran rise_slew trig v(x) val=$&low rise=1 targ v(x) val=$&high rise=1
meas tran fall_slew trig v(x) val=$&high fall=1 targ v(x) val=$&low fall=1

foreach result rise_delay fall_delay rise_slew fall_slew
  if $result < 0
    echo clock_row: $result did not trigger
    quit 1
  end
end

* imbalance, over the larger delay
if rise_delay > fall_delay
  let larger = rise_delay
else
  let larger = fall_delay
end
let imbalance = abs(rise_delay - fall_delay) / larger
print rise_delay fall_delay imbalance rise_slew fall_slew
.endc
.end
