* Period of a DIGOTA loop from power-up: rising PD edges in a late window, T0 and the two half periods.
* A loop deck includes this after its circuit, which has nodes vpwr and pd.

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
