# Cell layout on the ritile row

Every row cell is drawn on the same vertical bands, so that any two cells abut and every spacing across the
junction keeps the relaxed rule. The numbers live in the row template (tech/template.toml) and the rule table
(tech/sky130A_rules.toml), where each spacing and enclosure carries the 0.020 um yield margin.

## Bands

| band | y (um) | content |
|---|---|---|
| VGND rail | -0.24 to 0.24 | met1 rail, li1 rail 0.17 um tall, one mcon a site |
| n diffusion | up to 1.13 | nfets, grown downward from y = 1.13 by the device width |
| gate band | 1.36 to 1.53 | poly licons of the input pads, under a full-width npc strip from 1.24 to 1.65 |
| p diffusion | from 1.86 | pfets, grown upward by the device width, at most to 3.065 |
| VPWR rail | 3.09 to 3.57 | met1 rail, li1 rail, mcons |

The gate band sits where all of its relaxed rules meet. The npc strip must stay 0.11 um from the n gates
(npc.4), the poly licon 0.13 um from psdm, which starts at the nwell edge (licon.9), and 0.255 um from p
diffusion (licon.14 with the psdm enclosure), so the n diffusion ends at 1.13 um. The npc strip spans the
cell, so the strips of abutted cells merge instead of leaving a gap under the npc spacing. lvtn ends at
y = 1.46 and hvtp starts at y = 1.86, 0.40 um apart, so that an lvt cell may abut an hvt cell. An hvt pfet
therefore starts at y = 2.06, where hvtp encloses its gate by the relaxed 0.20 um of hvtp.3.

Gates sit on the li1 tracks (x = 0.24 + 0.48 k) and diffusion contacts on the site edges between them, which
gives 0.080 um between a contact and its gate against the relaxed 0.075 um of licon.11. A diffusion holds two
licons in a column when it is at least 0.65 um wide. An input pad is a poly licon on its gate's own track, so
the input pin lies on a track. An output gets an li1 trunk on the track beside its contacts, and the trunk is
its pin.

## Cells

| cell | sites | devices | notes |
|---|---|---|---|
| INV_1 | 3 | nfet_01v8_lvt 0.42/0.15, pfet_01v8 1.20/0.15 | one licon on the n drain and source, three on each p node |
| TAP | 2 | none | two licons on each tap |
| FILL_1 | 1 | none | rails, nwell and implants |

INV_1 is sized for the most balanced fanout-of-four delay the row allows. The pfet fills the p band and the
lvt nfet is at its least width. The sizing bench (benches/inv1_sizing.sp, ngspice 45 on the schematic at tt,
1.80 V) gives a rise of 45.7 ps and a fall of 40.3 ps at these widths. A wider nfet only moves them apart:
0.65 um gives 52.6 ps and 31.1 ps. The n diffusion of INV_1 is therefore too narrow for a second licon.

TAP ties the p tap to VGND and the n tap to VPWR. Each tap lies in an island of the opposite implant that
keeps 0.40 um of the row's own implant to the top and bottom cell edges and spans the cell's width. Taps in
neighbouring rows then never meet their islands corner to corner, which the kit's nsdm and psdm width and
spacing rules refuse.

The well pins VPB and VNB are labelled on the nwell and the substrate in the GDS and are not LEF pins, because
the sky130hs technology LEF that the routed block reads has no well layers. signoff is told the port order of
each cell for that reason.

## Generation

For each cell ritile reads the CDL, groups series devices into chains and pairs an n chain with a p chain of
the same gates into a unit. A constructive pass lays the units left to right and gives the width. The model
(build/model/CELL.smt2) places every unit with an orientation, puts each input pad on one of its gate tracks
and each output trunk beside its contacts, and keeps each track of the gate band to one net. z3 answers one
sat question at that width (build/model/CELL.answer), and the answer is drawn as rectangles, written as GDS
and LEF, and read back by ritile-check.
