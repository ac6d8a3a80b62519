Design review findings
======================

This page tracks the failing cases found in the design review of the ritile
plan, and the two cases of the second review of the plan. Each row
gives the case, its severity, the fix in the plan, the test or signoff run that
must cover it, and where the build stands. Rows 1 to 9 are the findings of the
design review in its own order, and rows S1 and S2 are the second review's
cases. A row marked "not built yet" names the part of the library that has to
exist before the case can be tested, and every such part is a row in
signoff/pending.

The library so far holds INV_1, TAP and FILL_1 with their GDS, LEF and Magic
views, the row template, the relaxed rule table and ritile-check. CI runs
`signoff run` on these three cells for drc, lvs, pex, lef, original and
abutment.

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
     - Not built yet (C2_1, Liberty, Verilog, routed block).
   * - 2
     - With no buffer, tie or clock buffer cell in the first release, the
       stock resizer and clock tree steps stop (RSZ-0022, RSZ-0110), so no
       routed database is ever written.
     - high
     - The block is placed and routed by our own OpenROAD Tcl script with no
       resizer and no clock tree, on the sky130hs technology LEF, tracks, RC
       and PDN settings.
     - signoff routed in CI
     - Not built yet (routed block).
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
     - Not built yet (channel, channel_sign, the two channel budgets).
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
     - Not built yet (DEFF_1, Liberty, edge check).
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
     - Covered for INV_1, TAP and FILL_1 by the constructive width and one sat
       question a cell, with the layout time printed by ``make bench``.
       ``make study-width`` is not built yet.
   * - 8
     - Moving D by a plain 30% of a negative or near-zero setup or hold stays
       inside the search step, so the edge check would fail a correct cell.
     - medium
     - D moves toward less margin by the larger of 30% of the value and
       10 ps. A failure is a wrong Q or a clock-to-Q pushout beyond the
       characterisation's threshold.
     - edge-check tests with a negative and a zero constraint
     - Not built yet (edge check).
   * - 9
     - Characterising DEFF4_1 with one transient for each bisection step takes
       about 52 minutes on two cores, which breaks the CI time budget.
     - high
     - Constraint searches run sixteen copies in one transient, two rounds a
       point, on a 3 x 3 grid. One DEFF4_1 bit is characterised in full and
       the other three are held at one grid point. ``make bench`` measures
       every step against its budget line.
     - ``make bench`` in the CI output
     - Not built yet (characterisation).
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
     - Not built yet (channel). On the pending list.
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
     - ritile-check relaxed licon.2 and licon.5a, and signoff drc on INV_1 and
       TAP (two licons on each tap). The cut report is not built yet.
   * - FILL_1's 0.86 um nwell against the 0.84 um width rule
     - ritile-check nwell.1 and the template's 0.19 um nwell overhang, and
       signoff drc on FILL_1
   * - Implant spacing across abutments
     - ritile-check template rules (implants and threshold bands span the cell
       width), and signoff abutment on INV_1, TAP and FILL_1
   * - li1 and met1 tracks against sky130hs
     - the template's tracks, checked by ritile-check. The routed block on the
       sky130hs platform is not built yet.
   * - The 0.48 um followpin width
     - the template's rails, checked by ritile-check, and signoff abutment and
       drc on INV_1, TAP and FILL_1
   * - The count of abutment junctions (406 of the 500 that signoff lays)
     - Not built yet. The count is for the whole library, and signoff
       abutment judges only INV_1, TAP and FILL_1 so far.
