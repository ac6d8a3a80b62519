# ritile

ritile draws its own SKY130 standard cells on a 3.33 um row with a 0.48 um site (`ritile_unit`), checks them
against the kit's rules with a fixed yield margin, characterises them with ngspice at the tt and ss corners of
the specification, and places and routes them in a block, on the way to a four-channel DIGOTA time-domain
sensing macro. Every spacing and enclosure carries a margin of 0.020 um over the kit's rule, and every node
gets two contacts wherever the row has room.

The library holds INV_1, C2_1 (the DIGOTA's inverting C-element), DEFF_1 (a dual-edge D flip-flop), TAP and
FILL_1, each with GDS, LEF, a Magic view, an extracted netlist, Liberty at tt and ss, a Verilog model and a
datasheet. Each cell's transistors are paired into gate columns, ordered along Euler trails, and placed and
routed on li1 and met1 tracks by one SMT-LIB2 model that z3 solves at the width found by a constructive pass,
which also routes and so shows that the one question at that width is satisfiable. The answer becomes GDS,
LEF and a Magic view, and an independent checker (ritile-check) reads the GDS back against the rule table and
the row template.
ritile-check then places every pair of cells side by side, above and below across a shared rail and corner to
corner, completes the two rows with the filler (FILL_1) as a placed block would, and checks the relaxed rules
across each junction. The filler must be among the cells that it is given. Last, it finds every contact and via
site and writes reports/cuts.txt, the list of single-cut sites; a single cut where the shapes have room for two
fails the build, because LVS cannot see a missing redundant cut.

## Commands

Build the library (layouts, LEF, Magic views, the layout check, extraction, and the Liberty, Verilog and
datasheets of the characterised cells):

    make

Run everything that CI runs (the build, the Rust tests, the benches and `signoff run signoff/ritile.toml`):

    make check

Both install what they need first: z3 from the z3-solver package (pinned) into build/venv, the Rust crates
through cargo, and the model library that every deck reads (`make models`, trimmed from the kit's own to the
devices of our cells and of the kit cells that `make kit-compare` extracts). `make check` holds the Rust build
and tests and the characterisation steps to two cores with `taskset -c 0,1` (Debian's util-linux), so that
it measures the figures of the time budget on any machine, and ends by printing each step's time beside its
budget line (tech/budget.toml), marking a line that is exceeded. `make bench` prints the same table with every
step free to use the whole machine, and `make bench-2core` is the same as `make check`.

`make block` places and routes the block of every row cell (flow/block.v) with our own OpenROAD script
(flow/pnr.tcl) on the sky130hs technology settings, runs OpenROAD's antenna check on it, streams its GDS with
KLayout into build/block, and checks its taps. `make routed-loop` extracts the routed block flat with Magic,
with its nets named, and simulates its loop at tt and ss: it fails unless the loop oscillates, and it prints
T0 and the capacitance of MUL+ bar and MUL- bar. The design note "Routed block" describes both.

`ritile plan CELL` prints a cell's column plan (gate tracks, pads, poly jogs and the nodes between), and
`make deff1-sizing` runs DEFF_1's schematic sizing bench at tt and ss (scripts/deff1_sizing.sh, ngspice with one
thread a run), which must capture at both edges. `make second-simulations` runs the decks written by hand that
hold the Liberty in build/lib at one grid point each (`make inv1-fo4`, INV_1's delays; `make deff1-clkq`,
DEFF_1's clock-to-Q at each edge; `make deff1-clkq-ss`, DEFF_1's slowest falling-edge point at ss; `make
deff1-setup-point`, a setup bisected on a deck with a fixed 1 ps step; `make c2-cap-fall`, C2_1's A fall
capacitance at tt and ss with A's edge driving Y up from low), and `make models-check` runs one short
deck of each cell with the trimmed and with the kit's full model library, which must give the same figures. A
Rust test runs DEFF_1's Verilog model against a reference sequence in Icarus Verilog.
`make edge-check` runs our own check of DEFF_1's two clock edges and their setup and hold on the Liberty in
build/lib, which signoff does not simulate for a dual-edge cell; `make check` runs it after the
characterisation.

z3 answers each model through its pseudo-Boolean and SAT tactics (`lia2pb`, `pb2bv`, `bit-blast`, `sat`), with a
fixed seed and an rlimit count. OR-Tools, which the plan allows for a cell that z3 cannot answer, is not needed
by any cell so far and is not installed.

`make study-diagonal` places every ordered pair of cells corner to corner across a shared rail, completes the
rows with FILL_1 as a placed block would, and runs the kit's KLayout deck on the array. It is a study and not part
of CI.

The build writes only into build/. The committed LEF views in lef/ change only through

    make views

which builds the layouts, extracts them, characterises them and copies their LEF, Liberty, Verilog and
datasheets into lef/, lib/, verilog/ and doc/datasheets/. signoff's rebuilt check compares those folders with
what the build has just written, so a change to the generator or the characteriser that is not followed by
`make views` fails sign-off.

## Characterisation

`make lib` runs `ritile characterise` on the extracted netlists that `signoff extract` writes, at the tt and
ss corners of the specification, with ngspice runs in build/char/CELL/CORNER/PART (one for each timing arc or
family of three-state edges, one for leakage and one for pin capacitance, or four for a three-state cell; for DEFF_1 one for each
clock edge and direction of Q, one for the clock's energy with Q held, and one bisection session at each
setup and hold grid point) and a pool of runs with one ngspice thread each, which prints a line as each run
ends. `make inv1-fo4`, `make deff1-clkq`, `make deff1-clkq-ss`, `make deff1-setup-point` and `make c2-cap-fall`
hold figures of build/lib to decks written by hand. The design note "Characterisation"
describes the method and the checks of its figures. `make kit-compare` extracts the kit's inv_1 and
dfxtp_1 into build/kit and compares INV_1 and DEFF_1 with them at tt; it is a report and not part of CI.

## LEF

Every input pin carries ANTENNAGATEAREA and every output pin ANTENNADIFFAREA. The generator measures them from
the GDS that it has just written: the gate area is poly over diff, and the diffusion area is diff outside poly,
on the pin's net as joined through licon1 and mcon and named by the labels. An input that reaches no gate, such
as DEFF_1's D, which drives only transmission-gate diffusion, has no gate figure. The measurement stops the
build on an unreadable GDS, a missing layer, a gate whose poly reaches no li1, two labels on one net or a pin
without a label, and a test loads the figures into OpenROAD and reads them back.

Each LEF is built from lef21's types (LefLibrary, LefMacro, LefSite) and written by lef21's writer. lef21
3.0.0-pre.2 writes four kinds of line that OpenROAD's LEF parser refuses: a semicolon after the name in
`MACRO name`, `SITE name` and a site's `END name`, and `CLASS CORE;` without a blank inside a SITE. A small
pass in crates/ritile/src/lef.rs corrects exactly those lines and stops the build when it does not find one of
them where the library says it must be, so a different lef21 output is refused rather than written. A test
writes a cell of each LEF class (CORE, CORE WELLTAP, CORE SPACER) and the site, loads them into OpenROAD
(read_lef after the sky130hs technology LEF) with no error or warning, and reads them back with lef21.

## Tools the project needs

The machine must provide Rust (cargo), Python 3 with venv, Magic, KLayout, netgen, ngspice, OpenROAD, the sky130A
kit under `$PDK_ROOT`, OpenROAD-flow-scripts under `$FLOW_HOME` (for the sky130hs technology LEF), and `signoff`,
the sign-off command. `signoff run signoff/ritile.toml` judges the library: only a last line of `SIGNOFF PASS`
is signed off. CI accepts `SIGNOFF OPEN`, which means that everything that failed is
listed in signoff/pending, and CI prints that list.

## Layout

| path | content |
|---|---|
| crates/ritile | generator: rule table and template, CDL reader, column planner, router and its 0-1 model, solver runner, shapes, GDS and LEF writers |
| crates/ritile-check | independent layout checker, single cells and the junctions between them |
| tech/ | rule table with the margin, row template, characterisation grids |
| cells/ | cell netlists (CDL) |
| benches/ | SPICE benches |
| flow/ | the routed block's netlist and our OpenROAD script |
| lef/, lib/, verilog/, reports/ | generated LEF, Liberty and Verilog views and the cut report, committed, changed only by `make views` |
| signoff/ | sign-off configuration, the specification's limits, pending list |
| doc/ | design notes, the design review table, and the generated datasheets in doc/datasheets/ |
| scripts/ | bench runner, Magic and KLayout scripts, step timer |
| tests/cases, tests/faults | own test inputs, planted faults |

GDS, Magic views, models, solver answers and extracted netlists are built into build/ and never committed.
