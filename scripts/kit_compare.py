#!/usr/bin/env python3
# INV_1 against sky130_fd_sc_hd__inv_1 and DEFF_1 against sky130_fd_sc_hd__dfxtp_1, all four extracted, at tt
# on equal input ramps and loads. Each deck runs in its own folder under build/bench/kit_compare, and the table
# goes to stdout and build/reports/kit_compare.txt. Any missing tool, file or measurement fails the run.

import concurrent.futures
import math
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
MODELS = ROOT / "build/models/sky130.lib.spice"
KIT_LEF = PDK_ROOT / "sky130A/libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef"
OUT = ROOT / "build/bench/kit_compare"
REPORT = ROOT / "build/reports/kit_compare.txt"

# operating point and stimulus
VDD = 1.8
TEMP = 25
SLEW_NS = 0.1224745
RAMP_NS = SLEW_NS / 0.6
LOAD_F = 9.5206e-15
MID, LOW, HIGH = (round(VDD * share, 9) for share in (0.5, 0.2, 0.8))
GMIN_LOW = 1e-15

# flop clock: period 10 ns, first rising edge at 2 ns, D moves midway between edges
HALF_NS = 5.0
FIRST_NS = 2.0

PAIRS = [
    ("inv", "INV_1", "sky130_fd_sc_hd__inv_1"),
    ("flop", "DEFF_1", "sky130_fd_sc_hd__dfxtp_1"),
]

NUMBER = r"-?[0-9]+(?:\.[0-9]*)?(?:[eE][-+]?[0-9]+)?"


class Failure(Exception):
    pass


def netlist_of(cell):
    return ROOT / ("build/extracted" if cell.isupper() else "build/kit") / f"{cell}.spice"


def ports_of(cell):
    path = netlist_of(cell)
    for line in path.read_text(errors="replace").splitlines():
        words = line.split()
        if len(words) > 2 and words[0].lower() == ".subckt" and words[1] == cell:
            return words[2:]
    raise Failure(f"{path.relative_to(ROOT)} has no .subckt {cell}")


def area_of(cell):
    """(width, height) in um from the cell's LEF SIZE line."""
    path = ROOT / f"lef/{cell}.lef" if cell.isupper() else KIT_LEF
    text = path.read_text(errors="replace")
    block = re.search(rf"^\s*MACRO {re.escape(cell)}\s*$(.*?)^\s*END {re.escape(cell)}\s*$", text, re.M | re.S)
    size = block and re.search(rf"^\s*SIZE ({NUMBER}) BY ({NUMBER})\s*;", block[1], re.M)
    if not size:
        raise Failure(f"{path} has no SIZE for {cell}")
    return float(size[1]), float(size[2])


def instance(cell, nodes):
    """The instance line, each port taken from nodes by name."""
    missing = [port for port in ports_of(cell) if port not in nodes]
    if missing:
        raise Failure(f"{cell}: no node for the ports {' '.join(missing)}")
    return f"xdut {' '.join(nodes[port] for port in ports_of(cell))} {cell}"


def header(title, cell):
    return [f"* {title}", "", f".lib {MODELS} tt", f".include {netlist_of(cell)}", f".temp {TEMP}", ""]


def control(analyses, measures, saves):
    return ["", ".control", "set num_threads=1", f"save {' '.join(saves)}", *analyses, *measures, ".endc", ".end", ""]


def ramp(times):
    """pwl text of straight ramps: [(start ns, from, to)]."""
    points, level = ["0", f"{times[0][1]:g}"], times[0][1]
    for start, before, after in times:
        if before != level:
            raise Failure("a ramp starts away from the level before it")
        points += [f"{start:.9g}n", f"{before:g}", f"{start + RAMP_NS:.9g}n", f"{after:g}"]
        level = after
    return "pwl(" + " ".join(points) + ")"


# inverter decks

INV_RISE_NS, INV_FALL_NS, INV_STOP_NS = 1.0, 5.0, 9.0
INV_WINDOW_NS = (0.5, 8.5)


