# =============================================================================
# xfmr_model.py  quasi-static model of the drawn transformer windings
# =============================================================================
# Run with a python3 that has the klayout module:
#   python3 layout/xfmr_model.py fit build/layout layout/xfmr.toml --spice spice/xfmr_fitted.spice
#   python3 layout/xfmr_model.py size layout/xfmr.toml --scale 0.55,0.7,0.85 --secondary-scale 0.55,0.7,1.05

import argparse
import math
import re
import sys
from pathlib import Path

import klayout.db as db

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from layout import estimate  # noqa: E402
from layout import xfmr  # noqa: E402

MU0 = 4e-7 * math.pi
EPSILON0 = 8.854e-3         # fF/um
LIGHT = 2.998e14            # um/s
F0 = 60e9
WINDING_LAYERS = ("TopMetal2", "TopMetal1")
PORTS = {"TopMetal2": ("p_p", "p_n", "p_ct"), "TopMetal1": ("s_p", "s_n", "s_ct")}

# tuned winding inductances of the PA at 60 GHz (spice/krivane.spice, pH)
TARGETS = {
    "x1": (458.5, 458.5),
    "x2": (240.9 * 2.25, 96.4 * 2.25),
    "x3": (223.3 * (60 / 70) ** 2, 135.0 * (60 / 70) ** 2),
}
COUPLING = 0.74

# Turns, secondary ports upwards, and primary width of each winding pair. The
# primary widths follow the DC at 1 mA/um: none in X1, the driver's 4 mA a
# half in X2 and the output stage's 14 mA a half at P1dB in X3, whose tap
# carries both halves. X2 needs a two-turn primary for its 2.5 to 1 ratio,
# because a single turn over a secondary wide enough for it couples by 0.61 at
# most and carries 440 fF to the substrate.
FAMILY = {"x1": (1, 1, 12.0), "x2": (2, 1, 6.0), "x3": (1, 1, 16.0)}
TAP_WIDTH = {"x1": 6.0, "x2": 8.0, "x3": 28.0}
LEAD = 10.0


class ModelError(Exception):
    pass


# -----------------------------------------------------------------------------
# Layer stack
# -----------------------------------------------------------------------------
def read_stack():
    try:
        conductors, vias = estimate.read_stack(estimate.kit_file(estimate.STACK_FILE))
        text = estimate.kit_file(estimate.STACK_FILE).read_text()
    except estimate.EstimateError as error:
        raise ModelError(str(error)) from None
    permittivity = [float(value) for value in re.findall(r"DIELECTRIC\s+ox\w*\s*\{[^}]*ER\s*=\s*(\S+)", text)]
    if not permittivity:
        raise ModelError("the layer stack gives no oxide permittivity")
    stack = {}
    for layer in WINDING_LAYERS:
        bottom, top, sheet = conductors[layer]
        stack[layer] = {"bottom": bottom, "top": top, "thickness": top - bottom, "sheet": sheet,
                        "resistivity": sheet * (top - bottom)}
    stack["via_ohm"] = vias["TopVia2"][2]
    stack["permittivity"] = max(set(permittivity), key=permittivity.count)
    return stack


