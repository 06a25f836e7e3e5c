# =============================================================================
# estimate.py  inductance and resistance of drawn metal paths
# =============================================================================
# Run with a python3 that has the klayout module:
#   python3 layout/estimate.py build/layout/output_core.gds PATHS.toml --spice OUT.spice
#   python3 layout/estimate.py build/layout/output_core.gds PATHS.toml --couplings 0.01

import argparse
import itertools
import math
import os
import re
import sys
import tomllib
import xml.etree.ElementTree as ElementTree
from pathlib import Path

import klayout.db as db

METALS = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2")
VIAS = ("Via1", "Via2", "Via3", "Via4", "TopVia1", "TopVia2")
LAYER_FILE = "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"
STACK_FILE = "ihp-sg13g2/libs.tech/parasitics/itf/sg13g2_typ.itf"
KINDS = ("cell", "port", "link")
MU0_4PI = 0.1       # mu0 / 4 pi in pH per um
FAR = 10.0          # bar gap, in cross-section sizes, beyond which bars are filaments


class EstimateError(Exception):
    pass


# -----------------------------------------------------------------------------
# Kit files
# -----------------------------------------------------------------------------
def kit_file(relative):
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise EstimateError("PDK_ROOT is not set")
    path = Path(root) / relative
    if not path.is_file():
        raise EstimateError(f"kit file {path} is missing")
    return path


def layer_numbers(path):
    try:
        tree = ElementTree.parse(path)
    except ElementTree.ParseError as error:
        raise EstimateError(f"{path}: {error}") from None
    numbers = {}
    for node in tree.iter("properties"):
        name, source = node.findtext("name") or "", node.findtext("source") or ""
        match = re.match(r"(\d+)/(\d+)", source)
        if name.endswith(".drawing") and match:
            numbers[name[:-len(".drawing")]] = (int(match[1]), int(match[2]))
    for name in METALS + VIAS:
        if name not in numbers:
            raise EstimateError(f"{path}: no drawing layer for {name}")
    return numbers


def read_stack(path):
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise EstimateError(f"{path}: {error}") from None
    text = "\n".join(line for line in text.splitlines() if not line.lstrip().startswith("$"))
    entries = []
    for kind, name, body in re.findall(r"\b(CONDUCTOR|DIELECTRIC|VIA)\s+(\S+)\s*\{(.*?)\}", text, re.S):
        entries.append((kind, name, dict(re.findall(r"(\w+)\s*=\s*(\S+)", body))))

    def number(name, fields, key):
        try:
            return float(fields[key])
        except (KeyError, ValueError):
            raise EstimateError(f"{path}: {name} has no valid {key}") from None

    # layers are listed top down, and a conductor sits on the dielectric below it
    conductors, vias, height = {}, {}, 0.0
    for kind, name, fields in reversed(entries):
        if kind == "DIELECTRIC":
            height += number(name, fields, "THICKNESS")
        elif kind == "CONDUCTOR":
            thickness = number(name, fields, "THICKNESS")
            conductors[name] = (height, height + thickness, number(name, fields, "RPSQ"))
        else:
            vias[name] = (fields.get("FROM"), fields.get("TO"), number(name, fields, "RPV"))
    for name in METALS:
        if name not in conductors:
            raise EstimateError(f"{path}: no CONDUCTOR {name}")
    for name in VIAS:
        if name not in vias or not {vias[name][0], vias[name][1]} <= set(conductors):
            raise EstimateError(f"{path}: no VIA {name} between two conductors")
        lower, upper, rpv = vias[name]
        if conductors[lower][0] > conductors[upper][0]:
            vias[name] = (upper, lower, rpv)
    return conductors, vias


