# =============================================================================
# test_xfmr_model.py  quasi-static winding model against closed forms
# =============================================================================

import math
import re
import shutil
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import numpy as np
import pytest

from layout import xfmr, xfmr_model

ROOT = Path(__file__).resolve().parents[1]
STACK = xfmr_model.read_stack()
TM2 = STACK["TopMetal2"]
TM1 = STACK["TopMetal1"]


def straight(length, width, conductor, sign=1, across=0.0):
    start, end = (0.0, across), (length, across)
    if sign < 0:
        start, end = end, start
    return xfmr_model.bar(start, end, width, conductor)


def square(half, width, gap=0.02):
    # a closed turn with a hairline gap and no leads
    points = [(-gap / 2, -half), (-half, -half), (-half, half), (half, half), (half, -half), (gap / 2, -half)]
    return {"pieces": [("TopMetal2", points, width)], "vias": [], "tap": ("TopMetal2", [(0, half), (0, half + 5)], 2),
            "slits": {"TopMetal2": db.Region(), "TopMetal1": db.Region()}}


def loop_inductance(winding):
    first, second = xfmr_model.bars_of(winding, STACK)
    return xfmr_model.partial(first + second, first + second)


# -----------------------------------------------------------------------------
# Inductance
# -----------------------------------------------------------------------------
def test_bar_partial_inductance_closed_form():
    # Ruehli: L = mu0 l / 2 pi [ln(2 l / (w + t)) + 1/2 + 0.2235 (w + t) / l]
    for length, width in ((500.0, 8.0), (200.0, 16.0), (100.0, 4.0)):
        bar = straight(length, width, TM2)
        size = width + TM2["thickness"]
        closed = 0.2 * length * (math.log(2 * length / size) + 0.5 + 0.2235 * size / length)
        assert xfmr_model.partial([bar], [bar]) == pytest.approx(closed, rel=0.01)


def test_parallel_bars_both_senses():
    # filaments far apart: M = mu0 / 2 pi [l asinh(l / d) - sqrt(l^2 + d^2) + d]
    length, width, distance = 300.0, 4.0, 60.0
    closed = 0.2 * (length * math.asinh(length / distance) - math.hypot(length, distance) + distance)
    first = straight(length, width, TM2)
    along = straight(length, width, TM2, across=distance)
    against = straight(length, width, TM2, sign=-1, across=distance)
    assert xfmr_model.partial([first], [along]) == pytest.approx(closed, rel=0.01)
    assert xfmr_model.partial([first], [against]) == pytest.approx(-closed, rel=0.01)


def test_broadside_bars_couple_tightly():
    # a TopMetal2 bar over an equal TopMetal1 bar shares most of its flux
    upper, lower = straight(400.0, 12.0, TM2), straight(400.0, 12.0, TM1)
    mutual = xfmr_model.partial([upper], [lower])
    coupling = mutual / math.sqrt(xfmr_model.partial([upper], [upper]) * xfmr_model.partial([lower], [lower]))
    assert 0.8 < coupling < 1


def test_square_loop_against_grover():
    # Grover, square of side a, rectangular section b by c:
    # L = 0.008 a [ln(a / (b + c)) + 0.2235 (b + c) / a + 0.726] uH, a in cm
    for half, width in ((50.0, 8.0), (100.0, 12.0)):
        side = 2 * half
        size = width + TM2["thickness"]
        grover = 0.8 * side * (math.log(side / size) + 0.2235 * size / side + 0.726)
        assert loop_inductance(square(half, width)) == pytest.approx(grover, rel=0.05)


def test_half_windings_of_a_turn():
    # the two halves of one turn face each other across the loop, so they couple negatively
    first, second = xfmr_model.bars_of(square(60.0, 8.0), STACK)
    mutual = xfmr_model.partial(first, second)
    assert mutual < 0
    total = loop_inductance(square(60.0, 8.0))
    assert total == pytest.approx(xfmr_model.partial(first, first) + xfmr_model.partial(second, second) + 2 * mutual)


# -----------------------------------------------------------------------------
# Resistance
# -----------------------------------------------------------------------------
def test_bar_resistance_at_dc():
    assert xfmr_model.bar_resistance(400.0, 8.0, TM2) == pytest.approx(TM2["sheet"] * 400.0 / 8.0, rel=1e-9)
    assert xfmr_model.bar_resistance(400.0, 8.0, TM1) == pytest.approx(TM1["sheet"] * 400.0 / 8.0, rel=1e-9)