# -----------------------------------------------------------------------------
# Windings from the GDS
# -----------------------------------------------------------------------------
# A winding is a chain of drawn paths from its plus port label to its minus
# port label, changing layer only where TopVia2 cuts join the two ends. Its
# tap is one more path, which starts at the chain's midpoint and ends at its
# tap label. Via pads are the only other shapes allowed.
def read_windings(gds):
    if not Path(gds).is_file():
        raise ModelError(f"GDS {gds} is missing")
    layout = db.Layout()
    try:
        layout.read(str(gds))
    except RuntimeError as error:
        raise ModelError(f"GDS {gds} is unreadable: {str(error).splitlines()[0]}") from None
    tops = layout.top_cells()
    if len(tops) != 1:
        raise ModelError(f"GDS {gds} has {len(tops)} top cells")
    cell = tops[0]

    cuts = []
    index = layout.find_layer(*xfmr.LAYERS["TopVia2"])
    if index is not None:
        cuts = [shape.dbox for shape in cell.shapes(index).each()]
    paths, labels = [], {}
    for layer in WINDING_LAYERS:
        index = layout.find_layer(*xfmr.LAYERS[layer])
        if index is not None:
            for shape in cell.shapes(index).each():
                if shape.is_path():
                    path = shape.dpath
                    paths.append((layer, [(point.x, point.y) for point in path.each_point()], path.width))
                elif not (shape.is_box() and any(shape.dbox.contains(cut.center()) for cut in cuts)):
                    raise ModelError(f"GDS {gds}: {layer} holds a shape that is not a drawn path or a via pad")
        index = layout.find_layer(*xfmr.TEXT[layer])
        if index is not None:
            for shape in cell.shapes(index).each():
                if shape.is_text():
                    labels[shape.text_string] = (layer, shape.dtext.trans.disp)

    slotted = {}
    for layer in WINDING_LAYERS:
        index = layout.find_layer(*xfmr.SLIT_LAYERS[layer])
        # a region made from a shape iterator follows its layout, which is gone once this returns
        slotted[layer] = db.Region()
        if index is not None:
            for shape in cell.shapes(index).each():
                slotted[layer].insert(shape.polygon)

    windings, used = {}, []
    for key, layer in (("primary", "TopMetal2"), ("secondary", "TopMetal1")):
        windings[key] = chain(f"GDS {gds}", paths, cuts, labels, PORTS[layer], used)
        windings[key]["slits"] = slotted
    if len(used) != len(paths):
        raise ModelError(f"GDS {gds}: {len(paths) - len(used)} drawn paths belong to no winding")
    return cell.name, windings


def near(point, label, width):
    return abs(point[0] - label.x) <= width / 2 + 1e-6 and abs(point[1] - label.y) <= width / 2 + 1e-6


def chain(where, paths, cuts, labels, ports, used):
    plus, minus, tap = ports
    for name in ports:
        if name not in labels:
            raise ModelError(f"{where}: no port label {name}")

    def at_label(path, end, name):
        layer, point = labels[name]
        return path[0] == layer and near(path[1][end], point, path[2])

    starts = [number for number, path in enumerate(paths) if number not in used and at_label(path, 0, plus)]
    if len(starts) != 1:
        raise ModelError(f"{where}: needs one path that starts at {plus}, found {len(starts)}")
    pieces, vias, number = [], [], starts[0]
    while True:
        used.append(number)
        pieces.append(paths[number])
        layer, points, width = paths[number]
        for first, second in zip(points, points[1:]):
            if (first[0] != second[0]) == (first[1] != second[1]):
                raise ModelError(f"{where}: a segment from {first} to {second} is not axis-parallel")
        if at_label(paths[number], -1, minus):
            break
        end = points[-1]
        following = [other for other, path in enumerate(paths)
                     if other not in used and math.dist(path[1][0], end) < 1e-6]
        if len(following) != 1:
            raise ModelError(f"{where}: the winding from {plus} breaks at ({end[0]:.2f}, {end[1]:.2f})")
        number = following[0]
        if paths[number][0] != layer:
            count = sum(1 for cut in cuts if abs(cut.center().x - end[0]) <= width / 2
                        and abs(cut.center().y - end[1]) <= width / 2)
            if count == 0:
                raise ModelError(f"{where}: no TopVia2 cut where the winding changes layer at "
                                 f"({end[0]:.2f}, {end[1]:.2f})")
            vias.append((end, width, count, layer, paths[number][0]))

    taps = [other for other, path in enumerate(paths) if other not in used and at_label(path, -1, tap)]
    if len(taps) != 1:
        raise ModelError(f"{where}: needs one tap path that ends at {tap}, found {len(taps)}")
    used.append(taps[0])
    middle = midpoint([point for piece in pieces for point in piece[1]])
    if math.dist(middle, paths[taps[0]][1][0]) > 1e-3:
        raise ModelError(f"{where}: the tap starts at {paths[taps[0]][1][0]}, not at the winding's "
                         f"midpoint ({middle[0]:.2f}, {middle[1]:.2f})")
    return {"pieces": pieces, "vias": vias, "tap": paths[taps[0]]}


