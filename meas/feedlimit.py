# =============================================================================
# feedlimit.py  largest supply inductance that keeps the PA stable
# =============================================================================

import argparse
import csv
import re
import sys

from meas.cli import MeasError, emit, run

# stability rows and their bounds, as the configurations state them
ROWS = {
    "k_diff":           ("min", 1.0),
    "k_common":         ("min", 1.0),
    "ringdown":         ("max", 1.0),
    "bias_loop_margin": ("min", 45.0),
}
PREFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}


def henry(text):
    match = re.fullmatch(r"([0-9.eE+-]+)([fpnum]?)", text)
    if not match:
        raise MeasError(f"cannot read the inductance {text!r}")
    return float(match.group(1)) * PREFIX[match.group(2)]


def points(path, name):
    found = {}
    with open(path, newline="") as handle:
        for record in csv.DictReader(handle):
            match = re.search(rf"\b{name}=(\S+)", record["where"])
            if not match or record["row"] not in ROWS:
                continue
            # the worst figure over the corners of one point stands for it
            value, row, figure = henry(match.group(1)), record["row"], float(record["value"])
            worst = min if ROWS[row][0] == "min" else max
            figures = found.setdefault(value, {})
            figures[row] = worst(figures[row], figure) if row in figures else figure
    if not found:
        raise MeasError(f"{path}: no stability row was run with {name} set")
    return found


def holds(figures):
    # a row that did not run counts as missed
    misses = []
    for row, (sense, bound) in ROWS.items():
        if row not in figures:
            misses.append(f"{row} not run")
        elif sense == "min" and not figures[row] > bound:
            misses.append(f"{row} = {figures[row]:.4g}")
        elif sense == "max" and not figures[row] <= bound:
            misses.append(f"{row} = {figures[row]:.4g}")
    return misses


def main(argv=None):
    arguments = argparse.ArgumentParser(description="largest supply inductance with every stability row held")
    arguments.add_argument("values", help="values.csv of the supply sweep")
    arguments.add_argument("--name", default="supply_l", help="swept parameter")
    args = arguments.parse_args(argv)

    found = points(args.values, args.name)
    largest = None
    for value in sorted(found):
        misses = holds(found[value])
        verdict = "holds" if not misses else "misses " + ", ".join(misses)
        print(f"{args.name} = {value * 1e9:.3g} nH: {verdict}", file=sys.stderr)
        if misses:
            break
        largest = value
    if largest is None:
        raise MeasError("the lowest inductance of the sweep already misses a stability row")

    emit([("largest_feed_nh", largest * 1e9), ("sweep_top_nh", max(found) * 1e9)])
    if largest == max(found):
        print(f"every point holds: at least {largest * 1e9:.3g} nH", file=sys.stderr)


if __name__ == "__main__":
    raise SystemExit(run(main))
