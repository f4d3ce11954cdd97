#!/usr/bin/env python3
# Sequencer flow figures

import argparse
import json
import math
import re
import sys
from pathlib import Path

# nanowatts in each Liberty leakage unit
LEAKAGE_UNITS = {"1pW": 1e-3, "10pW": 1e-2, "100pW": 0.1, "1nW": 1.0, "10nW": 10.0,
                 "100nW": 100.0, "1uW": 1e3, "1mW": 1e6}

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class FigureError(Exception):
    pass


def number(text, what):
    if not re.fullmatch(NUMBER, text.strip()):
        raise FigureError(f"{what}: '{text.strip()}' is not a number")
    value = float(text)
    if not math.isfinite(value):
        raise FigureError(f"{what}: {value} is not finite")
    return value


def route_violations(path):
    """Violations that detailed routing left, from the flow's metrics of that step."""
    try:
        metrics = json.loads(Path(path).read_text())
    except (OSError, ValueError) as error:
        raise FigureError(f"{path}: unreadable metrics ({error})") from None
    key = "detailedroute__route__drc_errors"
    if key not in metrics:
        raise FigureError(f"{path}: no {key}")
    value = metrics[key]
    if isinstance(value, bool) or not isinstance(value, int) or value < 0:
        raise FigureError(f"{path}: {key} is {value!r}, not a count")
    return value


def worst_slack(text, what, library):
    """Worst of the setup and hold slack in one corner's timing log, in ns."""
    # check that the corner's Liberty is loaded alone
    loaded = re.findall(r"^liberty: (.*)$", text, re.M)
    if loaded != [library]:
        raise FigureError(f"{what}: libraries loaded {loaded}, expected {library} alone")

    # check that the constraints read cleanly and leave nothing untimed
    warnings = re.findall(r"^\[WARNING STA-\d+\].*$", text, re.M)
    if warnings:
        raise FigureError(f"{what}: {warnings[0]}")
    check = re.search(r"^check_setup begin\n(.*?)^check_setup end$", text, re.M | re.S)
    if not check:
        raise FigureError(f"{what}: no check_setup report")
    if check.group(1).strip():
        raise FigureError(f"{what}: check_setup: {check.group(1).strip().splitlines()[0]}")

    # check that every driver carries the flow's parasitics
    unannotated = re.findall(r"^Found (\d+) (?:partially )?unannotated drivers", text, re.M)
    if len(unannotated) != 2:
        raise FigureError(f"{what}: no parasitic annotation report")
    if any(int(count) for count in unannotated):
        raise FigureError(f"{what}: drivers without parasitics")

    # take exactly one setup and one hold figure
    slacks = {}
    for kind in ("max", "min"):
        lines = re.findall(rf"^worst slack {kind} (.*)$", text, re.M)
        if len(lines) != 1:
            raise FigureError(f"{what}: {len(lines)} lines of worst slack {kind}, expected one")
        value = number(lines[0], f"{what}: worst slack {kind}")
        # OpenSTA gives a huge slack where nothing is timed
        if abs(value) >= 1e20:
            raise FigureError(f"{what}: no {kind} path is timed")
        slacks[kind] = value
    return min(slacks.values())


