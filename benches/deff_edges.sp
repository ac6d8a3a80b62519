* DEFF_1 capture at rising and falling clock edges

.param ramp={0.1224745n/0.6}
.param high={0.8*vdd}
.param low={0.2*vdd}

* supplies, the cell and its load
vpwr vpwr 0 {vdd}
vgnd vgnd 0 0
xdut clk d q vgnd vgnd vpwr vpwr DEFF_1
cload q 0 9.5206f

* CLK rises at 2, 12 and 22 ns and falls at 7, 17 and 27 ns
vclk clk 0 pwl(0 0 2n 0 {2n+ramp} {vdd} 7n {vdd} {7n+ramp} 0 12n 0 {12n+ramp} {vdd}
+ 17n {vdd} {17n+ramp} 0 22n 0 {22n+ramp} {vdd} 27n {vdd} {27n+ramp} 0)

* The edge at 2 ns sets Q low. The falling edge at 7 ns and the rising edge at
* 22 ns must raise Q, the rising edge at 12 ns and the falling edge at 27 ns must
* lower it, and the falling edge at 17 ns keeps Q low so that the directions
* swap between the two pairs. D settles at least 1 ns before every edge and
* moves 2 ns after it, towards the next edge's value or, after 12 ns, in a
* pulse that ends before 17 ns.
vd d 0 pwl(0 0 4n 0 {4n+ramp} {vdd} 9n {vdd} {9n+ramp} 0 14n 0 {14n+ramp} {vdd}
+ 15.7n {vdd} {15.7n+ramp} 0 19n 0 {19n+ramp} {vdd} 24n {vdd} {24n+ramp} 0 29n 0 {29n+ramp} {vdd})

.tran 1p 31n 0 1p

* Q 1.5 ns after each tested edge, before D moves
.meas tran q_rise12 find v(q) at=13.5n
.meas tran q_rise22 find v(q) at=23.5n
.meas tran q_fall7 find v(q) at=8.5n
.meas tran q_fall27 find v(q) at=28.5n

* Q 3.5 ns after each tested edge, with D at the other level for 1.3 ns
.meas tran held_rise12 find v(q) at=15.5n
.meas tran held_rise22 find v(q) at=25.5n
.meas tran held_fall7 find v(q) at=10.5n
.meas tran held_fall27 find v(q) at=30.5n

* one point for each edge type that took every new D and held it
.meas tran rising_ok param='(q_rise12 < low) && (held_rise12 < low) && (q_rise22 > high) && (held_rise22 > high)'
.meas tran falling_ok param='(q_fall7 > high) && (held_fall7 > high) && (q_fall27 < low) && (held_fall27 < low)'
.meas tran edges_captured param='rising_ok + falling_ok'
.end
