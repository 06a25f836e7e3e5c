# =============================================================================
# xfmr.py  broadside transformer windings drawn from their geometry
# =============================================================================
# Run with a python3 that has the klayout module:
#   python3 layout/xfmr.py layout/xfmr.toml build/layout

import argparse
import math
import sys
import tomllib
from pathlib import Path

import klayout.db as db

NAMES = ("x1", "x2", "x3")
KEYS = ("scale", "secondary_scale", "turns", "secondary_up", "outer", "width_primary", "width_secondary", "offset", "gap", "lead", "tap_width")
LAYERS = {"TopMetal2": (134, 0), "TopMetal1": (126, 0), "TopVia2": (133, 0)}
SLIT_LAYERS = {"TopMetal2": (134, 24), "TopMetal1": (126, 24)}
TEXT = {"TopMetal2": (134, 25), "TopMetal1": (126, 25)}
PIN = {"TopMetal2": (134, 2), "TopMetal1": (126, 2)}
MINIMUM_WIDTH = {"TopMetal2": 2.0, "TopMetal1": 1.64}
MAXIMUM_WIDTH = 30.0    # Slt.c, wider metal needs slits
SLOTTED_WIDTH = 60.0    # a slotted secondary: two strips beside a row of slits
SLIT = 3.0              # across, Slt.a at least 2.8
SLIT_LENGTH = 8.0       # along, Slt.b at most 20
SLIT_PITCH = 12.0
SPACE = 2.0             # TopMetal2 and TopMetal1 space, with margin
VIA = 0.9               # TopVia2 cut, its space and the metals' enclosure
VIA_SPACE = 1.06
VIA_ENCLOSURE = 0.5
SECONDARY_TAP = 4.0     # carries a base bias or ground, not a stage's current
SECONDARY_LEAD = 10.0   # a wide secondary narrows to its ports
GRID = 0.01


class GeometryError(Exception):
    pass


# -----------------------------------------------------------------------------
# Geometry file
# -----------------------------------------------------------------------------
def read_geometry(filename):
    try:
        with open(filename, "rb") as stream:
            data = tomllib.load(stream)
    except OSError as error:
        raise GeometryError(f"{filename}: {error.strerror}") from None
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise GeometryError(f"{filename}: {error}") from None
    if set(data) != set(NAMES):
        raise GeometryError(f"{filename}: needs the tables {', '.join(NAMES)} and nothing else")
    for name in NAMES:
        check(f"{filename} [{name}]", data[name])
    return data


def check(where, geometry):
    if not isinstance(geometry, dict) or set(geometry) != set(KEYS):
        raise GeometryError(f"{where}: needs the keys {', '.join(KEYS)}")
    for key in KEYS:
        value = geometry[key]
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise GeometryError(f"{where}: {key} is not a number")
        if abs(value / GRID - round(value / GRID)) > 1e-6:
            raise GeometryError(f"{where}: {key} = {value} is off the {GRID} um grid")
        if key not in ("offset", "secondary_up") and value <= 0:
            raise GeometryError(f"{where}: {key} must be positive")
    if not (0.3 <= geometry["scale"] <= 1.5 and 0.3 <= geometry["secondary_scale"] <= 1.5):
        raise GeometryError(f"{where}: scale and secondary_scale must lie between 0.3 and 1.5")
    if geometry["turns"] not in (1, 2):
        raise GeometryError(f"{where}: turns must be 1 or 2")
    if geometry["secondary_up"] not in (0, 1) or geometry["turns"] == 2 and not geometry["secondary_up"]:
        raise GeometryError(f"{where}: secondary_up must be 0 or 1, and 1 under a two-turn primary")
    for key, layer, largest in (("width_primary", "TopMetal2", MAXIMUM_WIDTH),
                                ("width_secondary", "TopMetal1", SLOTTED_WIDTH),
                                ("tap_width", "TopMetal2", MAXIMUM_WIDTH)):
        if not MINIMUM_WIDTH[layer] <= geometry[key] <= largest:
            raise GeometryError(f"{where}: {key} lies outside {MINIMUM_WIDTH[layer]} to {largest} um")
    if geometry["turns"] == 2 and geometry["gap"] < geometry["tap_width"] + 2 * SPACE:
        raise GeometryError(f"{where}: the tap does not fit through the port gap")
    windings = spines(geometry)
    opening = min(windings["primary"]["inner_half"] - geometry["width_primary"] / 2,
                  windings["secondary"]["half"] - geometry["width_secondary"] / 2)
    if opening < 10.0:
        raise GeometryError(f"{where}: the turns close on themselves")
    for winding, width in ((windings["primary"], geometry["width_primary"]),
                           (windings["secondary"], geometry["width_secondary"])):
        _, points, lead = winding["pieces"][0]
        if abs(points[0][0]) + lead / 2 + SPACE > winding["half"] - width / 2:
            raise GeometryError(f"{where}: a port lead lies outside its own turn")