def liberty_cells(path):
    """Leakage of every cell in a Liberty file, in nW, as the mean over its states."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise FigureError(f"{path}: unreadable Liberty ({error})") from None
    text = re.sub(r"/\*.*?\*/", "", text, flags=re.S)

    unit = re.search(r"leakage_power_unit\s*:\s*\"?(\w+)\"?\s*;", text)
    if not unit:
        raise FigureError(f"{path}: no leakage_power_unit")
    if unit.group(1) not in LEAKAGE_UNITS:
        raise FigureError(f"{path}: unknown leakage unit {unit.group(1)}")
    scale = LEAKAGE_UNITS[unit.group(1)]

    cells = {}
    for match in re.finditer(r"\bcell\s*\(\s*\"?([\w$]+)\"?\s*\)\s*\{", text):
        body = group_body(text, match.end(), path)
        name = match.group(1)

        # Weigh every listed state alike. A cell without states gives one value.
        states = [number(value, f"{path}: {name} leakage_power")
                  for value in re.findall(r"\bleakage_power\s*\(\s*\)\s*\{[^{}]*?\bvalue\s*:\s*([^;]*);",
                                          body)]
        if states:
            cells[name] = scale * sum(states) / len(states)
            continue
        total = re.search(r"\bcell_leakage_power\s*:\s*([^;]*);", body)
        if not total:
            raise FigureError(f"{path}: {name} has no leakage values")
        cells[name] = scale * number(total.group(1), f"{path}: {name} cell_leakage_power")
    if not cells:
        raise FigureError(f"{path}: no cells")
    return cells


def group_body(text, start, path):
    depth = 1
    for index in range(start, len(text)):
        if text[index] == "{":
            depth += 1
        elif text[index] == "}":
            depth -= 1
            if depth == 0:
                return text[start:index]
    raise FigureError(f"{path}: unbalanced braces")


def placed_masters(path):
    """Master, master type and area of every placed instance, from lines 'instance master type area'."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise FigureError(f"{path}: unreadable instance list ({error})") from None
    masters = []
    for index, line in enumerate(lines, 1):
        fields = line.split()
        if len(fields) != 4:
            raise FigureError(f"{path}:{index}: expected 'instance master type area', got '{line}'")
        masters.append((fields[1], fields[2], number(fields[3], f"{path}:{index}: area")))
    if not masters:
        raise FigureError(f"{path}: no instances")
    return masters


def leakage(masters, cells, what):
    """Sum of the cells' leakage over the placed instances, in nW."""
    missing = sorted({master for master, _, _ in masters if master not in cells})
    if missing:
        raise FigureError(f"{what}: no Liberty data for {', '.join(missing)}")
    return sum(cells[master] for master, _, _ in masters)


def main(argv=None):
    parser = argparse.ArgumentParser(description="figures of the sequencer's flow run")
    parser.add_argument("--route-metrics", required=True)
    parser.add_argument("--slow-timing", required=True)
    parser.add_argument("--fast-timing", required=True)
    parser.add_argument("--instances", required=True)
    parser.add_argument("--slow-liberty", required=True)
    parser.add_argument("--fast-liberty", required=True)
    parser.add_argument("--typical-liberty", required=True)
    arguments = parser.parse_args(argv)

    try:
        violations = route_violations(arguments.route_metrics)
        slacks = {}
        for corner, log, liberty in (("slow", arguments.slow_timing, arguments.slow_liberty),
                                     ("fast", arguments.fast_timing, arguments.fast_liberty)):
            try:
                text = Path(log).read_text()
            except OSError as error:
                raise FigureError(f"{log}: unreadable timing log ({error})") from None
            slacks[corner] = worst_slack(text, log, Path(liberty).stem)
        masters = placed_masters(arguments.instances)
        leakages = {corner: leakage(masters, liberty_cells(path), path)
                    for corner, path in (("slow", arguments.slow_liberty),
                                         ("typ", arguments.typical_liberty))}
    except FigureError as error:
        print(f"figures: error: {error}", file=sys.stderr)
        return 1

    # print the figures
    logic = [area for _, kind, area in masters if kind != "CORE_SPACER"]
    print(f"figures: {len(logic)} cells of {sum(logic):.1f} um2 "
          f"and {len(masters) - len(logic)} fill cells placed")
    print(f"route_violations = {violations}")
    print(f"slack_slow_ns = {slacks['slow']:.4f}")
    print(f"slack_fast_ns = {slacks['fast']:.4f}")
    print(f"sequencer_leakage_slow_nw = {leakages['slow']:.3f}")
    print(f"sequencer_leakage_typ_nw = {leakages['typ']:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
