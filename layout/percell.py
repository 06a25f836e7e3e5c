# =============================================================================
# percell.py  schematic core with its drawn paths' estimates
# =============================================================================
# Run after the estimator and the extraction:
#   python3 layout/estimate.py GDS layout/paths.toml --couplings 0.1 > FIGURES
#   python3 layout/percell.py --figures FIGURES --extracted EXTRACTED --scale 2 --out OUT
#
# The extracted netlist is flat and keeps capacitance only, so the partial
# inductance and resistance of each cell's paths cannot sit in it. This writes
# a copy of the schematic core in which only the RF unit cells are rewritten,
# so the bias network follows spice/output_core.spice as it changes.

import argparse
import math
import re
import sys
from pathlib import Path

import numpy as np

SIDES = ("p", "n")
CELLS = (1, 2, 3)
MIDDLE = 2
OUTER = (1, 3)
PATHS = ("collector", "base", "emitter_link", "emitter", "cascode_stack", "cascode_strap")
BAR = "cascode_bar"
COUPLING_FLOOR = 0.2
KICK = "125u"      # 0.25 fC in a 1 ps trapezoid, as the idle bench's own kicks


class PercellError(Exception):
    pass


# -----------------------------------------------------------------------------
# Inputs
# -----------------------------------------------------------------------------
def path_names():
    names = [f"{side}{cell}_{kind}" for side in SIDES for cell in CELLS for kind in PATHS]
    return names + [f"{side}{cell}_{BAR}" for side in SIDES for cell in OUTER]


def read_figures(filename):
    """Each path's (L, R) and each printed pair's mutual inductance."""
    try:
        text = Path(filename).read_text()
    except UnicodeDecodeError:
        raise PercellError(f"{filename}: not a text file of figures") from None
    figures = {}
    for line in text.splitlines():
        match = re.fullmatch(r"(\w+) = (\S+)", line.strip())
        if not match:
            raise PercellError(f"{filename}: unparsed line {line!r}")
        try:
            figures[match[1]] = float(match[2])
        except ValueError:
            raise PercellError(f"{filename}: {match[1]} is not a number") from None
        if not math.isfinite(figures[match[1]]):
            raise PercellError(f"{filename}: {match[1]} is not finite")

    paths = {}
    for name in path_names():
        if f"{name}_l_ph" not in figures or f"{name}_r_ohm" not in figures:
            raise PercellError(f"{filename}: no figures for {name}")
        paths[name] = (figures[f"{name}_l_ph"], figures[f"{name}_r_ohm"])
        if paths[name][0] <= 0 or paths[name][1] < 0:
            raise PercellError(f"{filename}: {name} has a non-physical L or R")

    couplings = {}
    for key, value in figures.items():
        match = re.fullmatch(r"(\w+?)__(\w+)_m_ph", key)
        if not match:
            continue
        first, second = match.groups()
        printed = figures.get(f"{first}__{second}_k")
        if printed is None:
            raise PercellError(f"{filename}: {key} has no coupling factor beside it")
        if first in paths and second in paths:
            factor = value / math.sqrt(paths[first][0] * paths[second][0])
            if abs(factor - printed) > 1e-3 * max(1.0, abs(printed)):
                raise PercellError(f"{filename}: k of {first} and {second} is {printed:g}, "
                                   f"but M and L give {factor:.4g}")
            couplings[(first, second)] = value
    return paths, couplings


def read_subcircuit(filename, name):
    lines, inside = [], False
    for line in Path(filename).read_text().splitlines():
        if line.lower().startswith(f".subckt {name}"):
            inside = True
        if inside:
            lines.append(line)
        if inside and line.lower().startswith(".ends"):
            return lines
    raise PercellError(f"{filename}: no complete subcircuit {name}")


def wiring(filename, known):
    """Extracted capacitors, with nets the schematic does not name put on gnd."""
    capacitors = []
    for line in read_subcircuit(filename, "output_core"):
        if not line[:1] in "Cc":
            continue
        match = re.match(r"^C\S*\s+(\S+)\s+(\S+)\s+([0-9.]+(?:[eE][+-]?[0-9]+)?)\s*$", line)
        if not match:
            raise PercellError(f"{filename}: unparsed capacitor {line!r}")
        first, second = (net if net in known else "gnd" for net in match.group(1, 2))
        if first != second:
            capacitors.append((first, second, float(match[3])))
    if not capacitors:
        raise PercellError(f"{filename}: no wiring capacitance")
    return capacitors


