# Cell layout on the ritile row

Every row cell is drawn on the same vertical bands, so that any two cells abut and every spacing across the
junction keeps the relaxed rule. The numbers live in the row template (tech/template.toml) and the rule table
(tech/sky130A_rules.toml), where each spacing and enclosure carries the 0.020 um yield margin.

## Bands

| band | y (um) | content |
|---|---|---|
| VGND rail | -0.24 to 0.24 | met1 rail, li1 rail 0.21 um tall, one mcon a site |
| lvtn band | 0.20 to 1.46 | lvtn across the cell width in a cell with lvt nfets |
| n diffusion | up to 1.13 | nfets, grown downward from y = 1.13 by the device width |
| gate band | 1.36 to 1.53 | poly licons of the input pads, under a full-width npc strip from 1.24 to 1.65 |
| p diffusion | from 1.86 | pfets, grown upward by the device width, at most to 3.065 |
| hvtp band | 1.86 to 3.13 | hvtp across the cell width in a cell with hvt pfets |
| VPWR rail | 3.09 to 3.57 | met1 rail, li1 rail, mcons |

The gate band sits where all of its relaxed rules meet. The npc strip must stay 0.11 um from the n gates
(npc.4), the poly licon 0.13 um from psdm, which starts at the nwell edge (licon.9), and 0.255 um from p
diffusion (licon.14 with the psdm enclosure), so the n diffusion ends at 1.13 um. The npc strip spans the
cell, so the strips of abutted cells merge instead of leaving a gap under the npc spacing.

The li1 rails are 0.21 um tall so that they enclose the 0.17 um rail mcons by the relaxed 0.020 um of ct.4,
whose kit value is zero.

nsdm runs from 0.19 um below the VGND edge to the split at y = 1.66, and psdm from the split to 0.19 um above
the VPWR edge, as nwell does. Two cells in neighbouring rows whose corners just meet then overlap their
implants by 0.38 um (the nsd.1 width) instead of touching at a point.

## Threshold bands

lvtn ends at y = 1.46 and hvtp starts at y = 1.86, 0.40 um apart, so that an lvt cell may abut an hvt cell.
Both bands also stop 0.20 um short of the row edge (lvtn starts at y = 0.20 and hvtp ends at y = 3.13). Rows
alternate in orientation, so two cells in the rows that share a VGND rail face each other across it, and
where their x ranges just meet, their lvtn corners are then 0.40 um apart, the relaxed lvtn.2 spacing. With
the bands drawn up to the edge, as in the first release, the two lvtn shapes touched at a single point, which
the kit's deck reports as lvtn.1a and lvtn.2. The same holds for hvtp across a shared VPWR rail.

We chose to pull the bands in rather than extend them past the edge to merge with the next row's. An
extended lvtn would cover the standard-Vt nfets of a DEFF in the row across the rail, or would have to keep
lvtn.3a clear of them, and it would make each cell's band depend on its neighbours. The cost is device
width, because each band must still enclose its gates by the relaxed 0.20 um of lvtn.4b and hvtp.3:

