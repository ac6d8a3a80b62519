# ritile: `make` builds the library, `make check` runs everything that CI runs.

SHELL := /bin/bash
.SHELLFLAGS := -eu -o pipefail -c

CELLS ?= INV_1 C2_1 TAP FILL_1 DEFF_1
# cells with Liberty, Verilog and datasheet views
LIB_CELLS ?= INV_1 C2_1 TAP FILL_1 DEFF_1
SYSTEM_PYTHON ?= /usr/bin/python3
Z3_VERSION := 4.13.3.0
VENV := build/venv
Z3 := $(VENV)/bin/z3
RITILE := target/release/ritile
RITILE_CHECK := target/release/ritile-check
RULES := tech/sky130A_rules.toml
TEMPLATE := tech/template.toml
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
CARGO ?= cargo
PYTHON_EXE ?= /opt/eda/bin/python3
# kit cells that kit-compare extracts, whose devices the trimmed model library also holds
KIT_CELLS := sky130_fd_sc_hd__inv_1 sky130_fd_sc_hd__dfxtp_1
KIT_DRC := $(PDK_ROOT)/sky130A/libs.tech/klayout/drc/sky130A_mr.drc

export PDK_ROOT ?= /opt/pdk
export FLOW_HOME ?= /opt/orfs/flow

# two-core figures: `make bench-2core` holds the Rust build, the Rust tests and the characterisation steps
# to cores 0 and 1 with two jobs
ifdef TWO_CORES
PIN := --cores 0,1
JOBS := 2
endif

.PHONY: all tools rust-build rust-tests layouts views check-layouts mag extract lib block routed-loop c2-loop test signoff check steps bench bench-2core bench-table deff1-sizing deff-edges deff1-clkq edge-check inv1-fo4 kit-compare study-diagonal clean

all: layouts
	$(MAKE) --no-print-directory check-layouts mag extract lib block