# -----------------------------------------------------------------------------
# Layout
# -----------------------------------------------------------------------------
def read_layout(gds, top, numbers):
    if not Path(gds).is_file():
        raise EstimateError(f"GDS {gds} is missing")
    layout, options = db.Layout(), db.LoadLayoutOptions()
    options.warn_level = 0
    try:
        layout.read(str(gds), options)
    except RuntimeError as error:
        raise EstimateError(f"GDS {gds} is unreadable: {str(error).splitlines()[0]}") from None
    if top is None:
        tops = layout.top_cells()
        if len(tops) != 1:
            raise EstimateError(f"GDS {gds} has {len(tops)} top cells, give --top")
        cell = tops[0]
    else:
        cell = layout.cell(top)
        if cell is None:
            raise EstimateError(f"GDS {gds} has no cell {top}")

    regions = {}
    for name in METALS + VIAS:
        index = layout.find_layer(*numbers[name])
        region = db.Region() if index is None else db.Region(cell.begin_shapes_rec(index))
        regions[name] = region.merged()
    return regions, layout.dbu


# -----------------------------------------------------------------------------
# Path file
# -----------------------------------------------------------------------------
def coordinates(where, value, count):
    if (not isinstance(value, list) or len(value) != count
            or not all(isinstance(item, (int, float)) and not isinstance(item, bool) for item in value)):
        raise EstimateError(f"{where}: needs a list of {count} numbers")
    return [float(item) for item in value]


def check_leg(where, leg):
    if not isinstance(leg, dict):
        raise EstimateError(f"{where}: is not a table")
    if "layer" in leg:
        unknown = set(leg) - {"layer", "from", "to", "width", "parallel"}
        if leg["layer"] not in METALS:
            raise EstimateError(f"{where}: unknown layer {leg['layer']}")
        start, end = coordinates(f"{where} from", leg.get("from"), 2), coordinates(f"{where} to", leg.get("to"), 2)
        if (start[0] != end[0]) == (start[1] != end[1]):
            raise EstimateError(f"{where}: is not an axis-parallel segment of some length")
        if "width" in leg and coordinates(f"{where} width", [leg["width"]], 1)[0] <= 0:
            raise EstimateError(f"{where}: width must be positive")
        if "parallel" in leg:
            offsets = leg["parallel"]
            if not isinstance(offsets, list) or len(offsets) < 2:
                raise EstimateError(f"{where}: parallel needs two offsets or more")
            coordinates(f"{where} parallel", offsets, len(offsets))
    elif "via" in leg:
        unknown = set(leg) - {"via", "box"}
        if leg["via"] not in VIAS:
            raise EstimateError(f"{where}: unknown via {leg['via']}")
        box = coordinates(f"{where} box", leg.get("box"), 4)
        if box[0] >= box[2] or box[1] >= box[3]:
            raise EstimateError(f"{where}: box needs x1 < x2 and y1 < y2")
    else:
        raise EstimateError(f"{where}: has neither layer nor via")
    if unknown:
        raise EstimateError(f"{where}: unknown keys {', '.join(sorted(unknown))}")


def mirror(path):
    token, _, rest = path["name"].partition("_")
    if "p" not in token:
        raise EstimateError(f"path {path['name']}: no p side letter to mirror")
    legs = []
    for leg in path["legs"]:
        leg = dict(leg)
        if "via" in leg:
            x1, y1, x2, y2 = leg["box"]
            leg["box"] = [-x2, y1, -x1, y2]
        else:
            leg["from"], leg["to"] = [-leg["from"][0], leg["from"][1]], [-leg["to"][0], leg["to"][1]]
            if "parallel" in leg and leg["from"][0] == leg["to"][0]:
                leg["parallel"] = [-offset for offset in leg["parallel"]]
        legs.append(leg)
    name = token.replace("p", "n", 1) + (f"_{rest}" if rest else "")
    net = re.sub(r"_p(\d*)$", r"_n\1", path.get("net", ""))
    return {"name": name, "kind": path["kind"], "legs": legs, "net": net}