def midpoint(points):
    points = [point for number, point in enumerate(points) if number == 0 or point != points[number - 1]]
    lengths = [math.dist(first, second) for first, second in zip(points, points[1:])]
    left = sum(lengths) / 2
    for (first, second), length in zip(zip(points, points[1:]), lengths):
        if left <= length:
            share = left / length
            return (first[0] + share * (second[0] - first[0]), first[1] + share * (second[1] - first[1]))
        left -= length
    return points[-1]


# -----------------------------------------------------------------------------
# Bars
# -----------------------------------------------------------------------------
# Every straight piece of a spine is a bar with uniform current along it, and
# every via a vertical bar. The chain is cut at its midpoint, so each
# half-winding has its own bars.
def bars_of(winding, stack):
    middle = midpoint([point for piece in winding["pieces"] for point in piece[1]])
    halves, half = ([], []), 0
    joints = {via[0]: via for via in winding["vias"]}
    for layer, points, width in winding["pieces"]:
        conductor = stack[layer]
        if points[0] in joints:
            halves[half].append(via_bar(joints[points[0]], stack))
        for first, second in zip(points, points[1:]):
            if first == second:
                continue
            inside = (min(first[0], second[0]) <= middle[0] <= max(first[0], second[0])
                      and min(first[1], second[1]) <= middle[1] <= max(first[1], second[1]))
            if half == 0 and inside and middle != first:
                if middle != second:
                    halves[0].append(bar(first, middle, width, conductor))
                    halves[1].append(bar(middle, second, width, conductor))
                else:
                    halves[0].append(bar(first, second, width, conductor))
                half = 1
                continue
            halves[half].append(bar(first, second, width, conductor))
    return halves


def bar(first, second, width, conductor):
    axis = 0 if first[1] == second[1] else 1
    across = 1 - axis
    low, high = [0.0] * 3, [0.0] * 3
    low[axis], high[axis] = min(first[axis], second[axis]), max(first[axis], second[axis])
    low[across], high[across] = first[across] - width / 2, first[across] + width / 2
    low[2], high[2] = conductor["bottom"], conductor["top"]
    sign = 1 if second[axis] > first[axis] else -1
    return (tuple(low), tuple(high), axis, sign, 1.0)


def via_bar(via, stack):
    (x, y), width, _, upper, lower = via
    levels = sorted((stack[upper]["bottom"] + stack[upper]["top"]) / 2 for upper in (upper, lower))
    sign = 1 if stack[lower]["bottom"] > stack[upper]["bottom"] else -1
    return ((x - width / 2, y - width / 2, levels[0]), (x + width / 2, y + width / 2, levels[1]), 2, sign, 1.0)


def partial(first_bars, second_bars):
    """Mutual inductance of two bar sets, each carrying its current along its spine, pH."""
    return estimate.coupling(first_bars, second_bars)


# -----------------------------------------------------------------------------
# Resistance
# -----------------------------------------------------------------------------
def skin_depth(resistivity, frequency):
    """Skin depth in um for a resistivity in ohm um."""
    return math.sqrt(resistivity * 1e-6 / (math.pi * frequency * MU0)) * 1e6


def bar_resistance(length, width, conductor, frequency=0.0):
    area = width * conductor["thickness"]
    if frequency > 0:
        depth = skin_depth(conductor["resistivity"], frequency)
        area -= max(width - 2 * depth, 0.0) * max(conductor["thickness"] - 2 * depth, 0.0)
    return conductor["resistivity"] * length / area


def spine_length(points):
    return sum(math.dist(first, second) for first, second in zip(points, points[1:]))


def polygon_of(points, width):
    return db.Region(db.DPath([db.DPoint(*point) for point in points], width).to_itype(0.001).polygon())


def winding_resistance(winding, stack, frequency=0.0):
    # slits narrow a slotted strip by their area over its length
    total = 0.0
    for layer, points, width in winding["pieces"]:
        length = spine_length(points)
        removed = (winding["slits"][layer] & polygon_of(points, width)).area() * 1e-6
        total += bar_resistance(length, width - removed / length, stack[layer], frequency)
    return total + sum(stack["via_ohm"] / via[2] for via in winding["vias"])


