# Characterisation

The timing and power views of the row cells come from our own ngspice runs on the netlist that
`signoff extract` writes (build/extracted/CELL.spice), at the two corners of the specification. Every deck
reads build/models/sky130.lib.spice, which `make models` writes from the kit's own sky130.lib.spice: for each
corner, the kit's device cards of the devices that our cells and the kit cells of `make kit-compare` use, and
the parameters that those cards need, with no other device. `make models-check` runs one short deck of each
cell with it and with the kit's full library, and every figure must print the same.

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

Each deck holds one copy of the cell, with its own supply source, a PWL source on every input and a
capacitor on every loaded output. One ngspice process runs every point of a table in turn for one cell, corner and
arc family, and between transients its control script gives the sources new points and the capacitor a new
value with `alter`, so the models are read once for the whole table. Each point's figures have names of their
own, and the point's vectors are dropped before the next one runs, so that no reading can come from another
point. The runs are in build/char/CELL/CORNER/PART, one folder a run, and each deck reads the model library
with ngspice's model check off (`set ng_nomodcheck` in the folder's own startup file).

A transient has no fixed maximum step. Its accuracy comes from `.option reltol=1e-5 trtol=1 abstol=1e-13
chgtol=1e-16` (the [simulation] table of the settings), and its largest step is a hundredth of the run, which
only limits the quiet stretches. Inputs are straight ramps whose 20% to 80% time is the slew index, delays
are taken at 50% of the supply, and output slews between 20% and 80%, which is what signoff's arcs check
simulates again.

For a combinational arc the related input rises and, once the output has settled, falls again, so one
transient gives the rise and fall delays, slews and supply charges of a point. Every edge is followed by a
wait of 2 ns plus 80 ns for each pF of load and a tail of 2 ns, which gives the largest load (0.181 pF)
about 18.5 ns. At the end of each energy window the output must lie within 0.05% of its rail, and the
supply's mean current over the tail must lie within 150 nA of the cell's largest leakage current, or the
run fails with the cell, corner and point named. The mean over the tail is used because the current at a
single time point rings from step to step once the circuit is quiet, and the 150 nA leave room for the
noise of about 60 nA that the charge tolerance leaves in that mean. The internal energy of an output edge is
the supply's energy over its window, less the leakage over the window and, where the supply charges the
load, less the load's CV2.

Where a cell has several side states for an arc, every state is simulated and each grid point takes the
slowest. Pin capacitance is the charge that the input source delivers over the second of two pulses, with
the outputs unloaded, at every state of the other inputs, and the Liberty takes the greatest rise and the
greatest fall over those states, which a driver must be sized for. The first pulse sets the cell's state, so
that a flip-flop's Q does not move during the measured pulse. A three-state output keeps the level it had
when it floats, and an edge that drives it from the other rail takes the most charge. That edge can be a
rising or a falling one, so a three-state cell has four capacitance runs, which measure the first pulse: the
outputs start low or high by an initial condition, and the pulse rises first in one pair of runs and falls
first in the other. C2_1's A takes its greatest rise with B high and Y starting high, when A's edge pulls Y
down, and its greatest fall with B low and Y starting low, when A's edge pulls Y up.

Leakage is the supply current at the operating point of every input state, in a run of its own at a gmin of
1e-15 S. ngspice's default gmin of 1e-12 S puts a current on every node that is several times a flip-flop's
own leakage. The level of every driven output at that operating point must agree with the cell's function.
Each state's figures are read from the plot of its own operating point, so a state that does not converge
has no figures, and a log that reports a failed convergence fails the run.

The runs go through a pool with as many jobs as the machine has cores (`--jobs`, at least one), one ngspice
thread each, and the characteriser prints a line as each job ends with the cell, corner, part, the count of
jobs done and the ngspice CPU seconds of that job. Every figure that a deck asks for must come back from the
log as a finite number. A missing or failed measurement, an ngspice error, a missing model or a run folder
without a log stops the characterisation with the cell, corner and arc named. build/char/report.txt gives
the wall time, the CPU seconds of each corner, and the jobs, CPU seconds and longest job of each cell and
corner.

## Three-state cells