# -----------------------------------------------------------------------------
# Spines
# -----------------------------------------------------------------------------
# The primary is one or two square turns on TopMetal2, centre tapped, with its
# ports leaving downwards through a gap in its outer turn. Its two turns swap
# at the top, where one path drops to a TopMetal1 bridge. Its tap leaves from
# the bottom of its inner turn through the port gap.
#
# The secondary is one turn on TopMetal1 under the primary, its centre line
# moved inwards by offset from the middle of the primary's turns. Its ports
# leave downwards beside the primary's, so that each end lies under the
# primary end of the same sense, or with secondary_up they leave upwards
# beside the primary's tap or around its bridge, s_p on the right so that both
# windings run the same way round, and its tap leaves downwards. A two-turn
# primary needs secondary_up.
def pitch(geometry):
    width = geometry["width_primary"]
    return 2 * width + 2 * SPACE


def spines(geometry):
    turns, wp, ws = geometry["turns"], geometry["width_primary"], geometry["width_secondary"]
    outer = geometry["outer"] / 2 - wp / 2
    inner = outer - pitch(geometry) if turns == 2 else outer
    middle = (outer + inner) / 2
    half_s = middle - geometry["offset"]
    x_port = geometry["gap"] / 2 + wp / 2
    extent = max(outer + wp / 2, half_s + ws / 2)
    bottom, top = -extent - geometry["lead"], extent + geometry["lead"]
    tap = geometry["tap_width"]

    if turns == 1:
        primary = [("TopMetal2", [(-x_port, bottom), (-x_port, -outer), (-outer, -outer), (-outer, outer),
                                  (outer, outer), (outer, -outer), (x_port, -outer), (x_port, bottom)], wp)]
        primary_tap = ("TopMetal2", [(0.0, outer), (0.0, top)], tap)
        vias = []
        clear = 0.0                 # the secondary's upward leads pass under the primary's tap
    else:
        cross = wp + SPACE          # bridge ends beside the vertical swap
        bridge = middle
        primary = [
            ("TopMetal2", [(-x_port, bottom), (-x_port, -outer), (-outer, -outer), (-outer, outer), (0.0, outer),
                           (0.0, inner), (inner, inner), (inner, -inner), (-inner, -inner), (-inner, inner),
                           (-cross, inner), (-cross, bridge)], wp),
            ("TopMetal1", [(-cross, bridge), (cross, bridge)], wp),
            ("TopMetal2", [(cross, bridge), (cross, outer), (outer, outer), (outer, -outer), (x_port, -outer),
                           (x_port, bottom)], wp),
        ]
        primary_tap = ("TopMetal2", [(0.0, -inner), (0.0, bottom)], tap)
        vias = [(-cross, bridge, wp), (cross, bridge, wp)]
        clear = cross + wp / 2      # and around the bridge
    lead_s = min(ws, SECONDARY_LEAD)
    if geometry["secondary_up"]:
        x_s = clear + SPACE + lead_s / 2
        secondary = [("TopMetal1", [(x_s, top), (x_s, half_s)], lead_s),
                     ("TopMetal1", [(x_s, half_s), (half_s, half_s), (half_s, -half_s), (-half_s, -half_s),
                                    (-half_s, half_s), (-x_s, half_s)], ws),
                     ("TopMetal1", [(-x_s, half_s), (-x_s, top)], lead_s)]
        secondary_tap = ("TopMetal1", [(0.0, -half_s), (0.0, bottom)], SECONDARY_TAP)
    else:
        x_s = x_port + wp / 2 + SPACE + lead_s / 2
        secondary = [("TopMetal1", [(-x_s, bottom), (-x_s, -half_s)], lead_s),
                     ("TopMetal1", [(-x_s, -half_s), (-half_s, -half_s), (-half_s, half_s), (half_s, half_s),
                                    (half_s, -half_s), (x_s, -half_s)], ws),
                     ("TopMetal1", [(x_s, -half_s), (x_s, bottom)], lead_s)]
        secondary_tap = ("TopMetal1", [(0.0, half_s), (0.0, top)], SECONDARY_TAP)
    return {
        "primary": {"pieces": primary, "tap": primary_tap, "vias": vias, "ports": ("p_p", "p_n", "p_ct"),
                    "half": outer, "inner_half": inner},
        "secondary": {"pieces": secondary, "tap": secondary_tap, "vias": [], "ports": ("s_p", "s_n", "s_ct"),
                      "half": half_s, "inner_half": half_s},
    }


