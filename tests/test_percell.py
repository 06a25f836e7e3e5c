# =============================================================================
# test_percell.py  tests of the schematic core with its drawn paths' estimates
# =============================================================================

import math
import random
import re
from pathlib import Path

import pytest

from layout import percell

ROOT = Path(__file__).resolve().parents[1]
SCHEMATIC = ROOT / "spice" / "output_core.spice"

EXTRACTED = """\
* flat extracted core, capacitance only
.subckt output_core out_p out_n in_p in_n bias cb_p cb_n emit_p emit_n ref hb vcc gnd en
C0 out_p gnd 1.78e-14
C1 out_p cb_p 1.51e-14
C2 a_12_34# gnd 2e-15
C3 gnd gnd 1e-15
.ends
"""


def figures_text(inductance=3.0, resistance=0.4, couplings=None, paths=None):
    """Figures as layout/estimate.py prints them: every path at the same L and R
    unless given in paths, and the outer collectors coupled to the bar at
    k = 0.3 unless couplings gives each pair's k."""
    values = {name: (inductance, resistance) for name in percell.path_names()} | (paths or {})
    if couplings is None:
        couplings = {(f"{side}{cell}_collector", f"{side}{cell}_cascode_bar"): 0.3
                     for side in percell.SIDES for cell in percell.OUTER}
    lines = []
    for name, (value, ohms) in values.items():
        lines += [f"{name}_l_ph = {value}", f"{name}_r_ohm = {ohms}"]
    for (first, second), factor in couplings.items():
        mutual = factor * math.sqrt(values.get(first, (inductance,))[0] * values.get(second, (inductance,))[0])
        lines += [f"{first}__{second}_m_ph = {mutual}", f"{first}__{second}_k = {factor}"]
    return "\n".join(lines) + "\n"


def write_inputs(folder, figures=None, extracted=EXTRACTED):
    (folder / "figures.txt").write_text(figures_text() if figures is None else figures)
    (folder / "extracted.spice").write_text(extracted)
    return ["--figures", str(folder / "figures.txt"), "--extracted", str(folder / "extracted.spice"),
            "--schematic", str(SCHEMATIC), "--out", str(folder / "out" / "output_core.spice")]


# -----------------------------------------------------------------------------
# Reading
# -----------------------------------------------------------------------------
def test_figures_read_for_every_cell_and_path(tmp_path):
    (tmp_path / "f.txt").write_text(figures_text(2.5, 0.3))
    paths, couplings = percell.read_figures(tmp_path / "f.txt")
    assert len(paths) == 2 * 3 * 6 + 2 * 2
    assert paths["n3_cascode_stack"] == (2.5, 0.3)
    assert paths["p1_cascode_bar"] == (2.5, 0.3)
    assert couplings[("n3_collector", "n3_cascode_bar")] == pytest.approx(0.75)


def test_garbled_figure_line_fails(tmp_path):
    (tmp_path / "f.txt").write_text(figures_text() + "p1_collector_l_ph 3.0\n")
    with pytest.raises(percell.PercellError, match="unparsed"):
        percell.read_figures(tmp_path / "f.txt")


def test_missing_or_garbled_figures_file_fails(tmp_path):
    arguments = write_inputs(tmp_path) + ["--scale", "1"]
    (tmp_path / "figures.txt").unlink()
    assert percell.run(arguments) == 1
    (tmp_path / "figures.txt").write_bytes(random.Random(3).randbytes(2048))
    assert percell.run(arguments) == 1
    (tmp_path / "figures.txt").write_text("")
    assert percell.run(arguments) == 1
    (tmp_path / "figures.txt").write_text(figures_text().replace("p2_emitter_l_ph = 3.0", "p2_emitter_l_ph = 3.O"))
    assert percell.run(arguments) == 1
    assert not (tmp_path / "out" / "output_core.spice").exists()


def test_missing_figure_fails(tmp_path):
    text = "".join(line + "\n" for line in figures_text().splitlines() if not line.startswith("p2_base_r"))
    (tmp_path / "f.txt").write_text(text)
    with pytest.raises(percell.PercellError, match="p2_base"):
        percell.read_figures(tmp_path / "f.txt")


def test_extracted_without_capacitors_fails(tmp_path):
    (tmp_path / "e.spice").write_text(".subckt output_core out_p gnd\n.ends\n")
    with pytest.raises(percell.PercellError, match="no wiring capacitance"):
        percell.wiring(tmp_path / "e.spice", {"out_p", "gnd"})


def test_unknown_nets_go_to_ground_and_shorted_capacitors_drop(tmp_path):
    (tmp_path / "e.spice").write_text(EXTRACTED)
    capacitors = percell.wiring(tmp_path / "e.spice", {"out_p", "cb_p", "gnd"})
    assert capacitors == [("out_p", "gnd", 1.78e-14), ("out_p", "cb_p", 1.51e-14)]


