# =============================================================================
# test_vswr.py  tests of the mismatched-load deck writer and table
# =============================================================================

import math
from pathlib import Path

import pytest

from runs import vswr

ROOT = Path(__file__).resolve().parents[1]
PCOMP = (ROOT / "benches" / "pcomp.sp").read_text()


def canonical(line):
    return " ".join(line.lower().split())


# -----------------------------------------------------------------------------
# Line delay
# -----------------------------------------------------------------------------
# At 60 GHz a period is 16.667 ps. A reflection at +90 degrees needs a round
# trip of 270 degrees, 12.5 ps, so the line is 6.25 ps long.
@pytest.mark.parametrize("phase, picoseconds", [(90, 6.25), (180, 25 / 6), (270, 25 / 12),
                                                (315, 25 / 24), (45, 175 / 24), (0, 25 / 3)])
def test_delay_hand_values(phase, picoseconds):
    assert vswr.delay(phase) == pytest.approx(picoseconds * 1e-12, rel=1e-6)


def test_delay_turns_the_reflection_to_the_phase():
    for phase in range(0, 360, 45):
        turn = -720 * vswr.FREQUENCY * vswr.delay(phase)
        assert math.cos(math.radians(turn - phase)) == pytest.approx(1, abs=1e-9)
        assert 0 < vswr.delay(phase) <= 1 / (2 * vswr.FREQUENCY)


def test_vswr_below_one_fails():
    assert vswr.resistance(2) == 100
    assert vswr.resistance(1.5) == 75
    with pytest.raises(ValueError, match="below 1"):
        vswr.resistance(0.5)


# -----------------------------------------------------------------------------
# Decks
# -----------------------------------------------------------------------------
def test_two_load_lines_replaced():
    text = vswr.variant(PCOMP, 2, 90)
    lines = [canonical(line) for line in text.splitlines()]
    for old in vswr.LOADS.values():
        assert canonical(old) not in lines
    for side in "pn":
        assert f"tl{side} out_{side} 0 load_{side} 0 z0=50 td=6.25p rel=10 abs=10" in lines
        assert f"rl{side} load_{side} 0 100" in lines
    assert vswr.load_of(text) == (2, 90)


def test_every_other_line_kept_in_order():
    original = PCOMP.splitlines()
    written = vswr.variant(PCOMP, 1.5, 225).splitlines()
    replaced = {canonical(line) for line in vswr.LOADS.values()}
    kept = [line for line in original if canonical(line) not in replaced]
    added = [line for line in written if line not in kept]
    assert len(added) == 4 + len(vswr.drive())
    position = 0
    for line in kept:
        position = written.index(line, position) + 1


def test_short_drive_follows_the_include():
    lines = vswr.variant(PCOMP, 2, 0).splitlines()
    index = lines.index(vswr.DRIVE_INCLUDE)
    assert lines[index + 1:index + 1 + len(vswr.drive())] == vswr.drive()
    assert ".param p0 = -9  p1 = -6  p2 = -3  p3 = 0  p4 = 3" in lines
    assert ".param tstop = {t0 + 5*lvl}" in lines


@pytest.mark.parametrize("side", ["p", "n"])
def test_missing_load_line_fails(side):
    old = {"p": "rlp   out_p 0     50", "n": "rln   out_n 0     50"}[side]
    assert old in PCOMP
    with pytest.raises(vswr.DeckChanged, match=f"rl{side} out_{side} 0 50"):
        vswr.variant(PCOMP.replace(old, old.replace("50", "75")), 2, 45)


def test_repeated_load_line_fails():
    text = PCOMP.replace("rln   out_n 0     50", "rln   out_n 0     50\nrln out_n 0 50")
    with pytest.raises(vswr.DeckChanged, match="2 times"):
        vswr.variant(text, 2, 45)


def test_missing_drive_include_fails():
    with pytest.raises(vswr.DeckChanged, match="stepped_drive"):
        vswr.variant(PCOMP.replace("stepped_drive.inc", "other_drive.inc"), 2, 45)


def test_writer_writes_nothing_on_a_changed_deck(tmp_path, monkeypatch, capsys):
    (tmp_path / "benches").mkdir()
    (tmp_path / "runs").mkdir()
    (tmp_path / "benches" / "pcomp.sp").write_text(PCOMP.replace("rlp   out_p", "rlp   out_q"))
    (tmp_path / "runs" / "vswr.toml").write_text((ROOT / vswr.CONFIG).read_text())
    monkeypatch.setattr(vswr, "ROOT", tmp_path)
    out = tmp_path / "out"
    assert vswr.main(["--vswr", "2", "--out", str(out)]) == 1
    assert "rlp out_p 0 50" in capsys.readouterr().err
    assert not out.exists()


