# Routed block

The routed block shows that the row cells abut and route in a real placement. It is one sign channel of the
first release without the OTA's output stage. C+ and C- take the inputs and PD, INV+ and INV- turn MUL+ and
MUL- into MUL+ bar and MUL- bar, and the MCswap C2_1 drives PD straight from those two, which closes the loop.
DEFF_1 takes MUL+ bar on D and is clocked by MUL- bar, so each half period of the loop samples the sign of the
input difference, and Q drives an INV_1 to the output. MUL+ bar and MUL- bar each drive one MCswap input and
one flip-flop pin, so their loads match. The block grows with each new row cell.

| pin | direction | meaning |
|---|---|---|
| in_p | input | vIN+ of the channel |
| in_n | input | vIN- of the channel |
| sign_bar | output | the inverse of the sign that DEFF_1 holds |

## Flow

The first-release library has no buffer, tie or clock buffer, so the stock OpenROAD-flow-scripts steps stop
at the resizer. flow/pnr.tcl is our own OpenROAD script instead, with no resizer and no clock tree. It reads
the sky130hs technology LEF, our site and cell LEFs and the tt Liberty. DEFF_1 has no Liberty yet and is
placed from its LEF alone, which placement and routing allow because no step is timing driven.

1. Floorplan on ritile_unit: a core of 64 sites by 9 rows whose origin lies on a site and a row boundary, so
   that the li1 pins stay on their tracks. Nine rows and 64 sites are the least that the platform's met5 and
   met4 straps take (PDN-0185).
2. The platform's tracks, then TAP at both ends of every row and between, at most 56 sites apart.
3. The platform's power grid, with met1 followpins 0.48 um wide on our rails.
4. Pins, global and detailed placement, global and detailed routing on met1 to met5 with seed 1 and at most 64
   router iterations. The li1 pins are reached by vias from met1.
5. FILL_1 in every empty site, then final.odb and final.def in build/block.

scripts/stream_block.py then has KLayout read the DEF with the LEFs and write final.gds with our cell GDS
merged in, and checks that every instance holds its cell's real layout. scripts/block.sh runs both steps,
copies the platform files into build/platform at run time, and stops with the cell's name on a netlist that
uses a cell that has no LEF. `make block` runs it and then ritile-check on the DEF: every row must start and
end with a TAP, no two taps of a row may stand more than 56 sites apart, and every cell's diffusion must lie
within 14.5 um of a tap's centre along its row.

## Result

In the run of `make block` on the current cells the die is 40.32 by 43.29 um, with 3 C2_1, 3 INV_1, one
DEFF_1, 29 TAP and 462 FILL_1, and detailed routing leaves no violation. signoff's routed check passes on it: the
block uses every row cell as now drawn, and its GDS is clean in Magic's and the kit's KLayout deck and matches
its netlist in LVS. The block takes a few seconds, and `make bench` prints its step time.

A port's own met1 inside a cell is part of its LEF pin, not an obstruction. With DEFF_1's CLK met1 written as
an obstruction, the router found no access point for CLK, because a via pad on the track beside it would have
come within m1.2 of that met1.
