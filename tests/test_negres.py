# =============================================================================
# test_negres.py  tests of the cascode-emitter real part
# =============================================================================

import numpy as np
import pytest

from conftest import garble, write_wrdata
from meas import negres

FREQUENCY = np.linspace(1e9, 300e9, 300)
STRAPS = ("5p", "10p", "20p", "30p")
DIPS = {strap: float(strap[:-1]) / 5 for strap in STRAPS}


def impedance(depth, centre=66e9, frequency=FREQUENCY):
    # a 6 ohm floor with a dip
    real = 6 - depth * np.exp(-((frequency - centre) / 5e9) ** 2)
    return real + 1j * frequency / 1e10


def write_all(folder, dips=DIPS, out_depth=3.0, out_centre=180e9):
    for label, scale in (("damped", 1.0), ("undamped", 1.2)):
        for strap in STRAPS:
            write_wrdata(folder / f"negres_drv_{strap}_{label}.txt", ("frequency", FREQUENCY),
                         {"z": impedance(dips[strap] * scale)})
    write_wrdata(folder / "negres_out.txt", ("frequency", FREQUENCY),
                 {"z": impedance(out_depth, out_centre)})


def run(measure, folder, extra=()):
    return measure(negres.main, ["--dir", str(folder)] + list(extra))


# -----------------------------------------------------------------------------
# Known answers
# -----------------------------------------------------------------------------
def test_lowest_real_part(tmp_path, measure):
    write_all(tmp_path)
    code, figures, error = run(measure, tmp_path)
    assert code == 0, error
    assert figures["re_drv_10p_damped_ohm"] == pytest.approx(6 - 2, abs=0.05)
    assert figures["re_drv_20p_undamped_ohm"] == pytest.approx(6 - 4 * 1.2, abs=0.05)
    assert figures["re_drv_10p_damped_ghz"] == pytest.approx(66, abs=1)
    assert figures["re_out_ohm"] == pytest.approx(6 - 3, abs=0.05)
    assert figures["re_out_ghz"] == pytest.approx(180, abs=1)
    assert figures["re_min_twice_ohm"] == pytest.approx(6 - 3, abs=0.05)
    assert {name for name in figures if name.startswith("re_out")} == {"re_out_ohm", "re_out_ghz"}


def test_dip_above_150_ghz_is_seen(tmp_path, measure):
    write_all(tmp_path, out_depth=7.0, out_centre=270e9)
    code, figures, error = run(measure, tmp_path)
    assert code == 0, error
    assert figures["re_out_ohm"] == pytest.approx(-1, abs=0.05)
    assert figures["re_out_ghz"] == pytest.approx(270, abs=1)


@pytest.mark.parametrize("driver_worse", [False, True])
def test_worst_in_both_orders(tmp_path, measure, driver_worse):
    dips = dict(DIPS)
    dips["10p"] = 5.5 if driver_worse else 1.0
    write_all(tmp_path, dips, out_depth=4.5)
    code, figures, error = run(measure, tmp_path)
    assert code == 0, error
    worst = "re_drv_10p_damped_ohm" if driver_worse else "re_out_ohm"
    assert figures["re_min_twice_ohm"] == pytest.approx(6 - (5.5 if driver_worse else 4.5), abs=0.05)
    assert figures["re_min_twice_ohm"] == figures[worst]


def test_undamped_driver_is_not_judged(tmp_path, measure):
    dips = dict(DIPS)
    dips["10p"] = 5.5 / 1.2
    write_all(tmp_path, dips, out_depth=1.0)
    code, figures, error = run(measure, tmp_path)
    assert code == 0, error
    assert figures["re_drv_10p_undamped_ohm"] == pytest.approx(0.5, abs=0.05)
    assert figures["re_min_twice_ohm"] == figures["re_drv_10p_damped_ohm"]


def test_estimate_moves_the_judged_strap(tmp_path, measure):
    write_all(tmp_path, out_depth=1.0)
    code, figures, error = run(measure, tmp_path, ["--estimate", "10p"])
    assert code == 0, error
    assert figures["re_min_twice_ohm"] == pytest.approx(6 - 4, abs=0.05)
    assert figures["re_min_twice_ohm"] == figures["re_drv_20p_damped_ohm"]


def test_short_sweep_is_judged_where_covered(tmp_path, measure):
    write_all(tmp_path)
    short = np.linspace(1e9, 150e9, 150)
    write_wrdata(tmp_path / "negres_out.txt", ("frequency", short), {"z": impedance(2.5, 100e9, short)})
    code, figures, error = run(measure, tmp_path)
    assert code == 0, error
    assert figures["re_out_ohm"] == pytest.approx(6 - 2.5, abs=0.05)
    assert figures["re_out_ghz"] == pytest.approx(100, abs=1)


# -----------------------------------------------------------------------------
# Inputs that must fail
# -----------------------------------------------------------------------------
def fails(measure, folder, extra=()):
    code, figures, error = run(measure, folder, extra)
    assert code != 0 and not figures
    return error


def test_missing_file_fails(tmp_path, measure):
    write_all(tmp_path)
    (tmp_path / "negres_drv_20p_damped.txt").unlink()
    assert "negres_drv_20p_damped" in fails(measure, tmp_path)
    write_all(tmp_path)
    (tmp_path / "negres_out.txt").unlink()
    assert "negres_out" in fails(measure, tmp_path)


def test_garbled_file_fails(tmp_path, measure):
    write_all(tmp_path)
    garble(tmp_path / "negres_out.txt", 100, "e+", "x+")
    assert "garbled" in fails(measure, tmp_path)


def test_real_column_fails(tmp_path, measure):
    write_all(tmp_path)
    write_wrdata(tmp_path / "negres_drv_5p_damped.txt", ("frequency", FREQUENCY), {"z": np.ones_like(FREQUENCY)})
    assert "complex" in fails(measure, tmp_path)


def test_too_few_points_in_range_fail(tmp_path, measure):
    write_all(tmp_path)
    sparse = np.concatenate((np.linspace(0.1e9, 0.9e9, 50), np.linspace(2e9, 300e9, 9)))
    write_wrdata(tmp_path / "negres_out.txt", ("frequency", sparse), {"z": impedance(3.0, 180e9, sparse)})
    assert "fewer than 10 points" in fails(measure, tmp_path)


def test_estimate_without_a_double_fails(tmp_path, measure):
    write_all(tmp_path)
    with pytest.raises(SystemExit):
        run(measure, tmp_path, ["--estimate", "30p"])
