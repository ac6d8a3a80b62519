Design review findings
======================

This page tracks the failing cases found in the design review of the ritile
plan, and the two cases of the second review of the plan. Each row gives the
case, its severity, the fix in the plan, the test or signoff run that must
cover it, and where the build stands. Rows 1 to 9 are the findings of the
design review in its own order, rows 10 to 12 come from the review of the
changed layout step, and rows 15 and 17 from the review of the third revision
(its rows 13, 14 and 16 concern the second band of gate pads and the OTA tile,
and join the table with them). Rows S1 and S2 are the second review's cases,
rows R1 to R3 come from the first review of the built cells, which placed and
routed blocks of INV_1, TAP and FILL_1 and ran the kit's deck on them, rows R4
to R7 from the held-out probes of the first release (single edits of every
cell, a 300-instance routed block and the sign channel's loop), and rows R8
and R9 from later probes of its Liberty. A row marked "not built yet" names the
part of the library that has to exist before the case can be tested, and every
such part is a row in signoff/pending.

The library so far holds INV_1, C2_1, TAP, FILL_1 and DEFF_1 with their GDS,
LEF and Magic views, Liberty at tt and ss, Verilog models and datasheets, the
row template, the relaxed rule table and ritile-check with its junction and
cut checks. CI runs `signoff run` on these five cells and the routed block.

.. list-table::
   :header-rows: 1
   :widths: 4 26 7 27 18 18

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
     - Status
   * - 1
     - The C-element inverts (Y = !A when A = B), but it was modelled as a
       non-inverting cell, so signoff logic would fail C2_1, and a tile with an
       inverter added for the wrong count latched instead of oscillating.
     - high
     - C2 is a three-state cell with ``function : "!A"`` and
       ``three_state : "A^B"``, and its Verilog gives Y = ~A when A == B and z
       otherwise. PD is taken straight from the MCswap C2.
     - signoff logic on C2_1 at tt and ss, the routed block simulated to
       oscillate, and ota_step
     - Covered for the cell and the loop. signoff logic passes on C2_1 at tt
       and ss, with its three-state Liberty and Verilog. The loop of three
       C2_1 and two INV_1, extracted cell by cell, oscillates in
       ``make c2-loop`` (T0 0.665 ns at tt, 1.244 ns at ss), and the same loop
       with an inverter after MCswap latches and fails the bench. The routed
       block, extracted flat from its own GDS, oscillates in
       ``make routed-loop`` (T0 1.151 ns at tt, 2.177 ns at ss), and the
       routed-loop fault (an inverter added after MCswap in flow/block.v)
       latches and fails it in signoff's faults check. ota_step is not built
       yet.
   * - 2
     - With no buffer, tie or clock buffer cell in the first release, the
       stock resizer and clock tree steps stop (RSZ-0022, RSZ-0110), so no
       routed database is ever written.
     - high
     - The block is placed and routed by our own OpenROAD Tcl script with no
       resizer and no clock tree, on the sky130hs technology LEF, tracks, RC
       and PDN settings.
     - signoff routed in CI
     - Covered. ``make block`` places and routes the block of INV_1 and
       DEFF_1, with TAP and FILL_1, by flow/pnr.tcl, and signoff routed
       passes on it in CI. C2_1 joins it when it is drawn.
   * - 3
     - At +-20 mV the input C-elements give too small a time difference
       between MUL+ bar and MUL- bar for the flip-flop's setup, and the
       shorter half period is below clock-to-Q plus setup, so the four-bit
       shift fails at tt and at ss.
     - high
     - Budgets for the time difference and the shorter half period at both
       corners, met by slowing the loop, balancing pull-up and pull-down and
       matching the loads on MUL+ bar and MUL- bar. The datasheet states the
       dead band.
     - channel_sign at tt and ss (binding spec rows)
     - Not built yet (channel, channel_sign, the two channel budgets). The
       flip-flop side of the budget exists on the schematic: DEFF_1's setup
       plus hold window is 51.3 ps at the rising edge and 32.5 ps at the
       falling edge at tt, and 76.2 ps and 58.2 ps at ss
       (``scripts/deff1_sizing.sh``, figures in "Cell layout on the ritile
       row", section DEFF_1). The routed block pairs a D and a CLK pin on
       each of MUL+ bar and MUL- bar, and ``make routed-loop`` prints their
       capacitance (18.45 and 19.17 fF at tt with PD low).
   * - 4
     - DEFF4_1 drawn as one tapless row cell is so wide that its middle lies
       beyond the latch-up reach of a tap (LU.2, LU.3), so signoff drc fails
       it.
     - high
     - DEFF4_1 is a four-row column built as a tile, with TAPs at its row
       ends. The template states the tap rule as a distance: a TAP at both
       ends of every row, at most 56 sites apart, and every diffusion within
       14.5 um of a tap contact.
     - signoff drc on DEFF4_1, the channel and the macro
     - The tap distance is in the template. DEFF4_1, the channel and the
       macro are not built yet.
   * - 5
     - A dual-edge flop has nearly equal clock-to-Q on its two edges, so a
       planted exchange of the edges moves no table far enough for signoff or
       the edge check to see it.
     - medium
     - The edge check simulates both edges and fails when a table lies nearer
       the other edge's simulation than its own. Where the edges differ by
       less than the simulation resolves, the fault is a listed miss, and the
       design is not skewed to expose it.
     - the exchanged-edge fault entry, or its miss row
     - Covered for DEFF_1. At the datasheet point at tt, Q falls 300.7 ps
       after a rising edge and 411.7 ps after a falling edge, 37% apart,
       while Q rises 377.9 ps and 370.4 ps after them, 2% apart. The edge
       check compares each clock-to-Q table with both edges' simulations
       at one grid point, and the exchanged-edge fault (a script that swaps
       the timing types in the built Liberty) is caught by it, in signoff's
       faults check. In the clean run every table lay nearer its own edge,
       the Q-rise tables by 0.2 ps against 7.6 ps. The deck written by hand
       (``make deff1-clkq``) agrees with all four figures within 1%.
   * - 6
     - A fault that lowers one spacing in the model builder changes no shape,
       because the li1 and met1 tracks and the contacted gate pitch hold the
       gaps at or well above the rule, so the fault catches nothing.
     - high
     - The fault patches the shapes stage to draw one named edge at the
       relaxed value less one grid step (0.005 um) from its neighbour. Its
       twin at exactly the relaxed value is kept as a passing case.
     - the spacing fault entry and the checker's tests
     - Covered. The spacing fault in tests/faults/ is caught by ritile-check,
       and the checker's tests hold a gap at exactly the relaxed rule, which
       passes, and one a grid step below, which fails.
   * - 7
     - Proving that a cell fits one site narrower is a pigeonhole problem that
       z3 does not finish for a flip-flop, and an unknown answer stops the
       build, so DEFF_1 could never be built.
     - high
     - The width comes from a constructive Euler-path pass, and the build asks
       z3 one sat question at that width, with series stacks placed as units
       and choices written as linear sums. The narrower-width probe is a study
       outside the build. z3-solver is pinned.
     - layout step time in ``make bench``, and ``make study-width``
     - Covered for INV_1, TAP, FILL_1 and DEFF_1. DEFF_1's width (32 sites)
       comes from the constructive pass, whose answer is checked against the
       model, and z3 answers the one question at that width in seconds
       (``make bench`` prints the layout time and the model size). A test
       runs DEFF_1's full model at an rlimit of 20,000 and expects unknown,
       and one at a width one site under the counted width expects unsat.
       ``make study-width`` is not built yet.
   * - 8
     - Moving D by a plain 30% of a negative or near-zero setup or hold stays
       inside the search step, so the edge check would fail a correct cell.
     - medium
     - D moves toward less margin by the larger of 30% of the value and
       10 ps. A failure is a wrong Q or a clock-to-Q pushout beyond the
       characterisation's threshold.
     - edge-check tests with a negative and a zero constraint
     - Covered. The edge check moves D by the larger of 30% of the value and
       10 ps, and its tests hold a negative (-80 ps), a zero and a positive
       (125 ps) constraint, each with the true boundary just inside and just
       past the table value and the moved offset. DEFF_1's tables have
       negative holds (-21.7 to -108.7 ps at the middle point), and in
       ``make edge-check`` each passes at its value and fails when moved.
   * - 9
     - Characterising DEFF4_1 with one transient for each bisection step takes
       about 52 minutes on two cores, which breaks the CI time budget.
     - high
     - The plan now characterises one copy a transient with the points
       changed by ``alter`` in one ngspice process, reads a model library
       trimmed to the cells' devices, and finds setup and hold by bisection
       in one session a grid point. One DEFF4_1 bit is characterised in
       full and the other three are held at one grid point. ``make bench``
       measures every step against its budget line.
     - ``make check``, which prints the characterisation's two-core time
       beside its budget line
     - Covered for the five cells. Each search starts from a guess taken
       from the grid points already found and steps out to a bracket before
       it bisects to 1 ps, and a point reuses the reference trial of the
       first point at its clock slew. In the run of ``make check`` before
       this change was committed (``taskset -c 0,1``, two jobs) the
       characterisation of the five cells took 342 s, and 487 s in the CI
       run of that commit on a fresh clone, against 8 minutes asked for
       them and the plan's 18 for all fourteen core cells.
       DEFF4_1 is not built yet, so its one-bit rule is not in use.
   * - 10
     - The row has room for one gate-pad row only, so a column whose n and p
       gates are on different clock nets has no legal pad, and DEFF_1's one
       sat question is unsat.
     - high
     - Poly jogs in the gate band join a half gate to a pad in a
       neighbouring column, with free columns and doglegs where needed, and
       the constructive pass builds such a routed solution.
     - DEFF_1 through signoff drc and lvs, and the model's latch and clock
       buffer cases
     - Covered for DEFF_1. Its split columns send their n half to a pad on
       one neighbouring track by a jog at 1.225 to 1.375 um and their p half
       to a pad on the other by a jog at 1.605 to 1.755 um, and DEFF_1 passes
       signoff drc and lvs. The model's latch and clock buffer cases route and
       are clean in ritile-check. The single pad row keeps DEFF_1 at 32 sites
       against the aim of 17; a second pad row is on the pending list.
   * - 11
     - With the margin, two mcons of different nets one pitch apart on a met1
       track, or on neighbouring tracks in one column, leave less than the
       relaxed m1.2 between their pads.
     - medium
     - The model keeps cuts of different nets at least 0.49 um apart along a
       track and two tracks apart in a column.
     - model cases at and past both limits, and ritile-check on every cell
     - Covered. Options whose mcons of two nets would bring their met1 pads
       under the relaxed m1.2 exclude each other (0.49 um along a track
       passes and 0.485 um fails, two tracks apart in a column passes and
       neighbouring tracks fail, in the model tests), and a net's met1 span
       keeps three half pitches (0.72 um) from the next on its track.
       ritile-check and signoff drc pass on DEFF_1, which has mcons on all
       seven signal tracks.
   * - 12
     - A longer L does not fit the fixed 0.48 um column pitch, because the gap
       from a diffusion contact to its gate falls under the relaxed licon.11
       above L = 0.16 um.
     - medium
     - Slow the loop with series stacks or added capacitance, never with a
       longer L.
     - the OTA tile through signoff drc, and channel_sign
     - The generator refuses a device whose L the pitch cannot take, and the
       shapes tests draw L = 0.16 um (accepted) and 0.165 um (refused).
       DEFF_1 meets its window with L = 0.15 um devices by moving two latch
       input gates to CLK, not by a longer L. The OTA tile and channel_sign
       are not built yet.
   * - 15
     - In a one-process ngspice loop a ``meas`` that finds no crossing keeps
       the previous trial's value and ngspice exits with 0, so a failed
       capture could read as a pass and the bisection converge on a wrong
       setup or hold.
     - medium
     - Every trial starts with ``destroy all``, its figures are read from
       its own answer (a number or a reported failure), it is written as a
       record of its own, the verdict comes from Q's final level, and both
       ends of the final bracket are checked.
     - the constraint tests: a session whose Q never moves fails rather
       than converging, a recorded search replays to its value and a cut or
       garbled record fails
     - Covered.
   * - 17
     - One full DEFF4_1 bit plus three one-point checks, added to the other
       thirteen cells, costs 15 to 18 minutes on two cores, over a
       15-minute line.
     - medium
     - The budget gives characterisation 18 minutes and sign-off 22, and
       ``make bench`` measures the two-core figure under taskset.
     - ``make check``, which runs the characterisation under
       ``taskset -c 0,1`` and prints it beside the 18-minute line
     - Covered for the five cells built (342 s). The fourteen cells are not
       built yet.
   * - S1
     - With vD held at +20 mV and equal pull-up and pull-down, MUL- bar stays
       high for only about two gate delays (INV plus MCswap), whatever C_MUL or
       I is. DEFF4_1's clock-to-Q plus setup with half again would have to fit
       in about 0.4 ns, so bits 1 to 3 would capture stale data.
     - high
     - Proposed: the half-period budget applies to the shortest high and low
       times of MUL- bar at both input signs, and is met with non-inverting
       delay between MCswap and the PD inputs of the input C-elements.
     - the channel budget on MUL- bar's shortest high and low times, and
       channel_sign at tt and ss
     - Not built yet (channel). On the pending list. The routed block's
       MUL- bar already has a runt low phase at -200 mV at tt, where its sign
       bit fails.
   * - S2
     - lvtn (full width below y = 1.66 um in C2 and INV) and hvtp (full width
       above y = 1.66 um in DEFF) touch at the shared edge where a C2 or INV
       abuts a DEFF, while lvtn.9 asks 0.38 um, or 0.40 um with the margin.
     - high
     - The template ends lvtn at y = 1.46 um and starts hvtp at y = 1.86 um,
       0.40 um apart, and ritile-check rejects a threshold implant outside its
       band.
     - ritile-check template rules on every cell, and a direct C2_1 to DEFF_1
       abutment test
     - The bands are in the template and checked now, and the checker's
       tests abut an lvtn band and an hvtp band at exactly 0.40 um (accepted)
       and at 0.395 um (rejected). The C2_1 to DEFF_1 abutment test waits for
       those cells and is on the pending list.
   * - R1
     - INV_1 drew lvtn from the VGND edge. Two INV_1 in the rows that share a
       VGND rail, with x ranges that just meet, touch their lvtn at a single
       point, which the kit's deck reports as lvtn.1a and lvtn.2 in a routed
       block. hvtp drawn to the VPWR edge gives the same case for two DEFF_1.
       nsdm and psdm, which ended exactly at the row edges, met corner to
       corner in the same placement.
     - high
     - lvtn and hvtp stop 0.20 um inside the row edge (half the relaxed
       lvtn.2 and hvtp.2), the lvt and hvt diffusions moved so that lvtn.4b
       and hvtp.3 keep their relaxed enclosures, and the generator refuses a
       device wider than its band holds (0.73 um for an lvt nfet, 0.87 um for
       an hvt pfet). nsdm and psdm reach 0.19 um past the row edge, as nwell
       does, so that diagonal neighbours overlap their implants.
     - ritile-check's junction tests (the first release's INV_1 fails with
       itself corner to corner, the rebuilt one passes), the junction check in
       ``make check`` over INV_1, TAP and FILL_1, the generator's shapes tests
       at and one grid step past each band's widest device, signoff drc and
       abutment, and ``make study-diagonal``
     - Covered. ``make check`` runs the junction check on the rebuilt cells
       with no violation. ``make study-diagonal`` places every ordered pair
       corner to corner across VGND and VPWR in rows completed with FILL_1 and
       runs the kit's KLayout deck (sky130A_mr.drc) on the array: the rebuilt
       cells give no item, and the first release's cells, run the same way,
       gave 8 lvtn.1a and 8 lvtn.2. Run again with DEFF_1 among the cells
       (``make study-diagonal CELLS="INV_1 TAP FILL_1 DEFF_1"``), the array
       gives no item.
   * - R2
     - ritile-check read one cell at a time, so nothing checked the relaxed
       rules where cells meet, and signoff checks only the kit's values there.
     - high
     - ritile-check's junction check places every pair of library cells, each
       with itself too, side by side in both flips, in the rows above and
       below across a shared rail at every whole-site offset, and corner to
       corner, and checks every relaxed rule across each junction. In the
       rows above and below, the sites that neither cell takes are filled
       with FILL_1, as in a placed block, because two lone cells corner to
       corner give an nwell neck (0.537 um against nwell.1) that a filled row
       never has. The width check now measures such necks between inner
       corners, as the kit's deck does.
     - junction tests at exactly the relaxed spacing (accepted) and a grid
       step below (rejected), side by side (lvtn.3a) and above and below
       (hvtp.2), and the junction check in ``make check``
     - Covered.
   * - R3
     - The rule table missed ct.4 (an mcon 5 nm outside its li1 passed),
       difftap.2 (a 0.415 um device passed) and a pin label off its track, and
       read poly.5 as poly.4, which rejected a legal poly 0.075 um from a tap.
       A second reading of the periphery rules found more rules that the
       cells can break, among them nsd.7 and psd.7, which the first TAP broke
       by 0.005 um against the margin.
     - medium
     - The table gains the missing rules, and lists in its comments every
       rule that was read and left out, with the reason. The li1 rails are
       0.21 um tall to enclose the rail mcons by the relaxed ct.4, and TAP's
       taps keep 0.15 um from the opposite implant.
     - ritile-check cases at each rule and one grid step past it, and the
       generator's checks of W and L
     - Covered for the rules in the table.
   * - R4
     - A held-out probe of 116 single edits of the first-release cells found
       six that ritile-check accepted: a floating met1 ring around a
       0.0506 um2 hole in DEFF_1 (m1.7), C2_1's nsdm ending 5 nm short of its
       0.19 um overhang (the kit's deck then finds nsd.1 where the row below
       runs on), a met1 wire 5 nm off its track, a gate 5 nm off its column,
       an n diffusion tab above 1.13 um and a 5 nm strip with no implant at
       the split.
     - high
     - The rule table gains the least hole area of every layer it lists
       (m1.7, nsd.11, psd.11, lvtn.14, hvtp.6), and the template checks hold
       the implants to cover exactly the row with its overhang, met1 to the
       signal tracks, gates to the columns and diffusion to its bands.
     - ritile-check cases one grid step past each limit and their twins at
       it, the six edits replayed on the built cells, and
       ``make check-layouts`` in CI
     - Covered. Each case is refused or accepted as it should be, each of
       the six edits on the built GDS is refused, and the five cells pass
       with no violation.
   * - R5
     - The LEF views carried no antenna figures, so OpenROAD's antenna check
       in the routed block checked no net.
     - medium
     - The generator measures ANTENNAGATEAREA of every input and
       ANTENNADIFFAREA of every output from the GDS it has just written, and
       the block's step fails on an antenna violation or on no net checked.
     - INV_1's figures against a hand calculation from its rectangles, the
       antenna tests' refusals, and ``make block`` in CI
     - Covered. The block's antenna check covers 11 nets with no violation.
   * - R6
     - flow/block.v called the loads on MUL+ bar and MUL- bar matched, but
       D loads its net more than CLK. The probe measured -7.4 and +10.9 ps
       of offset at 0 mV at tt from that alone, and under 1.2 ps with the
       pins paired.
     - medium
     - A second DEFF_1 with D and CLK exchanged pairs the pins on both nets.
     - ``make routed-loop``, which prints both nets' capacitance
     - Covered. The two nets differ by 0.3 to 0.7 fF (1.5% to 3.9%) at tt
       and ss, against 4.9 fF for one D against one CLK.
   * - R7
     - The loop was simulated on cells extracted one by one, never on the
       routed block's own extraction.
     - medium
     - ``make routed-loop`` extracts the routed block flat with its net
       names and simulates its loop at tt and ss, and fails unless it
       oscillates.
     - ``make routed-loop`` in CI and the routed-loop fault
     - Covered (T0 in row 1).
   * - R8
     - A second probe found three wrong figures in the first release's
       Liberty: DEFF_1's falling-edge Q-fall delay at ss into the largest
       load 9.6% fast, because Q had not settled before the measured edge;
       internal power going negative in the largest-load column at ss
       (C2_1 -17.7 fJ, DEFF_1 -32 fJ); and pin capacitance taken in one
       state of the other inputs (C2_1's A 1.81 fF against 2.35 fF with B
       high). DEFF_1's leakage was also 3 to 4 times its own at ngspice's
       default gmin.
     - medium
     - Every window ends only after the output and the supply current have
       settled, checked in the run, and Q must have settled before each
       measured edge; each pin takes the greatest capacitance over the other
       inputs' states; leakage is taken at a gmin of 1e-15 S.
     - ``make deff1-clkq-ss`` (a deck written by hand with 40 ns of settling
       against the Liberty within 2%), the characteriser's tests of the
       settling check, the capacitance and leakage picks in both orders, and
       signoff arcs
     - Covered.
   * - R9
     - C2_1's A fall capacitance was 18% under a hand deck: no falling edge
       driving Y up from low was simulated.
     - medium
     - Three-state cells add falling-first runs from both rails.
     - ``make c2-cap-fall`` at tt and ss
     - Covered.

The design review also checked a number of the plan's figures and found them
sound. The ones that concern the cells built so far are held by our own checks
as follows.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Figure found sound
     - Covered now by
   * - 0.080 um between a diffusion contact and its gate, against the relaxed
       licon.11 value of 0.075 um
     - ritile-check relaxed licon.11, and signoff drc on INV_1
   * - Two cuts need a diffusion at least 0.65 um wide
     - ritile-check relaxed licon.2 and licon.5a, signoff drc on INV_1 and
       TAP (two licons on each tap), and the cut report, whose cases hold a
       0.65 um diffusion with two licons (accepted), the same with one
       (rejected) and a 0.645 um one with one (listed). The
       redundant-contact fault is caught by the cut report in CI.
   * - FILL_1's 0.86 um nwell against the 0.84 um width rule
     - ritile-check nwell.1 and the template's 0.19 um nwell overhang, and
       signoff drc on FILL_1
   * - Implant spacing across abutments
     - ritile-check template rules (implants and threshold bands span the cell
       width), and signoff abutment on INV_1, TAP, FILL_1 and DEFF_1
   * - li1 and met1 tracks against sky130hs
     - the template's tracks, checked by ritile-check, and the routed block on
       the sky130hs tracks, which routes with no violation and passes signoff
       routed
   * - The 0.48 um followpin width
     - the template's rails, checked by ritile-check, and signoff abutment and
       drc on INV_1, TAP, FILL_1 and DEFF_1
   * - The count of abutment junctions (406 of the 500 that signoff lays)
     - Not built yet. The count is for the whole library, and signoff
       abutment judges only INV_1, TAP, FILL_1 and DEFF_1 so far.