def test_bar_resistance_at_60ghz():
    # skin depth sqrt(rho / (pi f mu0)), and R = rho l / (2 depth (w + t)) while depth << t
    depth = math.sqrt(TM2["resistivity"] * 1e-6 / (math.pi * 60e9 * 4e-7 * math.pi)) * 1e6
    assert xfmr_model.skin_depth(TM2["resistivity"], 60e9) == pytest.approx(depth, rel=1e-9)
    assert 0.2 < depth < 0.6
    closed = TM2["resistivity"] * 400.0 / (2 * depth * (8.0 + TM2["thickness"]))
    assert xfmr_model.bar_resistance(400.0, 8.0, TM2, 60e9) == pytest.approx(closed, rel=0.1)
    # far below the skin corner the bar keeps its DC resistance
    assert xfmr_model.bar_resistance(400.0, 8.0, TM2, 1e6) == pytest.approx(
        xfmr_model.bar_resistance(400.0, 8.0, TM2), rel=1e-6)


# -----------------------------------------------------------------------------
# Capacitance
# -----------------------------------------------------------------------------
def test_wide_plate_capacitance_near_parallel_plate():
    side, height = 400.0, 2.8
    plate = xfmr_model.EPSILON0 * 4.1 * side * side / height
    value = xfmr_model.plate_and_fringe(side * side, 4 * side, height, 3.0, 4.1)
    assert plate < value < 1.25 * plate


# -----------------------------------------------------------------------------
# Drawn windings
# -----------------------------------------------------------------------------
GEOMETRY = {"scale": 1.0, "secondary_scale": 1.0, "turns": 1, "secondary_up": 0, "outer": 120.0, "width_primary": 8.0,
            "width_secondary": 8.0, "offset": 0.0, "gap": 6.0, "lead": 10.0, "tap_width": 6.0}
TWO_TURNS = {"scale": 1.0, "secondary_scale": 1.0, "turns": 2, "secondary_up": 1, "outer": 110.0, "width_primary": 6.0,
             "width_secondary": 10.0, "offset": -8.0, "gap": 14.0, "lead": 10.0, "tap_width": 8.0}
SLOTTED = {"scale": 1.0, "secondary_scale": 1.0, "turns": 1, "secondary_up": 1, "outer": 100.0, "width_primary": 16.0,
           "width_secondary": 36.0, "offset": 8.0, "gap": 6.0, "lead": 10.0, "tap_width": 28.0}


def drawn(tmp_path, geometry=GEOMETRY):
    return xfmr.draw("x1", geometry, tmp_path)


def flat(winding):
    return [value for piece in winding["pieces"] for point in piece[1] for value in point]


@pytest.mark.parametrize("geometry", [GEOMETRY, TWO_TURNS, SLOTTED], ids=["one turn", "two turns", "slotted"])
def test_drawn_winding_read_back(tmp_path, geometry):
    xfmr.check("test", geometry)
    cell, windings = xfmr_model.read_windings(drawn(tmp_path, geometry))
    assert cell == "xfmr_x1"
    expected = xfmr_model.windings_of(geometry)
    for key in ("primary", "secondary"):
        assert flat(windings[key]) == pytest.approx(flat(expected[key]))
    drawn_figures = xfmr_model.figures(windings, STACK)
    expected_figures = xfmr_model.figures(expected, STACK)
    for key in ("lp_ph", "ls_ph", "k", "kcm", "rdcp_ohm", "rdcs_ohm", "cww_ff", "csubs_ff"):
        assert drawn_figures[key] == pytest.approx(expected_figures[key], rel=1e-6)
    assert 0.4 < drawn_figures["k"] < 1
    assert drawn_figures["cww_ff"] > 0 and drawn_figures["csubs_ff"] > 0


def test_two_turns_quadruple_the_inductance():
    # two turns against one of the same outer size: four times less the inner turn's smaller size
    single = xfmr_model.figures(xfmr_model.windings_of({**TWO_TURNS, "turns": 1}), STACK)
    double = xfmr_model.figures(xfmr_model.windings_of(TWO_TURNS), STACK)
    assert 1.8 < double["lp_ph"] / single["lp_ph"] < 4


def test_two_turn_halves_share_both_sides():
    # each half of a two-turn primary runs on both sides, so the windings' common modes couple less
    single = xfmr_model.figures(xfmr_model.windings_of({**TWO_TURNS, "turns": 1}), STACK)
    double = xfmr_model.figures(xfmr_model.windings_of(TWO_TURNS), STACK)
    assert abs(double["kcm"]) < 0.6 * abs(single["kcm"])


