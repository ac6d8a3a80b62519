#!/usr/bin/env python3
# One short deck a cell, run with the trimmed model library in build/models and with the kit's full library;
# every measurement must print the same digits with both. A last run checks that a device left out of the
# trimmed library stops ngspice. Runs go to build/models_check, two at once.

import concurrent.futures
import math
import os
import re
import shutil
import subprocess
import sys
import time
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
FULL = PDK_ROOT / "sky130A/libs.tech/combined/sky130.lib.spice"
TRIMMED = ROOT / "build/models/sky130.lib.spice"
LIMITS = ROOT / "signoff/ritile.limits.toml"
OUT = ROOT / "build/models_check"
WORKERS = 2

# deck, cell, corners
CASES = [
    ("benches/inv1_point.sp", "INV_1", ("tt", "ss")),
    ("benches/c2_point.sp", "C2_1", ("tt",)),
    ("benches/deff1_point.sp", "DEFF_1", ("tt", "ss")),
    ("benches/tap_supply.sp", "TAP", ("tt",)),
    ("benches/fill1_supply.sp", "FILL_1", ("tt",)),
]

# The full library is read as the characteriser read it before, the trimmed one as every deck reads it now.
LIBRARIES = {
    "full": (FULL, "set num_threads=1\n"),
    "trimmed": (TRIMMED, "set num_threads=1\nset ng_nomodcheck\n"),
}

# a kit device that the cells' CDL may name and the trimmed library does not hold
ABSENT = "sky130_fd_pr__pfet_01v8_lvt"

NUMBER = r"-?[0-9]+(?:\.[0-9]*)?(?:[eE][-+]?[0-9]+)?"
ERRORS = re.compile(r"^\s*(Error|ERROR)\b|Timestep too small|singular matrix", re.M)


class Failure(Exception):
    pass


def corners():
    """{name: (process, vdd, temp)} from the specification's limits."""
    table = {}
    for corner in tomllib.loads(LIMITS.read_text()).get("corner", []):
        try:
            table[corner["name"]] = (corner["process"], corner["vdd"], corner["temp"])
        except KeyError as missing:
            raise Failure(f"{LIMITS.relative_to(ROOT)}: a [[corner]] has no {missing}")
    return table


def measured(deck):
    names = re.findall(r"^\.meas(?:ure)?\s+\w+\s+(\w+)", deck.read_text(), re.M | re.I)
    if not names:
        raise Failure(f"{deck.relative_to(ROOT)} has no .meas line")
    return names


def run(name, text, init):
    """Runs one deck in its own folder; returns (exit status, stdout with stderr, wall seconds)."""
    folder = OUT / name
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    (folder / "deck.sp").write_text(text)
    # An own startup file keeps a personal .spiceinit out of the run.
    (folder / ".spiceinit").write_text(init)
    environment = dict(os.environ, OMP_NUM_THREADS="1", SPICE_USERINIT_DIR=str(folder))
    start = time.perf_counter()
    with open(folder / "ngspice.out", "w") as out, open(folder / "ngspice.log", "w") as log:
        code = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, env=environment, stdout=out, stderr=log,
                              stdin=subprocess.DEVNULL).returncode
    seconds = time.perf_counter() - start
    output = (folder / "ngspice.out").read_text(errors="replace") + (folder / "ngspice.log").read_text(errors="replace")
    return code, output, seconds


def figures(name, output, names):
    """{measurement: printed value}; any error line, missing or repeated value fails."""
    errors = [match.group(0).strip() for match in ERRORS.finditer(output)]
    if errors:
        raise Failure(f"{name}: ngspice reported {'; '.join(errors[:3])}, see {OUT.relative_to(ROOT)}/{name}")
    values, problems = {}, []
    for key in names:
        found = re.findall(rf"^{re.escape(key)}\s*=\s*({NUMBER})(?:\s|$)", output, re.M | re.I)
        if len(found) != 1 or not math.isfinite(float(found[0])):
            problems.append(f"{key} ({len(found)} numeric lines)")
        else:
            values[key] = found[0]
    if problems:
        raise Failure(f"{name}: {', '.join(problems)} in {OUT.relative_to(ROOT)}/{name}/ngspice.out")
    return values


