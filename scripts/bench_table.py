#!/usr/bin/env python3
# Prints the measured step times of build/bench.txt against the budget lines of tech/budget.toml.
# Every measured step must count against exactly one line, and every step of a line must be measured once.

import argparse
import re
import sys
import tomllib
from pathlib import Path

STEP = re.compile(r"^step (\S.*?) +([0-9]+\.[0-9]) s +([0-9]+) cores$")


class Failure(Exception):
    pass


def positive_number(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and value > 0


def read_budget(path):
    if not path.is_file():
        raise Failure(f"budget file {path} is missing")
    try:
        budget = tomllib.loads(path.read_text())
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise Failure(f"{path} is no TOML: {error}")

    stray = set(budget) - {"total", "line"}
    if stray:
        raise Failure(f"{path} has unknown keys {', '.join(sorted(stray))}")
    if not positive_number(budget.get("total")):
        raise Failure(f"{path} has no positive total")
    lines = budget.get("line")
    if not isinstance(lines, list) or not lines:
        raise Failure(f"{path} has no [[line]]")

    owner = {}
    names = set()
    for number, line in enumerate(lines, 1):
        where = f"{path} line entry {number}"
        if not isinstance(line, dict):
            raise Failure(f"{where} is no table")
        if set(line) != {"name", "minutes", "steps"}:
            raise Failure(f"{where} must have exactly name, minutes and steps, it has {', '.join(sorted(line))}")
        name, minutes, steps = line["name"], line["minutes"], line["steps"]
        if not isinstance(name, str) or not name.strip():
            raise Failure(f"{where} has no name")
        if name in names:
            raise Failure(f"{path} has the line '{name}' twice")
        names.add(name)
        if not positive_number(minutes):
            raise Failure(f"{where} ('{name}') has no positive minutes")
        if not isinstance(steps, list) or not steps:
            raise Failure(f"{where} ('{name}') has no steps")
        for step in steps:
            if not isinstance(step, str) or not step.strip():
                raise Failure(f"{where} ('{name}') has a step that is no name: {step!r}")
            if step in owner:
                raise Failure(f"step '{step}' counts against both '{owner[step]}' and '{name}' in {path}")
            owner[step] = name

    total = sum(line["minutes"] for line in lines)
    if abs(total - budget["total"]) > 1e-9:
        raise Failure(f"{path} gives a total of {budget['total']:g} minutes, its lines add up to {total:g}")
    return budget


def read_steps(path):
    if not path.is_file():
        raise Failure(f"{path} is missing, so no step was measured")
    steps = {}
    for number, text in enumerate(path.read_text().splitlines(), 1):
        found = STEP.match(text)
        if not found:
            raise Failure(f"{path}:{number} is no step line: {text!r}")
        label, seconds, cores = found.group(1), float(found.group(2)), int(found.group(3))
        if label in steps:
            raise Failure(f"{path} holds step '{label}' twice")
        steps[label] = (seconds, cores)
    return steps


def table(budget, steps, budget_path):
    counted = {step for line in budget["line"] for step in line["steps"]}
    for label in steps:
        if label not in counted:
            raise Failure(f"step '{label}' counts against no line of {budget_path}")
    for line in budget["line"]:
        for step in line["steps"]:
            if step not in steps:
                raise Failure(f"step '{step}' of the line '{line['name']}' was not measured")

    width = max(len(line["name"]) for line in budget["line"]) + 2
    rows = [f"{'budget line':<{width}}{'minutes':>8}{'budget s':>10}{'measured s':>12}  cores"]

    def row(name, minutes, seconds, cores):
        limit = minutes * 60
        over = "  OVER" if seconds > limit else ""
        spread = " and ".join(str(count) for count in sorted(set(cores)))
        return f"{name:<{width}}{minutes:>8g}{limit:>10g}{seconds:>12.1f}  {spread:<7}{over}".rstrip()

    every = []
    for line in budget["line"]:
        cores = [steps[step][1] for step in line["steps"]]
        seconds = round(sum(steps[step][0] for step in line["steps"]), 1)
        every += cores
        rows.append(row(line["name"], line["minutes"], seconds, cores))
        for step in line["steps"]:
            rows.append(f"{'  ' + step:<{width}}{'':>18}{steps[step][0]:>12.1f}  {steps[step][1]}")
    seconds = round(sum(seconds for seconds, _ in steps.values()), 1)
    rows.append(row("total", budget["total"], seconds, every))
    rows.append("The budget is for two cores, and cores gives how many the step could use.")
    return "\n".join(rows)


def main():
    parser = argparse.ArgumentParser(description="step times against the CI budget")
    parser.add_argument("--budget", type=Path, default=Path("tech/budget.toml"))
    parser.add_argument("--bench", type=Path, default=Path("build/bench.txt"))
    args = parser.parse_args()
    try:
        budget = read_budget(args.budget)
        print(table(budget, read_steps(args.bench), args.budget))
    except Failure as failure:
        print(f"bench_table: {failure}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
