* DEFF_1 clock-to-Q at a falling and a rising edge, with its slews and supply charge

.param ramp={0.1224745n/0.6}
.param data_ramp=50p

* supplies
vpwr vpwr 0 {vdd}
vgnd vgnd 0 0

* CLK rises at 0.5 ns, falls at 1.5 ns and rises at 2.5 ns. D rises at 1 ns and
* falls at 2 ns, so that Q rises after the falling edge and falls after the
* second rising edge, whatever its level at the start.
vclk clk 0 pwl(0 0 0.5n 0 {0.5n+ramp} {vdd} 1.5n {vdd} {1.5n+ramp} 0 2.5n 0 {2.5n+ramp} {vdd})
vd d 0 pwl(0 0 1n 0 {1n+data_ramp} {vdd} 2n {vdd} {2n+data_ramp} 0)

* cell with its wells on the rails, and the load
xdut clk d q vgnd vgnd vpwr vpwr DEFF_1
cload q 0 9.5206f

.tran 1p 3.5n 0 1p

* clock to Q at 50%, slews from 20% to 80%
.meas tran tcq_falling_edge_q_rise trig v(clk) val={vdd/2} fall=1 targ v(q) val={vdd/2} rise=last
.meas tran tcq_rising_edge_q_fall trig v(clk) val={vdd/2} rise=2 targ v(q) val={vdd/2} fall=last
.meas tran slew_q_rise trig v(q) val={0.2*vdd} rise=last targ v(q) val={0.8*vdd} rise=last
.meas tran slew_q_fall trig v(q) val={0.8*vdd} fall=last targ v(q) val={0.2*vdd} fall=last

* supply charge over the three edges, and Q at the end
.meas tran supply_charge integ i(vpwr) from=0.2n to=3.5n
.meas tran q_end find v(q) at=3.5n
.end