def deck_text(title, library, process, vdd, temp, cell, deck):
    return "\n".join([f"* {title}", f".lib {library} {process}", f".param vdd={vdd}", f".temp {temp}",
                      f".include {ROOT / 'build/extracted' / f'{cell}.spice'}", f".include {ROOT / deck}", ".end", ""])


def main():
    if shutil.which("ngspice") is None:
        print("models_check: ngspice is not on PATH", file=sys.stderr)
        return 1
    try:
        table = corners()
        missing = [path for path in (FULL, TRIMMED) if not path.is_file()]
        missing += [ROOT / deck for deck, _, _ in CASES if not (ROOT / deck).is_file()]
        missing += [ROOT / f"build/extracted/{cell}.spice" for _, cell, _ in CASES if not (ROOT / f"build/extracted/{cell}.spice").is_file()]
        if missing:
            raise Failure("missing " + ", ".join(str(path) for path in missing))

        # every case with both libraries, the long full reads first
        jobs = []
        for label in ("full", "trimmed"):
            library, init = LIBRARIES[label]
            for deck, cell, wanted in CASES:
                for corner in wanted:
                    if corner not in table:
                        raise Failure(f"{LIMITS.relative_to(ROOT)} has no corner {corner}")
                    process, vdd, temp = table[corner]
                    title = f"{cell} at {corner} with the {label} model library"
                    jobs.append((f"{cell}_{corner}_{label}", deck, cell, corner, label,
                                 deck_text(title, library, process, vdd, temp, cell, deck), init))
        absent = "\n".join([f"* {ABSENT} from the trimmed model library", f".lib {TRIMMED} tt", "vd d 0 1.8",
                            f"xm d d d d {ABSENT} w=1 l=0.15", ".op", ".end", ""])

        with concurrent.futures.ThreadPoolExecutor(WORKERS) as pool:
            runs = {job[0]: pool.submit(run, job[0], job[5], job[6]) for job in jobs}
            refusal = pool.submit(run, "absent_device", absent, LIBRARIES["trimmed"][1])
            results = {name: future.result() for name, future in runs.items()}
            refusal_code, refusal_output, _ = refusal.result()
    except (Failure, OSError, tomllib.TOMLDecodeError) as error:
        print(f"models_check: {error}", file=sys.stderr)
        return 1

    status = 0
    count = 0
    for deck, cell, wanted in CASES:
        for corner in wanted:
            got, seconds = {}, {}
            try:
                names = measured(ROOT / deck)
                for label in LIBRARIES:
                    name = f"{cell}_{corner}_{label}"
                    exit_code, output, seconds[label] = results[name]
                    if exit_code != 0:
                        raise Failure(f"{name}: ngspice exited with {exit_code}, see {OUT.relative_to(ROOT)}/{name}")
                    got[label] = figures(name, output, names)
            except Failure as error:
                print(f"models_check: {error}", file=sys.stderr)
                status = 1
                continue
            differ = [f"{key} {got['full'][key]} against {got['trimmed'][key]}" for key in names if got["full"][key] != got["trimmed"][key]]
            timing = f"full {seconds['full']:.1f} s, trimmed {seconds['trimmed']:.1f} s"
            if differ:
                print(f"models_check: {cell} at {corner} differs: {'; '.join(differ)}", file=sys.stderr)
                status = 1
            else:
                count += len(names)
                print(f"models check {cell} {corner}: {len(names)} figures the same ({timing})")

    # the left-out device must stop the run
    if refusal_code != 0 and re.search(rf"unknown subckt.*{ABSENT}", refusal_output, re.I):
        print(f"models check: a deck naming {ABSENT} stops on an unknown subcircuit")
    else:
        print(f"models_check: a deck naming {ABSENT} did not stop on an unknown subcircuit (exit {refusal_code}), "
              f"see {OUT.relative_to(ROOT)}/absent_device", file=sys.stderr)
        status = 1

    if status == 0:
        pairs = sum(len(wanted) for _, _, wanted in CASES)
        print(f"models check: {count} figures from {pairs} decks and corners, each the same to its printed digits with both libraries")
    return status


if __name__ == "__main__":
    sys.exit(main())
