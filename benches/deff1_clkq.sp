* DEFF_1 clock-to-Q at tt on the extracted cell, a deck written by hand
* CLK is a straight ramp with a 20% to 80% time of 0.1224745 ns, Q drives 9.5206 fF,
* and D settles 1.5 ns before each edge. The clock edges alternate every 4 ns from 2 ns,
* so that Q rises and falls once at a rising edge and once at a falling edge.

.lib build/models/sky130.lib.spice tt
.include build/extracted/DEFF_1.spice
.temp 25

.param vdd=1.8
.param ramp={0.1224745n/0.6}

* supply and the cell
vpwr vpwr 0 {vdd}
xdut clk d q 0 0 vpwr vpwr DEFF_1
cload q 0 9.5206f

* CLK rises at 2, 10, 18 and 26 ns and falls at 6, 14 and 22 ns
vclk clk 0 pwl(0 0 2n 0 {2n+ramp} {vdd} 6n {vdd} {6n+ramp} 0 10n 0 {10n+ramp} {vdd}
+ 14n {vdd} {14n+ramp} 0 18n 0 {18n+ramp} {vdd} 22n {vdd} {22n+ramp} 0 26n 0 {26n+ramp} {vdd})
* D is high for the edges at 10 and 22 ns only
vd d 0 pwl(0 0 8.5n 0 8.55n {vdd} 12.5n {vdd} 12.55n 0 20.5n 0 20.55n {vdd} 24.5n {vdd} 24.55n 0)

.tran 1p 30n 0 1p

* 50% to 50%, in the order of the edges
.meas tran tcq_rising_edge_q_rise trig v(clk) val=0.9 rise=2 targ v(q) val=0.9 rise=1
.meas tran tcq_falling_edge_q_fall trig v(clk) val=0.9 fall=2 targ v(q) val=0.9 fall=1
.meas tran tcq_falling_edge_q_rise trig v(clk) val=0.9 fall=3 targ v(q) val=0.9 rise=2
.meas tran tcq_rising_edge_q_fall trig v(clk) val=0.9 rise=4 targ v(q) val=0.9 fall=2
.meas tran tcq_rising_edge_q_rise_ns param='tcq_rising_edge_q_rise*1e9'
.meas tran tcq_falling_edge_q_fall_ns param='tcq_falling_edge_q_fall*1e9'
.meas tran tcq_falling_edge_q_rise_ns param='tcq_falling_edge_q_rise*1e9'
.meas tran tcq_rising_edge_q_fall_ns param='tcq_rising_edge_q_fall*1e9'
.end
