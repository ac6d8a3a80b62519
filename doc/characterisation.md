# Characterisation

The timing and power views of the row cells come from our own ngspice runs on the netlist that
`signoff extract` writes (build/extracted/CELL.spice), with the kit's combined models at the two corners of
the specification.

| corner | process | supply | temperature | Liberty |
|---|---|---|---|---|
| tt | tt | 1.80 V | 25 C | lib/ritile__tt_025C_1v80.lib |
| ss | ss | 1.60 V | 100 C | lib/ritile__ss_100C_1v60.lib |

`make lib` runs `ritile characterise` on the cells with Liberty views (INV_1, C2_1, TAP and FILL_1 so far), and
`make views` copies the Liberty, the Verilog models and the datasheets into lib/, verilog/ and doc/datasheets/.
The function of each cell, with the floating condition of a three-state output and a note for its datasheet,
is written by hand in cells/functions.toml, as its CDL is, and the grids and
windows are in tech/characterisation.toml.

## Method

A cell at a corner is one ngspice run in its own folder (build/char/CELL/CORNER). Each point of a delay table
is a copy of the cell in that deck with its own input ramp, load capacitor and supply source. The related
input rises at 1 ns and falls at 9 ns, so one transient gives the rise and fall delays, output slews and
supply charges of all 49 points of a 7 by 7 table. Inputs are straight ramps whose 20% to 80% time is the
slew index, delays are taken at 50% of the supply, and output slews between 20% and 80%, which is what
signoff's arcs check simulates again. The transient takes steps of at most 2 ps, so that the fastest output
slews (about 11 ps at the smallest load) agree with a finer run to well under a picosecond.

Where a cell has several side states for an arc, every state is simulated and each grid point takes the
slowest. Pin capacitance is the charge that the input source delivers over its swing, with the outputs
unloaded. Leakage is read at the transient's first point, the operating point, for every input state, and
the level of every output there must agree with the cell's function, or the run fails. The internal energy
of an output edge is the supply's energy over that edge's window, less the leakage over the window and,
where the supply charges the load, less the load's CV2.

The runs go through a pool with as many jobs as the machine has cores, one ngspice thread each. Every figure
that a deck asks for must come back from the log as a finite number. A missing or failed measurement, an
ngspice error, a missing model or a run folder without a log stops the characterisation with the cell,
corner and arc named. `make bench` prints the step time and build/char/report.txt.

## Three-state cells

C2_1's output floats while its inputs differ (`three_state : "(A^B)"`), so no single input edge moves it from
one driven level to the other. Every input edge is then one of two kinds. An enabling edge drives the
floating output (A rising while B is high drives Y low, for example), and its copy starts the output at the
other rail, as signoff's arcs check does. Its delay, slew and energy tables are measured as for a
combinational arc. A releasing edge lets a driven output float. Its copy holds the output at mid supply with a
source, and the delay runs from the input's 50% point to the moment that the source's current falls to half,
when the driver has turned off. That delay does not depend on the load, so each row of the table repeats it,
and the slews of a floating output are written as zero. It can be negative, because a series device turns off
before its gate reaches the midpoint (C2_1's A releases Y 36 ps before A's 50% point at tt). Each arc's timing_sense is that of the related pin
towards the enable, as Liberty defines it for three-state arcs, so C2_1's arcs are non-unate (A enables the
output rising when B is high and falling when B is low). The output's capacitance is measured with its driver
off, by a ramp on the floating output. signoff's arcs check simulates the enable arcs again and leaves the
release arcs out, as its notes say.

## Checks of the figures

signoff's arcs check simulates the delay and slew tables again at one grid point and at sharp bends, and
holds pin capacitance, leakage and energy within its own factor. For INV_1 every item passes at both corners,
the closest being the output slew at the smallest load (table 10.71 ps against ngspice 10.65 ps at tt).

As a second simulation, benches/inv1_fo4.sp is a deck written by hand that drives the extracted INV_1 with a
straight ramp of 0.122 ns (20% to 80%) into 9.52 fF at tt. It gives 102.58 ps rising and 93.12 ps falling
(scripts/inv1_fo4.sh). The Liberty's cell_rise and cell_fall at that grid point are 102.6 ps and 93.1 ps, and
a Rust test holds the two within 2%, which a swapped edge or a factor of 2 would break.

## Cells without logic

TAP and FILL_1 have no function, so each has a supply bench in place of the logic and arcs checks, judged by
signoff at both corners against rows of our own in signoff/ritile.toml.

| bench | figure | tt | ss | row |
|---|---|---|---|---|
| tap_supply | supply current | 0 pA | 0 pA | at most 1 pA |
| tap_supply | VPWR to VGND capacitance | 0.531 fF | 0.531 fF | at least 0.45 fF |
| fill1_supply | supply current | 0 pA | 0 pA | at most 1 pA |
| fill1_supply | VPWR to VGND capacitance | 0.0745 fF | 0.0745 fF | at least 0.06 fF |

The extracted netlists of these cells hold only capacitors, so the current is exactly zero, and junction
leakage of the wells is not in them. In FILL_1's extraction the wells are inner nodes that are not joined to
the VNB and VPB ports, so the bench sees only the series path between the rails. The same capacitors with the
wells on the rails, as in a tapped row, give 0.310 fF. The 0.0745 fF agrees with a hand calculation of the
extracted network. TAP's own extraction does not show its well ties either, which signoff judges in the
routed block instead.
