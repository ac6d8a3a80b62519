# Characterisation

The timing and power views of the row cells come from our own ngspice runs on the netlist that
`signoff extract` writes (build/extracted/CELL.spice), with the kit's combined models at the two corners of
the specification.

| corner | process | supply | temperature | Liberty |
|---|---|---|---|---|
| tt | tt | 1.80 V | 25 C | lib/ritile__tt_025C_1v80.lib |
| ss | ss | 1.60 V | 100 C | lib/ritile__ss_100C_1v60.lib |

`make lib` runs `ritile characterise` on the cells with Liberty views (INV_1, C2_1, TAP, FILL_1 and DEFF_1 so far), and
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

## The dual-edge flip-flop

DEFF_1's Q takes D at each rising and each falling edge of CLK (cells/functions.toml:
`flip_flop = { clock = "CLK", next_state = "D", output = "Q", edges = "both" }`).

**Liberty form.** The cell has `ff ("IQ", "IQN") { clocked_on : "CLK"; clocked_on_also : "!CLK";
next_state : "D"; }`, CLK is `clock : true`, Q's function is "IQ", and Q has two timing groups from CLK, one
of timing_type rising_edge and one of falling_edge, each with its delay and slew tables. These were tried,
and each tool said:

- OpenSTA (`sta`, `read_liberty` then `report_lib_cell`) reads both Liberty files without a message and
  lists two "Reg Clk to Q" arcs, ^ to ^/v and v to ^/v.
- Yosys `read_liberty -lib`, the read that signoff's liberty check and the flow use, reads them without a
  message. A plain `read_liberty` (without -lib) builds DEFF_1 as two rising-edge $_DFF_P_ cells and drops
  `clocked_on_also` without a warning, so a Yosys model of DEFF_1 from the Liberty is wrong; the Verilog in
  verilog/DEFF_1.v is the cell's model.
- signoff's liberty check passes OpenSTA, Yosys, pins, area, tables and specify for DEFF_1 at both corners,
  and notes: "senses and missing arcs were not checked, since no state follows from the Liberty function:
  DEFF_1".
- signoff's logic check, with no `vectors`, runs its own 48-step sequence on the extracted DEFF_1 at each
  corner and compares Q with the Verilog model (48 steps agree), noting "Liberty states no function that
  is read here, so only Verilog was compared". With a `vectors` list of our own (11 vectors, captures at
  both edges and D moving between edges) in DEFF_1's [[cell]] entry, it ran those 10 judged steps only,
  with the same note about Liberty. The configuration keeps signoff's own sequence, the longer of the two.
- signoff's arcs check simulates both edges' delay and slew tables again; its help (`signoff help models`)
  says that with `clocked_on_also` constraints are not simulated.

So DEFF_1 keeps `clocked_on_also` with no `vectors`. Setup and hold are not in the Liberty yet; they come
with the edge check (signoff/pending).

**Runs.** A corner is five runs, one a part, in build/char/DEFF_1/CORNER/PART: `rr`, `rf`, `fr` and `ff`
(clock edge, then the direction of Q), each a transient with one copy of the cell for every point of the 7 by
7 grid, and `static`. Each copy's clock starts at the measured edge's far level, so that its first edge, the
other kind, stores the first value of D; D then moves 1.5 ns before the measured edge, whose ramp is the slew
index. Delay, slew and the supply charge from 0.5 ns before that edge to the end of the run are measured as
for a combinational arc.

**Pin capacitance** is measured for CLK with D low and high and for D with CLK low and high, and the Liberty
takes the state with the larger mean, which a driver must be sized for: D sees latch a's input gate while
CLK is low and latch b's larger one while CLK is high.

**Leakage.** A flop has no unique operating point: at the first transient point the holding latch can sit
at its metastable midpoint (Q came out at 0.9 V with CLK low), and after a transient edge the stack nodes
between clocked and data devices still drift by tens of picoamperes for microseconds. So in the static run
the clock moves through a DC sweep in 10 mV steps, each point starting from the last: the latch that is open
at the start follows D, holds it as the clock passes, and at the sweep's end Q must be within 10% of D's
level, or the run fails. Each of the four states (CLK and D low or high) is read at the end of a sweep that
leaves the clock at its level.

