* DEFF_1 setup at the rising CLK edge at tt, one D offset per run

.lib build/models/sky130.lib.spice tt
.include build/extracted/DEFF_1.spice
.temp 25

* D 50% point ahead of the CLK 50% point, and D rising (1) or falling (0)
.param offset=2n
.param d_rise=1

.param vdd=1.8
.param clk_ramp={0.1224745n/0.6}
.param d_ramp={0.1224745n/0.6}
.param t_edge=4n
.param t_clk50={t_edge+clk_ramp/2}
.param t_d={t_clk50-offset-d_ramp/2}
.param d_start={vdd*(1-d_rise)}
.param d_end={vdd*d_rise}

* supply and the cell
vpwr vpwr 0 {vdd}
xdut clk d q 0 0 vpwr vpwr DEFF_1
cload q 0 9.5206f

* the falling edge at 1 ns stores the opposite of the new D
vclk clk 0 pwl(0 {vdd} 1n {vdd} {1n+clk_ramp} 0 {t_edge} 0 {t_edge+clk_ramp} {vdd})
vd d 0 pwl(0 {d_start} {t_d} {d_start} {t_d+d_ramp} {d_end})

* Q in the sense of D, so that a capture always rises
bcapture capture 0 v=d_rise*v(q)+(1-d_rise)*(vdd-v(q))

.tran 1p {t_clk50+2.5n} 0 1p

.meas tran tcq trig v(clk) val={vdd/2} rise=1 targ v(capture) val={vdd/2} td={t_edge} rise=last
.meas tran tcq_ns param='tcq*1e9'
.meas tran q_end find v(q) at={t_clk50+2n}
.end
