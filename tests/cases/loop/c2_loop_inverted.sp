* DIGOTA sign-channel loop with an inverter after MCswap, both inputs at VDD/2
* The fourth inversion turns the loop into a latch, so c2_loop.sh must report it
* latched. A corner deck sets .lib, vdd and .temp and includes this file.

.include build/extracted/C2_1.spice
.include build/extracted/INV_1.spice

.options seed=1

* supplies and common-mode inputs
vpwr vpwr 0 {vdd}
vgnd vgnd 0 0
vinp inp 0 {vdd/2}
vinm inm 0 {vdd/2}

* The supplies are up from the start. The operating point is taken with PD held
* at 0 V through the switch, which puts MUL+ and MUL- at VDD, and the switch
* opens at 0.2 ns, so every run starts from the same state.
vhold hold 0 pwl(0 1 0.2n 1 0.25n 0)
shold pd vgnd hold 0 release
.model release sw vt=0.5 vh=0.1 ron=10 roff=1e13

* input C-elements, inverters, and MCswap with an inverter to PD
xcp inp pd mulp vgnd vgnd vpwr vpwr C2_1
xcm inm pd mulm vgnd vgnd vpwr vpwr C2_1
xip mulp mulpb vgnd vgnd vpwr vpwr INV_1
xim mulm mulmb vgnd vgnd vpwr vpwr INV_1
xswap mulpb mulmb swap vgnd vgnd vpwr vpwr C2_1
xipd swap pd vgnd vgnd vpwr vpwr INV_1

.save v(vpwr) v(pd) v(mulp) v(mulm) v(mulpb) v(mulmb)

.include benches/loop_period.sp
.end