| device | band | diffusion (um) | widest W (um) |
|---|---|---|---|
| nfet_01v8_lvt (INV_1, C2_1's series pull-down) | lvtn 0.20 to 1.46 | 0.40 to 1.13 | 0.73 |
| nfet_01v8 (DEFF_1) | none | 0.265 to 1.13 | 0.865 |
| pfet_01v8 (INV_1, C2_1) | none | 1.86 to 3.065 | 1.205 |
| pfet_01v8_hvt (DEFF_1's pull-ups) | hvtp 1.86 to 3.13 | 2.06 to 2.93 | 0.87 |

INV_1's 0.42 um lvt nfet and 1.20 um pfet are unchanged. C2_1's two lvt nfets in series share one diffusion,
so each can be up to 0.73 um wide, which holds two licons a node (0.65 um is needed). DEFF_1's hvt pull-ups
can be up to 0.87 um, again with room for two licons. The generator refuses a device that its band cannot
hold and names the width it can, and it refuses an lvt pfet or an hvt nfet, for which the row has no band.
Every device is at least the 0.42 um of difftap.2.

Gates sit on the li1 tracks (x = 0.24 + 0.48 k) and diffusion contacts on the site edges between them, which
gives 0.080 um between a contact and its gate against the relaxed 0.075 um of licon.11. A diffusion holds two
licons in a column when it is at least 0.65 um wide. An input pad is a poly licon on a gate track, so the
input pin lies on a track. An output's pin is an li1 line on a track beside its contacts.

## Cells

| cell | sites | devices | notes |
|---|---|---|---|
| INV_1 | 3 | nfet_01v8_lvt 0.42/0.15, pfet_01v8 1.20/0.15 | one licon on the n drain and source, three on each p node |
| C2_1 | 5 | 2 nfet_01v8_lvt 0.42/0.15 in series, 2 pfet_01v8 1.205/0.15 in series | inverting Muller C-element, see below |
| DEFF_1 | 32 | 13 nfet_01v8 and 13 pfet_01v8_hvt, 0.42 to 0.87/0.15 | dual-edge D flip-flop, see below |
| TAP | 2 | none | two licons on each tap |
| FILL_1 | 1 | none | rails, nwell and implants |

INV_1 is sized for the most balanced fanout-of-four delay the row allows. The pfet fills the p band and the
lvt nfet is at its least width. The sizing bench (benches/inv1_sizing.sp, ngspice 45 on the schematic at tt,
1.80 V) gives a rise of 45.7 ps and a fall of 40.3 ps at these widths. A wider nfet only moves them apart:
0.65 um gives 52.6 ps and 31.1 ps. The n diffusion of INV_1 is therefore too narrow for a second licon.

TAP ties the p tap to VGND and the n tap to VPWR. Each tap lies in an island of the opposite implant that
keeps 0.40 um of the row's own implant to the top and bottom cell edges and spans the cell's width. Taps in
neighbouring rows then never meet their islands corner to corner, which the kit's nsdm and psdm width and
spacing rules refuse. Each tap keeps 0.15 um inside its island, the relaxed nsd.7 and psd.7 spacing from the
opposite implant, which is 0.005 um more than the relaxed nsd.5a enclosure. The same 0.15 um holds against the
row's implant in the cell beside, because the island ends at the cell edge.

The well pins VPB and VNB are labelled on the nwell and the substrate in the GDS and are not LEF pins, because
the sky130hs technology LEF that the routed block reads has no well layers. signoff is told the port order of
each cell for that reason.

## C2_1

C2_1 is the DIGOTA's input and MCswap cell: an open-drain NAND pull-down merged with an open-drain NOR pull-up,
with no keeper. Y is driven low when A and B are both high, high when both are low, and floats while they
differ, so the cell inverts. Its Liberty therefore says `function : "(!A)"` and `three_state : "(A^B)"`, and its
Verilog drives ~A while A == B and z otherwise. The two inputs are interchangeable.

| pin | direction | function |
|---|---|---|
| A, B | input | the C-element's inputs |
| Y | output | !A while A == B, floating while A != B |

The devices are lvt nfets of 0.42 um and standard pfets of 1.205 um, each pair in series, in 5 sites: B's column,
a blank track that keeps the two pads apart with the stack nodes under it, and A's column, with Y at the right.
With both inputs at VDD/2 in the sign channel's loop, a pfet gives about a fifth of an lvt nfet's current per
um at tt, so the pull-up is the weaker stack even at the row's widest pfet, and at ss the imbalance turns round,
because the lvt nfet loses more of its current. The widths at the row's limits give the longest shorter half
period and the least imbalance over both corners in a schematic sweep of the loop. Balancing further needs
added C_MUL or series stacks, as the plan says, not wider devices.

benches/c2_loop.sp simulates the loop of the first-release channel on the extracted cells (C+ and C- with
their inputs at VDD/2, INV+ and INV-, and MCswap driving PD with no inverter after it) from power-up. In the
run of `make c2-loop` it oscillates with a period T0 of 0.665 ns at tt and 1.244 ns at ss. The same loop with an
inverter after MCswap (tests/cases/loop/c2_loop_inverted.sp) latches, and the script reports it so and fails.

## DEFF_1

DEFF_1 takes D at both edges of CLK. It is built from two transparent latches of opposite phase and an output
multiplexer that shows the latch that is holding, with its own clock buffer pair (ckb = !CLK, ckp = !ckb).
Latch a (transmission gate MN3/MP3, inverter MN4/MP4, clocked feedback MN5/MN6/MP5/MP6) is open while CLK is
low and holds the value of the rising edge. Latch b is its mirror and holds the value of the falling edge.
The multiplexer (MN11/MP11 and MN12/MP12) passes a2 while CLK is high and b2 while it is low, and MN13/MP13
drive Q. The nfets are nfet_01v8 and the pull-ups pfet_01v8_hvt, as for every DEFF of the plan.

| pin | direction | function |
|---|---|---|
| CLK | input | clock, both edges active |
| D | input | data, to the two latch inputs |
| Q | output | D at the last clock edge |

Each latch's input gate closes on two signals. In a plain transmission-gate design both come from the buffer
pair, so the gate closes only when ckp has switched, two inverter delays after the pin's edge, and D can still
leak into the latch meanwhile. The schematic bench then gave windows of 86 ps and 97 ps at tt, and sizing alone
brought them no lower than 55.6 ps at the rising edge and 72.6 ps at the falling edge, where hold with D falling
was 59 ps of it. So the devices that close at the later phase (MP3 of latch a and MN7 of latch b) take CLK
itself, and each latch closes one inverter delay after the edge. The cost is two more gate loads on CLK.

The widths come from the sizing bench (benches/deff1_sizing.sp, run by scripts/deff1_sizing.sh on the
schematic with ngspice 45, CLK and D shaped by two INV_1 each, Q loaded by four INV_1, every diffusion taken as
0.29 um long and unshared). A trial counts as a capture when Q crosses 50% after the edge, no more than 10% later
than with D long settled, and ends within 10% of vdd of the new value. Setup and hold are taken between the 50%
points of CLK and D at the cell pins, and the window of an edge is its worse setup plus its worse hold.

| corner | edge | setup D rise / fall (ps) | hold D rise / fall (ps) | window (ps) | clock-to-Q D rise / fall (ps) |
|---|---|---|---|---|---|
| tt, 1.80 V, 25 C | rising | 53.7 / 39.1 | -2.5 / -9.3 | 51.3 | 222.9 / 192.6 |
| tt | falling | 33.1 / 45.1 | -12.6 / -26.8 | 32.5 | 226.0 / 228.4 |
| ss, 1.60 V, 100 C | rising | 90.6 / 77.8 | -14.4 / -16.8 | 76.2 | 339.7 / 320.5 |
| ss | falling | 67.9 / 80.8 | -22.6 / -42.5 | 58.2 | 341.2 / 375.1 |

Both windows are under 60 ps at tt. The wider one is the rising edge, set almost entirely by setup with D
rising while latch a closes. The likely reason, which no probe run has confirmed, is that MP3 now turns off
straight from CLK, and until ckb falls only the 0.42 um MN3 passes a rising level into a1. The same bench shows
a new D captured at a rising and at a falling edge, in both directions, at tt and at ss. The slowest
clock-to-Q of the two edges differ by 5.5 ps at tt and by 35.4 ps at ss. These are schematic figures. The
extracted cell is characterised with its Liberty, which comes next.

### Column plan

The row holds one row of gate pads (1.36 to 1.53 um), and a pad's poly is 0.31 um wide, so two pads on
neighbouring tracks would be 0.17 um apart against the relaxed 0.23 um of poly.2. Every pad therefore has a
track with no pad on each side. A transmission gate or clocked inverter has its n and p gates on different
nets in one column (a split column). Its n half rises to a poly jog at 1.225 to 1.375 um, just clear of the n
diffusion by poly.4, and its p half comes down to a jog at 1.605 to 1.755 um, one relaxed poly.2 higher. The two
jogs go to pads on the tracks on either side, so a split column needs no pad of its own, and neighbouring split
columns share the pad between them when that pad's net is on a half of each. On those pad tracks the diffusion
runs on under the pad, so the nodes there span two or three lanes, and the router may contact them on any of
their lanes.

| track | devices | gates | pad and jogs | nodes on the lane to the right (n, p) |
|---|---|---|---|---|
| 1 | MN2 MP2 | ckb | pad ckb | ckp (VGND, VPWR on its left) |
| 2, 3 | break | | | |
| 4 | MN1 MP1 | CLK | pad CLK | VGND, VPWR |
| 5 | blank | | | VGND, VPWR |
| 6 | MN10 MP10 | b2 | pad b2 | ga, gb |
| 7, 8 | blank | | pad ckp on 8 | ga, gb |
| 9 | MN9 MP9 | n ckb, p ckp | n jog right, p jog left | b1 |
| 10 | blank | | pad ckb | b1 |
| 11 | MN7 MP7 | n CLK, p ckb | n jog right, p jog left | D |
| 12 | blank | | pad CLK | D |
| 13 | MN3 MP3 | n ckb, p CLK | n jog right, p jog left | a1 |
| 14 | blank | | pad ckb | a1 |
| 15 | MN5 MP5 | n ckp, p ckb | n jog right, p jog left | fa, fb |
| 16, 17 | blank | | pad ckp on 16 | fa, fb |
| 18 | MN6 MP6 | a2 | pad a2 | VGND, VPWR |
| 19 | blank | | | VGND, VPWR |
| 20 | MN4 MP4 | a1 | pad a1 | a2 |
| 21, 22 | blank | | pad ckb on 22 | a2 |
| 23 | MN11 MP11 | n ckp, p ckb | n jog right, p jog left | m |
| 24 | blank | | pad ckp | m |
| 25 | MN12 MP12 | n ckb, p ckp | n jog right, p jog left | b2 |
| 26, 27 | blank | | pad ckb on 26 | b2 |
| 28 | MN8 MP8 | b1 | pad b1 | VGND, VPWR |
| 29 | blank | | | VGND, VPWR |
| 30 | MN13 MP13 | m | pad m | Q |

Lane 2 holds ckp and lane 4 ckb, the outputs of the buffer pair. The clock buffer MN2/MP2 is a unit of its own
at the left, two tracks of broken diffusion away. Nets that join terminals in more than one place take one met1
track each, and in the answer of the current build (`ritile layout DEFF_1`) these are b2 1, D 2, a2 2, ckp 3,
m 3, ckb 4, CLK 6, a1 6 and b1 7, where two nets on one track keep their spans apart. A track carries at least
two mcons of its net, so no met1 is drawn that joins nothing. Q joins its n and p contacts through the gate
band on an li1 line that is its pin.

DEFF_1 is 32 sites (15.36 um, 51.1 um2), against the 17 sites of the kit's single-edge
sky130_fd_sc_hs__dfxtp_1 on the same row, so the aim of 17 sites is missed. What sets it is the single pad
row. Of the 30 tracks between the edges, 13 hold transistors, 15 hold a pad or keep two pads apart, and two
break the diffusion. A second pad row below narrow n devices, which would let two pads sit on neighbouring
tracks, is on the pending list.

Every diffusion contact that is 0.65 um wide or more has two licons. The 0.42 um devices of the latches'
feedback and of the multiplexer have one, as do the pads (two poly licons would need 0.67 um of pad). Every li1
to met1 crossing has one mcon: li1 lines are 0.21 um wide and met1 wires 0.14 um, and they cross at right
angles, so no crossing has room for a second cut (two mcons need 0.65 um of li1 and met1 along one line). The
cut report below lists each of these sites.

## Generation

For each cell ritile reads the CDL and pairs every n transistor with a p transistor that joins the same nodes
(VGND with VPWR, and the inner nodes of two series stacks with each other). A pair is a gate column, full when
both gates are one net and split otherwise. The pairs are edges of a graph over the nodes, and Euler trails
through it, cut at the supply nodes, are the pieces that share diffusion. The constructive pass tries every
order and orientation of up to six pieces, lays each out with the pad rules above (`ritile plan CELL` prints the
result), and keeps the one with the fewest nets over any one track position, then the narrowest. That gives the
width.

The model (build/model/CELL.smt2) then holds placement and routing together. Each unit takes a slot and an
orientation, each contact a lane of its node, and each terminal (a contact or a pad) one way to its net. A
terminal reaches its net's met1 track (1 to 7) by an li1 line up or down its own lane or on the free track
beside it, with one mcon, or an n and a p contact of one net are joined through the gate band on one li1 line.
Each such option carries its exact li1 rectangles. Two options that would come closer than the relaxed li.3,
ct.2 or m1.2 (or leave a notch in one net's li1 or met1) exclude each other, and each net's met1 span keeps
three half pitches (0.72 um) from the next net's on its track, which holds the 0.49 um of finding 11. Every
choice is a 0-1 variable in linear sums.

The constructive pass also routes. It assigns met1 tracks to nets as a channel router's left-edge pass would,
nearest to the rows of each net's terminals, and then picks one option for each terminal, the terminal with
the fewest choices first, within a fixed count of choices. Its answer is checked against every row of the
model, so the one question that the build asks z3 at that width is satisfiable. Where the pass finds no answer,
the build adds a blank track beside the terminal that it could not connect and tries again, a fixed number of
times (three by default), and prints every answer. z3 answers with its rlimit and seed fixed, through its
pseudo-Boolean and SAT tactics (`lia2pb`, `pb2bv`, `sat`), which answer DEFF_1 in seconds where the default
arithmetic tactic took minutes. Any answer other than sat stops the build with the cell's name and z3's words.
Every cell so far uses z3. The answer is drawn as rectangles, written as GDS and LEF, and read back by
ritile-check.

| cell | sites | model variables | model assertions | layout time |
|---|---|---|---|---|
| INV_1 | 3 | 269 | 2,944 | 0.14 s |
| DEFF_1 | 32 | 12,056 | 143,781 | 10.8 s |

The figures are from `ritile layout INV_1 TAP FILL_1 DEFF_1` on one core of the build machine. `make bench`
prints the same line for every cell from build/layout_report.txt.

## Cut report

ritile-check finds every contact and via site from the GDS alone. A site is a group of cuts (licon1 on
diffusion, tap or poly, and mcon) that join the same lower and upper shape, and its net is the label of the
shapes that it joins, or "unnamed" for an inner net that carries no label. A site has room for two cuts when a
pair at the relaxed spacing, with each shape's relaxed enclosures on all sides and on either pair of opposite
sides, fits in a row or a column of the overlap of its two shapes. A single cut where two would fit fails the
build. Every other single-cut site is a line of reports/cuts.txt, with the longest run of the overlap through
the cut against the run that two cuts need, and the report ends with the share of doubled sites of each cell.

| cell | sites | doubled | single, with room for one only |
|---|---|---|---|
| INV_1 | 7 | 4 (57%) | the 0.42 um n contacts, the input pad |
| C2_1 | 8 | 4 (50%) | the 0.42 um n contacts, the two input pads |
| TAP | 4 | 4 (100%) | none |
| FILL_1 | 2 | 0 | the rail mcons, whose 0.48 um of rail takes one |
| DEFF_1 | 65 | 17 (26%) | 0.42 um contacts, every pad, every signal mcon |

The figures are those of `make check-layouts` on the current cells. Our generator doubles what its shapes
have room for, and it does not widen li1 or met1 to make room for a second mcon, which would cost routing
tracks.

## Checks

ritile-check reads each cell's GDS with the rule table and the template, and checks every relaxed rule and the
row template on it. The rule table includes the least hole areas of met1, nsdm, psdm, lvtn and hvtp (m1.7,
nsd.11, psd.11, lvtn.14, hvtp.6), because an edit can leave a hole in any of them even though no generated
cell has one. Besides the rails, pins, wells and threshold bands, the template checks hold nsdm and psdm
to cover exactly the cell width from 0.19 um below the row to 0.19 um above it with no gap at the split,
every met1 wire other than the rails to be centred on a signal track along its whole length, every gate to be
centred on a gate column, and n and p diffusion to stay within their bands (0.265 to 1.13 um and 1.86 to
3.065 um). Each of these came from a single edit of a built cell that the checker once accepted, and each has
a case in tests/cases/check one grid step past its limit and a twin exactly at it. A test case drawn to
exercise one rule, which is no whole row cell, says `rules only` and is checked against the rule table
alone. It then checks the junctions between cells. Every ordered pair, each cell with itself too,
is placed side by side in both flips, and in the rows above and below across the shared rail in both flips at
every whole-site offset, from the placement where the corners just meet on one side to the one on the other.
The sites of those two rows that neither cell takes are filled with FILL_1 over the span of the pair, as a
placed block is filled, so that wells and implants run on as they do on silicon. A violation counts for the
junction when it is not found in either cell, or in a filler, checked alone in the same place. With INV_1,
C2_1, TAP, FILL_1 and DEFF_1 that is 3,740 placements with 88,480 filler sites, and no violation
(`make check-layouts`).