def read_paths(filename):
    try:
        with open(filename, "rb") as stream:
            data = tomllib.load(stream)
    except OSError as error:
        raise EstimateError(f"path file {filename}: {error.strerror}") from None
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise EstimateError(f"path file {filename}: {error}") from None
    if set(data) != {"path"} or not isinstance(data["path"], list) or not data["path"]:
        raise EstimateError(f"path file {filename}: needs [[path]] tables and nothing else")

    paths = []
    for number, path in enumerate(data["path"], 1):
        if not isinstance(path, dict):
            raise EstimateError(f"path {number}: is not a table")
        name = path.get("name")
        if not isinstance(name, str) or not re.fullmatch(r"[A-Za-z0-9]+(_[A-Za-z0-9]+)*", name):
            raise EstimateError(f"path {number}: name must be letters and digits joined by single _")
        unknown = set(path) - {"name", "kind", "mirror", "legs", "net"}
        if unknown:
            raise EstimateError(f"path {name}: unknown keys {', '.join(sorted(unknown))}")
        if path.get("kind") not in KINDS:
            raise EstimateError(f"path {name}: kind must be cell, port or link")
        if not isinstance(path.get("mirror", False), bool):
            raise EstimateError(f"path {name}: mirror must be true or false")
        if not isinstance(path.get("legs"), list) or not path["legs"]:
            raise EstimateError(f"path {name}: has no legs")
        for index, leg in enumerate(path["legs"], 1):
            check_leg(f"path {name} leg {index}", leg)
        if not isinstance(path.get("net", ""), str):
            raise EstimateError(f"path {name}: net must be a name")
        entry = {"name": name, "kind": path["kind"], "legs": path["legs"], "net": path.get("net", "")}
        paths += [entry, mirror(entry)] if path.get("mirror", False) else [entry]

    names = [path["name"] for path in paths]
    for name in names:
        if names.count(name) > 1:
            raise EstimateError(f"path file {filename}: path {name} is given twice")
    return paths


# -----------------------------------------------------------------------------
# Legs
# -----------------------------------------------------------------------------
# A bar is (low corner, high corner, axis of current, sign of current, share of
# the path current), in um.
def metal_legs(where, leg, region, conductor, dbu):
    """A leg, or equal copies of it side by side that share its current."""
    if "parallel" not in leg:
        return metal_leg(where, leg, region, conductor, dbu)
    across = 0 if leg["from"][0] == leg["to"][0] else 1
    conductance, bars = 0.0, []
    for offset in leg["parallel"]:
        copy = {key: value for key, value in leg.items() if key != "parallel"}
        copy["from"], copy["to"] = list(leg["from"]), list(leg["to"])
        copy["from"][across] += offset
        copy["to"][across] += offset
        value, bar = metal_leg(where, copy, region, conductor, dbu)
        conductance += 1 / value
        bars.append(bar[:4] + (1 / len(leg["parallel"]),))
    return 1 / conductance, bars