C2_1's output floats while its inputs differ (`three_state : "(A^B)"`), so no single input edge moves it from
one driven level to the other. Every input edge is then one of two kinds. An enabling edge drives the
floating output (A rising while B is high drives Y low, for example), and its transient starts the output at
the other rail by an initial condition, as signoff's arcs check does. The starting level is part of the deck,
so the enables that drive the output high share one run (enable_rise) and those that drive it low another
(enable_fall). Their delay, slew and energy tables are measured as for a combinational arc, one edge a
transient, with the same settling check at the end of each window. A releasing edge lets a driven output
float. In the release run the output is held at mid supply by a source, and the delay runs from the input's
50% point to the moment that the source's current falls to half, when the driver has turned off. That delay does not depend on the load, so each row of the table repeats it,
and the slews of a floating output are written as zero. It can be negative, because a series device turns off
before its gate reaches the midpoint (C2_1's A releases Y 36 ps before A's 50% point at tt). Each arc's timing_sense is that of the related pin
towards the enable, as Liberty defines it for three-state arcs, so C2_1's arcs are non-unate (A enables the
output rising when B is high and falling when B is low). The output's capacitance is measured with its driver
off, by a ramp on the floating output at the end of the release run. signoff's arcs check simulates the enable arcs again and leaves the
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

So DEFF_1 keeps `clocked_on_also` with no `vectors`. Since signoff does not simulate the constraints of
such a cell, our own edge check holds them (below).

**Runs.** A corner is seven runs of the cell's own tables and one run for each setup and hold grid point, in
build/char/DEFF_1/CORNER/PART. The runs `rr`, `rf`, `fr` and `ff` (clock edge, then the direction of Q) each
take the 49 points of the 7 by 7 grid in turn. In each point the clock starts at the measured edge's far
level, so that its first edge, the other kind, stores D's first level. Q then has the settling wait of its
load, D moves to its new level with the smallest slew of the grid, and 4 ns later (the 2 ns wait and the 2 ns
tail) the measured edge moves Q. Just before that edge Q must lie within 0.05% of its old rail and the
supply's mean current over the tail must be within the settling limit, and the same holds at the end of the
energy window, or the run fails with the point named. Delay, slew and the supply charge from 0.5 ns before
the measured edge to the end of its window are measured as for a combinational arc. The first release
measured the edge 5 ns after the setting edge with no such check, and at ss with the largest load Q was
still about 0.5 V short of the rail then, so its falling edge's Q-fall delays there came out about 10% short.

**Pin capacitance** is measured as for every cell, CLK with D low and high and D with CLK low and high, and
the Liberty takes the greater rise and the greater fall. D sees latch a's input gate while CLK is low and latch b's
larger one while CLK is high. The first of the two pulses stores D at both clock edges, so Q does not move
during the measured pulse of CLK.

**Leakage.** A flop has no unique operating point: at the first transient point the holding latch can sit
at its metastable midpoint (Q came out at 0.9 V with CLK low), and after a transient edge the stack nodes
between clocked and data devices still drift by tens of picoamperes for microseconds. So in the static run,
at the leakage gmin, each of the four states (CLK and D low or high) is a DC sweep of the clock in 10 mV
steps that leaves the clock at its level, each point starting from the last: the latch that is open at the
start follows D, holds it as the clock passes, and at the sweep's end Q must be within 10% of D's level, or
the run fails. Only that last point counts. In a probe of the static deck with ngspice-45, Q jumped between
the rails and a metastable 0.8 V from one 10 mV step to the next along the sweep, so the method leans on the
check at its end: there the holding latch shows on Q, which must be at D's level, and the other latch is
open and follows D. A run whose last point lands elsewhere fails rather than giving a figure.

**Internal power.** An internal_power group has no timing_type, so Q has one group from CLK whose rise_power
and fall_power are the mean of the two edges' energies. Two groups, one an edge, made signoff's energy item
count both (227.5 fJ against 100 to 126 fJ from ngspice). Two groups told apart by `when : "CLK"` and
`when : "!CLK"` are read by OpenSTA and pass signoff, but signoff judged only the first of them, against the
same simulation as the single group, and a condition on the related pin's own level does not say which edge
a group belongs to. So Q keeps the single group, and the datasheet gives each edge's own energy.

CLK has internal power of its own, for a clock edge that moves no output, as a power analysis needs for a
clock that runs while D holds. In the `clock` run D is held low, then high, while the clock pulses twice at
each slew of the grid. The first pulse stores D, and the supply energy of the second pulse's rising and
falling edges, less the leakage over each window, is the figure. CLK's pin gets two internal_power groups,
`when : "!D"` and `when : "D"`, each with rise_power and fall_power against the clock's slew. Q's energy
from CLK is that of the whole edge, the clock buffers included, so a tool that adds CLK's own energy at every
clock edge counts the clock buffers twice at the edges that move Q.