def test_writer_writes_each_phase(tmp_path, capsys):
    assert vswr.main(["--vswr", "1.5", "--out", str(tmp_path)]) == 0
    names = capsys.readouterr().out.split()
    assert names == [f"vswr_{phase:03d}" for phase in range(0, 360, 45)]
    for phase in range(0, 360, 45):
        deck = tmp_path / "1.5" / f"phase_{phase:03d}.sp"
        assert vswr.load_of(deck.read_text()) == (1.5, phase)


# -----------------------------------------------------------------------------
# Configuration
# -----------------------------------------------------------------------------
def test_committed_config_has_eight_phases():
    found, problems = vswr.phases(ROOT / vswr.CONFIG)
    assert problems == []
    assert sorted(found.values()) == list(range(0, 360, 45))


def test_config_with_another_post_fails(tmp_path):
    config = tmp_path / "vswr.toml"
    config.write_text((ROOT / vswr.CONFIG).read_text().replace("--levels 5", "--levels 12", 1))
    _, problems = vswr.phases(config)
    assert len(problems) == 1 and "vswr_000: post" in problems[0]


def test_config_with_another_deck_fails(tmp_path):
    config = tmp_path / "vswr.toml"
    config.write_text((ROOT / vswr.CONFIG).read_text().replace("phase_090.sp", "phase_180.sp"))
    _, problems = vswr.phases(config)
    assert len(problems) == 1 and "vswr_090: deck" in problems[0]


# -----------------------------------------------------------------------------
# Table of a run
# -----------------------------------------------------------------------------
# Each point's output cascode peaks 0.1 V lower a level down from the top,
# where it stands at BVCBO less the margin.
def post(margin, rating, drive=vswr.LEVELS):
    lines = [f"pin_l{index}_dbm = {level}" for index, level in enumerate(drive)]
    for index in range(len(drive)):
        lines += [f"vcb_out_cas_pk_l{index} = {3.8 - margin - 0.1 * (len(drive) - 1 - index):.6g}",
                  f"vcb_drv_cas_pk_l{index} = 1.5"]
    lines.append(f"bvcbo_margin_v = {margin}")
    if rating is not None:
        lines.append(f"pin_rated_dbm = {rating}")
    return "\n".join(lines) + "\n"


def point(spec, phase, corner, text, ratio=2.0):
    folder = spec / f"vswr_{phase:03d}" / corner
    folder.mkdir(parents=True)
    (folder / "run.sp").write_text(vswr.variant(PCOMP, ratio, phase))
    (folder / "post.log").write_text(text)


MARGINS = {"tt": {135: 0.4, 270: 0.45}, "fast_cold": {135: 0.2, 270: 0.25, 315: -0.05}}


def spec_folder(root, ratio=2.0, skip=()):
    spec = root / f"vswr_{ratio:g}" / "spec"
    for corner, margins in MARGINS.items():
        for phase in range(0, 360, 45):
            if (phase, corner) not in skip:
                margin = margins.get(phase, 0.5 if corner == "tt" else 0.3)
                point(spec, phase, corner, post(margin, 3 if margin > 0 else -1.6e-07), ratio)
    return spec


def rows(text, first):
    return [line for line in text.splitlines() if line.startswith(first)]


def test_table_known_answer(tmp_path, capsys):
    assert vswr.main(["--summary", str(spec_folder(tmp_path))]) == 0
    text = capsys.readouterr().out
    assert len(rows(text, "| 2 | ")) == 16 + 2 + 1
    assert "| 2 | fast_cold | 270 | 0.250 | 3.0 | not reached |" in text

    # BVCBO is reached halfway from 3.75 V at 0 dBm to 3.85 V at +3 dBm
    assert "| 2 | fast_cold | 315 | -0.050 | 0.0 | 1.5 |" in text
    assert "| 2 | tt | 0.400 | 135 | 3.0 | not reached | 3.0 | not reached |" in text
    assert "| 2 | fast_cold | -0.050 | 315 | 0.0 | 1.5 | 0.0 | 1.5 |" in text
    assert "| 2 | -0.050 | fast_cold | 315 | 0.0 | 1.5 | 0.0 | 1.5 |" in text


