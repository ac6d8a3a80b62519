* Capacitance of MUL+ bar and MUL- bar in the routed block, from its own extraction
* A corner deck sets .lib, vdd and .temp and includes this file. PD is forced low, then high, which
* sets both MUL bar nets to one level; a 1 A AC current into one net at a time gives its
* admittance, whose imaginary part over omega is the net's capacitance with every load and wire.

.include build/block/loop/ritile_block.spice

* supplies, common-mode inputs and the forced PD
vpwr vpwr 0 {vdd}
vtie VDD vpwr 0
vgnd VSS 0 0
vinp in_p 0 {vdd/2}
vinm in_n 0 {vdd/2}
vpd pd 0 0

* AC probes, one switched on at a time
iplus 0 mul_p_bar dc 0 ac 0
iminus 0 mul_n_bar dc 0 ac 0

.control
set num_threads=1
set freq = 100e6
op
let supply = v(vpwr)
set supply_v = "$&supply"

* PD at 0 (level 0) and at the supply (level 1)
foreach level 0 1
  let forced = $level * $supply_v
  alter vpd $&forced
  op
  let bar_p = v(mul_p_bar)
  let bar_n = v(mul_n_bar)
  echo "bar_levels_v_pd$level = $&bar_p $&bar_n"

  * plots change with each analysis, so each figure is printed where it is made
  alter iplus acmag = 1
  alter iminus acmag = 0
  ac lin 1 $freq $freq
  let c = imag(1 / v(mul_p_bar)) / (2 * pi * $freq) * 1e15
  echo "c_mul_p_bar_ff_pd$level = $&c"
  alter iplus acmag = 0
  alter iminus acmag = 1
  ac lin 1 $freq $freq
  let c = imag(1 / v(mul_n_bar)) / (2 * pi * $freq) * 1e15
  echo "c_mul_n_bar_ff_pd$level = $&c"
end
.endc
.end
