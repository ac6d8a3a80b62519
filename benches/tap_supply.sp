* TAP static supply current and decoupling capacitance

.param dv=0.01

* supplies, with a small ramp on VPWR after the operating point
vpwr vpwr 0 pwl(0 {vdd} 1n {vdd} 2n {vdd+dv} 4n {vdd+dv})
vgnd vgnd 0 0

* cell with its wells on the rails
xdut vgnd vgnd vpwr vpwr TAP

.tran 5p 4n

* The static current is read at t = 0, which is the operating point itself.
* Later flat stretches carry integration residue near 1e-19 A, of either sign.
.meas tran supply_pa find par('-1e12*i(vpwr)') at=0

* charge over swing, less leakage
.meas tran charge integ par('-i(vpwr)') from=1n to=4n
.meas tran decap_ff param='1e15*(charge - supply_pa*1e-12*3e-9)/dv'
.end