## Setup and hold

DEFF_1's Liberty has setup_rising, hold_rising, setup_falling and hold_falling groups on D, related to CLK,
each with a rise_constraint (D rising) and a fall_constraint (D falling) on a 3 by 3 grid of D's slew and
CLK's slew (0.01, 0.122 and 0.651 ns), with Q loaded by 9.52 fF. The grid, the criterion and the search are
in the [constraint] table of the characterisation settings.

A capture passes when Q ends within 10% of the supply of the value that the edge stores and its clock-to-Q
is at most 10% longer than a reference trial's, whose D moves far from the edge. Setup is the least offset of
D's 50% point before the clock's 50% point at which a capture passes, with every larger offset passing too.
Hold is the least offset of D's move after the clock's 50% point at which the captured value survives, Q
having moved to it at that edge. Both may be negative.

Each grid point of a search is one ngspice session with one copy of the cell, which the characteriser drives
through ngspice's pipe, one trial a transient. The reference trial comes first, and it must store its value
with a clock-to-Q, or the search fails (a Q that never moves fails here). The first trial of the search is at
a guess, and each further one steps away from it, first by 32 ps and then by twice the last step, towards the
failures while the captures pass and towards the passes while they fail, until two offsets of opposite
verdict bracket the boundary. The steps stop at the end of a span of 0.3 ns plus half of each ramp on either
side of the edge, and the search fails if that end still has the guess's verdict, since the boundary would
then lie outside the span. The span's other end is tried once as well. Bisection then halves the bracket
until it is at most 1 ps wide, and the constraint is its passing end.

The guess comes from the points already found, so the points of a grid run in rounds. The middle point of
each search goes first, with a guess of zero and alongside every other deck of the run. Each point of the
middle row and column then starts at the value of its neighbour nearer the middle, and each remaining point
at its row's value plus its column's value less the middle one's, so that both slews' effects add. A point
also takes the reference trial of the first point searched at its clock slew, because the clock-to-Q with D
far from the edge does not depend on D's slew. In the run of `make lib` whose figures are committed a search took
8 to 15 trials after its reference, 8 at most points, where a scan of the whole span and bisection took 13
to 15. The guess changes where the search looks and not what it accepts, so a
value may differ from a search from another guess by up to the 1 ps resolution.

In a loop of ngspice commands a `meas` that finds no crossing leaves the last value of that name in place,
and ngspice still exits with 0, so a failed capture could read as a pass. So every trial starts from a
clean slate (`destroy all`), its clock-to-Q, Q's final level and Q's level before D first moves are read
from that trial's own answer, where a measurement must either give a number or report its failure, and each
trial is written as one line of trials.txt in the run folder (trial number, offset, both levels and the
clock-to-Q or "none"). The verdict comes from Q's final level and the clock-to-Q together. Before D first
moves, Q must have settled within 0.05% of the value that the setting edge stored. After the search, the
verdicts in order of offset must run from failing to passing, or the search fails naming the cell, corner
and point, and the final bracket's ends must be one failure and one pass. A search in which Q never leaves
its old level at any offset says so.

As a second simulation, benches/deff1_setup.sp is a deck written by hand with one D offset a run and a fixed
1 ps step, and scripts/deff1_setup_bisect.sh bisects the setup of the rising edge for D rising at the middle
point at tt in eleven runs, each in its own folder, to a bracket of 0.4 ps. `make deff1-setup-point` runs it
and holds the Liberty's value in build/lib to it within the characteriser's 1 ps. The first release's
value there, a passing copy of its second round, lay 3.5 ps above the boundary that the bisection finds. The
rising-D failure is sharp: below 114 ps Q does not capture at all, and between 114 and 124 ps it captures
with a clock-to-Q of up to 0.64 ns.

## The edge check

`ritile edge-check DEFF_1` (`make edge-check`, a step of `make check`) reads the Liberty in build/lib at
each corner and simulates the extracted cell at the middle grid point, one session a search as in the
characterisation, with a reference trial and two trials of its own. Every setup and hold is tried at its
table value, where the capture must pass, and with D moved towards less margin by the larger of 30% of the
value and 10 ps, where it must fail. The larger of the two keeps the move meaningful for a negative or zero
constraint. The clock-to-Q of each edge and direction of Q, from the setup searches' reference trials, must
lie nearer that edge's table than the other edge's. A missing edge or constraint, a table that does not fit
its indices, or a missing run fails the check. It writes build/reports/edge_check.txt.