# -----------------------------------------------------------------------------
# Rewriting
# -----------------------------------------------------------------------------
def bar_node(side, cell):
    return f"cb_{side}" if cell == MIDDLE else f"{side}{cell}_cb"


def rewrite(lines, paths, scale):
    """Put each cell's paths between its devices and the nets they reach."""
    series, body, found, odd_mode, bypassed = [], [], set(), [], set()

    # each path runs from its start to its end, and its inductor's first node
    # is the end, so that a K element takes the sign of the estimated M
    def path(name, start, end, into=series):
        inductance, resistance = paths[name]
        into.append(f"L{name} {end} {name}_m {inductance * scale:.4g}p")
        into.append(f"R{name} {name}_m {start} {resistance * scale:.4g}")
        found.add(name)

    for line in lines:
        fields = line.split()
        odd = re.match(r"XRO([PN])([123])([123])$", fields[0]) if fields else None
        if odd:
            # an odd-mode resistor joins two cells' base terminals, which the
            # schematic draws as one net
            side, first, second = odd[1].lower(), odd[2], odd[3]
            if fields[1] != f"in_{side}" or fields[2] != f"in_{side}":
                raise PercellError(f"odd-mode resistor {fields[0]} is not on in_{side}")
            fields[1], fields[2] = f"{side}{first}_base_d", f"{side}{second}_base_d"
            odd_mode.append(fields[0])
            body.append(" ".join(fields))
            continue
        match = re.match(r"X(QL|QC|RB|CB|RD)([PN])([123])([A-D]?)$", fields[0]) if fields else None
        if not match:
            body.append(line)
            continue
        kind, side, cell, _ = match.groups()
        side, cell = side.lower(), int(cell)
        tag = f"{side}{cell}"
        if kind == "QL":
            fields[2] = f"{tag}_base_d"
            fields[3] = f"{tag}_emitter_link_d"
            path(f"{tag}_base", fields[2], f"in_{side}")
            path(f"{tag}_emitter_link", fields[3], f"ex_{tag}")
        elif kind == "QC":
            fields[1] = f"{tag}_collector_d"
            fields[2] = f"{tag}_cascode_base_d"
            path(f"{tag}_collector", fields[1], f"out_{side}")
            path(f"{tag}_cascode_stack", fields[2], bar_node(side, cell))
            path(f"{tag}_cascode_strap", bar_node(side, cell), f"{tag}_bypass")
        elif kind in ("CB", "RD"):
            if fields[1] != f"cb_{side}":
                raise PercellError(f"{fields[0]} is not on cb_{side}")
            fields[1] = f"{tag}_bypass"
            bypassed.add(f"{kind}{tag}")
        else:
            fields[2] = f"{tag}_emitter_d"
            if f"{tag}_emitter" not in found:
                path(f"{tag}_emitter", fields[2], f"emit_{side}")
        body.append(" ".join(fields))

    bar = []
    for side in SIDES:
        for cell in OUTER:
            if f"{side}{cell}_collector" in found:
                path(f"{side}{cell}_{BAR}", bar_node(side, cell), bar_node(side, MIDDLE), bar)

    missing = sorted(set(paths) - found)
    if missing:
        raise PercellError(f"schematic has no device for {', '.join(missing)}")
    unbypassed = [f"{kind}{side}{cell}" for kind in ("CB", "RD") for side in SIDES for cell in CELLS
                  if f"{kind}{side}{cell}" not in bypassed]
    if unbypassed:
        raise PercellError(f"schematic has no bypass or damper X{', X'.join(unbypassed).upper()}")
    if len(odd_mode) != 2 * (len(CELLS) - 1):
        raise PercellError(f"schematic has {len(odd_mode)} odd-mode resistors, not {2 * (len(CELLS) - 1)}")
    return body, series, bar