def inv_timing(cell):
    lines = header(f"{cell} delay, slew and energy at tt, extracted", cell)
    lines += [
        "* supply and input",
        f"vpwr vpwr 0 {VDD}",
        f"va a 0 {ramp([(INV_RISE_NS, 0, VDD), (INV_FALL_NS, VDD, 0)])}",
        "",
        "* cell with its wells on the rails, and the load",
        instance(cell, {"A": "a", "Y": "y", "VPWR": "vpwr", "VPB": "vpwr", "VGND": "0", "VNB": "0"}),
        f"cload y 0 {LOAD_F:g}",
    ]
    start, stop = INV_WINDOW_NS
    measures = [
        f"meas tran tpd_fall trig v(a) val={MID} rise=1 targ v(y) val={MID} fall=1",
        f"meas tran tpd_rise trig v(a) val={MID} fall=1 targ v(y) val={MID} rise=1",
        f"meas tran slew_fall trig v(y) val={HIGH} fall=1 targ v(y) val={LOW} fall=1",
        f"meas tran slew_rise trig v(y) val={LOW} rise=1 targ v(y) val={HIGH} rise=1",
        f"meas tran supply_charge integ i(vpwr) from={start}n to={stop}n",
        f"meas tran input_charge_rise integ i(va) from={INV_RISE_NS - 0.5}n to={INV_FALL_NS - 0.5}n",
        f"meas tran input_charge_fall integ i(va) from={INV_FALL_NS - 0.5}n to={stop}n",
        f"meas tran y_start find v(y) at={INV_RISE_NS - 0.1}n",
        f"meas tran y_high_input find v(y) at={INV_FALL_NS - 0.1}n",
        f"meas tran y_end find v(y) at={stop}n",
    ]
    return lines + control([f"tran 1p {INV_STOP_NS}n 0 1p"], measures, ["v(a)", "v(y)", "i(vpwr)", "i(va)"])


def inv_leakage(cell):
    lines = header(f"{cell} leakage at tt, extracted", cell)
    lines += [
        "* supply and input",
        f"vpwr vpwr 0 {VDD}",
        "va a 0 0",
        "",
        "* cell with its wells on the rails",
        instance(cell, {"A": "a", "Y": "y", "VPWR": "vpwr", "VPB": "vpwr", "VGND": "0", "VNB": "0"}),
    ]
    analyses = []
    # the default gmin first, then a small one that leaves the devices' own leakage
    for suffix, option in (("", None), ("_gmin", f"option gmin={GMIN_LOW:g}")):
        if option:
            analyses.append(option)
        analyses.append(f"dc va 0 {VDD} {VDD}")
        for state, level in (("low", 0), ("high", VDD)):
            analyses.append(f"meas dc leak_a_{state}{suffix} find i(vpwr) at={level}")
            analyses.append(f"meas dc y_a_{state}{suffix} find v(y) at={level}")
    return lines + control(analyses, [], ["v(y)", "i(vpwr)"])


# flop decks

