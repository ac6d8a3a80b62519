#!/usr/bin/env python3
"""Compares one figure of a deck written by hand with the table entry of a Liberty file at a grid point.

    scripts/liberty_point.py LIB CELL PIN RELATED TIMING_TYPE TABLE ROW COLUMN VALUE_NS TOLERANCE

TOLERANCE is a percentage (2%) or a time (0.001ns). The run fails on a missing file, cell, group or table, on
an index past the table, and on a difference over the tolerance.
"""
import re
import sys


def fail(message):
    sys.exit(f"liberty_point: {message}")


def groups(text, start):
    """The text of the group that opens at `start`, up to its closing brace."""
    depth = 0
    for k in range(start, len(text)):
        if text[k] == "{":
            depth += 1
        elif text[k] == "}":
            depth -= 1
            if depth == 0:
                return text[start : k + 1]
    fail("a group does not close")


def table_value(text, cell, pin, related, timing_type, table, row, column):
    at = text.find(f'cell ("{cell}")')
    if at < 0:
        fail(f"no cell {cell}")
    body = groups(text, text.index("{", at))
    at = body.find(f'pin ("{pin}")')
    if at < 0:
        fail(f"{cell} has no pin {pin}")
    pin_body = groups(body, body.index("{", at))
    found = []
    for m in re.finditer(r"timing \(\) \{", pin_body):
        group = groups(pin_body, m.end() - 1)
        if f'related_pin : "{related}";' in group and f"timing_type : {timing_type};" in group:
            found.append(group)
    if len(found) != 1:
        fail(f"{len(found)} {timing_type} groups of {cell}.{pin} from {related}, wanted one")
    m = re.search(table + r' \("[^"]*"\) \{', found[0])
    if not m:
        fail(f"no {table} in the {timing_type} group of {cell}.{pin}")
    values = re.search(r"values \((.*?)\);", groups(found[0], m.end() - 1), re.S)
    rows = [[float(v) for v in r.split(",")] for r in re.findall(r'"([^"]*)"', values.group(1))]
    if row >= len(rows) or column >= len(rows[row]):
        fail(f"{table} has no entry {row}, {column}")
    return rows[row][column]


def main():
    if len(sys.argv) != 11:
        fail(__doc__.strip().splitlines()[2].strip())
    path, cell, pin, related, timing_type, table, row, column, hand, tolerance = sys.argv[1:]
    try:
        text = open(path).read()
    except OSError as e:
        fail(str(e))
    value = table_value(text, cell, pin, related, timing_type, table, int(row), int(column))
    hand = float(hand)
    if tolerance.endswith("%"):
        limit = float(tolerance[:-1]) / 100 * abs(hand)
    elif tolerance.endswith("ns"):
        limit = float(tolerance[:-2])
    else:
        fail(f"tolerance {tolerance} is neither a percentage nor a time in ns")
    verdict = "agrees" if abs(value - hand) <= limit else "differs"
    print(f"{cell} {pin} {timing_type} {table} [{row}][{column}]: Liberty {value:.6f} ns, by hand {hand:.6f} ns, {verdict} within {tolerance}")
    if verdict != "agrees":
        sys.exit(1)


main()