def test_capacitor_with_unit_suffix_fails(tmp_path):
    (tmp_path / "e.spice").write_text(EXTRACTED.replace("1.51e-14", "15.1f"))
    with pytest.raises(percell.PercellError, match="unparsed capacitor"):
        percell.wiring(tmp_path / "e.spice", {"out_p", "cb_p", "gnd"})


# -----------------------------------------------------------------------------
# Rewriting the schematic core
# -----------------------------------------------------------------------------
def test_every_cell_path_is_put_in_series_and_scaled(tmp_path):
    assert percell.run(write_inputs(tmp_path) + ["--scale", "2"]) == 0
    text = (tmp_path / "out" / "output_core.spice").read_text()
    series = [line.split() for line in text.splitlines() if line[:1] in "LR" and "_m" in line]
    assert len(series) == 2 * (2 * 3 * 6 + 2 * 2)
    inductors = {fields[0]: fields[3] for fields in series if fields[0].startswith("L")}
    assert inductors["Lp1_collector"] == "6p"
    assert inductors["Ln3_emitter"] == "6p"
    resistors = {fields[0]: float(fields[3]) for fields in series if fields[0].startswith("R")}
    assert resistors["Rp2_cascode_stack"] == pytest.approx(0.8)
    # the devices now reach their nets through the paths only
    assert "XQCP1 p1_collector_d p1_cascode_base_d mid_p1" in " ".join(text.split())
    assert "Lp1_collector out_p p1_collector_m" in text
    assert "Cw0 out_p gnd 1.78e-14" in text
    assert text.splitlines()[-1].startswith(".ends")


def test_odd_mode_resistors_join_the_cells_base_terminals(tmp_path):
    assert percell.run(write_inputs(tmp_path) + ["--scale", "1"]) == 0
    text = " ".join((tmp_path / "out" / "output_core.spice").read_text().split())
    assert "XROP12 p1_base_d p2_base_d gnd rsil" in text
    assert "XRON23 n2_base_d n3_base_d gnd rsil" in text


@pytest.mark.parametrize("device", ["XQCN2", "XRON23"])
def test_schematic_without_a_cell_or_an_odd_mode_resistor_fails(tmp_path, device):
    lines = [line for line in SCHEMATIC.read_text().splitlines() if not line.startswith(device)]
    (tmp_path / "core.spice").write_text("\n".join(lines) + "\n")
    arguments = write_inputs(tmp_path) + ["--scale", "1"]
    arguments[arguments.index("--schematic") + 1] = str(tmp_path / "core.spice")
    assert percell.run(arguments) == 1


def test_missing_extracted_netlist_fails(tmp_path):
    arguments = write_inputs(tmp_path) + ["--scale", "1"]
    (tmp_path / "extracted.spice").unlink()
    assert percell.run(arguments) == 1
    assert not (tmp_path / "out" / "output_core.spice").exists()


def test_non_positive_scale_fails(tmp_path):
    assert percell.run(write_inputs(tmp_path) + ["--scale", "0"]) == 1


# -----------------------------------------------------------------------------
# Cascode-base bar, bypasses and couplings
# -----------------------------------------------------------------------------
def elements(text):
    """Element name to its fields, for the lines inside the copy's subcircuit."""
    found = {}
    for line in text.splitlines():
        fields = line.split()
        if fields and fields[0][0] in "XLRKCI":
            found[fields[0]] = fields
    return found


def test_each_bypass_and_damper_sits_on_its_own_cells_cascode_base(tmp_path):
    assert percell.run(write_inputs(tmp_path) + ["--scale", "1"]) == 0
    copy = elements((tmp_path / "out" / "output_core.spice").read_text())
    for side in ("p", "n"):
        for cell in (1, 2, 3):
            tag, upper = f"{side}{cell}", f"{side.upper()}{cell}"
            bar = f"cb_{side}" if cell == 2 else f"{tag}_cb"

            # bypass and damper, then the strap up to the bar
            assert copy[f"XCB{upper}"][1] == f"{tag}_bypass"
            assert copy[f"XRD{upper}"][1] == f"{tag}_bypass"
            assert copy[f"XCD{upper}"][1:3] == [f"dmp_{tag}", "gnd"]
            assert copy[f"L{tag}_cascode_strap"][1:3] == [f"{tag}_bypass", f"{tag}_cascode_strap_m"]
            assert copy[f"R{tag}_cascode_strap"][1:3] == [f"{tag}_cascode_strap_m", bar]

            # from the bar down the stack to the cascode device's base
            assert copy[f"L{tag}_cascode_stack"][1:3] == [bar, f"{tag}_cascode_stack_m"]
            assert copy[f"R{tag}_cascode_stack"][1:3] == [f"{tag}_cascode_stack_m", f"{tag}_cascode_base_d"]
            assert copy[f"XQC{upper}"][2] == f"{tag}_cascode_base_d"

    # nothing of the cells is left on the cb ports but the stacks and bars of
    # the middle cells, and the bias feed is kept as it was
    on_port = sorted(name for name, fields in copy.items() if "cb_p" in fields[1:3] and not name.startswith("Cw"))
    assert on_port == ["Lp1_cascode_bar", "Lp2_cascode_stack", "Lp3_cascode_bar", "Rp2_cascode_strap", "XRCBP"]


