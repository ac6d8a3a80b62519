* DIGOTA sign-channel loop of the routed block, from its own extraction, both inputs at VDD/2
* A corner deck sets .lib, vdd and .temp and includes this file.

.include build/block/loop/ritile_block.spice

.options seed=1

* supplies and common-mode inputs
vpwr vpwr 0 {vdd}
vtie VDD vpwr 0
vgnd VSS 0 0
vinp in_p 0 {vdd/2}
vinm in_n 0 {vdd/2}

* PD is held low through the switch for the operating point and released at 0.2 ns
vhold hold 0 pwl(0 1 0.2n 1 0.25n 0)
shold pd VSS hold 0 release
.model release sw vt=0.5 vh=0.1 ron=10 roff=1e13

.save v(vpwr) v(pd) v(mul_p) v(mul_n) v(mul_p_bar) v(mul_n_bar)

.include benches/loop_period.sp
.end