Two faults are planted on a copy of the project by scripts in tests/faults that change the built Liberty
as a broken build step would: one deletes the falling-edge groups, and one exchanges the two edges' timing
types. Both are caught by the edge check.

## Checks of the figures

signoff's arcs check simulates the delay and slew tables again at one grid point and at sharp bends, and
holds pin capacitance, leakage and energy within its own factor. For INV_1 every item passes at both corners,
the closest being the output slew at the smallest load (table 10.71 ps against ngspice 10.65 ps at tt).

As a second simulation, benches/inv1_fo4.sp is a deck written by hand that drives the extracted INV_1 with a
straight ramp of 0.122 ns (20% to 80%) into 9.52 fF at tt. It gives 102.58 ps rising and 93.12 ps falling
(`make inv1-fo4`, which runs scripts/hand_deck.sh). The Liberty's cell_rise and cell_fall at that grid point are 102.6 ps and 93.1 ps, and
the same make step holds the two in build/lib within 2% (scripts/liberty_point.py), which a swapped edge or a
factor of 2 would break.

C2_1's pin capacitance has a second simulation of its own. benches/c2_cap_fall.sp (tt) and
benches/c2_cap_fall_ss.sp (ss) are decks written by hand in which the extracted C2_1 has B low, no load, and
A high with Y starting low, so that Y floats until A falls by a straight ramp of 0.122 ns (20% to 80%) and
drives it up. The charge into A's source over that edge, divided by the supply, is 2.269 fF at tt and 2.232 fF
at ss, and the Liberty's fall_capacitance of A is 2.269 fF and 2.232 fF (`make c2-cap-fall`, which holds each
in build/lib within 5%). A second copy of the cell in each deck takes the same edge with Y starting high, so
that nothing switches, and gives 1.839 fF and 1.835 fF. A Liberty that misses the edge which drives Y
therefore breaks the 5%, as would a factor of 2.

In the signoff run of `make check` after the characterisation that the committed views come from, DEFF_1's
arcs items all pass at both corners. The delays agree within 1.3 ps (ss, Q rising: table 498.7 ps, ngspice
500.0 ps), the slews within 0.8 ps, D's capacitance is 10.62 fF against 10.61 fF at tt, CLK's energy with D
low is 66.06 fJ against 67.47 fJ at tt, and the energy of Q from CLK is 113.8 fJ against 126.4 fJ at tt and
91.55 fJ against 101 fJ at ss, inside signoff's factor of 1.35. Leakage is 15.7 to 18.3 pW at tt, against
15.7 to 18.5 pW in signoff's ngspice at a gmin of 1e-15 S and about 70 pW at its configured gmin. At ss the
Liberty gives 44.2 to 56.9 pW and signoff's runs 55 to 63 pW at 1e-15 S, inside its factor. INV_1 and C2_1
pass every item at both corners, INV_1's closest being the output slew at the largest load (table 1058 ps,
ngspice 1061 ps at tt).

As a second simulation of DEFF_1, benches/deff1_clkq.sp is a deck written by hand that clocks the extracted
cell with straight ramps of 0.122 ns (20% to 80%) into 9.52 fF at tt, with D set 1.5 ns before each edge, and
measures one Q rise and one Q fall after each kind of edge (`make deff1-clkq`). It gives 377.8 ps and 300.7
ps after the rising edge and 370.4 ps and 411.8 ps after the falling edge; the Liberty's rising_edge and
falling_edge tables give 377.9, 300.7, 370.4 and 411.7 ps at that point. `make deff1-clkq` holds each in
build/lib within 1%.
The two edges' Q-fall delays are 37% apart, so an exchanged edge shows there at once; their Q-rise delays
are 2% apart, which the 1% bound still tells apart.