def test_bar_segments_join_the_outer_stacks_to_the_middle_one(tmp_path):
    figures = figures_text(paths={"p1_cascode_bar": (5.72, 0.072)})
    assert percell.run(write_inputs(tmp_path, figures) + ["--scale", "2"]) == 0
    copy = elements((tmp_path / "out" / "output_core.spice").read_text())
    assert copy["Lp1_cascode_bar"][1:] == ["cb_p", "p1_cascode_bar_m", "11.44p"]
    assert copy["Rp1_cascode_bar"][1:3] == ["p1_cascode_bar_m", "p1_cb"]
    assert float(copy["Rp1_cascode_bar"][3]) == pytest.approx(0.144)
    assert copy["Ln3_cascode_bar"][1:] == ["cb_n", "n3_cascode_bar_m", "6p"]
    assert copy["Rn3_cascode_bar"][1:3] == ["n3_cascode_bar_m", "n3_cb"]
    assert "Lp2_cascode_bar" not in copy and "Ln2_cascode_bar" not in copy


@pytest.mark.parametrize("scale", ["1", "3"])
def test_couplings_become_k_elements_with_their_signs(tmp_path, scale):
    couplings = {(f"{side}{cell}_collector", f"{side}{cell}_cascode_bar"): 0.35
                 for side in percell.SIDES for cell in percell.OUTER}
    couplings |= {("p1_cascode_strap", "p1_cascode_bar"): -0.32,     # kept, negative
                  ("p1_collector", "p3_cascode_bar"): -0.205,        # kept, just above the floor
                  ("p1_base", "p1_emitter_link"): 0.15,              # below the floor
                  ("p1_cascode_base", "p1_cascode_stack"): 0.61}     # not a path of the copy
    arguments = write_inputs(tmp_path, figures_text(couplings=couplings)) + ["--scale", scale]
    assert percell.run(arguments) == 0
    copy = elements((tmp_path / "out" / "output_core.spice").read_text())
    factors = {name: fields for name, fields in copy.items() if name.startswith("K")}
    assert factors["Kp1_collector__p1_cascode_bar"] == ["Kp1_collector__p1_cascode_bar", "Lp1_collector",
                                                        "Lp1_cascode_bar", "0.3500"]
    assert float(factors["Kn3_collector__n3_cascode_bar"][3]) == pytest.approx(0.35)
    assert float(factors["Kp1_cascode_strap__p1_cascode_bar"][3]) == pytest.approx(-0.32)
    assert float(factors["Kp1_collector__p3_cascode_bar"][3]) == pytest.approx(-0.205)
    assert len(factors) == 6


def test_coupling_factor_comes_from_m_and_both_inductances(tmp_path):
    paths = {"p3_collector": (6.46, 0.6), "p3_cascode_bar": (5.72, 0.072)}
    couplings = {(f"{side}{cell}_collector", f"{side}{cell}_cascode_bar"): 0.3
                 for side in percell.SIDES for cell in percell.OUTER}
    couplings[("p3_collector", "p3_cascode_bar")] = 2.116 / math.sqrt(6.46 * 5.72)
    figures = figures_text(paths=paths, couplings=couplings)
    assert percell.run(write_inputs(tmp_path, figures) + ["--scale", "2"]) == 0
    copy = elements((tmp_path / "out" / "output_core.spice").read_text())
    assert float(copy["Kp3_collector__p3_cascode_bar"][3]) == pytest.approx(0.3481, abs=1e-4)

    # a factor that M and the inductances do not give is a garbled file
    garbled = re.sub(r"p3_collector__p3_cascode_bar_k = \S+", "p3_collector__p3_cascode_bar_k = 0.45", figures)
    assert percell.run(write_inputs(tmp_path, garbled) + ["--scale", "2"]) == 1


def test_missing_collector_to_bar_coupling_fails(tmp_path):
    couplings = {(f"{side}{cell}_collector", f"{side}{cell}_cascode_bar"): 0.3
                 for side in percell.SIDES for cell in percell.OUTER if (side, cell) != ("n", 3)}
    (tmp_path / "f.txt").write_text(figures_text(couplings=couplings))
    paths, printed = percell.read_figures(tmp_path / "f.txt")
    with pytest.raises(percell.PercellError, match="n3_collector and n3_cascode_bar"):
        percell.coupled(paths, printed)


