* DIGOTA sign-channel loop on the extracted C2_1 and INV_1, both inputs at VDD/2
* A corner deck sets .lib, vdd and .temp and includes this file.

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

* input C-elements, inverters and MCswap, whose output is PD
xcp inp pd mulp vgnd vgnd vpwr vpwr C2_1
xcm inm pd mulm vgnd vgnd vpwr vpwr C2_1
xip mulp mulpb vgnd vgnd vpwr vpwr INV_1
xim mulm mulmb vgnd vgnd vpwr vpwr INV_1
xswap mulpb mulmb pd vgnd vgnd vpwr vpwr C2_1

.save v(vpwr) v(pd) v(mulp) v(mulm) v(mulpb) v(mulmb)

.control
set num_threads=1
set late = 50e-9
set stop = 100e-9
tran 1p $stop 0 2p
let supply = v(vpwr)[0]
let half = supply / 2
let start_ns = $late * 1e9
let stop_ns = $stop * 1e9
echo "supply_v = $&supply"
echo "window_start_ns = $&start_ns"
echo "window_stop_ns = $&stop_ns"

* rising PD edges in the late window
let high = v(pd) gt half
let inside = time gt $late
let n = length(high)
let rising = high[1,n-1] * (1 - high[0,n-2]) * inside[1,n-1]
let edges = mean(rising) * (n - 1)
echo "pd_edges = $&edges"

* The sample count and meas can disagree on an edge at the window start, so
* period and half periods are means from the first to the second-last rising
* edge. The meas lines go to /dev/null to keep the output to result lines.
if edges >= 3
  let periods = edges - 2
  meas tran first when v(pd)=$&half rise=1 td=$late > /dev/null
  let sum_high = 0
  let k = 1
  while k <= periods
    meas tran up when v(pd)=$&half rise=$&k td=$late > /dev/null
    meas tran down when v(pd)=$&half fall=1 td=$&up > /dev/null
    let sum_high = sum_high + down - up
    let k = k + 1
  end
  meas tran last when v(pd)=$&half rise=$&k td=$late > /dev/null
  let t0 = (last - first) / periods * 1e9
  let t_high = sum_high / periods * 1e9
  let t_low = t0 - t_high
  * PD high is the pull-down half, PD low the pull-up half
  echo "periods = $&periods"
  echo "t0_ns = $&t0"
  echo "t_high_ns = $&t_high"
  echo "t_low_ns = $&t_low"
else
  echo "periods = 0"
  echo "t0_ns = none"
  echo "t_high_ns = none"
  echo "t_low_ns = none"
end
.endc
.end
