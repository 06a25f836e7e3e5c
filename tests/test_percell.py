# =============================================================================
# test_percell.py  tests of the schematic core with its drawn paths' estimates
# =============================================================================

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


def figures_text(inductance=3.0, resistance=0.4):
    lines = []
    for side in percell.SIDES:
        for cell in percell.CELLS:
            for kind in percell.PATHS:
                lines.append(f"{side}{cell}_{kind}_l_ph = {inductance}")
                lines.append(f"{side}{cell}_{kind}_r_ohm = {resistance}")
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
    paths = percell.read_figures(tmp_path / "f.txt")
    assert len(paths) == 2 * 3 * 5
    assert paths["n3_cascode_base"] == (2.5, 0.3)


def test_garbled_figure_line_fails(tmp_path):
    (tmp_path / "f.txt").write_text(figures_text() + "p1_collector_l_ph 3.0\n")
    with pytest.raises(percell.PercellError, match="unparsed"):
        percell.read_figures(tmp_path / "f.txt")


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
    assert len(series) == 2 * 2 * 3 * 5
    inductors = {fields[0]: fields[3] for fields in series if fields[0].startswith("L")}
    assert inductors["Lp1_collector"] == "6p"
    assert inductors["Ln3_emitter"] == "6p"
    resistors = {fields[0]: float(fields[3]) for fields in series if fields[0].startswith("R")}
    assert resistors["Rp2_cascode_base"] == pytest.approx(0.8)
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