# -----------------------------------------------------------------------------
# Capacitance
# -----------------------------------------------------------------------------
# Plate and fringe of a strip over a plane (Sakurai and Tamaru, 1983):
# C / (e l) = 1.15 w / h + 2.80 (t / h)^0.222, half the fringe on each edge.
def plate_and_fringe(area, perimeter, height, thickness, permittivity):
    return EPSILON0 * permittivity * (1.15 * area / height + 1.40 * (thickness / height) ** 0.222 * perimeter)


def region_of(winding, layer, slotted=True):
    # slits leave the plate, and their edges, a slit's width apart, add no fringe
    region = db.Region()
    for metal, points, width in winding["pieces"] + [winding["tap"]]:
        if metal == layer:
            region += polygon_of(points, width)
    return region.merged() - winding["slits"][layer] if slotted else region.merged()


def capacitances(windings, stack):
    primary = region_of(windings["primary"], "TopMetal2")
    bridges = region_of(windings["primary"], "TopMetal1")
    secondary = region_of(windings["secondary"], "TopMetal1")
    outline = region_of(windings["secondary"], "TopMetal1", slotted=False)
    upper, lower = stack["TopMetal2"], stack["TopMetal1"]
    permittivity = stack["permittivity"]
    overlap = primary & secondary
    exposed = primary - outline - bridges
    area, length = 1e-6, 1e-3      # database units squared and database units
    between = plate_and_fringe(overlap.area() * area, overlap.perimeter() * length,
                               upper["bottom"] - lower["top"], upper["thickness"], permittivity)
    to_substrate_s = plate_and_fringe(secondary.area() * area, outline.perimeter() * length, lower["bottom"],
                                      lower["thickness"], permittivity)
    to_substrate_p = plate_and_fringe(exposed.area() * area, exposed.perimeter() * length, upper["bottom"],
                                      upper["thickness"], permittivity)
    to_substrate_p += plate_and_fringe(bridges.area() * area, bridges.perimeter() * length, lower["bottom"],
                                       lower["thickness"], permittivity)
    return {"cww_ff": between, "csubp_ff": to_substrate_p, "csubs_ff": to_substrate_s}


# -----------------------------------------------------------------------------
# Figures of one transformer
# -----------------------------------------------------------------------------
def figures(windings, stack, frequency=F0):
    halves, result = {}, {}
    for key, short in (("primary", "p"), ("secondary", "s")):
        winding = windings[key]
        halves[short] = bars_of(winding, stack)
        first, second = halves[short]
        self_a, self_b, mutual = partial(first, first), partial(second, second), partial(first, second)
        inductance = self_a + self_b + 2 * mutual
        ac = winding_resistance(winding, stack, frequency)
        result[f"l{short}_ph"] = inductance
        result[f"kh{short}"] = mutual / math.sqrt(self_a * self_b)
        result[f"rdc{short}_ohm"] = winding_resistance(winding, stack)
        result[f"rac{short}_ohm"] = ac
        result[f"q{short}_conductor"] = 2 * math.pi * frequency * inductance * 1e-12 / ac
        result[f"length{short}_um"] = sum(spine_length(piece[1]) for piece in winding["pieces"])
        result[f"lcm{short}_ph"] = self_a + self_b - 2 * mutual

    (pa, pb), (sa, sb) = halves["p"], halves["s"]
    same = partial(pa, sa) + partial(pb, sb)
    crossed = partial(pa, sb) + partial(pb, sa)
    result["m_ph"] = same + crossed
    result["k"] = result["m_ph"] / math.sqrt(result["lp_ph"] * result["ls_ph"])
    result["kcm"] = (same - crossed) / math.sqrt(result["lcmp_ph"] * result["lcms_ph"])
    result.update(capacitances(windings, stack))

    # a winding is lumped while it is short against the wavelength in the oxide
    longest = max(result["lengthp_um"], result["lengths_um"])
    wavelength = LIGHT / (frequency * math.sqrt(stack["permittivity"]))
    result["length_wavelengths"] = longest / wavelength
    result["lumped_ghz"] = LIGHT / (10 * longest * math.sqrt(stack["permittivity"])) / 1e9
    return result