The slowest point of that table needs Q to settle first. benches/deff1_clkq_ss.sp is a deck written by hand
that stores D high at a rising edge of CLK at ss, gives Q 40 ns to settle into 0.181 pF, lowers D and then
measures Q falling after the falling edge, with the clock's slew at 0.122 ns and a fixed 1 ps step. `make
deff1-clkq-ss` holds falling_edge's cell_fall at that point in build/lib to it within 2%. Against the first
release's Liberty, which measured the edge before Q had settled, the two differ by about 9%.

## Cost

`make check` runs the characterisation under `taskset -c 0,1` with two jobs, so that it measures the
two-core figure of the time budget on any machine. In the run of `make check` before the committed views,
the five cells took 342 s there, and in the CI run of the same commit on a fresh clone 487 s, when the same
jobs took 38% more ngspice CPU on this shared eight-core machine. The plan's line is 18 minutes for all
fourteen core cells, and 8 minutes were asked for these five. DEFF_1 is nearly all of it: 337 s of ngspice at tt and 325 s at ss, of which its 144 constraint
sessions took 524 s. The same run on eight jobs (`make views`) took 90 s. The first release's
method, with 49 copies of a cell in a transient, a 2 ps step and searches of sixteen copies, took 1,065 to
1,265 s of CI on eight cores.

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
0.63 ns, well inside the 1.5 ns read. `make deff-edges` runs the deck in plain ngspice at tt (scripts/deff_edges.sh)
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

## Comparison with the kit's cells

We compare INV_1 with the kit's sky130_fd_sc_hd__inv_1 and DEFF_1 with sky130_fd_sc_hd__dfxtp_1, all four
extracted, at tt (1.8 V, 25 C) on equal stimuli. The figures are reported, not gated. `make kit-compare` first
extracts the kit's two cells with Magic from the kit's GDS into build/kit, with the settings that `signoff
extract` uses for ours: devices with their junction areas and perimeters, the wiring's capacitance between
nets and to the substrate, and no wire resistance. The kit's port order is kept, and the run fails unless
every extracted device matches the kit's own SPICE netlist of the cell in model, width and length. The bench then runs eight
ngspice decks (a transient and a leakage deck for each cell), each in its own folder under
build/bench/kit_compare, and writes the table to build/reports/kit_compare.txt. A missing tool or file, an
ngspice error, a failed measurement, or a Q that does not reach the level it should after a clock edge fails
the run.

Inputs are straight ramps with a 20% to 80% time of 0.122 ns, and every output drives 9.52 fF. Delays are
taken at 50% of the supply and slews between 20% and 80%. Energy is the energy drawn from VPWR, less the
leakage over the window and less the energy that the supply spends on the load. The input sources are ideal,
so the energy that a driver would spend on the A or CLK pin is not in these figures, and the pin capacitance
is given instead (the charge that the source delivers over an edge, divided by the supply, as the mean of
both edges).

**Inverters.** A rises at 1 ns and falls at 5 ns. The energy of one input cycle is taken from 0.5 ns to
8.5 ns, less the load's CV2 (30.8 fJ). Leakage is read at the operating point with A low and with A high.

**Flip-flops.** CLK has a period of 10 ns, and D moves midway between clock edges, 2.5 ns before the edge that
takes it. Clock-to-Q and Q's slew are measured at one edge of each kind and each direction of Q. dfxtp_1 takes
D only at a rising edge, so DEFF_1's falling-edge figures are set against its rising-edge ones. One DEFF_1 edge
does the work of one dfxtp_1 clock period, so we compare energy per captured bit. In a sequence where Q
toggles at every capture, the supply energy over whole clock periods (four captures in two periods for DEFF_1,
twice over, and four captures in four periods for dfxtp_1) is divided by the captures, less CV2/2 of the load
for each capture, since half of them charge it. The clock energy is taken over two clock periods with D held
low, and again held high, so that Q does not move.

A DC sweep of the clock, each point starting from the last, was tried first for the flip-flops' leakage, but
in this ngspice it did not carry the latches' state from point to point: with D held low, DEFF_1's Q jumped
between the rails and its metastable level from one 10 mV step to the next, even with CLK above 1.4 V. So each
of the four states (CLK and D low or high) is set by clock edges in a transient with Gear integration, which
runs on for 200 us, and the supply current is read at its end. It must agree within 2% with the current at
100 us, and Q must be at D's level. Leakage is given at ngspice's default gmin, as in our Liberty, and at a
gmin of 1e-15 S, which leaves the devices' own leakage (see Checks of the figures). DEFF_1's four figures at
the default gmin agree within 0.2% with those of its Liberty at tt.

The table below was made by running the kit extraction and the bench directly, the two steps of `make
kit-compare` after `extract`, on the netlists in build/extracted that `signoff extract` had last written
and the cells' LEF in lef/. The eight ngspice runs took 68 s, two at a time with one thread each, and the kit
extraction 10 s. The ratio is ours over the kit's.

| figure | INV_1 | inv_1 | ratio |
|---|---|---|---|
| area (um2) | 4.795 | 3.754 | 1.28 |
| delay, A rise to Y fall (ps) | 93.12 | 84.21 | 1.11 |
| delay, A fall to Y rise (ps) | 102.6 | 143.8 | 0.71 |
| slew, Y fall (ps) | 73.36 | 59.36 | 1.24 |
| slew, Y rise (ps) | 83.15 | 115.7 | 0.72 |
| energy per input cycle, less load CV2 (fJ) | 5.919 | 5.979 | 0.99 |
| A capacitance (fF) | 2.285 | 2.423 | 0.94 |
| leakage, A low (pW) | 4.735 | 3.445 | 1.37 |
| leakage, A high (pW) | 538.9 | 5.948 | 90.6 |
| leakage, A low, gmin 1e-15 S (pW) | 1.498 | 0.2082 | 7.20 |
| leakage, A high, gmin 1e-15 S (pW) | 535.7 | 2.711 | 197.6 |

| figure | DEFF_1 | dfxtp_1 | ratio |
|---|---|---|---|
| area (um2) | 51.15 | 20.02 | 2.55 |
| clock-to-Q, CLK rise, Q rise (ps) | 377.7 | 383.6 | 0.98 |
| clock-to-Q, CLK rise, Q fall (ps) | 300.7 | 368.2 | 0.82 |
| clock-to-Q, CLK fall, Q rise (kit: CLK rise) (ps) | 370.4 | 383.6 | 0.97 |
| clock-to-Q, CLK fall, Q fall (kit: CLK rise) (ps) | 411.8 | 368.2 | 1.12 |
| slew, Q rise after CLK rise (ps) | 138.6 | 116.2 | 1.19 |
| slew, Q fall after CLK rise (ps) | 66.09 | 54.46 | 1.21 |
| slew, Q rise after CLK fall (kit: CLK rise) (ps) | 137.1 | 116.2 | 1.18 |
| slew, Q fall after CLK fall (kit: CLK rise) (ps) | 72.64 | 54.46 | 1.33 |
| energy per captured bit, Q toggling, less load CV2/2 (fJ) | 66.81 | 78.42 | 0.85 |
| clock energy per CLK cycle, D held low (fJ) | 64.80 | 41.27 | 1.57 |
| clock energy per CLK cycle, D held high (fJ) | 65.59 | 41.27 | 1.59 |
| CLK capacitance (fF) | 5.688 | 2.037 | 2.79 |
| leakage, CLK low, D low (pW) | 71.56 | 59.97 | 1.19 |
| leakage, CLK low, D high (pW) | 57.14 | 57.80 | 0.99 |
| leakage, CLK high, D low (pW) | 68.91 | 56.23 | 1.23 |
| leakage, CLK high, D high (pW) | 57.25 | 61.63 | 0.93 |
| leakage, CLK low, D low, gmin 1e-15 S (pW) | 18.33 | 16.53 | 1.11 |
| leakage, CLK low, D high, gmin 1e-15 S (pW) | 16.79 | 14.00 | 1.20 |
| leakage, CLK high, D low, gmin 1e-15 S (pW) | 15.72 | 12.51 | 1.26 |
| leakage, CLK high, D high, gmin 1e-15 S (pW) | 16.89 | 18.24 | 0.93 |

INV_1 is 28% larger than inv_1 on its taller row. Its p device is a standard-threshold pfet_01v8 of 1.2 um
and its n device a low-threshold nfet_01v8_lvt of 0.42 um, where inv_1 has a high-threshold pfet_01v8_hvt of
1 um and an nfet_01v8 of 0.65 um. So INV_1 rises 29% faster and falls 11% slower, and with A high its off p
device leaks 90 times as much as inv_1's at the default gmin and 200 times as much at 1e-15 S.

DEFF_1 takes 2.55 times dfxtp_1's area. Its clock-to-Q lies between 18% faster and 12% slower than
dfxtp_1's at either edge, and its Q slews are 18% to 33% longer. Per captured bit with Q toggling it spends
15% less energy. At one data rate DEFF_1's clock runs at half of dfxtp_1's frequency, so from the table its
clock energy per bit with D held is about 32.6 fJ against 41.3 fJ, while its CLK pin, at 2.79 times the
capacitance and half the toggle rate, costs the clock net about 1.4 times as much per bit.

Not measured here: setup and hold of the kit's cell, D's pin capacitance, any corner other than tt, other
slews and loads, and energy with D moving while Q holds.
