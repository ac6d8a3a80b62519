# Deliberate test bug: exchanges the two clock edges of DEFF_1 in the built Liberty, as a broken build step
# would: rising_edge and falling_edge, setup_rising and setup_falling, hold_rising and hold_falling.
# The edge check must refuse the result.
import pathlib
import sys

PAIRS = [("rising_edge", "falling_edge"), ("setup_rising", "setup_falling"), ("hold_rising", "hold_falling")]

for path in sorted(pathlib.Path("build/lib").glob("*.lib")):
    text = path.read_text()
    start = text.index('cell ("DEFF_1")')
    cell = text[start:]
    swaps = 0
    for a, b in PAIRS:
        swaps += cell.count(f"timing_type : {a};") + cell.count(f"timing_type : {b};")
        cell = cell.replace(f"timing_type : {a};", "timing_type : SWAP;")
        cell = cell.replace(f"timing_type : {b};", f"timing_type : {a};")
        cell = cell.replace("timing_type : SWAP;", f"timing_type : {b};")
    if swaps == 0:
        sys.exit(f"{path}: no edge to exchange")
    path.write_text(text[:start] + cell)