def metal_leg(where, leg, region, conductor, dbu):
    start, end = leg["from"], leg["to"]
    axis = 0 if start[1] == end[1] else 1
    across = 1 - axis
    grid = [[round(value / dbu) for value in point] for point in (start, end)]
    centre_line = db.Edges([db.Edge(db.Point(*grid[0]), db.Point(*grid[1]))])
    outside = centre_line.outside_part(region)
    if not outside.is_empty():
        gap = next(outside.each()).bbox().center()
        raise EstimateError(f"{where}: centre line leaves {leg['layer']} at "
                            f"({gap.x * dbu:.3f}, {gap.y * dbu:.3f})")

    # width across the midpoint
    middle = [(grid[0][k] + grid[1][k]) // 2 for k in range(2)]
    reach = region.bbox()
    low, high = list(middle), list(middle)
    low[across] = (reach.left, reach.bottom)[across] - 1
    high[across] = (reach.right, reach.top)[across] + 1
    cut = db.Edges([db.Edge(db.Point(*low), db.Point(*high))]).inside_part(region).merged()
    spans = [sorted(((edge.p1.x, edge.p1.y)[across], (edge.p2.x, edge.p2.y)[across])) for edge in cut.each()]
    spans = [span for span in spans if span[0] <= middle[across] <= span[1]]
    if not spans:
        raise EstimateError(f"{where}: no {leg['layer']} across the midpoint")
    side = [spans[0][0] * dbu, spans[0][1] * dbu]
    width = side[1] - side[0]

    # a capped width is centred on the centre line, kept inside the metal
    if "width" in leg and leg["width"] < width:
        width, centre = float(leg["width"]), start[across]
        shift = max(side[0] - (centre - width / 2), 0.0) + min(side[1] - (centre + width / 2), 0.0)
        side = [centre - width / 2 + shift, centre + width / 2 + shift]

    bottom, top, sheet = conductor
    length = abs(end[axis] - start[axis])
    low_corner, high_corner = [0.0] * 3, [0.0] * 3
    low_corner[axis], high_corner[axis] = min(start[axis], end[axis]), max(start[axis], end[axis])
    low_corner[across], high_corner[across] = side
    low_corner[2], high_corner[2] = bottom, top
    sign = 1 if end[axis] > start[axis] else -1
    return sheet * length / width, (tuple(low_corner), tuple(high_corner), axis, sign, 1.0)


def via_leg(where, leg, region, lower, upper, rpv, dbu, sign):
    x1, y1, x2, y2 = leg["box"]
    cuts = [polygon.bbox() for polygon in region.each()]
    cuts = [box for box in cuts if x1 <= box.center().x * dbu <= x2 and y1 <= box.center().y * dbu <= y2]
    if not cuts:
        raise EstimateError(f"{where}: no {leg['via']} cut in box {leg['box']}")
    reach = db.Box()
    for box in cuts:
        reach += box
    middles = sorted(((lower[0] + lower[1]) / 2, (upper[0] + upper[1]) / 2))
    low_corner = (reach.left * dbu, reach.bottom * dbu, middles[0])
    high_corner = (reach.right * dbu, reach.top * dbu, middles[1])
    return rpv / len(cuts), (low_corner, high_corner, 2, sign, 1.0)


def layers_of(leg, vias):
    return {leg["layer"]} if "layer" in leg else set(vias[leg["via"]][:2])


def estimate_path(path, regions, dbu, conductors, vias):
    resistance, bars, level = 0.0, [], None
    legs = path["legs"]
    for index, leg in enumerate(legs):
        where = f"path {path['name']} leg {index + 1}"
        if "layer" in leg:
            if level is not None and level != leg["layer"]:
                raise EstimateError(f"{where}: {leg['layer']} does not join {level}")
            level = leg["layer"]
            value, bar = metal_legs(where, leg, regions[level], conductors[level], dbu)
        else:
            lower, upper, rpv = vias[leg["via"]]
            if level is None:
                following = layers_of(legs[index + 1], vias) if index + 1 < len(legs) else set()
                level = upper if lower in following and upper not in following else lower
            if level not in (lower, upper):
                raise EstimateError(f"{where}: {leg['via']} does not join {level}")
            sign = 1 if level == lower else -1
            level = upper if level == lower else lower
            value, bar = via_leg(where, leg, regions[leg["via"]], conductors[lower], conductors[upper],
                                 rpv, dbu, sign)
        resistance += value
        bars += bar if isinstance(bar, list) else [bar]
    return inductance(bars), resistance, bars


# -----------------------------------------------------------------------------
# Partial inductance
# -----------------------------------------------------------------------------
# Exact mutual inductance of parallel bars with uniform current (Hoer and Love,
# 1965). The 64 corner terms cancel heavily for thin bars far apart, so such
# pairs use the exact formula of two filaments on the bar axes (Grover).
def primitive(x, y, z):
    # even in every argument, and positive arguments keep the logarithms accurate
    x, y, z = abs(x), abs(y), abs(z)
    distance = math.sqrt(x * x + y * y + z * z)
    total = (x ** 4 + y ** 4 + z ** 4 - 3 * (x * x * y * y + y * y * z * z + z * z * x * x)) * distance / 60
    for a, b, c in ((x, y, z), (y, z, x), (z, x, y)):
        if a > 0 and b + c > 0:
            total += (b * b * c * c / 4 - b ** 4 / 24 - c ** 4 / 24) * a * math.asinh(a / math.hypot(b, c))
        if a * b * c > 0:
            total -= a * b * c ** 3 / 6 * math.atan(a * b / (c * distance))
    return total


def filament(offset, distance):
    if distance > 0:
        return offset * math.asinh(offset / distance) - math.hypot(offset, distance)
    return abs(offset) * math.log(abs(offset)) - abs(offset) if offset else 0.0


def corners(first, second, dimensions):
    # signed corner differences of the double integral over each dimension
    for picks in itertools.product(((0, 1, 1), (1, 0, 1), (0, 0, -1), (1, 1, -1)), repeat=len(dimensions)):
        sign = math.prod(pick[2] for pick in picks)
        yield sign, [second[pick[1]][k] - first[pick[0]][k] for k, pick in zip(dimensions, picks)]


def mutual(first, second):
    axis = first[2]
    across = [k for k in range(3) if k != axis]
    sizes = [first[1][k] - first[0][k] for k in across] + [second[1][k] - second[0][k] for k in across]
    gap = math.sqrt(sum(max(second[0][k] - first[1][k], first[0][k] - second[1][k], 0.0) ** 2 for k in range(3)))
    if gap >= FAR * max(sizes):
        distance = math.dist(*[[(bar[0][k] + bar[1][k]) / 2 for k in across] for bar in (first, second)])
        total = math.fsum(sign * filament(offsets[0], distance) for sign, offsets in corners(first, second, [axis]))
    else:
        total = math.fsum(sign * primitive(*offsets) for sign, offsets in corners(first, second, [0, 1, 2]))
        total /= math.prod(sizes)
    return MU0_4PI * total


def inductance(bars):
    total = sum(bar[4] ** 2 * mutual(bar, bar) for bar in bars)
    for first, second in itertools.combinations(bars, 2):
        if first[2] == second[2]:
            total += 2 * first[3] * second[3] * first[4] * second[4] * mutual(first, second)
    return total


def coupling(first_bars, second_bars):
    """Mutual inductance of two paths, each with its current from its start to its end."""
    return math.fsum(first[3] * second[3] * first[4] * second[4] * mutual(first, second)
                     for first in first_bars for second in second_bars if first[2] == second[2])


# -----------------------------------------------------------------------------
# Output
# -----------------------------------------------------------------------------
def write_spice(filename, gds, results):
    lines = [f"* generated by layout/estimate.py from {gds}, do not edit"]
    for name, kind, value, resistance in results:
        if kind == "port":
            lines.append(f".param {name.lower()}_l = {value:.6g}p {name.lower()}_r = {resistance:.6g}")
    Path(filename).write_text("\n".join(lines) + "\n")


def write_table(filename, gds, results):
    lines = [f"The partial inductance and DC resistance of each drawn path in {gds} are given in the next table.",
             "",
             "| Path | Kind | L (pH) | R, DC (ohm) |",
             "| --- | --- | ---: | ---: |"]
    lines += [f"| {name} | {kind} | {value:.2f} | {resistance:.4f} |" for name, kind, value, resistance in results]
    Path(filename).write_text("\n".join(lines) + "\n")


def couplings(results, bars, floor):
    """M and k of every pair of paths that couple by at least the floor."""
    figures = []
    for (first, _, first_l, _), (second, _, second_l, _) in itertools.combinations(results, 2):
        value = coupling(bars[first], bars[second])
        factor = value / math.sqrt(first_l * second_l)
        if abs(factor) >= floor:
            figures += [(f"{first}__{second}_m_ph", value), (f"{first}__{second}_k", factor)]
    return figures


def netlist_nets(filename, top):
    """Net names of the top subcircuit of a SPICE netlist."""
    try:
        text = Path(filename).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise EstimateError(f"netlist {filename}: {error}") from None
    nets, inside = set(), False
    for line in text.splitlines():
        fields = line.split()
        if not fields:
            continue
        if fields[0].lower() == ".subckt" and len(fields) > 1 and fields[1] == top:
            inside = True
            nets.update(field for field in fields[2:] if "=" not in field)
        elif inside and fields[0].lower() == ".ends":
            break
        elif inside and fields[0][0] in "XxRrCcLlQq":
            nets.update(field for field in fields[1:] if "=" not in field)
    if not nets:
        raise EstimateError(f"netlist {filename}: no subcircuit {top}")
    return nets


def main(argv=None):
    arguments = argparse.ArgumentParser(description="inductance and DC resistance of drawn metal paths")
    arguments.add_argument("gds")
    arguments.add_argument("paths", help="TOML path file")
    arguments.add_argument("--top", help="top cell (default the single top cell)")
    arguments.add_argument("--spice", help="SPICE include of the port paths")
    arguments.add_argument("--table", help="Markdown table of every path")
    arguments.add_argument("--netlist", help="netlist whose nets the paths must name")
    arguments.add_argument("--couplings", type=float, metavar="K",
                           help="also print M and k of every pair of paths with |k| of K or more")
    args = arguments.parse_args(argv)
    if args.couplings is not None and not 0 < args.couplings < 1:
        raise EstimateError("--couplings needs a coupling factor between 0 and 1")

    numbers = layer_numbers(kit_file(LAYER_FILE))
    conductors, vias = read_stack(kit_file(STACK_FILE))
    paths = read_paths(args.paths)
    regions, dbu = read_layout(args.gds, args.top, numbers)
    if args.netlist:
        nets = netlist_nets(args.netlist, args.top or "output_core")
        for path in paths:
            if not path["net"] or path["net"] not in nets:
                raise EstimateError(f"path {path['name']}: net {path['net'] or '(none)'} "
                                    f"is not in {args.netlist}")

    results, bars = [], {}
    for path in paths:
        value, resistance, bars[path["name"]] = estimate_path(path, regions, dbu, conductors, vias)
        results.append((path["name"], path["kind"], value, resistance))
    cells = [result for result in results if result[1] == "cell"]
    if not cells:
        raise EstimateError(f"path file {args.paths}: no path of kind cell")
    worst_l = max(cells, key=lambda result: result[2])
    worst_r = max(cells, key=lambda result: result[3])

    figures = []
    for name, _, value, resistance in results:
        figures += [(f"{name}_l_ph", value), (f"{name}_r_ohm", resistance)]
    figures += [("cell_l_max_ph", worst_l[2]), ("cell_r_max_ohm", worst_r[3])]
    if args.couplings is not None:
        figures += couplings(results, bars, args.couplings)
    for name, value in figures:
        if not math.isfinite(value):
            raise EstimateError(f"{name} is not a finite number")

    try:
        if args.spice:
            write_spice(args.spice, args.gds, results)
        if args.table:
            write_table(args.table, args.gds, results)
    except OSError as error:
        raise EstimateError(f"{error.filename}: {error.strerror}") from None
    for name, value in figures:
        print(f"{name} = {value:.6g}")
    sys.stdout.flush()
    print(f"worst cell paths: {worst_l[0]} for L, {worst_r[0]} for R (R is DC)", file=sys.stderr)


def run(argv=None):
    try:
        main(argv)
    except EstimateError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    raise SystemExit(run())
