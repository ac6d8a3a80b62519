* INV_1 extracted, delays at one Liberty grid point, tt 1.8 V 25 C

.lib build/models/sky130.lib.spice tt
.include build/extracted/INV_1.spice
.temp 25

* grid point: 20% to 80% input slew 0.1224745 ns, load 0.0095206 pF
.param vdd=1.8
.param ramp={0.1224745e-9/0.6}
.param cload=0.0095206e-12

* supplies
vpwr vpwr 0 {vdd}
vgnd vgnd 0 0

* straight ramps on A, up at 1 ns and down at 3 ns
va a 0 pwl(0 0 1e-9 0 {1e-9+ramp} {vdd} 3e-9 {vdd} {3e-9+ramp} 0)

* cell with its wells on the rails, and the load
xdut a y vgnd vgnd vpwr vpwr INV_1
cload y 0 {cload}

.tran 1p 5n 0 1p

* 50% to 50%
.meas tran tpd_fall trig v(a) val=0.9 rise=1 targ v(y) val=0.9 fall=1
.meas tran tpd_rise trig v(a) val=0.9 fall=1 targ v(y) val=0.9 rise=1
.meas tran tpd_fall_ns param='tpd_fall*1e9'
.meas tran tpd_rise_ns param='tpd_rise*1e9'
.end