**Internal power.** An internal_power group has no timing_type, so Q has one group from CLK whose rise_power
and fall_power are the mean of the two edges' energies. Two groups, one an edge, made signoff's energy item
count both (227.5 fJ against 100 to 126 fJ from ngspice). The datasheet gives each edge's own energy.

## Checks of the figures

signoff's arcs check simulates the delay and slew tables again at one grid point and at sharp bends, and
holds pin capacitance, leakage and energy within its own factor. For INV_1 every item passes at both corners,
the closest being the output slew at the smallest load (table 10.71 ps against ngspice 10.65 ps at tt).

As a second simulation, benches/inv1_fo4.sp is a deck written by hand that drives the extracted INV_1 with a
straight ramp of 0.122 ns (20% to 80%) into 9.52 fF at tt. It gives 102.58 ps rising and 93.12 ps falling
(`make inv1-fo4`, which runs scripts/hand_deck.sh). The Liberty's cell_rise and cell_fall at that grid point are 102.6 ps and 93.1 ps, and
a Rust test holds the two within 2%, which a swapped edge or a factor of 2 would break.

In the signoff run after the characterisation of `make views` (the one that this change was committed with),
DEFF_1's arcs items all pass at both corners. The delays agree within 1.2 ps (ss, Q rising: table 498.8 ps,
ngspice 500.0 ps), the slews within 0.8 ps, D's capacitance is 10.62 fF against 10.61 fF at tt, and the
energy of Q from CLK is 113.8 fJ against 126.4 fJ at tt and 91.65 fJ against 101 fJ at ss, inside signoff's
factor of 1.35. Leakage is 57 to 71 pW at tt, and signoff's ngspice gives 70 pW at its configured gmin but
17 to 18 pW at a gmin of 1e-15 S: most of DEFF_1's leakage figure is the conductance that ngspice puts on
every node, which the characterisation keeps at ngspice's default. INV_1 and C2_1 show the same in their
low-leakage states (INV_1 with A low: 4.7 pW against 1.5 pW at 1e-15 S). The figures are what the kit's
models give at ngspice's default gmin, and they overstate a flip-flop's true leakage by about four.

As a second simulation of DEFF_1, benches/deff1_clkq.sp is a deck written by hand that clocks the extracted
cell with straight ramps of 0.122 ns (20% to 80%) into 9.52 fF at tt, with D set 1.5 ns before each edge, and
measures one Q rise and one Q fall after each kind of edge (`make deff1-clkq`). It gives 377.8 ps and 300.7
ps after the rising edge and 370.4 ps and 411.8 ps after the falling edge; the Liberty's rising_edge and
falling_edge tables give 377.9, 300.7, 370.4 and 411.7 ps at that point. A Rust test holds each within 1%.
The two edges' Q-fall delays are 37% apart, so an exchanged edge shows there at once; their Q-rise delays
are 2% apart, which the 1% bound still tells apart.

## Dual-edge capture bench

The deff_edges bench checks that the extracted DEFF_1 takes a new D at both kinds of clock edge, and signoff
judges its edges_captured figure at tt and ss. CLK and D are straight ramps of 0.122 ns (20% to 80%), and Q
drives 9.52 fF. The rising edge at 2 ns sets Q low. After it, the falling edge at 7 ns and the rising edge at
22 ns must raise Q, and the rising edge at 12 ns and the falling edge at 27 ns must lower it. The falling edge
at 17 ns keeps Q low so that the directions swap between the two pairs. D settles at least 1 ns before every
edge and moves to its other level 2 ns after it. Q is read 1.5 ns after each tested edge, before D moves, and
again 3.5 ns after it, when the flop must not have followed D. Q counts as high above 80% of VDD and as low
below 20%. The figure is 1 if both rising edges give the right level at both reads, plus 1 if both falling
edges do, so a correct cell scores 2, a flop of one edge (or a latch) scores 1, and a stuck Q or a buffer 0.
`signoff sim signoff/ritile.toml deff_edges --corner tt` and `--corner ss` both printed
`edges_captured=2` with `rising_ok=1` and `falling_ok=1`, and the slowest clock-to-Q in the bench at ss is
0.63 ns, well inside the 1.5 ns read. A Rust test runs the deck in plain ngspice at tt (scripts/deff_edges.sh)
on the extracted cell, which gives 2, and on a copy of the schematic wired as a rising-edge master-slave flop,
which gives 1.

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
