#!/usr/bin/env python3
# Extracts kit cells from the kit's GDS with Magic (scripts/kit_extract.tcl) into build/kit/CELL.spice, with
# the kit's port order, and checks each netlist's devices against the kit's own SPICE netlist of the cell.
#   scripts/kit_extract.py CELL...

import collections
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
LIBRARY = PDK_ROOT / "sky130A/libs.ref/sky130_fd_sc_hd"
GDS = LIBRARY / "gds/sky130_fd_sc_hd.gds"
KIT_SPICE = LIBRARY / "spice/sky130_fd_sc_hd.spice"
MAGICRC = PDK_ROOT / "sky130A/libs.tech/magic/sky130A.magicrc"
TECH = PDK_ROOT / "sky130A/libs.tech/magic/sky130A.tech"
SCRIPT = ROOT / "scripts/kit_extract.tcl"
OUT = ROOT / "build/kit"

UNITS = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "a": 1e-18}


class Failure(Exception):
    pass


def number(text):
    match = re.fullmatch(r"([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)([a-zA-Z]*)", text)
    if not match:
        raise Failure(f"cannot read the number {text!r}")
    suffix = match[2].lower()
    if suffix and suffix[0] not in UNITS:
        raise Failure(f"cannot read the unit of {text!r}")
    return float(match[1]) * (UNITS[suffix[0]] if suffix else 1.0)


def subcircuit(text, name):
    """(ports, element lines) of one .subckt, with continuation lines joined."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.strip())
    ports, body, inside = None, [], False
    for line in lines:
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1] == name:
            ports, inside = words[2:], True
        elif inside and words[0].lower() == ".ends":
            return ports, body
        elif inside and not line.startswith("*"):
            body.append(words)
    raise Failure(f"no complete .subckt {name}")


def devices(body):
    """{(model, w, l): count} of the X lines. The kit writes 650000u where Magic writes 0.65, the same number."""
    found = collections.Counter()
    for words in body:
        if words[0][0] in "Xx":
            values = dict(word.split("=", 1) for word in words if "=" in word)
            model = [word for word in words[1:] if "=" not in word][-1]
            if "w" not in values or "l" not in values:
                raise Failure(f"device {words[0]} has no w or l")
            found[model, round(number(values["w"]), 4), round(number(values["l"]), 4)] += 1
    return found


def extract(cell, kit_text):
    folder = OUT / "magic" / cell
    folder.mkdir(parents=True, exist_ok=True)
    target = OUT / f"{cell}.spice"
    target.unlink(missing_ok=True)
    log = folder / "magic.log"

    # magic
    environment = dict(os.environ, KIT_GDS=str(GDS), KIT_CELL=cell, KIT_DIR=str(folder))
    with open(log, "w") as handle:
        code = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(MAGICRC), str(SCRIPT)], cwd=folder,
                              env=environment, stdout=handle, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL).returncode
    raw = folder / f"{cell}.spice"
    if code != 0 or not raw.exists():
        tail = log.read_text(errors="replace").splitlines()[-15:]
        raise Failure(f"magic failed with status {code}, see {log.relative_to(ROOT)}\n" + "\n".join(tail))

    # ports and devices against the kit's netlist
    kit_ports, kit_body = subcircuit(kit_text, cell)
    ports, body = subcircuit(raw.read_text(errors="replace"), cell)
    if sorted(ports) != sorted(kit_ports):
        raise Failure(f"Magic's ports {' '.join(ports)} are not the kit's {' '.join(kit_ports)}")
    found, wanted = devices(body), devices(kit_body)
    if found != wanted:
        raise Failure(f"Magic's devices differ from the kit's netlist: extra {dict(found - wanted)}, missing {dict(wanted - found)}")
    unknown = [words[0] for words in body if words[0][0] not in "XxCc"]
    if unknown:
        raise Failure(f"Magic wrote elements other than devices and capacitors: {' '.join(unknown[:5])}")

    # coupling capacitors, merged by node pair, in a fixed order
    capacitance = collections.defaultdict(float)
    for words in body:
        if words[0][0] in "Cc":
            a, b = sorted(words[1:3])
            farads = number(words[3])
            if a != b and farads > 0:
                capacitance[a, b] += farads
    device_lines = [" ".join([f"X{n}", *words[1:]]) for n, words in enumerate(w for w in body if w[0][0] in "Xx")]
    lines = device_lines + [f"Cw{n} {a} {b} {farads:.6g}" for n, ((a, b), farads) in enumerate(sorted(capacitance.items()))]

    # ngspice needs a DC path from metal that touches no device
    touched = {node for words in body if words[0][0] in "Xx" for node in words[1:5]} | set(ports)
    loose = sorted({node for pair in capacitance for node in pair} - touched)
    lines += [f"Rfloat{n} {node} 0 1e15" for n, node in enumerate(loose)]

    target.write_text("\n".join([f"* {cell}, extracted by Magic from the kit's GDS", f".subckt {cell} {' '.join(kit_ports)}",
                                 *lines, f".ends {cell}", ""]))
    total = sum(capacitance.values())
    return f"wrote {target.relative_to(ROOT)}: {sum(found.values())} devices, {len(capacitance)} capacitors, {total * 1e15:.4g} fF"


def main():
    cells = sys.argv[1:]
    if not cells:
        print("usage: scripts/kit_extract.py CELL...", file=sys.stderr)
        return 2
    if shutil.which("magic") is None:
        print("kit_extract: magic is not on PATH", file=sys.stderr)
        return 1
    for path in (GDS, KIT_SPICE, MAGICRC, TECH, SCRIPT):
        if not path.is_file():
            print(f"kit_extract: {path} is missing", file=sys.stderr)
            return 1
    kit_text = KIT_SPICE.read_text(errors="replace")
    status = 0
    for cell in cells:
        try:
            print(f"kit_extract: {extract(cell, kit_text)}")
        except Failure as error:
            print(f"kit_extract: {cell}: {error}", file=sys.stderr)
            status = 1
    return status


if __name__ == "__main__":
    sys.exit(main())