def test_reached_hand_values():
    figures = {"pin_l0_dbm": -9, "pin_l1_dbm": -6, "pin_l2_dbm": -3, "pin_l3_dbm": 0, "pin_l4_dbm": 3,
               "vcb_out_cas_pk_l0": 3.5, "vcb_out_cas_pk_l1": 3.6, "vcb_out_cas_pk_l2": 3.7,
               "vcb_out_cas_pk_l3": 3.9, "vcb_out_cas_pk_l4": 4.0, "vcb_drv_cas_pk_l3": 3.75}
    assert vswr.reached(figures) == pytest.approx(-1.5)
    figures["vcb_drv_cas_pk_l2"] = 3.8
    assert vswr.reached(figures) == pytest.approx(-3)
    figures["vcb_out_cas_pk_l0"] = 3.81
    assert vswr.reached(figures) == -math.inf
    del figures["vcb_out_cas_pk_l4"]
    assert vswr.reached(figures) is None


def test_table_of_two_ratios(tmp_path, capsys):
    specs = [spec_folder(tmp_path, 2.0), spec_folder(tmp_path, 1.5)]
    assert vswr.main(["--summary"] + [str(spec) for spec in specs]) == 0
    text = capsys.readouterr().out
    assert "| 1.5 | -0.050 | fast_cold | 315 | 0.0 | 1.5 | 0.0 | 1.5 |" in text
    assert "| 2 | -0.050 | fast_cold | 315 | 0.0 | 1.5 | 0.0 | 1.5 |" in text


def test_first_level_past_bvcbo_reads_below_it(tmp_path, capsys):
    spec = spec_folder(tmp_path, skip={(90, "fast_cold")})
    point(spec, 90, "fast_cold", post(-0.4, None))
    assert vswr.main(["--summary", str(spec)]) == 0
    text = capsys.readouterr().out
    below = "below the first level"
    assert f"| 2 | fast_cold | 90 | -0.400 | {below} | {below} |" in text
    assert f"| 2 | -0.400 | fast_cold | 90 | {below} | {below} | {below} | {below} |" in text


def test_point_without_figures_fails(tmp_path, capsys):
    spec = spec_folder(tmp_path, skip={(45, "tt")})
    point(spec, 45, "tt", post(0.3, None))
    assert vswr.main(["--summary", str(spec)]) == 1
    captured = capsys.readouterr()
    assert "| 2 | tt | 45 | 0.300 | none | not reached |" in captured.out
    assert "vswr_045/tt: no pin_rated_dbm" in captured.err


def test_point_without_level_stress_fails(tmp_path, capsys):
    spec = spec_folder(tmp_path, skip={(45, "tt")})
    point(spec, 45, "tt", post(0.3, 3).replace("_pk_l2", "_l2"))
    assert vswr.main(["--summary", str(spec)]) == 1
    assert "vswr_045/tt: no peak VCB of every level" in capsys.readouterr().err


def test_garbled_figure_fails(tmp_path, capsys):
    spec = spec_folder(tmp_path, skip={(45, "tt")})
    point(spec, 45, "tt", post(0.3, 3).replace("bvcbo_margin_v = 0.3", "bvcbo_margin_v = x0.3"))
    assert vswr.main(["--summary", str(spec)]) == 1
    assert "vswr_045/tt: no bvcbo_margin_v" in capsys.readouterr().err


def test_missing_phase_fails(tmp_path, capsys):
    spec = spec_folder(tmp_path, skip={(180, "tt")})
    assert vswr.main(["--summary", str(spec)]) == 1
    assert "VSWR 2 at tt: no run at phase 180" in capsys.readouterr().err


def test_other_drive_fails(tmp_path, capsys):
    spec = spec_folder(tmp_path, skip={(0, "tt")})
    point(spec, 0, "tt", post(0.3, 1.5, drive=(-9, -6, -3, 0, 1.5)))
    assert vswr.main(["--summary", str(spec)]) == 1
    assert "vswr_000/tt: level 4 is 1.5 dBm, not 3" in capsys.readouterr().err


def test_deck_without_load_network_fails(tmp_path, capsys):
    spec = spec_folder(tmp_path)
    (spec / "vswr_045" / "tt" / "run.sp").write_text(PCOMP)
    assert vswr.main(["--summary", str(spec)]) == 1
    assert "no load network on out_p" in capsys.readouterr().err


def test_empty_spec_fails(tmp_path, capsys):
    assert vswr.main(["--summary", str(tmp_path)]) == 1
    assert "no vswr_ runs" in capsys.readouterr().err