def flop_sequence(both_edges):
    """(D at every edge, energy windows of toggling captures, D-held-low window, D-held-high window, edges measured).
    A window is (first edge, edge after the last); the edges measured are {name: (edge, clock sense, Q sense)}."""
    if both_edges:
        data = [0, 0, 1, 0, 1, 0, 0, 1, 0, 1, 0, 0, 0, 0, 0, 0, 1, 1, 1, 1, 1]
        toggling = [(2, 6), (7, 11)]
        held_low, held_high = (11, 15), (17, 21)
        measured = {"rise_qrise": (2, "rise", "rise"), "rise_qfall": (8, "rise", "fall"),
                    "fall_qrise": (7, "fall", "rise"), "fall_qfall": (3, "fall", "fall")}
        capturing = list(range(len(data)))
    else:
        # rising edges only; D holds through each falling edge
        rising = [0, 1, 0, 1, 0, 0, 0, 0, 0, 1, 1, 1, 1]
        data = [rising[j // 2] for j in range(2 * len(rising) - 1)]
        toggling = [(2, 10)]
        held_low, held_high = (10, 14), (20, 24)
        measured = {"rise_qrise": (2, "rise", "rise"), "rise_qfall": (4, "rise", "fall")}
        capturing = list(range(0, len(data), 2))
    return data, toggling, held_low, held_high, measured, capturing


def edge_ns(j):
    return FIRST_NS + j * HALF_NS


def flop_timing(cell, both_edges):
    data, toggling, held_low, held_high, measured, capturing = flop_sequence(both_edges)
    last = max(held_high[1], len(data))
    clock = [(edge_ns(j), 0 if j % 2 == 0 else VDD, VDD if j % 2 == 0 else 0) for j in range(last)]
    moves, level = [], data[0]
    for j, value in enumerate(data):
        if value != level:
            moves.append((edge_ns(j) - HALF_NS / 2, level * VDD, value * VDD))
            level = value
    stop = edge_ns(last) - HALF_NS / 2
    lines = header(f"{cell} clock-to-Q, slew and energy at tt, extracted", cell)
    lines += [
        "* supply, clock and data",
        f"vpwr vpwr 0 {VDD}",
        f"vclk clk 0 {ramp(clock)}",
        f"vd d 0 {ramp(moves)}",
        "",
        "* cell with its wells on the rails, and the load",
        instance(cell, {"CLK": "clk", "D": "d", "Q": "q", "VPWR": "vpwr", "VPB": "vpwr", "VGND": "0", "VNB": "0"}),
        f"cload q 0 {LOAD_F:g}",
    ]
    measures = []

    # clock to Q and Q's slew at the first edge of each kind
    for name, (j, clock_sense, q_sense) in measured.items():
        td = edge_ns(j) - 0.5
        measures.append(f"meas tran tcq_{name} trig v(clk) val={MID} {clock_sense}=1 td={td:g}n targ v(q) val={MID} {q_sense}=1 td={td:g}n")
        start, end = (LOW, HIGH) if q_sense == "rise" else (HIGH, LOW)
        measures.append(f"meas tran slew_{name} trig v(q) val={start} {q_sense}=1 td={td:g}n targ v(q) val={end} {q_sense}=1 td={td:g}n")

    # supply charge between quiet points, just before D moves for a window's first edge
    windows = {f"toggle{n}": window for n, window in enumerate(toggling)} | {"held_low": held_low, "held_high": held_high}
    for name, (first, after) in windows.items():
        measures.append(f"meas tran charge_{name} integ i(vpwr) from={edge_ns(first) - HALF_NS / 2 - 0.5:g}n to={edge_ns(after) - HALF_NS / 2 - 0.5:g}n")

    # clock pin charge at one rising and one falling edge with D held low
    rising = next(j for j in range(held_low[0] + 1, held_low[1]) if j % 2 == 0)
    for sense, j in (("rise", rising), ("fall", rising + 1)):
        measures.append(f"meas tran clock_charge_{sense} integ i(vclk) from={edge_ns(j) - 0.5:g}n to={edge_ns(j) + 2:g}n")

    # Q before the next move of D, after every edge
    for j in range(last):
        measures.append(f"meas tran q_{j} find v(q) at={edge_ns(j) + HALF_NS / 2 - 0.5:g}n")
    return lines + control([f"tran 1p {stop:g}n 0 1p"], measures, ["v(clk)", "v(d)", "v(q)", "i(vpwr)", "i(vclk)"])


FLOP_STATES = [("clk_low_d_low", False, 0), ("clk_low_d_high", False, 1), ("clk_high_d_low", True, 0), ("clk_high_d_high", True, 1)]
SETTLE_US = (100, 200)


def flop_leakage(cell):
    """Four copies, one a state, each set by clock edges and then left to settle."""
    lines = header(f"{cell} leakage at tt, extracted", cell)
    # A DC sweep of the clock does not carry a latch's state from one point to the next in this ngspice (Q
    # jumps between the rails at a fixed clock level), so the state is set in a transient, which then runs
    # on for microseconds until the stack nodes stop drifting. The trapezoidal rule rings at such steps.
    lines += [".options method=gear", ""]
    lines += ["* held D and the two clocks, each ending at its level", f"vhigh dhigh 0 {VDD}",
              f"vclk_low clk_low 0 {ramp([(1.0, 0, VDD), (3.0, VDD, 0)])}", f"vclk_high clk_high 0 {ramp([(1.0, 0, VDD)])}", ""]
    for k, (state, clock_high, d) in enumerate(FLOP_STATES):
        lines += [f"* {state.replace('_', ' ')}", f"vs{k} vdd{k} 0 {VDD}",
                  instance(cell, {"CLK": "clk_high" if clock_high else "clk_low", "D": "dhigh" if d else "0", "Q": f"q{k}",
                                  "VPWR": f"vdd{k}", "VPB": f"vdd{k}", "VGND": "0", "VNB": "0"}).replace("xdut", f"xdut{k}")]
    analyses = []
    for suffix, option in (("", None), ("_gmin", f"option gmin={GMIN_LOW:g}")):
        if option:
            analyses.append(option)
        analyses.append(f"tran 10p {SETTLE_US[1]}u 0 2u")
        for k, (state, _, _) in enumerate(FLOP_STATES):
            analyses.append(f"meas tran early_{state}{suffix} find i(vs{k}) at={SETTLE_US[0]}u")
            analyses.append(f"meas tran leak_{state}{suffix} find i(vs{k}) at={SETTLE_US[1]}u")
            analyses.append(f"meas tran q_{state}{suffix} find v(q{k}) at={SETTLE_US[1]}u")
    saves = [f"i(vs{k})" for k in range(4)] + [f"v(q{k})" for k in range(4)]
    return lines + control(analyses, [], saves)


# runs

def expected(deck):
    return [words[2] for words in (line.split() for line in deck) if len(words) > 2 and words[0] == "meas"]


def run(name, deck):
    """Writes and runs one deck in its own folder; returns {measurement: value}."""
    folder = OUT / name
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    (folder / "deck.sp").write_text("\n".join(deck))
    # An own startup file keeps a personal .spiceinit out of the run and holds it to one thread.
    (folder / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n")
    environment = dict(os.environ, OMP_NUM_THREADS="1", SPICE_USERINIT_DIR=str(folder))
    with open(folder / "ngspice.out", "w") as out, open(folder / "ngspice.log", "w") as log:
        code = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, env=environment, stdout=out, stderr=log,
                              stdin=subprocess.DEVNULL).returncode
    text = (folder / "ngspice.out").read_text(errors="replace")
    errors = [line for line in (text + (folder / "ngspice.log").read_text(errors="replace")).splitlines()
              if re.match(r"\s*(Error|ERROR)\b", line) or "singular matrix" in line or "Timestep too small" in line]
    if code != 0 or errors:
        raise Failure(f"{name}: ngspice failed with status {code}, see {folder.relative_to(ROOT)}: " + "; ".join(errors[:3]))
    values, problems = {}, []
    for key in expected(deck):
        found = re.findall(rf"^{re.escape(key)}\s*=\s*({NUMBER})(?:\s|$)", text, re.M)
        if len(found) != 1 or not math.isfinite(float(found[0])):
            problems.append(f"{key} ({len(found)} numeric lines)")
        else:
            values[key] = float(found[0])
    if problems:
        raise Failure(f"{name}: measurements failed in {folder.relative_to(ROOT)}/ngspice.out: {', '.join(problems[:6])}")
    return values


def level(name, value, wanted, where):
    if abs(value - wanted * VDD) > 0.1 * VDD:
        raise Failure(f"{where}: {name} is {value:.3f} V, wanted {wanted * VDD:g} V")


# figures

def inv_figures(cell, timing, leakage):
    level("Y", timing["y_start"], 1, cell)
    level("Y with A high", timing["y_high_input"], 0, cell)
    level("Y", timing["y_end"], 1, cell)
    for suffix in ("", "_gmin"):
        level("Y with A low", leakage[f"y_a_low{suffix}"], 1, cell)
        level("Y with A high", leakage[f"y_a_high{suffix}"], 0, cell)
    leak = {state: -leakage[f"leak_a_{state}"] * VDD for state in ("low", "high")}
    window = (INV_WINDOW_NS[1] - INV_WINDOW_NS[0]) * 1e-9
    energy = -timing["supply_charge"] * VDD - sum(leak.values()) / 2 * window - LOAD_F * VDD ** 2
    width, height = area_of(cell)
    return {
        "area": width * height,
        "tpd_fall": timing["tpd_fall"] * 1e12,
        "tpd_rise": timing["tpd_rise"] * 1e12,
        "slew_fall": timing["slew_fall"] * 1e12,
        "slew_rise": timing["slew_rise"] * 1e12,
        "energy": energy * 1e15,
        "cap_a": (-timing["input_charge_rise"] + timing["input_charge_fall"]) / 2 / VDD * 1e15,
        "leak_low": leak["low"] * 1e12,
        "leak_high": leak["high"] * 1e12,
        "leak_low_gmin": -leakage["leak_a_low_gmin"] * VDD * 1e12,
        "leak_high_gmin": -leakage["leak_a_high_gmin"] * VDD * 1e12,
    }


def flop_figures(cell, both_edges, timing, leakage):
    data, toggling, held_low, held_high, measured, capturing = flop_sequence(both_edges)
    stored = data[0]
    for j in range(max(held_high[1], len(data))):
        if j in capturing and j < len(data):
            stored = data[j]
        level(f"Q after edge {j}", timing[f"q_{j}"], stored, cell)
    for suffix in ("", "_gmin"):
        for state, _, d in FLOP_STATES:
            level(f"Q at {state}{suffix}", leakage[f"q_{state}{suffix}"], d, cell)
            early, late = leakage[f"early_{state}{suffix}"], leakage[f"leak_{state}{suffix}"]
            if abs(early - late) > 0.02 * abs(late) + 0.1e-12:
                raise Failure(f"{cell}: the supply current at {state}{suffix} still drifts, "
                              f"{early:.4g} A at {SETTLE_US[0]} us and {late:.4g} A at {SETTLE_US[1]} us")
    leak = {state: -leakage[f"leak_{state}"] * VDD for state, _, _ in FLOP_STATES}
    mean_leak = sum(leak.values()) / len(leak)

    def internal(name, window, loads):
        seconds = (edge_ns(window[1]) - edge_ns(window[0])) * 1e-9
        return -timing[f"charge_{name}"] * VDD - mean_leak * seconds - loads * LOAD_F * VDD ** 2

    # each window's Q toggles once a capture, so half its captures charge the load
    captures = sum(len([j for j in range(a, b) if j in capturing]) for a, b in toggling)
    energy = sum(internal(f"toggle{n}", window, len([j for j in range(*window) if j in capturing]) / 2)
                 for n, window in enumerate(toggling))
    periods_low = (held_low[1] - held_low[0]) / 2
    periods_high = (held_high[1] - held_high[0]) / 2
    width, height = area_of(cell)
    figures = {
        "area": width * height,
        "energy_bit": energy / captures * 1e15,
        "clock_low": internal("held_low", held_low, 0) / periods_low * 1e15,
        "clock_high": internal("held_high", held_high, 0) / periods_high * 1e15,
        "cap_clk": (-timing["clock_charge_rise"] + timing["clock_charge_fall"]) / 2 / VDD * 1e15,
    }
    for name in measured:
        figures[f"tcq_{name}"] = timing[f"tcq_{name}"] * 1e12
        figures[f"slew_{name}"] = timing[f"slew_{name}"] * 1e12
    for state, _, _ in FLOP_STATES:
        figures[f"leak_{state}"] = leak[state] * 1e12
        figures[f"leak_{state}_gmin"] = -leakage[f"leak_{state}_gmin"] * VDD * 1e12
    return figures


INV_ROWS = [
    ("area", "um2", "area", "area"),
    ("delay, A rise to Y fall", "ps", "tpd_fall", "tpd_fall"),
    ("delay, A fall to Y rise", "ps", "tpd_rise", "tpd_rise"),
    ("slew, Y fall", "ps", "slew_fall", "slew_fall"),
    ("slew, Y rise", "ps", "slew_rise", "slew_rise"),
    ("energy per input cycle, less load CV2", "fJ", "energy", "energy"),
    ("A capacitance", "fF", "cap_a", "cap_a"),
    ("leakage, A low", "pW", "leak_low", "leak_low"),
    ("leakage, A high", "pW", "leak_high", "leak_high"),
    ("leakage, A low, gmin 1e-15 S", "pW", "leak_low_gmin", "leak_low_gmin"),
    ("leakage, A high, gmin 1e-15 S", "pW", "leak_high_gmin", "leak_high_gmin"),
]

# the kit's flop has one edge, so DEFF_1's falling-edge figures face its rising-edge ones
FLOP_ROWS = [
    ("area", "um2", "area", "area"),
    ("clock-to-Q, CLK rise, Q rise", "ps", "tcq_rise_qrise", "tcq_rise_qrise"),
    ("clock-to-Q, CLK rise, Q fall", "ps", "tcq_rise_qfall", "tcq_rise_qfall"),
    ("clock-to-Q, CLK fall, Q rise (kit: CLK rise)", "ps", "tcq_fall_qrise", "tcq_rise_qrise"),
    ("clock-to-Q, CLK fall, Q fall (kit: CLK rise)", "ps", "tcq_fall_qfall", "tcq_rise_qfall"),
    ("slew, Q rise after CLK rise", "ps", "slew_rise_qrise", "slew_rise_qrise"),
    ("slew, Q fall after CLK rise", "ps", "slew_rise_qfall", "slew_rise_qfall"),
    ("slew, Q rise after CLK fall (kit: CLK rise)", "ps", "slew_fall_qrise", "slew_rise_qrise"),
    ("slew, Q fall after CLK fall (kit: CLK rise)", "ps", "slew_fall_qfall", "slew_rise_qfall"),
    ("energy per captured bit, Q toggling, less load CV2/2", "fJ", "energy_bit", "energy_bit"),
    ("clock energy per CLK cycle, D held low", "fJ", "clock_low", "clock_low"),
    ("clock energy per CLK cycle, D held high", "fJ", "clock_high", "clock_high"),
    ("CLK capacitance", "fF", "cap_clk", "cap_clk"),
] + [(f"leakage, {state.replace('_', ' ')}{gmin}", "pW", f"leak_{state}{key}", f"leak_{state}{key}")
     for key, gmin in (("", ""), ("_gmin", ", gmin 1e-15 S")) for state, _, _ in FLOP_STATES]


def table(pairs):
    lines = []
    for (ours, kit, rows, figures) in pairs:
        lines += ["", f"{ours} against {kit}", "",
                  f"| figure | unit | {ours} | {kit.removeprefix('sky130_fd_sc_hd__')} | ratio |", "|---|---|---|---|---|"]
        for label, unit, our_key, kit_key in rows:
            a, b = figures[ours][our_key], figures[kit][kit_key]
            ratio = f"{a / b:.2f}" if b > 0 else "-"
            lines.append(f"| {label} | {unit} | {a:.4g} | {b:.4g} | {ratio} |")
    return lines


def main():
    started = time.time()
    REPORT.unlink(missing_ok=True)
    try:
        if shutil.which("ngspice") is None:
            raise Failure("ngspice is not on PATH")
        files = [MODELS, KIT_LEF] + [netlist_of(cell) for _, ours, kit in PAIRS for cell in (ours, kit)]
        files += [ROOT / f"lef/{ours}.lef" for _, ours, _ in PAIRS]
        missing = [str(path) for path in files if not path.is_file()]
        if missing:
            raise Failure(f"missing: {', '.join(missing)}")

        decks = {}
        for kind, ours, kit in PAIRS:
            for cell in (ours, kit):
                if kind == "inv":
                    decks[f"{cell}_timing"] = inv_timing(cell)
                    decks[f"{cell}_leakage"] = inv_leakage(cell)
                else:
                    decks[f"{cell}_timing"] = flop_timing(cell, cell == "DEFF_1")
                    decks[f"{cell}_leakage"] = flop_leakage(cell)

        # two ngspice runs at a time, one thread each
        results, failures = {}, []
        with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
            futures = {pool.submit(run, name, deck): name for name, deck in decks.items()}
            for future in concurrent.futures.as_completed(futures):
                try:
                    results[futures[future]] = future.result()
                except Failure as error:
                    failures.append(str(error))
        if failures:
            raise Failure("\n".join(failures))

        figures = {}
        for kind, ours, kit in PAIRS:
            for cell in (ours, kit):
                timing, leakage = results[f"{cell}_timing"], results[f"{cell}_leakage"]
                figures[cell] = inv_figures(cell, timing, leakage) if kind == "inv" else flop_figures(cell, cell == "DEFF_1", timing, leakage)
    except Failure as error:
        print(f"kit_compare: {error}", file=sys.stderr)
        return 1

    lines = [f"kit_compare: tt, {VDD} V, {TEMP} C, input slew {SLEW_NS} ns (20% to 80%), load {LOAD_F * 1e15:g} fF, all cells extracted"]
    lines += table([("INV_1", "sky130_fd_sc_hd__inv_1", INV_ROWS, figures), ("DEFF_1", "sky130_fd_sc_hd__dfxtp_1", FLOP_ROWS, figures)])
    lines += ["", f"kit_compare: {len(decks)} runs in {time.time() - started:.0f} s"]
    REPORT.parent.mkdir(parents=True, exist_ok=True)
    REPORT.write_text("\n".join(lines) + "\n")
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
