#!/usr/bin/env python3
"""Compares one figure of a deck written by hand with the table entry of a Liberty file at a grid point, or
with a pin's attribute.

    scripts/liberty_point.py LIB CELL PIN RELATED TIMING_TYPE TABLE ROW COLUMN VALUE_NS TOLERANCE
    scripts/liberty_point.py LIB CELL PIN ATTRIBUTE VALUE TOLERANCE

TOLERANCE is a percentage (2%) or, for a table, a time (0.001ns). A pin's VALUE is in the Liberty's own unit
of that attribute (pF for a capacitance). The run fails on a missing file, cell, pin, group, table or
attribute, on an attribute given more than once or not as a number, on an index past the table, and on a
difference over the tolerance.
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


def pin_group(text, cell, pin):
    at = text.find(f'cell ("{cell}")')
    if at < 0:
        fail(f"no cell {cell}")
    body = groups(text, text.index("{", at))
    at = body.find(f'pin ("{pin}")')
    if at < 0:
        fail(f"{cell} has no pin {pin}")
    return groups(body, body.index("{", at))


def attribute_value(text, cell, pin, attribute):
    found = re.findall(rf"^\s*{re.escape(attribute)} : ([^;]*);", pin_group(text, cell, pin), re.M)
    if len(found) != 1:
        fail(f"{len(found)} {attribute} attributes in {cell}.{pin}, wanted one")
    try:
        return float(found[0])
    except ValueError:
        fail(f"{cell}.{pin} {attribute} is {found[0]!r}, not a number")


def table_value(text, cell, pin, related, timing_type, table, row, column):
    pin_body = pin_group(text, cell, pin)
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


def limit_of(tolerance, hand, time_allowed):
    if tolerance.endswith("%"):
        return float(tolerance[:-1]) / 100 * abs(hand)
    if time_allowed and tolerance.endswith("ns"):
        return float(tolerance[:-2])
    if time_allowed:
        fail(f"tolerance {tolerance} is neither a percentage nor a time in ns")
    fail(f"tolerance {tolerance} of a pin's attribute is not a percentage")


def read(path):
    try:
        return open(path).read()
    except OSError as e:
        fail(str(e))


def number(text):
    try:
        return float(text)
    except ValueError:
        fail(f"the value {text!r} is not a number")


def main():
    usage = __doc__.strip().splitlines()
    if len(sys.argv) == 7:
        path, cell, pin, attribute, hand, tolerance = sys.argv[1:]
        value = attribute_value(read(path), cell, pin, attribute)
        hand = number(hand)
        verdict = "agrees" if abs(value - hand) <= limit_of(tolerance, hand, False) else "differs"
        print(f"{cell} {pin} {attribute}: Liberty {value:.7f}, by hand {hand:.7f}, {verdict} within {tolerance}")
    elif len(sys.argv) == 11:
        path, cell, pin, related, timing_type, table, row, column, hand, tolerance = sys.argv[1:]
        value = table_value(read(path), cell, pin, related, timing_type, table, int(row), int(column))
        hand = number(hand)
        verdict = "agrees" if abs(value - hand) <= limit_of(tolerance, hand, True) else "differs"
        print(f"{cell} {pin} {timing_type} {table} [{row}][{column}]: Liberty {value:.6f} ns, by hand {hand:.6f} ns, {verdict} within {tolerance}")
    else:
        fail("usage: " + " or ".join(line.strip() for line in usage[3:5]))
    if verdict != "agrees":
        sys.exit(1)


main()