# tools
$(Z3):
	rm -rf $(VENV)
	$(SYSTEM_PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet z3-solver==$(Z3_VERSION)
	test -x $(Z3)

tools: $(Z3)
	$(CARGO) build --release --locked

# the model library that every deck reads, trimmed from the kit's to the devices of the cells and of KIT_CELLS
.PHONY: models models-check
models: tools
	$(RITILE) models $(KIT_CELLS)

# one short deck a cell with the trimmed and with the kit's full model library, every figure the same
models-check: models extract
	scripts/models_check.py

# release binaries and test binaries
rust-build:
	$(CARGO) build --release --locked $(if $(JOBS),-j $(JOBS))
	$(CARGO) test --release --locked --workspace --no-run $(if $(JOBS),-j $(JOBS))

# layouts: one model, one sat question and one set of views a cell, all in build/
layouts: tools
	$(RITILE) layout --z3 $(Z3) $(CELLS)
	$(RITILE) site

# extracted netlists of every library cell, from signoff's own extraction
extract: models
	signoff extract signoff/ritile.toml

# Liberty at every corner, Verilog and datasheets, from ngspice on the extracted netlists
lib: tools models
	$(RITILE) characterise $(if $(JOBS),--jobs $(JOBS)) $(LIB_CELLS)

# routed block of every row cell, placed and routed by flow/pnr.tcl and streamed by KLayout into build/block,
# then its taps checked against the template from the DEF
block: tools
	scripts/block.sh
	$(RITILE_CHECK) --rules $(RULES) --template $(TEMPLATE) --taps build/block/final.def build/gds/*.gds

# committed views change only here, so that signoff's rebuilt check compares them with a fresh build
views: layouts
	$(MAKE) --no-print-directory check-layouts extract lib
	mkdir -p reports
	cp build/reports/cuts.txt reports/cuts.txt
	for cell in $(CELLS); do cp build/lef/$$cell.lef lef/$$cell.lef; done
	cp build/lef/ritile_site.lef lef/ritile_site.lef
	mkdir -p lib verilog doc/datasheets
	cp build/lib/*.lib lib/
	for cell in $(LIB_CELLS); do cp build/verilog/$$cell.v verilog/; cp build/datasheets/$$cell.md doc/datasheets/; done

# relaxed rules, junctions, and the cut report of every single-cut site
check-layouts: tools
	$(RITILE_CHECK) --rules $(RULES) --template $(TEMPLATE) --junctions --cuts build/reports/cuts.txt \
	  $(foreach c,$(CELLS),build/gds/$(c).gds)

mag:
	mkdir -p build/mag
	for cell in $(CELLS); do \
	  RITILE_GDS=build/gds/$$cell.gds RITILE_CELL=$$cell RITILE_MAG_DIR=build/mag \
	    magic -dnull -noconsole -rcfile $(MAGICRC) scripts/mag.tcl > build/mag/$$cell.log 2>&1 \
	    || { cat build/mag/$$cell.log; exit 1; }; \
	  test -s build/mag/$$cell.mag; \
	done

# the tests read the extracted INV_1 for their second simulation of the Liberty, so layouts and extraction come first
test: models
	$(MAKE) --no-print-directory layouts extract
	$(MAKE) --no-print-directory rust-tests

rust-tests:
	RITILE_Z3=$(CURDIR)/$(Z3) $(CARGO) test --release --locked --workspace \
	  $(if $(JOBS),-j $(JOBS) -- --test-threads=$(JOBS))

# sign-off: only a last line of SIGNOFF PASS is signed off; OPEN means every failure is on signoff/pending
signoff:
	mkdir -p build
	signoff run signoff/ritile.toml | tee build/signoff.txt
	echo "--- signoff/pending"
	cat signoff/pending
	tail -n 1 build/signoff.txt | grep -Eq '^SIGNOFF (PASS|OPEN)'

bench:
	rm -f build/bench.txt
	$(MAKE) --no-print-directory steps bench-table

# CI measures the budget's two-core figures on whatever machine it has
check bench-2core:
	command -v taskset > /dev/null || { echo "$@: taskset is not on PATH (Debian package util-linux)" >&2; exit 1; }
	$(MAKE) --no-print-directory bench TWO_CORES=1

# every step of CI, timed into build/bench.txt; tech/budget.toml names the budget line of each
steps:
	scripts/timed.sh $(PIN) "Rust build" $(MAKE) --no-print-directory rust-build
	scripts/timed.sh "layouts" $(MAKE) --no-print-directory layouts
	scripts/timed.sh "extraction" $(MAKE) --no-print-directory extract
	scripts/timed.sh $(PIN) "Rust tests" $(MAKE) --no-print-directory rust-tests
	scripts/timed.sh "layout check" $(MAKE) --no-print-directory check-layouts
	scripts/timed.sh "Magic views" $(MAKE) --no-print-directory mag
	scripts/timed.sh "routed block" $(MAKE) --no-print-directory block
	scripts/timed.sh "routed loop" $(MAKE) --no-print-directory routed-loop
	scripts/timed.sh $(PIN) "characterisation" $(MAKE) --no-print-directory lib
	scripts/timed.sh $(PIN) "edge check" $(MAKE) --no-print-directory edge-check
	scripts/timed.sh $(PIN) "DEFF_1 sizing" $(MAKE) --no-print-directory deff1-sizing
	scripts/timed.sh $(PIN) "deff_edges" $(MAKE) --no-print-directory deff-edges
	scripts/timed.sh "models check" $(MAKE) --no-print-directory models-check
	scripts/timed.sh "second simulations" $(MAKE) --no-print-directory second-simulations
	scripts/timed.sh "loop study" $(MAKE) --no-print-directory c2-loop
	scripts/timed.sh "signoff run" $(MAKE) --no-print-directory signoff

bench-table:
	echo "cores: $$(nproc)"
	scripts/bench_table.py
	cat build/layout_report.txt
	cat build/char/report.txt

# the routed block extracted flat with its net names: its loop must oscillate at tt and ss, and the
# loads on MUL+ bar and MUL- bar are printed
routed-loop: models
	scripts/routed_loop.sh

# the sign channel's loop of extracted C2_1 and INV_1 at tt and ss: it must oscillate, and its period T0 is printed.
# The bench must also call a loop with an inverter after MCswap latched and refuse garbled results.
c2-loop: models
	scripts/c2_loop.sh
	scripts/expect.sh fail --line "loop tt: latched" --line "loop ss: latched" \
	  --says "tt has 0 rising PD edges" --says "ss has 0 rising PD edges" --not oscillates \
	  -- scripts/c2_loop.sh tests/cases/loop/c2_loop_inverted.sp
	scripts/expect.sh fail --says "no single numeric t0_ns line" --says "no single numeric t_low_ns line" \
	  --not oscillates --not latched -- scripts/c2_loop.sh tests/cases/loop/c2_loop_garbled.sp
	scripts/expect.sh fail --says "which do not make up T0 = 1.0 ns" --not oscillates \
	  -- scripts/c2_loop.sh tests/cases/loop/c2_loop_halves.sp

# DEFF_1 setup, hold and clock-to-Q on the schematic at tt and ss; it must capture at both edges
deff1-sizing: models
	scripts/deff1_sizing.sh

# deff_edges at tt: the extracted DEFF_1 captures at both edges, a rising-only DEFF_1 at one, and a netlist
# without DEFF_1 stops the bench
deff-edges: models extract
	scripts/expect.sh pass --line "edges_captured = 2" -- scripts/deff_edges.sh
	scripts/expect.sh pass --line "edges_captured = 1" -- scripts/deff_edges.sh tests/cases/deff_edges/DEFF_1_rising_only.spice
	scripts/expect.sh fail --says "ngspice failed" --not edges_captured -- scripts/deff_edges.sh tests/cases/deff_edges/no_deff.spice

# INV_1's delay at one grid point from a deck written by hand, the second simulation of its Liberty in build/lib,
# within 2%, which a swapped edge (about 10% apart here) or a factor of 2 would break
inv1-fo4: models extract
	scripts/hand_deck.sh inv1_fo4 INV_1 tpd_fall_ns tpd_rise_ns
	scripts/liberty_point.py build/lib/ritile__tt_025C_1v80.lib INV_1 Y A combinational cell_rise 3 3 $$(scripts/hand_value.sh inv1_fo4 tpd_rise_ns) 2%
	scripts/liberty_point.py build/lib/ritile__tt_025C_1v80.lib INV_1 Y A combinational cell_fall 3 3 $$(scripts/hand_value.sh inv1_fo4 tpd_fall_ns) 2%

# INV_1 and DEFF_1 against the kit's inv_1 and dfxtp_1 at tt on equal loads, all extracted; reported, not gated
kit-compare: models extract
	scripts/kit_extract.py $(KIT_CELLS)
	scripts/kit_compare.py

# the edge check of DEFF_1's Liberty in build/lib at every corner; it reads what `make lib` wrote
edge-check: tools models
	$(RITILE) edge-check DEFF_1

# second simulation: DEFF_1 clock to Q on each edge at tt, a deck written by hand, against build/lib within 1%;
# the two edges' Q-fall delays are 37% apart and their Q-rise delays 2%, so an exchanged edge breaks it
deff1-clkq: models extract
	scripts/hand_deck.sh deff1_clkq DEFF_1 tcq_rising_edge_q_rise_ns tcq_rising_edge_q_fall_ns tcq_falling_edge_q_rise_ns tcq_falling_edge_q_fall_ns
	for edge in rising falling; do for q in rise fall; do \
	  scripts/liberty_point.py build/lib/ritile__tt_025C_1v80.lib DEFF_1 Q CLK $${edge}_edge cell_$$q 3 3 \
	    $$(scripts/hand_value.sh deff1_clkq tcq_$${edge}_edge_q_$${q}_ns) 1%; \
	done; done

.PHONY: deff1-clkq-ss deff1-setup-point c2-cap-fall second-simulations

# every deck written by hand against the Liberty that make lib has just written
second-simulations: inv1-fo4 deff1-clkq deff1-clkq-ss deff1-setup-point c2-cap-fall

# second simulation: C2_1's A falling with B low and Y starting low, so that A's edge drives Y up from low, at tt
# and ss by decks written by hand, against A's fall_capacitance in build/lib within 5%
c2-cap-fall: models extract
	scripts/hand_deck.sh c2_cap_fall C2_1 cap_pf y_end cap_still_pf
	scripts/liberty_point.py build/lib/ritile__tt_025C_1v80.lib C2_1 A fall_capacitance $$(scripts/hand_value.sh c2_cap_fall cap_pf) 5%
	scripts/hand_deck.sh c2_cap_fall_ss C2_1 cap_pf y_end cap_still_pf
	scripts/liberty_point.py build/lib/ritile__ss_100C_1v60.lib C2_1 A fall_capacitance $$(scripts/hand_value.sh c2_cap_fall_ss cap_pf) 5%

# second simulation: DEFF_1 at ss, falling CLK edge, Q falling into the largest load, by a deck written by hand
# that gives Q 40 ns to settle, against build/lib within 2%
deff1-clkq-ss: models extract
	scripts/hand_deck.sh deff1_clkq_ss DEFF_1 tcq_ns q_before
	scripts/liberty_point.py build/lib/ritile__ss_100C_1v60.lib DEFF_1 Q CLK falling_edge cell_fall 3 6 $$(scripts/hand_value.sh deff1_clkq_ss tcq_ns) 2%

# second simulation: DEFF_1's setup at the rising edge for D rising at the middle grid point at tt, bisected to
# 0.5 ps on a deck written by hand with a 1 ps step, against build/lib within the characteriser's 1 ps
deff1-setup-point: models extract
	scripts/deff1_setup_bisect.sh | tee build/bench/deff1_setup_point.txt
	scripts/liberty_point.py build/lib/ritile__tt_025C_1v80.lib DEFF_1 D CLK setup_rising rise_constraint 1 1 \
	  $$(sed -nE 's/^setup_ns = ([-0-9.e+]+)$$/\1/p' build/bench/deff1_setup_point.txt) 0.001ns

# study: every pair of cells corner to corner in filled rows, through the kit's KLayout deck (not in CI)
study-diagonal: layouts
	mkdir -p build/study
	$(PYTHON_EXE) scripts/diagonal_array.py --gds build/gds --fill FILL_1 --out build/study/diagonal.gds $(CELLS)
	rm -f build/study/diagonal.lyrdb
	klayout -b -r $(KIT_DRC) -rd input=$(CURDIR)/build/study/diagonal.gds -rd top_cell=DIAGONAL \
	  -rd report=$(CURDIR)/build/study/diagonal.lyrdb -rd feol=true -rd beol=true -rd offgrid=true \
	  > build/study/diagonal_drc.log 2>&1
	test -s build/study/diagonal.lyrdb
	echo "kit deck items on the corner-to-corner array: $$(grep -c '<item>' build/study/diagonal.lyrdb || true)"
	grep -o "<category>[^<]*</category>" build/study/diagonal.lyrdb | sort | uniq -c || true

clean:
	rm -rf build target