def test_m_without_its_factor_fails(tmp_path):
    text = "".join(line + "\n" for line in figures_text().splitlines() if not line.startswith("p1_collector__p1_cascode_bar_k"))
    (tmp_path / "f.txt").write_text(text)
    with pytest.raises(percell.PercellError, match="no coupling factor"):
        percell.read_figures(tmp_path / "f.txt")


def test_couplings_that_are_not_positive_definite_fail(tmp_path):
    couplings = {(f"{side}{cell}_collector", f"{side}{cell}_cascode_bar"): -0.6
                 for side in percell.SIDES for cell in percell.OUTER}
    couplings |= {("p1_collector", "p1_cascode_stack"): -0.6, ("p1_cascode_bar", "p1_cascode_stack"): -0.6}
    (tmp_path / "f.txt").write_text(figures_text(couplings=couplings))
    paths, printed = percell.read_figures(tmp_path / "f.txt")
    with pytest.raises(percell.PercellError, match="positive definite"):
        percell.coupled(paths, printed)


def test_kick_into_the_outer_collector(tmp_path):
    assert percell.run(write_inputs(tmp_path) + ["--scale", "1", "--kick-ns", "18"]) == 0
    lines = (tmp_path / "out" / "output_core.spice").read_text().splitlines()
    assert lines[-2] == "Ikick 0 p1_collector_d pulse(0 125u 18n 1p 1p 1p 1)"
    assert lines[-1].startswith(".ends")

    assert percell.run(write_inputs(tmp_path) + ["--scale", "1"]) == 0
    assert "Ikick" not in (tmp_path / "out" / "output_core.spice").read_text()
    assert percell.run(write_inputs(tmp_path) + ["--scale", "1", "--kick-ns", "0"]) == 1


def test_devices_outside_the_cells_are_kept_as_they_are(tmp_path):
    # a changed bias network: one device gone, one new, one renamed net
    lines = SCHEMATIC.read_text().splitlines()
    lines = [line for line in lines if not line.startswith("XQST3")]
    at = next(index for index, line in enumerate(lines) if line.startswith("XQST1"))
    lines.insert(at, "XQSPLIT cb_mul cb_split gnd gnd  npn13G2 Nx=1")
    (tmp_path / "core.spice").write_text("\n".join(lines) + "\n")
    arguments = write_inputs(tmp_path) + ["--scale", "1"]
    arguments[arguments.index("--schematic") + 1] = str(tmp_path / "core.spice")
    assert percell.run(arguments) == 0

    copy = (tmp_path / "out" / "output_core.spice").read_text().splitlines()
    cell = re.compile(r"X(QL|QC|RB|CB|RD|RO)[PN][123]")
    start = next(index for index, line in enumerate(lines) if line.startswith(".subckt"))
    kept = [line for line in lines[start:-1] if line.strip() and not cell.match(line)]
    assert len(kept) > 40
    assert all(line in copy for line in kept)
    assert "XQSPLIT cb_mul cb_split gnd gnd  npn13G2 Nx=1" in copy
    assert not any(line.startswith("XQST3") for line in copy)


# -----------------------------------------------------------------------------
# The drawn odd-mode resistors
# -----------------------------------------------------------------------------
CELL_X = (40.0, 53.0, 66.0)   # cell centres of a half in layout/output_core.tcl


def test_drawn_odd_mode_resistors_join_neighbouring_base_strips():
    # make check builds the layout before the tests; without it this fails
    import klayout.db as db

    from layout import estimate

    gds = ROOT / "build" / "layout" / "output_core.gds"
    assert gds.is_file(), "build/layout/output_core.gds missing: run make layout"
    numbers = estimate.layer_numbers(estimate.kit_file(estimate.LAYER_FILE))
    regions, dbu = estimate.read_layout(gds, None, numbers)
    layout = db.Layout()
    layout.read(str(gds))

    def strip(side, x):
        return db.Region(db.DBox(side * x - 5.2, -3.35, side * x + 5.2, -1.02).to_itype(dbu))

    joined = []
    for inst in layout.top_cell().each_inst():
        if inst.cell.name != "rsil_odd":
            continue
        reached = set()
        for head in db.Region(inst.bbox()) & regions["Via1"]:
            lead = regions["Metal2"].interacting(db.Region(head))
            reached |= {("p" if side < 0 else "n", cell) for side in (1, -1)
                        for cell, x in enumerate(CELL_X, start=1)
                        if not lead.interacting(strip(side, x)).is_empty()}
        joined.append(tuple(sorted(reached)))
    assert sorted(joined) == [(("n", 1), ("n", 2)), (("n", 2), ("n", 3)),
                              (("p", 1), ("p", 2)), (("p", 2), ("p", 3))]
