# =============================================================================
# test_estimate.py  tests of the drawn-path inductance and resistance
# =============================================================================

import json
import math
import random
import shutil
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from conftest import printed_figures
from layout import estimate

ROOT = Path(__file__).resolve().parents[1]
MU0 = 4e-7 * math.pi

# kit figures, typical ITF and layer file
LAYERS = {"Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0), "Via2": (29, 0), "Via3": (49, 0)}
RPSQ = 0.088        # Metal2 and Metal3, ohm/sq
THICKNESS = 0.49    # Metal3, um
RPV = 9.0           # Via2, ohm a cut
VIA_HEIGHT = 1.03   # Metal2 middle to Metal3 middle, um
BAR = ("Metal3", (0, -1, 100, 1))


# -----------------------------------------------------------------------------
# Helpers
# -----------------------------------------------------------------------------
def draw(folder, shapes, children=()):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("output_core")
    for layer, box in shapes:
        top.shapes(layout.layer(*LAYERS[layer])).insert(db.DBox(*box))
    for name, (dx, dy), child_shapes in children:
        child = layout.create_cell(name)
        for layer, box in child_shapes:
            child.shapes(layout.layer(*LAYERS[layer])).insert(db.DBox(*box))
        top.insert(db.DCellInstArray(child.cell_index(), db.DTrans(db.DVector(dx, dy))))
    path = folder / "output_core.gds"
    layout.write(str(path))
    return path


def metal(layer, start, end, width=None):
    leg = {"layer": layer, "from": list(map(float, start)), "to": list(map(float, end))}
    return leg if width is None else leg | {"width": float(width)}


def via(name, box):
    return {"via": name, "box": list(map(float, box))}


def write_paths(folder, paths, name="paths.toml"):
    lines = []
    for name, kind, legs, *extra in paths:
        lines += ["[[path]]", f'name = "{name}"', f'kind = "{kind}"']
        if extra:
            lines.append(f"mirror = {json.dumps(extra[0])}")
        inline = ["{ " + ", ".join(f"{key} = {json.dumps(value)}" for key, value in leg.items()) + " }"
                  for leg in legs]
        lines += ["legs = ["] + [f"  {item}," for item in inline] + ["]", ""]
    path = folder / name
    path.write_text("\n".join(lines))
    return path


# closed forms, um in and pH out
def bar_self(length, width, thickness):
    size = width + thickness
    return MU0 * length * 1e6 / (2 * math.pi) * (math.log(2 * length / size) + 0.5 + 0.2235 * size / length)


def filament_mutual(length, distance):
    ratio = length / distance
    return MU0 * length * 1e6 / (2 * math.pi) * (math.log(ratio + math.sqrt(1 + ratio ** 2))
                                                 - math.sqrt(1 + 1 / ratio ** 2) + 1 / ratio)


@pytest.fixture
def run_estimate(capsys):
    def call(argv):
        code = estimate.run([str(item) for item in argv])
        captured = capsys.readouterr()
        return code, printed_figures(captured.out), captured.err

    return call


# -----------------------------------------------------------------------------
# Kit stack
# -----------------------------------------------------------------------------
def test_stack_from_the_kit():
    conductors, vias = estimate.read_stack(estimate.kit_file(estimate.STACK_FILE))
    assert conductors["Metal3"][2] == pytest.approx(RPSQ)
    assert conductors["Metal3"][1] - conductors["Metal3"][0] == pytest.approx(THICKNESS)
    assert conductors["Metal3"][0] - conductors["Metal2"][0] == pytest.approx(1.03)
    assert conductors["TopMetal2"][0] - conductors["TopMetal1"][0] == pytest.approx(4.8)
    assert conductors["TopMetal2"][2] == pytest.approx(0.011)
    assert vias["Via2"] == ("Metal2", "Metal3", pytest.approx(RPV))
    assert vias["TopVia1"] == ("Metal5", "TopMetal1", pytest.approx(2.2))
    numbers = estimate.layer_numbers(estimate.kit_file(estimate.LAYER_FILE))
    assert numbers["Metal3"] == LAYERS["Metal3"] and numbers["Via2"] == LAYERS["Via2"]
    assert numbers["TopMetal2"] == (134, 0) and numbers["TopVia1"] == (125, 0)


# -----------------------------------------------------------------------------
# Single bars
# -----------------------------------------------------------------------------
def test_straight_bar(tmp_path, run_estimate):
    gds = draw(tmp_path, [BAR])
    paths = write_paths(tmp_path, [("p1_bar", "cell", [metal("Metal3", (0, 0), (100, 0))]),
                                   ("p1_back", "cell", [metal("Metal3", (100, 0), (0, 0))])])
    code, figures, error = run_estimate([gds, paths])
    assert code == 0, error
    assert figures["p1_bar_l_ph"] == pytest.approx(bar_self(100, 2, THICKNESS), rel=0.03)
    assert figures["p1_bar_r_ohm"] == pytest.approx(RPSQ * 100 / 2, rel=0.01)
    assert figures["p1_back_l_ph"] == pytest.approx(figures["p1_bar_l_ph"], rel=1e-9)
    assert figures["cell_l_max_ph"] == figures["p1_bar_l_ph"]


def test_split_bar_keeps_its_inductance(tmp_path, run_estimate):
    gds = draw(tmp_path, [BAR])
    paths = write_paths(tmp_path, [
        ("p1_whole", "cell", [metal("Metal3", (0, 0), (100, 0))]),
        ("p1_split", "cell", [metal("Metal3", (0, 0), (37, 0)), metal("Metal3", (37, 0), (100, 0))])])
    code, figures, error = run_estimate([gds, paths])
    assert code == 0, error
    assert figures["p1_split_l_ph"] == pytest.approx(figures["p1_whole_l_ph"], rel=0.01)
    assert figures["p1_split_r_ohm"] == pytest.approx(figures["p1_whole_r_ohm"], rel=1e-9)


def test_width_cap_and_child_cells(tmp_path, run_estimate):
    # half of the plate sits in a child cell, so the hierarchy must be flattened
    plate = [("Metal3", (0, -5, 50, 5))]
    gds = draw(tmp_path, [("Metal3", (0, -5, 50, 5))], children=[("plate", (50, 0), plate)])
    paths = write_paths(tmp_path, [("p1_plate", "cell", [metal("Metal3", (0, 0), (100, 0))]),
                                   ("p1_capped", "cell", [metal("Metal3", (0, 0), (100, 0), width=2)])])
    code, figures, error = run_estimate([gds, paths])
    assert code == 0, error
    assert figures["p1_plate_r_ohm"] == pytest.approx(RPSQ * 100 / 10, rel=0.01)
    assert figures["p1_capped_r_ohm"] == pytest.approx(RPSQ * 100 / 2, rel=0.01)
    assert figures["p1_capped_l_ph"] == pytest.approx(bar_self(100, 2, THICKNESS), rel=0.03)


# -----------------------------------------------------------------------------
# Parallel bars
# -----------------------------------------------------------------------------
@pytest.mark.parametrize("distance", [10.0, 40.0])
def test_parallel_bars(tmp_path, run_estimate, distance):
    gds = draw(tmp_path, [BAR, ("Metal3", (0, distance - 1, 100, distance + 1)),
                          ("Metal3", (99, -1, 101, distance + 1))])
    near = metal("Metal3", (0, 0), (100, 0))
    short = metal("Metal3", (100, 0), (100, distance))
    paths = write_paths(tmp_path, [
        ("p_near", "cell", [near]),
        ("p_far", "cell", [metal("Metal3", (0, distance), (100, distance))]),
        ("p_short", "cell", [short]),
        ("p_loop", "cell", [near, short, metal("Metal3", (100, distance), (0, distance))]),
        ("p_same", "cell", [near, short, metal("Metal3", (0, distance), (100, distance))])])
    code, figures, error = run_estimate([gds, paths])
    assert code == 0, error

    selfs = figures["p_near_l_ph"] + figures["p_far_l_ph"] + figures["p_short_l_ph"]
    mutual = filament_mutual(100, distance)
    assert (figures["p_same_l_ph"] - figures["p_loop_l_ph"]) / 4 == pytest.approx(mutual, rel=0.03)
    assert figures["p_loop_l_ph"] == pytest.approx(selfs - 2 * mutual, abs=0.03 * 2 * mutual)
    assert figures["p_same_l_ph"] == pytest.approx(selfs + 2 * mutual, abs=0.03 * 2 * mutual)
    assert figures["p_loop_r_ohm"] == pytest.approx(RPSQ * (100 / 2 * 2 + distance / 2), rel=0.01)


@pytest.mark.parametrize("distance", [10.0, 40.0])
def test_bars_side_by_side_share_the_current(tmp_path, run_estimate, distance):
    gds = draw(tmp_path, [BAR, ("Metal3", (0, distance - 1, 100, distance + 1))])
    near = metal("Metal3", (0, 0), (100, 0))
    paths = write_paths(tmp_path, [
        ("p_near", "cell", [near]),
        ("p_both", "cell", [near | {"parallel": [0.0, distance]}]),
        ("p_down", "cell", [metal("Metal3", (100, 0), (0, 0)) | {"parallel": [distance, 0.0]}])])
    code, figures, error = run_estimate([gds, paths])
    assert code == 0, error

    # two equal bars in parallel: (L + M) / 2 and R / 2
    expected = (figures["p_near_l_ph"] + filament_mutual(100, distance)) / 2
    assert figures["p_both_l_ph"] == pytest.approx(expected, rel=0.03)
    assert figures["p_both_l_ph"] < 0.75 * figures["p_near_l_ph"]
    assert figures["p_both_r_ohm"] == pytest.approx(figures["p_near_r_ohm"] / 2, rel=1e-6)
    assert figures["p_down_l_ph"] == pytest.approx(figures["p_both_l_ph"], rel=1e-6)


@pytest.mark.parametrize("distance", [10.0, 40.0])
def test_coupling_of_two_bars_in_both_senses(tmp_path, run_estimate, distance):
    gds = draw(tmp_path, [BAR, ("Metal3", (0, distance - 1, 100, distance + 1))])
    paths = write_paths(tmp_path, [
        ("p_near", "cell", [metal("Metal3", (0, 0), (100, 0))]),
        ("p_far", "link", [metal("Metal3", (0, distance), (100, distance))]),
        ("p_back", "link", [metal("Metal3", (100, distance), (0, distance))])])
    code, figures, error = run_estimate([gds, paths, "--couplings", "0.01"])
    assert code == 0, error

    # Grover's two parallel filaments, l = 100 um
    mutual = filament_mutual(100, distance)
    assert figures["p_near__p_far_m_ph"] == pytest.approx(mutual, rel=0.03)
    assert figures["p_near__p_back_m_ph"] == pytest.approx(-mutual, rel=0.03)
    factor = figures["p_near__p_far_m_ph"] / math.sqrt(figures["p_near_l_ph"] * figures["p_far_l_ph"])
    assert figures["p_near__p_far_k"] == pytest.approx(factor, rel=1e-5)
    assert figures["p_near__p_back_k"] == pytest.approx(-factor, rel=1e-5)

    # a bar and its own reverse share every flux line
    assert figures["p_far__p_back_k"] == pytest.approx(-1, rel=1e-9)


def test_coupling_of_a_path_with_itself_is_its_inductance():
    bars = [((0, -1, 0), (30, 1, 0.49), 0, 1, 1.0), ((30, -1, 0), (31, 40, 0.49), 1, 1, 1.0),
            ((0, 39, 0), (30, 41, 0.49), 0, -1, 1.0), ((0, 20, 0), (30, 22, 0.49), 0, 1, 0.5)]
    assert estimate.coupling(bars, bars) == pytest.approx(estimate.inductance(bars), rel=1e-12)
    assert estimate.coupling(bars[:1], bars[1:2]) == 0


def test_couplings_are_printed_above_the_floor_only(tmp_path, run_estimate):
    gds = draw(tmp_path, [BAR, ("Metal3", (0, 9, 100, 11)), ("Metal3", (0, 399, 100, 401))])
    paths = write_paths(tmp_path, [
        ("p_near", "cell", [metal("Metal3", (0, 0), (100, 0))]),
        ("p_next", "cell", [metal("Metal3", (0, 10), (100, 10))]),
        ("p_away", "cell", [metal("Metal3", (0, 400), (100, 400))])])
    code, figures, error = run_estimate([gds, paths, "--couplings", "0.05"])
    assert code == 0, error
    assert "p_near__p_next_k" in figures and "p_near__p_away_k" not in figures
    code, figures, error = run_estimate([gds, paths])
    assert code == 0 and not any("__" in name for name in figures)
    for floor in ("0", "1", "-0.2"):
        code, figures, error = run_estimate([gds, paths, "--couplings", floor])
        assert code != 0 and not figures and "--couplings" in error


def test_link_paths_are_in_no_limit(tmp_path, run_estimate):
    gds = draw(tmp_path, [BAR])
    paths = write_paths(tmp_path, [("p1_short", "cell", [metal("Metal3", (0, 0), (10, 0))]),
                                   ("p1_long", "link", [metal("Metal3", (0, 0), (100, 0))])])
    spice, table = tmp_path / "estimate.spice", tmp_path / "estimate.md"
    code, figures, error = run_estimate([gds, paths, "--spice", spice, "--table", table])
    assert code == 0, error
    assert figures["cell_l_max_ph"] == figures["p1_short_l_ph"] < figures["p1_long_l_ph"]
    assert figures["cell_r_max_ohm"] == figures["p1_short_r_ohm"]
    assert "p1_long" not in spice.read_text() and "| p1_long | link |" in table.read_text()


def test_double_underscore_in_a_name_fails(tmp_path, run_estimate):
    gds = draw(tmp_path, [BAR])
    paths = write_paths(tmp_path, [("p1__bar", "cell", [metal("Metal3", (0, 0), (100, 0))])])
    code, figures, error = run_estimate([gds, paths])
    assert code != 0 and not figures and "single _" in error


def test_parallel_copy_off_the_metal_fails(tmp_path, run_estimate):
    gds = draw(tmp_path, [BAR])
    paths = write_paths(tmp_path, [("p_both", "cell", [metal("Metal3", (0, 0), (100, 0)) | {"parallel": [0.0, 10.0]}])])
    code, figures, error = run_estimate([gds, paths])
    assert code != 0 and not figures and "leaves Metal3" in error


# -----------------------------------------------------------------------------
# Vias
# -----------------------------------------------------------------------------
# six Via2 cuts, 3 columns of 2, in the overlap of a Metal2 and a Metal3 bar
CUTS = [("Via2", (20 + 0.42 * column, -0.5 + 0.42 * row, 20.19 + 0.42 * column, -0.31 + 0.42 * row))
        for column in range(3) for row in range(2)]
VIA_DRAWING = [("Metal2", (0, -1, 22, 1)), ("Metal3", (19, -1, 23, 40))] + CUTS


def test_via_cuts(tmp_path, run_estimate):
    gds = draw(tmp_path, VIA_DRAWING)
    paths = write_paths(tmp_path, [
        ("p_all", "cell", [via("Via2", (19, -1, 22, 1))]),
        ("p_column", "cell", [via("Via2", (19.9, -1, 20.2, 1))]),
        ("p_chain", "port", [metal("Metal2", (0, 0), (20, 0)), via("Via2", (19, -1, 22, 1)),
                             metal("Metal3", (21, 0), (21, 40))])])
    code, figures, error = run_estimate([gds, paths])
    assert code == 0, error
    assert figures["p_all_r_ohm"] == pytest.approx(RPV / 6, rel=1e-9)
    assert figures["p_column_r_ohm"] == pytest.approx(RPV / 2, rel=1e-9)
    assert 0 < figures["p_all_l_ph"] < 1
    assert figures["p_chain_r_ohm"] == pytest.approx(RPSQ * 20 / 2 + RPV / 6 + RPSQ * 40 / 4, rel=0.01)


def test_via_current_direction(tmp_path, run_estimate):
    # a second Via2 array 5 um on, and a Via3 array stacked on the first
    shifted = [("Via2", (box[0] + 5, box[1], box[2] + 5, box[3])) for _, box in CUTS]
    stacked = [("Via3", box) for _, box in CUTS]
    gds = draw(tmp_path, [("Metal2", (0, -1, 40, 1)), ("Metal3", (15, -1, 35, 1)), ("Metal4", (19, -1, 23, 40))]
               + CUTS + shifted + stacked)
    first, second, upper = via("Via2", (19, -1, 22, 1)), via("Via2", (24, -1, 27, 1)), via("Via3", (19, -1, 22, 1))
    link = metal("Metal2", (20.5, 0), (25.5, 0))
    paths = write_paths(tmp_path, [
        ("p_first", "cell", [first]), ("p_second", "cell", [second]), ("p_upper", "cell", [upper]),
        ("p_link", "cell", [link]),
        ("p_hairpin", "cell", [first, link, second]),
        ("p_stack", "cell", [first, upper]),
        ("p_stack_down", "cell", [upper, first])])
    code, figures, error = run_estimate([gds, paths])
    assert code == 0, error

    apart = figures["p_first_l_ph"] + figures["p_second_l_ph"] + figures["p_link_l_ph"]
    mutual = filament_mutual(VIA_HEIGHT, 5)
    assert (apart - figures["p_hairpin_l_ph"]) / 2 == pytest.approx(mutual, rel=0.05)
    assert figures["p_stack_l_ph"] > figures["p_first_l_ph"] + figures["p_upper_l_ph"]
    assert figures["p_stack_down_l_ph"] == pytest.approx(figures["p_stack_l_ph"], rel=1e-9)
    assert figures["p_hairpin_r_ohm"] == pytest.approx(2 * RPV / 6 + RPSQ * 5 / 2, rel=0.01)


# -----------------------------------------------------------------------------
# Mirror and output files
# -----------------------------------------------------------------------------
LEFT = [("Metal2", (-100, -1, -20, 1)), ("Metal3", (-23, -1, -19, 40))] + \
       [("Via2", (box[0] - 42, box[1], box[2] - 42, box[3])) for _, box in CUTS]
RIGHT = [(layer, (-box[2], box[1], -box[0], box[3])) for layer, box in LEFT]
FEED = [metal("Metal2", (-100, 0), (-22, 0)), via("Via2", (-23, -1, -20, 1)), metal("Metal3", (-21, 0), (-21, 40))]


def test_mirror_on_a_symmetric_drawing(tmp_path, run_estimate):
    gds = draw(tmp_path, LEFT + RIGHT)
    paths = write_paths(tmp_path, [("p1_feed", "cell", FEED, True)])
    code, figures, error = run_estimate([gds, paths])
    assert code == 0, error
    assert figures["n1_feed_l_ph"] == pytest.approx(figures["p1_feed_l_ph"], rel=1e-9)
    assert figures["n1_feed_r_ohm"] == pytest.approx(figures["p1_feed_r_ohm"], rel=1e-9)
    assert figures["p1_feed_r_ohm"] == pytest.approx(RPSQ * 78 / 2 + RPV / 6 + RPSQ * 40 / 4, rel=0.01)

    draw(tmp_path, LEFT)
    code, figures, error = run_estimate([gds, paths])
    assert code != 0 and not figures and "n1_feed" in error


def test_mirror_names():
    legs = [metal("Metal3", (-5, 0), (-1, 0))]
    assert estimate.mirror({"name": "p1_collector", "kind": "cell", "legs": legs})["name"] == "n1_collector"
    assert estimate.mirror({"name": "p_trunk_out", "kind": "port", "legs": legs})["name"] == "n_trunk_out"
    assert estimate.mirror({"name": "p_trunk_out", "kind": "port", "legs": legs})["legs"][0]["from"] == [5, 0]


def test_paths_must_name_nets_of_the_netlist(tmp_path, run_estimate):
    gds = draw(tmp_path, [BAR])
    leg = metal("Metal3", (0, 0), (100, 0))
    netlist = tmp_path / "core.spice"
    netlist.write_text(".subckt output_core out_p out_n\nR1 out_p mid 1\n.ends\n")
    good = write_paths(tmp_path, [("p_bar", "cell", [leg])], name="good.toml")
    good.write_text(good.read_text().replace('kind = "cell"', 'kind = "cell"\nnet = "mid"'))
    code, figures, error = run_estimate([gds, good, "--netlist", netlist])
    assert code == 0, error
    bad = write_paths(tmp_path, [("p_bar", "cell", [leg])], name="bad.toml")
    bad.write_text(bad.read_text().replace('kind = "cell"', 'kind = "cell"\nnet = "in_p"'))
    code, figures, error = run_estimate([gds, bad, "--netlist", netlist])
    assert code != 0 and not figures and "in_p" in error
    code, figures, error = run_estimate([gds, good, "--netlist", tmp_path / "missing.spice"])
    assert code != 0 and not figures


def test_spice_and_table(tmp_path, run_estimate):
    gds = draw(tmp_path, LEFT + RIGHT)
    paths = write_paths(tmp_path, [("p1_feed", "cell", FEED, True),
                                   ("p_Tap", "port", FEED[:1], True),
                                   ("p_supply", "port", FEED[2:])])
    spice, table = tmp_path / "estimate.spice", tmp_path / "estimate.md"
    code, figures, error = run_estimate([gds, paths, "--spice", spice, "--table", table])
    assert code == 0, error

    lines = spice.read_text().splitlines()
    assert lines[0].startswith("*") and "generated by layout/estimate.py" in lines[0] and "not edit" in lines[0]
    parameters = [line.split() for line in lines[1:]]
    assert [words[1] for words in parameters] == ["p_tap_l", "n_tap_l", "p_supply_l"]
    for words, name in zip(parameters, ("p_Tap", "n_Tap", "p_supply")):
        assert words[0] == ".param" and words[4] == f"{name.lower()}_r"
        assert float(words[3].removesuffix("p")) == pytest.approx(figures[f"{name}_l_ph"], rel=1e-5)
        assert float(words[6]) == pytest.approx(figures[f"{name}_r_ohm"], rel=1e-5)

    text = table.read_text()
    assert "DC" in text and text.count("| cell |") == 2 and text.count("| port |") == 3


# -----------------------------------------------------------------------------
# Failures
# -----------------------------------------------------------------------------
FAULTS = {
    "leaves the metal":   ([metal("Metal3", (0, 0), (101, 0))], "leg 1"),
    "gap in the metal":   ([metal("Metal3", (0, 0), (100, 0)), metal("Metal3", (100, 0), (100, 10))], "leg 2"),
    "no cuts":            ([metal("Metal3", (0, 0), (50, 0)), via("Via2", (40, -1, 50, 1))], "no Via2 cut"),
    "unknown layer":      ([metal("Metal9", (0, 0), (50, 0))], "Metal9"),
    "unknown via":        ([via("Via7", (40, -1, 50, 1))], "Via7"),
    "diagonal":           ([metal("Metal3", (0, 0), (50, 0.5))], "axis-parallel"),
    "no legs":            ([], "no legs"),
    "misspelt key":       ([metal("Metal3", (0, 0), (50, 0)) | {"widht": 1.0}], "widht"),
    "layer jump":         ([metal("Metal3", (0, 0), (50, 0)), metal("Metal2", (50, 0), (60, 0))], "does not join"),
}


@pytest.mark.parametrize("fault", FAULTS)
def test_bad_path_fails(tmp_path, run_estimate, fault):
    legs, message = FAULTS[fault]
    gds = draw(tmp_path, [BAR])
    paths = write_paths(tmp_path, [("p1_ok", "cell", [metal("Metal3", (0, 0), (100, 0))]),
                                   ("p1_bad", "cell", legs)])
    code, figures, error = run_estimate([gds, paths])
    assert code != 0 and not figures
    assert "p1_bad" in error and message in error and len(error.strip().splitlines()) == 1


def test_bad_files_fail(tmp_path, run_estimate):
    gds = draw(tmp_path, [BAR])
    paths = write_paths(tmp_path, [("p1_bar", "cell", [metal("Metal3", (0, 0), (100, 0))])])
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(random.Random(1).randbytes(4096))
    broken = tmp_path / "broken.toml"
    broken.write_text('[[path]\nname = "p1_bar"\n')
    ports = write_paths(tmp_path, [("p_bar", "port", [metal("Metal3", (0, 0), (100, 0))])], "ports.toml")
    cases = [([tmp_path / "missing.gds", paths], "missing"),
             ([garbled, paths], "unreadable"),
             ([gds, paths, "--top", "other_core"], "other_core"),
             ([gds, tmp_path / "missing.toml"], "missing.toml"),
             ([gds, broken], "broken.toml"),
             ([gds, ports], "no path of kind cell")]
    for argv, message in cases:
        code, figures, error = run_estimate(argv)
        assert code != 0 and not figures and message in error, argv
        assert len(error.strip().splitlines()) == 1, argv


def test_bad_kit_fails(tmp_path, run_estimate, monkeypatch):
    gds = draw(tmp_path, [BAR])
    paths = write_paths(tmp_path, [("p1_bar", "cell", [metal("Metal3", (0, 0), (100, 0))])])
    kit = tmp_path / "pdk"
    for relative in (estimate.LAYER_FILE, estimate.STACK_FILE):
        (kit / relative).parent.mkdir(parents=True, exist_ok=True)
    shutil.copy(estimate.kit_file(estimate.LAYER_FILE), kit / estimate.LAYER_FILE)
    monkeypatch.setenv("PDK_ROOT", str(kit))

    code, figures, error = run_estimate([gds, paths])
    assert code != 0 and not figures and "sg13g2_typ.itf" in error

    (kit / estimate.STACK_FILE).write_text("CONDUCTOR Metal3 { THICKNESS=0.49 RPSQ=abc }\n")
    code, figures, error = run_estimate([gds, paths])
    assert code != 0 and not figures and "RPSQ" in error

    monkeypatch.delenv("PDK_ROOT")
    code, figures, error = run_estimate([gds, paths])
    assert code != 0 and not figures and "PDK_ROOT" in error


def test_command_line(tmp_path):
    gds = draw(tmp_path, [BAR])
    paths = write_paths(tmp_path, [("p1_bar", "cell", [metal("Metal3", (0, 0), (100, 0))])])
    script = ROOT / "layout" / "estimate.py"
    result = subprocess.run([sys.executable, script, gds, paths], capture_output=True, text=True, cwd=ROOT)
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines()[0].startswith("p1_bar_l_ph = ")

    (tmp_path / "garbled.gds").write_bytes(random.Random(2).randbytes(4096))
    result = subprocess.run([sys.executable, script, tmp_path / "garbled.gds", paths],
                            capture_output=True, text=True, cwd=ROOT)
    assert result.returncode != 0 and not result.stdout and len(result.stderr.strip().splitlines()) == 1


# -----------------------------------------------------------------------------
# The committed port paths
# -----------------------------------------------------------------------------
def built_figures():
    gds = ROOT / "build" / "layout" / "output_core.gds"
    assert gds.is_file(), "build/layout/output_core.gds missing: run make layout"
    result = subprocess.run([sys.executable, str(ROOT / "layout" / "estimate.py"), str(gds),
                             str(ROOT / "layout" / "paths.toml"), "--couplings", "0.1"],
                            check=True, capture_output=True, text=True, cwd=ROOT)
    return printed_figures(result.stdout)


def test_cascode_base_pieces_add_up_to_the_cell_path():
    # make check builds the layout before the tests; without it this fails
    figures = built_figures()
    for side in ("p", "n"):
        for cell in (1, 2, 3):
            name = f"{side}{cell}_cascode"
            for unit in ("l_ph", "r_ohm"):
                pieces = figures[f"{name}_stack_{unit}"] + figures[f"{name}_strap_{unit}"]
                assert pieces == pytest.approx(figures[f"{name}_base_{unit}"], rel=2e-5)


def test_collector_couples_to_the_bar_beneath_it():
    # make check builds the layout before the tests; without it this fails
    figures = built_figures()
    conductors, _ = estimate.read_stack(estimate.kit_file(estimate.STACK_FILE))
    for tag in ("p1", "p3", "n1", "n3"):
        bar = f"{tag}_cascode_bar"
        assert figures[f"{bar}_r_ohm"] == pytest.approx(conductors["TopMetal1"][2] * 13 / 3.25, rel=1e-5)
        assert 4 < figures[f"{bar}_l_ph"] < 8
        assert 1.5 < figures[f"{tag}_collector__{bar}_m_ph"] < 3
        assert 0.25 < figures[f"{tag}_collector__{bar}_k"] < 0.5


def test_committed_port_paths_match_the_built_layout(tmp_path):
    # make check builds the layout before the tests; without it this fails
    gds = ROOT / "build" / "layout" / "output_core.gds"
    assert gds.is_file(), "build/layout/output_core.gds missing: run make layout"
    written = tmp_path / "output_paths.spice"
    subprocess.run([sys.executable, str(ROOT / "layout" / "estimate.py"), str(gds), str(ROOT / "layout" / "paths.toml"),
                    "--spice", str(written)], check=True, capture_output=True, cwd=ROOT)
    committed = (ROOT / "spice" / "output_paths.spice").read_text().splitlines()
    assert written.read_text().splitlines()[1:] == committed[1:], "spice/output_paths.spice is stale: run make paths"
