* C2_1 delay, slew and supply charge with A and B switching together

.param ramp={0.1224745n/0.6}

* supplies
vpwr vpwr 0 {vdd}
vgnd vgnd 0 0

* A and B rise at 0.5 ns and fall at 2 ns
va a 0 pwl(0 0 0.5n 0 {0.5n+ramp} {vdd} 2n {vdd} {2n+ramp} 0)

* cell with its wells on the rails, and the load
xdut a a y vgnd vgnd vpwr vpwr C2_1
cload y 0 9.5206f

.tran 1p 3.5n 0 1p

* delays at 50%, slews from 20% to 80%
.meas tran tpd_fall trig v(a) val={vdd/2} rise=1 targ v(y) val={vdd/2} fall=1
.meas tran tpd_rise trig v(a) val={vdd/2} fall=1 targ v(y) val={vdd/2} rise=1
.meas tran slew_fall trig v(y) val={0.8*vdd} fall=1 targ v(y) val={0.2*vdd} fall=1
.meas tran slew_rise trig v(y) val={0.2*vdd} rise=1 targ v(y) val={0.8*vdd} rise=1

* supply charge over both edges
.meas tran supply_charge integ i(vpwr) from=0.2n to=3.5n
.end
