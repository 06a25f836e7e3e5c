# =============================================================================
# test_reftol.py  tests of the real reference-source deck writer
# =============================================================================

import tomllib
from pathlib import Path

import pytest

from runs import reftol

ROOT = Path(__file__).resolve().parents[1]


def committed(name):
    return (ROOT / "benches" / f"{name}.sp").read_text()


# -----------------------------------------------------------------------------
# Variants of the committed decks
# -----------------------------------------------------------------------------
@pytest.mark.parametrize("name", sorted(reftol.DECKS))
def test_committed_deck_gets_real_sources(name):
    text = reftol.variant(committed(name), name, reftol.DECKS[name])
    lines = [line.lower().split() for line in text.splitlines()]
    for old in reftol.DECKS[name]["replace"]:
        assert old.lower().split() not in lines
    ideal = [words for words in lines
             if words and words[0].startswith("i") and words[-1] in ("{iref_driver}", "{iref_output}")]
    assert ideal == []
    assert [".include", reftol.INCLUDE] in lines
    for prefix, *_ in reftol.DECKS[name]["pins"]:
        assert any(words[:2] == ["print", f"{prefix}_ma"] for words in lines)


def test_only_source_lines_change():
    original = committed("idle").splitlines()
    variant = reftol.variant(committed("idle"), "idle", reftol.DECKS["idle"]).splitlines()
    replaced = {" ".join(old.split()) for old in reftol.DECKS["idle"]["replace"]}
    kept = [line for line in original if " ".join(line.lower().split()) not in replaced]
    position = 0
    for line in kept:
        assert line in variant[position:]
        position = variant.index(line, position) + 1


# -----------------------------------------------------------------------------
# Decks that have changed under the variant
# -----------------------------------------------------------------------------
def test_missing_source_line_fails():
    text = committed("pcomp").replace("{iref_output}", "{1.1*iref_output}")
    with pytest.raises(reftol.DeckChanged, match="ir2 r2 iref2"):
        reftol.variant(text, "pcomp", reftol.DECKS["pcomp"])


def test_missing_anchor_fails():
    text = committed("idle").replace("vcc_pa 0", "vcc_pin 0", 1)
    with pytest.raises(reftol.DeckChanged, match="vcc vs vcc_pa 0"):
        reftol.variant(text, "idle", reftol.DECKS["idle"])


def test_repeated_source_line_fails():
    text = committed("core_mirror").replace("iref   rs      ref     {iref_output}",
                                            "iref   rs      ref     {iref_output}\niref rs ref {iref_output}")
    with pytest.raises(reftol.DeckChanged, match="2 times"):
        reftol.variant(text, "core_mirror", reftol.DECKS["core_mirror"])


def test_writer_writes_nothing_on_a_changed_deck(tmp_path, monkeypatch, capsys):
    benches = tmp_path / "benches"
    benches.mkdir()
    for name in reftol.DECKS:
        (benches / f"{name}.sp").write_text(committed(name))
    (benches / "sparam.sp").write_text(committed("sparam").replace("ir1a", "ira"))
    monkeypatch.setattr(reftol, "ROOT", tmp_path)
    monkeypatch.setattr(reftol, "check_config", lambda config, out: [])
    out = tmp_path / "out"
    assert reftol.main(["--out", str(out)]) == 1
    assert "ir1a vsup iref1a" in capsys.readouterr().err
    assert not out.exists()


# -----------------------------------------------------------------------------
# Configuration and summary
# -----------------------------------------------------------------------------
def test_committed_config_matches_ci():
    assert reftol.check_config(ROOT / "runs" / "reftol.toml", Path("build/reftol")) == []


def test_committed_tt_config_matches_ci():
    assert reftol.check_config(ROOT / "runs" / "reftol_tt.toml", Path("build/reftol")) == []


def test_tt_config_judges_quiescent_power_at_tt_only():
    settings = tomllib.loads((ROOT / "runs" / "reftol_tt.toml").read_text())
    assert settings["include"] == "runs/reftol.toml"
    rows = {row["figure"]: row for row in settings["spec"]}
    assert rows["ref_idle.pdc_mw"]["max"] == 80
    assert rows["ref_idle.pdc_mw"]["corners"] == ["tt"]


def test_corner_configs_hold_no_rows():
    # signoff sim --corner replaces every row's corners, so a row here would
    # be judged at slow_hot and skew_fast_hot as well
    assert "spec" not in tomllib.loads((ROOT / "runs" / "reftol.toml").read_text())


def row_config(tmp_path, figure, limit):
    config = tmp_path / "reftol_tt.toml"
    config.write_text(f'[[spec]]\nname = "row"\nfigure = "{figure}"\nmax = {limit}\n'
                      'unit = "mW"\ncorners = ["tt"]\nreason = "typical only"\n')
    return config


def test_loosened_row_is_refused(tmp_path):
    problems = reftol.check_config(row_config(tmp_path, "ref_idle.pdc_mw", 85), Path("build/reftol"))
    assert problems and "same limits" in problems[0]


def test_row_on_a_ci_figure_is_refused(tmp_path):
    problems = reftol.check_config(row_config(tmp_path, "idle.pdc_mw", 80), Path("build/reftol"))
    assert problems and "variant bench" in problems[0]


def test_row_without_a_ci_row_is_refused(tmp_path):
    problems = reftol.check_config(row_config(tmp_path, "ref_idle.icc_ma", 80), Path("build/reftol"))
    assert problems and "no CI row" in problems[0]


def test_writer_refuses_a_loosened_row(tmp_path, capsys):
    out = tmp_path / "out"
    config = row_config(tmp_path, "ref_idle.pdc_mw", 85)
    assert reftol.main(["--config", str(config), "--out", str(out)]) == 1
    assert "same limits" in capsys.readouterr().err
    assert not out.exists()


def test_changed_post_is_refused(tmp_path):
    config = tmp_path / "reftol.toml"
    config.write_text('[[bench]]\nname = "ref_sparam"\ndeck = "build/reftol/sparam.sp"\n'
                      'post = "python3 -m meas.sparam --other"\n')
    problems = reftol.check_config(config, Path("build/reftol"))
    assert problems and "post differs" in problems[0]


def test_summary_fails_on_a_point_without_figures(tmp_path):
    point = tmp_path / "ref_mirror" / "slow_hot_ref2_scale_1.2"
    point.mkdir(parents=True)
    (point / "run.log").write_text("doAnalyses: TRAN:  Timestep too small\n")
    lines, complete = reftol.summary(tmp_path)
    assert not complete
    assert "none" in lines[-1]


def test_summary_reads_deck_and_post_figures(tmp_path):
    point = tmp_path / "ref_mirror" / "slow_hot_ref2_scale_0.8"
    point.mkdir(parents=True)
    names = reftol.SUMMARY["ref_mirror"]
    (point / "run.log").write_text("".join(f"{name} = {index + 1}.5e+00\n" for index, name in enumerate(names)))
    lines, complete = reftol.summary(tmp_path)
    assert complete
    assert lines[-1].startswith("| slow_hot_ref2_scale_0.8 | 1.5 | 2.5")