def test_slits_raise_resistance_and_lower_capacitance():
    windings = xfmr_model.windings_of(SLOTTED)
    slotted = xfmr_model.figures(windings, STACK)
    for winding in windings.values():
        winding["slits"] = {layer: db.Region() for layer in xfmr_model.WINDING_LAYERS}
    solid = xfmr_model.figures(windings, STACK)
    assert slotted["rdcs_ohm"] > solid["rdcs_ohm"]
    assert slotted["csubs_ff"] < solid["csubs_ff"]
    assert slotted["ls_ph"] == pytest.approx(solid["ls_ph"])


def test_offset_lowers_coupling():
    close = xfmr_model.figures(xfmr_model.windings_of(GEOMETRY), STACK)
    moved = xfmr_model.figures(xfmr_model.windings_of({**GEOMETRY, "offset": 8.0}), STACK)
    assert moved["k"] < close["k"] - 0.05
    assert moved["cww_ff"] < close["cww_ff"]


def test_missing_gds_fails(tmp_path):
    with pytest.raises(xfmr_model.ModelError, match="missing"):
        xfmr_model.read_windings(tmp_path / "nokit.gds")


def rewrite(path, change):
    layout = db.Layout()
    layout.read(str(path))
    change(layout, layout.top_cells()[0])
    layout.write(str(path))
    return path


def test_polygon_winding_fails(tmp_path):
    def polygon(layout, cell):
        cell.shapes(layout.layer(134, 0)).insert(db.DBox(0, 0, 10, 10))
    with pytest.raises(xfmr_model.ModelError, match="not a drawn path or a via pad"):
        xfmr_model.read_windings(rewrite(drawn(tmp_path), polygon))


def test_missing_label_fails(tmp_path):
    def unlabel(layout, cell):
        cell.shapes(layout.layer(126, 25)).clear()
    with pytest.raises(xfmr_model.ModelError, match="no port label s_p"):
        xfmr_model.read_windings(rewrite(drawn(tmp_path), unlabel))


def test_slanted_segment_fails(tmp_path):
    def slant(layout, cell):
        shapes = cell.shapes(layout.layer(134, 0))
        for shape in list(shapes.each()):
            path = shape.dpath
            points = [point for point in path.each_point()]
            if len(points) > 2:
                points[2] = db.DPoint(points[2].x + 5, points[2].y)
                shape.dpath = db.DPath(points, path.width)
    with pytest.raises(xfmr_model.ModelError, match="not axis-parallel"):
        xfmr_model.read_windings(rewrite(drawn(tmp_path), slant))


def test_missing_via_fails(tmp_path):
    def unvia(layout, cell):
        cell.shapes(layout.layer(133, 0)).clear()
    with pytest.raises(xfmr_model.ModelError, match="not a drawn path or a via pad"):
        xfmr_model.read_windings(rewrite(drawn(tmp_path, TWO_TURNS), unvia))


def test_broken_bridge_fails(tmp_path):
    def cut(layout, cell):
        shapes = cell.shapes(layout.layer(126, 0))
        for shape in list(shapes.each()):
            if shape.is_path() and len(list(shape.dpath.each_point())) == 2 and shape.dpath.width == 6.0:
                shapes.erase(shape)
    with pytest.raises(xfmr_model.ModelError, match="breaks"):
        xfmr_model.read_windings(rewrite(drawn(tmp_path, TWO_TURNS), cut))


def test_tap_off_the_midpoint_fails(tmp_path):
    def move(layout, cell):
        shapes = cell.shapes(layout.layer(134, 0))
        for shape in list(shapes.each()):
            path = shape.dpath
            points = [point for point in path.each_point()]
            if len(points) == 2:
                shape.dpath = db.DPath([db.DPoint(p.x + 4, p.y) for p in points], path.width)
        texts = cell.shapes(layout.layer(134, 25))
        for shape in list(texts.each()):
            if shape.text_string == "p_ct":
                shape.dtext = db.DText("p_ct", db.DTrans(shape.dtext.trans.disp + db.DVector(4, 0)))
    with pytest.raises(xfmr_model.ModelError, match="midpoint"):
        xfmr_model.read_windings(rewrite(drawn(tmp_path), move))