def windings_of(geometry):
    # the same chains that read_windings finds in the drawn GDS
    windings = {}
    for key, winding in xfmr.spines(geometry).items():
        pads = {(x, y): size for x, y, size in winding["vias"]}
        vias = []
        for first, second in zip(winding["pieces"], winding["pieces"][1:]):
            if first[0] != second[0]:
                end = first[1][-1]
                count = len(list(xfmr.via_cuts(*end, pads[end])))
                vias.append((end, first[2], count, first[0], second[0]))
        windings[key] = {"pieces": winding["pieces"], "vias": vias, "tap": winding["tap"]}
    slotted = {layer: db.Region() for layer in WINDING_LAYERS}
    for winding in windings.values():
        for layer, points, width in winding["pieces"] + [winding["tap"]]:
            for box in xfmr.slits(points, width):
                slotted[layer].insert(box.to_itype(0.001))
    for winding in windings.values():
        winding["slits"] = slotted
    return windings


# -----------------------------------------------------------------------------
# Sizing
# -----------------------------------------------------------------------------
# For each offset of the secondary, the outer size and the secondary width are
# found that meet both tuned inductances; the offset is then chosen for the
# coupling nearest to the specification's.
def meet(name, turns, up, width, offset, stack, scale=1.0, secondary_scale=None):
    secondary_scale = scale if secondary_scale is None else secondary_scale
    lp_target, ls_target = scale * TARGETS[name][0], secondary_scale * TARGETS[name][1]
    tap = TAP_WIDTH[name]

    def solve(outer, ws):
        geometry = {"turns": turns, "secondary_up": up, "outer": outer, "width_primary": width, "width_secondary": ws,
                    "offset": offset, "gap": tap + 2 * xfmr.SPACE + 2 if turns == 2 else 6.0, "lead": LEAD,
                    "tap_width": tap}
        return geometry, figures(windings_of(geometry), stack)

    def root(function, low, high):
        low_value, high_value = function(low), function(high)
        if low_value * high_value > 0:
            raise ModelError("not bracketed")
        for _ in range(40):
            middle = (low + high) / 2
            value = function(middle)
            if abs(value) < 1e-4:
                return middle
            if value * low_value > 0:
                low, low_value = middle, value
            else:
                high = middle
        return (low + high) / 2

    outer, ws = 150.0, width
    for _ in range(4):
        smallest = 2 * (turns - 1) * xfmr.pitch({"width_primary": width}) + 2 * width + 20
        outer = root(lambda size: solve(size, ws)[1]["lp_ph"] / lp_target - 1, smallest, 600.0)
        ws = root(lambda size: solve(outer, size)[1]["ls_ph"] / ls_target - 1,
                  xfmr.MINIMUM_WIDTH["TopMetal1"], xfmr.SLOTTED_WIDTH)
    geometry, result = solve(outer, ws)
    geometry = {key: value if key in ("turns", "secondary_up") else snap(value) for key, value in geometry.items()}
    return {"scale": scale, "secondary_scale": secondary_scale, **geometry}, result


def snap(value):
    return round(value / xfmr.GRID) * xfmr.GRID


def candidates(name, stack, scale, secondary_scale, report=None):
    turns, up, width = FAMILY[name]
    if turns == 2:
        # under the outer turn, between the turns, under the inner turn
        reach = xfmr.pitch({"width_primary": width}) / 2
        offsets = [-reach, -reach / 2, 0.0, reach / 2, reach]
    else:
        offsets = [width * share for share in (-0.25, 0.0, 0.25, 0.5, 0.75, 1.0, 1.25, 1.5, 2.0)]
    found = []
    for offset in map(snap, offsets):
        try:
            geometry, result = meet(name, turns, up, width, offset, stack, scale, secondary_scale)
            xfmr.check(name, geometry)
        except (ModelError, xfmr.GeometryError):
            continue
        if report:
            report(name, geometry, result)
        found.append((geometry, result))
    return found


