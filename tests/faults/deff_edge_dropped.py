# Deliberate test bug: deletes DEFF_1's falling-edge timing groups (the falling_edge arcs and the setup_falling
# and hold_falling constraints) from the built Liberty, as a broken build step would.
# The edge check must refuse the result.
import pathlib
import re
import sys

DROPPED = ("falling_edge", "setup_falling", "hold_falling")


def drop(text):
    start = text.index('cell ("DEFF_1")')
    lines = text[start:].split("\n")
    out = []
    k = 0
    removed = 0
    while k < len(lines):
        line = lines[k]
        if line.strip() == "timing () {":
            # the group runs to the line that closes it at the same indent
            indent = line[: len(line) - len(line.lstrip())]
            end = k + 1
            while lines[end] != indent + "}":
                end += 1
            group = lines[k : end + 1]
            kind = next((re.search(r"timing_type : (\w+);", g).group(1) for g in group if "timing_type" in g), "")
            if kind in DROPPED:
                removed += 1
                k = end + 1
                continue
        out.append(line)
        k += 1
    if removed == 0:
        sys.exit("no falling-edge group found")
    return text[:start] + "\n".join(out)


for path in sorted(pathlib.Path("build/lib").glob("*.lib")):
    path.write_text(drop(path.read_text()))