def test_geometry_file_checks(tmp_path):
    good = ROOT / "layout" / "xfmr.toml"
    assert set(xfmr.read_geometry(good)) == set(xfmr.NAMES)
    broken = tmp_path / "xfmr.toml"
    broken.write_text(good.read_text().replace("width_secondary", "width_other", 1))
    with pytest.raises(xfmr.GeometryError, match="needs the keys"):
        xfmr.read_geometry(broken)
    broken.write_text(good.read_text().replace("outer", "outer = 1.003\nskip", 1))
    with pytest.raises(xfmr.GeometryError):
        xfmr.read_geometry(broken)
    result = subprocess.run([sys.executable, str(ROOT / "layout" / "xfmr.py"), str(tmp_path / "nokit.toml"),
                             str(tmp_path)], capture_output=True, text=True)
    assert result.returncode != 0


# -----------------------------------------------------------------------------
# Sized geometry and fitted values
# -----------------------------------------------------------------------------
def test_sized_windings_meet_the_tuned_values(tmp_path):
    geometry = xfmr.read_geometry(ROOT / "layout" / "xfmr.toml")
    for name in xfmr.NAMES:
        _, windings = xfmr_model.read_windings(xfmr.draw(name, geometry[name], tmp_path))
        result = xfmr_model.figures(windings, STACK)
        lp = geometry[name]["scale"] * xfmr_model.TARGETS[name][0]
        ls = geometry[name]["secondary_scale"] * xfmr_model.TARGETS[name][1]
        assert result["lp_ph"] == pytest.approx(lp, rel=0.002)
        assert result["ls_ph"] == pytest.approx(ls, rel=0.002)


def test_fitted_parameters_are_current(tmp_path):
    geometry = xfmr.read_geometry(ROOT / "layout" / "xfmr.toml")
    for name in xfmr.NAMES:
        xfmr.draw(name, geometry[name], tmp_path)
    written = tmp_path / "xfmr_fitted.spice"
    result = subprocess.run([sys.executable, str(ROOT / "layout" / "xfmr_model.py"), "fit", str(tmp_path),
                             str(ROOT / "layout" / "xfmr.toml"), "--spice", str(written)],
                            capture_output=True, text=True, cwd=ROOT)
    assert result.returncode == 0, result.stderr
    assert written.read_text() == (ROOT / "spice" / "xfmr_fitted.spice").read_text()
    figures = dict(line.split(" = ") for line in result.stdout.splitlines() if " = " in line)
    for name in xfmr.NAMES:
        assert abs(float(figures[f"{name}_lp_error_pct"])) < 0.2
        assert 0 < float(figures[f"{name}_k"]) < 1


def test_targets_follow_the_top():
    # the winding targets are the top's 60 GHz values scaled by its default stagger
    text = (ROOT / "spice" / "krivane.spice").read_text()
    value = {name: float(number) for name, number in re.findall(r"\b(l[ps][123]_60)\s*=\s*([\d.]+)p", text)}
    stagger = dict(re.findall(r"\b(f[123])=(\d+)g", text))
    for index, name in enumerate(xfmr.NAMES, start=1):
        tune = (60 / float(stagger[f"f{index}"])) ** 2
        assert xfmr_model.TARGETS[name] == pytest.approx((value[f"lp{index}_60"] * tune, value[f"ls{index}_60"] * tune))


WINDING_DECK = """* drawn winding's primary at 1 GHz
.include {windings}
ip 0 pp dc 0 ac 1
rpn pn 0 1e-3
x1 pp pn pc sp sn sc 0 xfmr_{name}
rpc pc 0 1e9
rsp sp 0 1e9
rsn sn 0 1e9
rsc sc 0 1e9
.control
set wr_singlescale
ac lin 1 1g 1g
wrdata primary.txt v(pp)
.endc
.end
"""


def test_winding_subcircuits_carry_the_fit(tmp_path):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    fitted = dict(re.findall(r"(\w+)=([-\d.e+]+)", (ROOT / "spice" / "xfmr_fitted.spice").read_text()))
    for name in xfmr.NAMES:
        deck = WINDING_DECK.format(windings=ROOT / "spice" / "xfmr_windings.spice", name=name)
        (tmp_path / "winding.sp").write_text(deck)
        result = subprocess.run(["ngspice", "-b", "winding.sp"], cwd=tmp_path, capture_output=True, text=True,
                                timeout=60)
        assert result.returncode == 0, result.stdout + result.stderr
        row = np.loadtxt(tmp_path / "primary.txt")
        # far below 60 GHz the capacitance is negligible and the skin branch adds its whole inductance
        inductance, resistance = float(fitted[f"{name}_lp"]), float(fitted[f"{name}_rdcp"])
        skin = inductance / 10 - resistance / (2 * math.pi * 60e9)
        assert row[2] / (2 * math.pi * 1e9) == pytest.approx(inductance + skin, rel=0.01)