def size(name, stack, scale, secondary_scale=None, report=None):
    secondary_scale = scale if secondary_scale is None else secondary_scale
    found = candidates(name, stack, scale, secondary_scale, report)
    if not found:
        raise ModelError(f"{name}: no geometry meets both tuned inductances")
    return min(found, key=lambda item: abs(item[1]["k"] - COUPLING))[0]


def write_geometry(filename, geometries):
    lines = ["# =============================================================================",
             "# xfmr.toml  transformer geometry, written by layout/xfmr_model.py size",
             "# =============================================================================",
             "# Generated file: sizes in um, searched so that each primary meets scale and",
             "# each secondary secondary_scale times its tuned inductance in the PA.",
             "# Regenerate with make xfmr-size.", ""]
    for name in xfmr.NAMES:
        lines.append(f"[{name}]")
        width = max(len(key) for key in xfmr.KEYS)
        for key in xfmr.KEYS:
            value = geometries[name][key]
            integer = key in ("turns", "secondary_up")
            value = round(value, 4) if key.endswith("scale") else value
            lines.append(f"{key:<{width}} = {value}" if integer else f"{key:<{width}} = {value:.2f}")
        lines.append("")
    Path(filename).write_text("\n".join(lines))


# -----------------------------------------------------------------------------
# Fitted subcircuit parameters
# -----------------------------------------------------------------------------
def write_spice(filename, results):
    lines = ["* ============================================================================",
             "* xfmr_fitted.spice  transformer values fitted to the drawn windings",
             "* ============================================================================",
             "* Generated by layout/xfmr_model.py fit from build/layout/xfmr_x*.gds; do not",
             "* edit. Inductance is given as drawn (lp, ls) and as the ratio of the drawn",
             "* winding to the PA's tuned value (lpr, lsr), which the PA takes so that its",
             "* tuning parameters still act. Q stays at the specification's 10 because the",
             "* model has no substrate or proximity loss.",
             ""]
    for name in xfmr.NAMES:
        result = results[name]
        lp_target, ls_target = TARGETS[name]
        values = {"lp": result["lp_ph"] * 1e-12, "ls": result["ls_ph"] * 1e-12,
                  "lpr": result["lp_ph"] / lp_target, "lsr": result["ls_ph"] / ls_target,
                  "k": result["k"], "khp": result["khp"], "khs": result["khs"], "kcm": result["kcm"],
                  "rdcp": result["rdcp_ohm"], "rdcs": result["rdcs_ohm"],
                  "cww": result["cww_ff"] * 1e-15, "csubp": result["csubp_ff"] * 1e-15,
                  "csubs": result["csubs_ff"] * 1e-15}
        text = " ".join(f"{name}_{key}={value:.6g}" for key, value in values.items())
        lines.append(f".param {text}")
    Path(filename).write_text("\n".join(lines) + "\n")


def table(results):
    rows = [("Lp (pH)", "lp_ph", "{:.1f}"), ("Ls (pH)", "ls_ph", "{:.1f}"), ("k", "k", "{:.3f}"),
            ("k against 0.74", "k", None), ("half-winding k, primary", "khp", "{:.3f}"),
            ("half-winding k, secondary", "khs", "{:.3f}"), ("common-mode k between windings", "kcm", "{:.3f}"),
            ("Rdc primary (ohm)", "rdcp_ohm", "{:.3f}"), ("Rdc secondary (ohm)", "rdcs_ohm", "{:.3f}"),
            ("R at 60 GHz primary (ohm)", "racp_ohm", "{:.3f}"), ("R at 60 GHz secondary (ohm)", "racs_ohm", "{:.3f}"),
            ("conductor Q primary (upper bound)", "qp_conductor", "{:.1f}"),
            ("conductor Q secondary (upper bound)", "qs_conductor", "{:.1f}"),
            ("interwinding C (fF)", "cww_ff", "{:.1f}"), ("primary to substrate C (fF)", "csubp_ff", "{:.1f}"),
            ("secondary to substrate C (fF)", "csubs_ff", "{:.1f}"),
            ("longest winding (wavelengths at 60 GHz)", "length_wavelengths", "{:.3f}"),
            ("lumped to (GHz, a tenth of a wavelength)", "lumped_ghz", "{:.0f}")]
    lines = ["| Figure | " + " | ".join(name.upper() for name in xfmr.NAMES) + " |",
             "|---|" + "---|" * len(xfmr.NAMES)]
    for label, key, form in rows:
        if form is None:
            cells = [f"{results[name][key] - COUPLING:+.3f}" for name in xfmr.NAMES]
        else:
            cells = [form.format(results[name][key]) for name in xfmr.NAMES]
        lines.append(f"| {label} | " + " | ".join(cells) + " |")
    return "\n".join(lines)


