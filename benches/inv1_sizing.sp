* INV_1 sizing: fanout-of-four rise and fall on the schematic at tt

.lib build/models/sky130.lib.spice tt
.param vdd=1.8 wn=0.42 wp=1.2

.subckt inv a y vdd vss
xn y a vss vss sky130_fd_pr__nfet_01v8_lvt w={wn} l=0.15
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15
.ends

* supplies
vdd vdd 0 {vdd}

* four shaping inverters drive the device under test, which drives four, which drive sixteen
vin in 0 pwl(0 0 100p 0 130p {vdd} 1100p {vdd} 1130p 0)
xs1 in a vdd 0 inv
xs2 in a vdd 0 inv
xs3 in a vdd 0 inv
xs4 in a vdd 0 inv
xdut a y vdd 0 inv
xl1 y z1 vdd 0 inv
xl2 y z2 vdd 0 inv
xl3 y z3 vdd 0 inv
xl4 y z4 vdd 0 inv
xm1 z1 w1 vdd 0 inv
xm2 z1 w2 vdd 0 inv
xm3 z1 w3 vdd 0 inv
xm4 z1 w4 vdd 0 inv

.tran 1p 2.2n
.control
foreach w 0.42 0.5 0.65
  alterparam wn=$w
  reset
  run
  meas tran tpd_rise trig v(a) val=0.9 fall=1 targ v(y) val=0.9 rise=1
  meas tran tpd_fall trig v(a) val=0.9 rise=1 targ v(y) val=0.9 fall=1
  echo "wn=$w"
end
.endc
.end
