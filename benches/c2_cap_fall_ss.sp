* C2_1 extracted, A's input charge as A falls with B low and Y starting low, ss 1.6 V 100 C

.lib build/models/sky130.lib.spice ss
.include build/extracted/C2_1.spice
.temp 100

* 20% to 80% input slew 0.1224745 ns, outputs unloaded
.param vdd=1.6
.param ramp={0.1224745e-9/0.6}

* supplies
vpwr vpwr 0 {vdd}
vgnd vgnd 0 0

* B low, A high so that Y floats, then A falls at 1 ns and drives Y up
va a 0 pwl(0 {vdd} 1e-9 {vdd} {1e-9+ramp} 0)
vb b 0 0

* cell with its wells on the rails, Y starting low
xdut a b y vgnd vgnd vpwr vpwr C2_1
.ic v(y)=0

* a second copy on the same edge with Y starting high, where nothing switches
vastill astill 0 pwl(0 {vdd} 1e-9 {vdd} {1e-9+ramp} 0)
xstill astill b ystill vgnd vgnd vpwr vpwr C2_1
.ic v(ystill)={vdd}

.tran 1p 5n 0 1p

* charge into A's source over the edge, and Y having reached VDD
.meas tran qa integ i(va) from=0.5n to=5n
.meas tran y_end find v(y) at=5n
.meas tran cap_pf param='qa/vdd*1e12'
.meas tran qstill integ i(vastill) from=0.5n to=5n
.meas tran cap_still_pf param='qstill/vdd*1e12'
.end
