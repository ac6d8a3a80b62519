# ritile

ritile draws its own SKY130 standard cells on a 3.33 um row with a 0.48 um site (`ritile_unit`), checks them
against the kit's rules with a fixed yield margin, and will characterise them with ngspice and tile them into a
four-channel DIGOTA time-domain sensing macro. Every spacing and enclosure carries a margin of 0.020 um over the
kit's rule, and every node gets two contacts wherever the row has room.

The first cells are INV_1, TAP and FILL_1. Each cell's transistors are placed and routed on li1 tracks by one
SMT-LIB2 model that z3 solves at the width found by a constructive pass. The answer becomes GDS, LEF and a Magic
view, and an independent checker (ritile-check) reads the GDS back against the rule table and the row template.

## Commands

Build the library (layouts, LEF, Magic views and the layout check):

    make

Run everything that CI runs (Rust tests, the build, and `signoff run signoff/ritile.toml`):

    make check

Both install what they need first: z3 from the z3-solver package (pinned) into build/venv, and the Rust crates
through cargo. `make bench` prints the time of each step and the core count.

## Tools the project needs

The machine must provide Rust (cargo), Python 3 with venv, Magic, KLayout, netgen, ngspice, the sky130A kit under
`$PDK_ROOT`, and `signoff`, the sign-off command. `signoff run signoff/ritile.toml` judges the library: only a
last line of `SIGNOFF PASS` is signed off. CI accepts `SIGNOFF OPEN`, which means that everything that failed is
listed in signoff/pending, and CI prints that list.

## Layout

| path | content |
|---|---|
| crates/ritile | generator: rule table and template, CDL reader, model builder, solver runner, shapes, GDS and LEF writers |
| crates/ritile-check | independent layout checker |
| tech/ | rule table with the margin, row template |
| cells/ | cell netlists (CDL) |
| lef/ | generated LEF views, committed |
| signoff/ | sign-off configuration, the specification's limits, pending list |
| doc/ | design notes and the design review table |
| tests/cases, tests/faults | own test inputs, planted faults |

GDS, Magic views, models, solver answers and extracted netlists are built into build/ and never committed.
