* DEFF_1 clock-to-Q at ss, falling CLK edge, Q falling into the largest load, on the extracted cell
* CLK is a straight ramp with a 20% to 80% time of 0.1224745 ns and Q drives 0.1812843 pF. The rising
* edge at 1 ns stores D high, Q then has 40 ns to settle, D falls 4 ns before the falling edge at 45 ns,
* and that edge is measured.

.lib build/models/sky130.lib.spice ss
.include build/extracted/DEFF_1.spice
.temp 100

.param vdd=1.6
.param ramp={0.1224745n/0.6}

* supply and the cell
vpwr vpwr 0 {vdd}
xdut clk d q 0 0 vpwr vpwr DEFF_1
cload q 0 0.1812843p

vclk clk 0 pwl(0 0 1n 0 {1n+ramp} {vdd} 45n {vdd} {45n+ramp} 0)
vd d 0 pwl(0 {vdd} 41n {vdd} 41.02n 0)

.tran 1p 60n 0 1p

.meas tran q_before find v(q) at=45n
.meas tran tcq trig v(clk) val={vdd/2} fall=1 targ v(q) val={vdd/2} fall=1
.meas tran tcq_ns param='tcq*1e9'
.meas tran q_end find v(q) at=60n
.end
