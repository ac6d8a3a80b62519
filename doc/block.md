# Routed block

The routed block shows that the row cells abut and route in a real placement. It is one sign channel of the
first release without the OTA's output stage. C+ and C- take the inputs and PD, INV+ and INV- turn MUL+ and
MUL- into MUL+ bar and MUL- bar, and the MCswap C2_1 drives PD straight from those two, which closes the loop.
DEFF_1 takes MUL+ bar on D and is clocked by MUL- bar, so each half period of the loop samples the sign of the
input difference. It is no working channel yet: at tt its sign bit fails at +-20 mV and at -200 mV. Q drives an
INV_1 to the output. A D pin loads its net about twice as much as a CLK pin
(10.6 fF against 5.7 fF in the tt Liberty), which alone gave the loop offsets of -7.4 and +10.9 ps at 0 mV in a
probe of the channel. A second DEFF_1 with D and CLK exchanged therefore pairs them, so that MUL+ bar and MUL-
bar each drive one MCswap input, one D and one CLK. The block grows with each new row cell.

| pin | direction | meaning |
|---|---|---|
| in_p | input | vIN+ of the channel |
| in_n | input | vIN- of the channel |
| sign_bar | output | the inverse of the sign that DEFF_1 holds |
| sign_swapped_bar | output | the inverse of what the load twin holds (MUL- bar sampled on MUL+ bar) |

## Flow

The first-release library has no buffer, tie or clock buffer, so the stock OpenROAD-flow-scripts steps stop
at the resizer. flow/pnr.tcl is our own OpenROAD script instead, with no resizer and no clock tree. It reads
the sky130hs technology LEF, our site and cell LEFs and the tt Liberty. No step is timing driven.

1. Floorplan on ritile_unit: a core of 64 sites by 9 rows whose origin lies on a site and a row boundary, so
   that the li1 pins stay on their tracks. Nine rows and 64 sites are the least that the platform's met5 and
   met4 straps take (PDN-0185).
2. The platform's tracks, then TAP at both ends of every row and between, at most 56 sites apart.
3. The platform's power grid, with met1 followpins 0.48 um wide on our rails.
4. Pins, global and detailed placement, global and detailed routing on met1 to met5 with seed 1 and at most 64
   router iterations. The li1 pins are reached by vias from met1.
5. FILL_1 in every empty site, then final.odb and final.def in build/block.
6. OpenROAD's antenna check on the routed wires, with the gate and diffusion areas of our LEF pins. It runs
   verbose, so its report lists every net that reaches a gate, and the step prints that count and fails on a
   violation or on a count of zero, which would mean that the LEF carries no gate areas.

scripts/stream_block.py then has KLayout read the DEF with the LEFs and write final.gds with our cell GDS
merged in, and checks that every instance holds its cell's real layout. scripts/block.sh runs both steps,
copies the platform files into build/platform at run time, and stops with the cell's name on a netlist that
uses a cell that has no LEF. `make block` runs it and then ritile-check on the DEF: every row must start and
end with a TAP, no two taps of a row may stand more than 56 sites apart, and every cell's diffusion must lie
within 14.5 um of a tap's centre along its row.

## Result

In the run of `make block` on the current cells the die is 40.32 by 43.29 um, with 3 C2_1, 4 INV_1, two
DEFF_1, 29 TAP and 427 FILL_1, and detailed routing leaves no violation. The antenna check covers 11 nets and
finds no violation. signoff's routed check passes on it: the
block uses every row cell as now drawn, and its GDS is clean in Magic's and the kit's KLayout deck and matches
its netlist in LVS. The block takes a few seconds, and `make bench` prints its step time.

A port's own met1 inside a cell is part of its LEF pin, not an obstruction. With DEFF_1's CLK met1 written as
an obstruction, the router found no access point for CLK, because a via pad on the track beside it would have
come within m1.2 of that met1.

## Routed loop

`make routed-loop` (scripts/routed_loop.sh) simulates the block as routed. KLayout streams final.def again,
puts each routed net's DEF name as a label on one of its wires, and flattens the result with only those labels
kept, because the cells' own pin labels would give many nets one name once flat. Magic extracts it with the
settings that signoff uses for a cell (local extraction, no resistance, coupling capacitance down to zero), so
the netlist holds every device, each with its own diffusion, and the wiring's capacitance. The extraction
takes about 2 s.

benches/routed_loop.sp runs that netlist from power-up with both inputs at VDD/2, and the period measurement
of the cell-level loop (benches/loop_period.sp) tells whether PD oscillates. The step fails if it does not.
The same loop with the MCswap output moved behind an added inverter latches and fails it, which is the
routed-loop fault of signoff/ritile.toml. benches/routed_loads.sp then forces PD low and high, which puts
MUL+ bar and MUL- bar at one level, and takes each net's capacitance from the imaginary part of its admittance
at 100 MHz, with every load, the driver's diffusion and the wiring.

| figure | tt | ss |
|---|---|---|
| T0 of the cell-level loop (`make c2-loop`, no flip-flop load) | 0.665 ns | 1.244 ns |
| T0 of the routed block | 1.151 ns | 2.177 ns |
| MUL+ bar and MUL- bar with PD low | 18.45 and 19.17 fF | 19.03 and 19.77 fF |
| MUL+ bar and MUL- bar with PD high | 20.46 and 20.78 fF | 20.99 and 21.31 fF |

The routed block is slower than the cell-level loop because each MUL bar net carries the two flip-flop pins
and the wiring. The loads differ by 0.3 to 0.7 fF (1.5% to 3.9%), where a D pin on one net against a CLK pin
on the other would differ by 4.9 fF by the Liberty's pin capacitances. What remains is the MCswap input (its B
pin is 0.2 fF larger than A in the Liberty) and the routing. The figures are from `make routed-loop` on the
current cells, and CI prints them.