# A path wider than Slt.c allows carries a row of short slits along its centre
# line, one at each corner, and none within a slit length of its ends.
def slits(points, width):
    if width <= MAXIMUM_WIDTH:
        return []
    boxes = []
    for first, second in zip(points, points[1:]):
        axis = 0 if first[1] == second[1] else 1
        length = abs(second[axis] - first[axis])
        step = math.copysign(1.0, second[axis] - first[axis])
        ends = (first is points[0], second is points[-1])
        start = SLIT_LENGTH if ends[0] else SLIT_PITCH / 2 + SLIT / 2
        stop = length - (SLIT_LENGTH if ends[1] else SLIT_PITCH / 2 + SLIT / 2)
        count = max(0, int((stop - start) // SLIT_PITCH) + 1)
        span = (count - 1) * SLIT_PITCH
        for number in range(count):
            along = round((first[axis] + step * ((start + stop - span) / 2 + number * SLIT_PITCH)) / GRID) * GRID
            centre = [first[0], first[1]]
            centre[axis] = along
            size = [SLIT, SLIT]
            size[axis] = SLIT_LENGTH
            boxes.append(db.DBox(centre[0] - size[0] / 2, centre[1] - size[1] / 2,
                                 centre[0] + size[0] / 2, centre[1] + size[1] / 2))
    for corner in points[1:-1]:
        boxes.append(db.DBox(corner[0] - SLIT / 2, corner[1] - SLIT / 2, corner[0] + SLIT / 2, corner[1] + SLIT / 2))
    return boxes


def via_cuts(x, y, size):
    count = max(1, int((size - 2 * VIA_ENCLOSURE + VIA_SPACE) // (VIA + VIA_SPACE)))
    span = count * VIA + (count - 1) * VIA_SPACE
    first = -span / 2
    for row in range(count):
        for column in range(count):
            left = x + first + column * (VIA + VIA_SPACE)
            bottom = y + first + row * (VIA + VIA_SPACE)
            yield db.DBox(left, bottom, left + VIA, bottom + VIA)


# -----------------------------------------------------------------------------
# Drawing
# -----------------------------------------------------------------------------
def draw(name, geometry, folder):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(f"xfmr_{name}")
    layer = {key: layout.layer(*value) for key, value in LAYERS.items()}
    for winding in spines(geometry).values():
        for metal, points, width in winding["pieces"] + [winding["tap"]]:
            cell.shapes(layer[metal]).insert(db.DPath([db.DPoint(*point) for point in points], width))
            for box in slits(points, width):
                cell.shapes(layout.layer(*SLIT_LAYERS[metal])).insert(box)
        for x, y, size in winding["vias"]:
            for box in via_cuts(x, y, size):
                cell.shapes(layer["TopVia2"]).insert(box)
            for metal in ("TopMetal2", "TopMetal1"):
                cell.shapes(layer[metal]).insert(db.DBox(x - size / 2, y - size / 2, x + size / 2, y + size / 2))
        plus, minus, centre = winding["ports"]
        first, last, tap = winding["pieces"][0], winding["pieces"][-1], winding["tap"]
        for label, metal, end, before, width in ((plus, first[0], first[1][0], first[1][1], first[2]),
                                                 (minus, last[0], last[1][-1], last[1][-2], last[2]),
                                                 (centre, tap[0], tap[1][-1], tap[1][-2], tap[2])):
            # a 1 um pin just inside the end of the lead, labelled at its centre
            step = math.copysign(1.0, before[1] - end[1])
            box = db.DBox(end[0] - width / 2, min(end[1], end[1] + step), end[0] + width / 2, max(end[1], end[1] + step))
            cell.shapes(layout.layer(*PIN[metal])).insert(box)
            cell.shapes(layout.layer(*TEXT[metal])).insert(db.DText(label, db.DTrans(box.center() - db.DPoint())))
    path = Path(folder) / f"xfmr_{name}.gds"
    layout.write(str(path))
    return path


def main(argv=None):
    parser = argparse.ArgumentParser(description="draw the transformer windings")
    parser.add_argument("geometry")
    parser.add_argument("folder")
    args = parser.parse_args(argv)
    try:
        geometry = read_geometry(args.geometry)
    except GeometryError as error:
        print(f"xfmr: {error}", file=sys.stderr)
        return 2
    Path(args.folder).mkdir(parents=True, exist_ok=True)
    for name in NAMES:
        print(draw(name, geometry[name], args.folder))
    return 0


if __name__ == "__main__":
    sys.exit(main())