def scales(text):
    values = tuple(float(value) for value in text.split(","))
    if len(values) != len(xfmr.NAMES):
        raise argparse.ArgumentTypeError(f"needs {len(xfmr.NAMES)} factors")
    return values


def main(argv=None):
    parser = argparse.ArgumentParser(description="quasi-static model of the drawn windings")
    commands = parser.add_subparsers(dest="command", required=True)
    fit = commands.add_parser("fit", help="figures of the drawn windings and the fitted parameters")
    fit.add_argument("folder", help="folder holding xfmr_x1.gds to xfmr_x3.gds")
    fit.add_argument("geometry", help="geometry file whose scale sets each winding's target")
    fit.add_argument("--spice", help="write the fitted xfmr parameters here")
    sizing = commands.add_parser("size", help="search each geometry for the tuned inductances")
    sizing.add_argument("geometry", help="TOML file to write")
    sizing.add_argument("--scale", type=scales, default=(1.0, 1.0, 1.0),
                        help="factors on X1, X2 and X3's tuned inductances, comma separated")
    sizing.add_argument("--secondary-scale", type=scales,
                        help="factors on the secondaries' tuned inductances, if other than --scale")
    args = parser.parse_args(argv)
    try:
        stack = read_stack()
        if args.command == "size":
            def report(name, geometry, result):
                print(f"{name} turns {geometry['turns']} up {geometry['secondary_up']} width {geometry['width_primary']:.2f} "
                      f"offset {geometry['offset']:.2f}: outer {geometry['outer']:.2f} "
                      f"secondary {geometry['width_secondary']:.2f} k {result['k']:.3f} kcm {result['kcm']:.3f} "
                      f"cww {result['cww_ff']:.0f} csub {result['csubp_ff']:.0f}/{result['csubs_ff']:.0f} fF",
                      file=sys.stderr)
            secondary = args.secondary_scale or args.scale
            geometries = {name: size(name, stack, scale, other, report)
                          for name, scale, other in zip(xfmr.NAMES, args.scale, secondary)}
            write_geometry(args.geometry, geometries)
            for name in xfmr.NAMES:
                print(name, geometries[name])
            return 0
        targets = {name: (geometry["scale"], geometry["secondary_scale"])
                   for name, geometry in xfmr.read_geometry(args.geometry).items()}
        results = {}
        for name in xfmr.NAMES:
            cell, windings = read_windings(Path(args.folder) / f"xfmr_{name}.gds")
            if cell != f"xfmr_{name}":
                raise ModelError(f"xfmr_{name}.gds holds cell {cell}")
            results[name] = figures(windings, stack)
        print(table(results))
        errors = []
        for name in xfmr.NAMES:
            lp_target, ls_target = (scale * value for scale, value in zip(targets[name], TARGETS[name]))
            result = results[name]
            errors += [result["lp_ph"] / lp_target - 1, result["ls_ph"] / ls_target - 1]
            print(f"{name}_lp_error_pct = {100 * (result['lp_ph'] / lp_target - 1):.3f}")
            print(f"{name}_ls_error_pct = {100 * (result['ls_ph'] / ls_target - 1):.3f}")
            print(f"{name}_k = {result['k']:.4f}")
            print(f"{name}_q_conductor = {min(result['qp_conductor'], result['qs_conductor']):.2f}")
        print(f"inductance_error_max_pct = {100 * max(abs(error) for error in errors):.3f}")
        if args.spice:
            write_spice(args.spice, results)
    except (ModelError, xfmr.GeometryError) as error:
        print(f"xfmr_model: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