def coupled(paths, couplings):
    """Coupling factors of the copy: the collectors over the bar, and every
    other pair at or above the floor."""
    chosen = {}
    for side in SIDES:
        for cell in OUTER:
            pair = (f"{side}{cell}_collector", f"{side}{cell}_{BAR}")
            if pair not in couplings and pair[::-1] not in couplings:
                raise PercellError(f"no coupling figure for {pair[0]} and {pair[1]}")
            chosen[pair] = couplings.get(pair, couplings.get(pair[::-1]))
    for (first, second), value in couplings.items():
        factor = value / math.sqrt(paths[first][0] * paths[second][0])
        if abs(factor) >= COUPLING_FLOOR and (second, first) not in chosen:
            chosen[(first, second)] = value

    factors = {}
    for (first, second), value in chosen.items():
        factor = value / math.sqrt(paths[first][0] * paths[second][0])
        if not abs(factor) < 1:
            raise PercellError(f"k of {first} and {second} is {factor:.3g}, not below 1 in size")
        factors[(first, second)] = factor

    # An inductance matrix that is not positive definite is not passive and
    # would feed energy into the copy, so it is refused.
    names = sorted(paths)
    index = {name: number for number, name in enumerate(names)}
    matrix = np.diag([paths[name][0] for name in names])
    for (first, second), value in chosen.items():
        matrix[index[first], index[second]] = matrix[index[second], index[first]] = value
    if np.linalg.eigvalsh(matrix)[0] <= 0:
        raise PercellError("the inductance matrix of the paths and their couplings is not positive definite")
    return factors


def nets_of(lines):
    nets = set(lines[0].split()[2:])
    for line in lines[1:]:
        fields = line.split()
        if fields and fields[0][0] in "XxRrCcLl":
            nets.update(field for field in fields[1:5] if "=" not in field)
    return nets


def main(argv=None):
    arguments = argparse.ArgumentParser(description="schematic core with its drawn paths' estimates")
    arguments.add_argument("--schematic", default="spice/output_core.spice")
    arguments.add_argument("--extracted", required=True)
    arguments.add_argument("--figures", required=True, help="printed figures of layout/estimate.py")
    arguments.add_argument("--scale", type=float, required=True)
    arguments.add_argument("--kick-ns", type=float, help="time of a current kick into the p1 collector")
    arguments.add_argument("--out", required=True)
    args = arguments.parse_args(argv)
    if not args.scale > 0:
        raise PercellError("scale must be positive")
    if args.kick_ns is not None and not args.kick_ns > 0:
        raise PercellError("kick time must be positive")

    paths, couplings = read_figures(args.figures)
    factors = coupled(paths, couplings)
    lines = read_subcircuit(args.schematic, "output_core")
    body, series, bar = rewrite(lines[:-1], paths, args.scale)
    capacitors = wiring(args.extracted, nets_of(lines))

    text = [f"* generated by layout/percell.py from {args.schematic}, {args.extracted} and",
            f"* {args.figures} at {args.scale:g} times the estimates, do not edit"]
    text += body + ["", "* drawn paths"] + series + ["", "* cascode-base bar"] + bar
    text += ["", "* coupling between paths"]
    text += [f"K{first}__{second} L{first} L{second} {factor:.4f}" for (first, second), factor in factors.items()]
    text += ["", "* extracted wiring capacitance"]
    text += [f"Cw{index} {first} {second} {value:.5g}" for index, (first, second, value) in enumerate(capacitors)]
    if args.kick_ns is not None:
        # The kick sits inside the core because an element at the top level
        # on an inner node of a subcircuit did not connect. A pulse source has
        # no AC part, so the AC benches do not see it.
        text += ["", "* kick into an outer collector, for the idle bench",
                 f"Ikick 0 p1_collector_d pulse(0 {KICK} {args.kick_ns:g}n 1p 1p 1p 1)"]
    text.append(lines[-1])
    Path(args.out).parent.mkdir(parents=True, exist_ok=True)
    Path(args.out).write_text("\n".join(text) + "\n")


def run(argv=None):
    try:
        main(argv)
    except (PercellError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    raise SystemExit(run())
