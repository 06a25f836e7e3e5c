# =============================================================================
# percell.py  schematic core with its drawn paths' estimates
# =============================================================================
# Run after the estimator and the extraction:
#   python3 layout/percell.py --figures FIGURES --extracted EXTRACTED --scale 2 --out OUT
#
# The extracted netlist is flat and keeps capacitance only, so the partial
# inductance and resistance of each cell's paths cannot sit in it. This writes
# a copy of the schematic core with every cell's paths in series with its
# device terminals, scaled, its odd-mode resistors between the base terminals
# of the cells that they join, and the extracted wiring capacitance on the
# nets that the schematic names (other nets are lumped to ground).

import argparse
import re
import sys
from pathlib import Path

SIDES = ("p", "n")
CELLS = (1, 2, 3)
PATHS = ("collector", "base", "emitter_link", "emitter", "cascode_base")


class PercellError(Exception):
    pass


# -----------------------------------------------------------------------------
# Inputs
# -----------------------------------------------------------------------------
def read_figures(filename):
    figures = {}
    for line in Path(filename).read_text().splitlines():
        match = re.fullmatch(r"(\w+) = (\S+)", line.strip())
        if not match:
            raise PercellError(f"{filename}: unparsed line {line!r}")
        figures[match[1]] = float(match[2])
    paths = {}
    for side in SIDES:
        for cell in CELLS:
            for kind in PATHS:
                name = f"{side}{cell}_{kind}"
                if f"{name}_l_ph" not in figures or f"{name}_r_ohm" not in figures:
                    raise PercellError(f"{filename}: no figures for {name}")
                paths[name] = (figures[f"{name}_l_ph"], figures[f"{name}_r_ohm"])
    return paths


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
def rewrite(lines, paths, scale):
    """Put each cell's paths between its devices and the nets they reach."""
    series, body, found, odd_mode = [], [], set(), []

    def path(name, device_node, net):
        inductance, resistance = paths[name]
        series.append(f"L{name} {net} {name}_m {inductance * scale:.4g}p")
        series.append(f"R{name} {name}_m {device_node} {resistance * scale:.4g}")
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
        match = re.match(r"X(QL|QC|RB)([PN])([123])([A-D]?)$", fields[0]) if fields else None
        if not match:
            body.append(line)
            continue
        kind, side, cell, _ = match.groups()
        side, tag = side.lower(), f"{side.lower()}{cell}"
        if kind == "QL":
            fields[2] = f"{tag}_base_d"
            fields[3] = f"{tag}_emitter_link_d"
            path(f"{tag}_base", fields[2], f"in_{side}")
            path(f"{tag}_emitter_link", fields[3], f"ex_{tag}")
        elif kind == "QC":
            fields[1] = f"{tag}_collector_d"
            fields[2] = f"{tag}_cascode_base_d"
            path(f"{tag}_collector", fields[1], f"out_{side}")
            path(f"{tag}_cascode_base", fields[2], f"cb_{side}")
        else:
            fields[2] = f"{tag}_emitter_d"
            if f"{tag}_emitter" not in found:
                path(f"{tag}_emitter", fields[2], f"emit_{side}")
        body.append(" ".join(fields))

    missing = sorted(set(paths) - found)
    if missing:
        raise PercellError(f"schematic has no device for {', '.join(missing)}")
    if len(odd_mode) != 2 * (len(CELLS) - 1):
        raise PercellError(f"schematic has {len(odd_mode)} odd-mode resistors, not {2 * (len(CELLS) - 1)}")
    return body, series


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
    arguments.add_argument("--out", required=True)
    args = arguments.parse_args(argv)
    if args.scale <= 0:
        raise PercellError("scale must be positive")

    lines = read_subcircuit(args.schematic, "output_core")
    body, series = rewrite(lines[:-1], read_figures(args.figures), args.scale)
    capacitors = wiring(args.extracted, nets_of(lines))
    text = [f"* generated by layout/percell.py from {args.schematic}, {args.extracted} and",
            f"* {args.figures} at {args.scale:g} times the estimates, do not edit"]
    text += body + ["", "* drawn paths"] + series + ["", "* extracted wiring capacitance"]
    text += [f"Cw{index} {first} {second} {value:.5g}" for index, (first, second, value) in enumerate(capacitors)]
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
