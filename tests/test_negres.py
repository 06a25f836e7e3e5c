# =============================================================================
# test_negres.py  tests of the cascode-emitter real part
# =============================================================================

import numpy as np
import pytest

from conftest import write_wrdata
from meas import negres

FREQUENCY = np.linspace(1e9, 150e9, 150)


def write_all(folder, dip):
    # a 6 ohm floor with a dip whose depth follows the strap, per stage
    for stage, scale in (("drv", 1.0), ("out", 2.0)):
        for width in ("50u", "0.5u"):
            for strap in ("5p", "10p", "20p", "30p"):
                depth = dip[(stage, strap)] * (1.2 if width == "0.5u" else 1.0)
                real = 6 - depth * np.exp(-((FREQUENCY - 66e9) / 5e9) ** 2) * scale
                write_wrdata(folder / f"negres_{stage}_{strap}_{width}.txt", ("frequency", FREQUENCY),
                             {"z": real + 1j * FREQUENCY / 1e10})


DIPS = {(stage, strap): float(strap[:-1]) / 5 for stage in ("drv", "out") for strap in ("5p", "10p", "20p", "30p")}


def test_lowest_real_part(tmp_path, measure):
    write_all(tmp_path, DIPS)
    code, figures, error = measure(negres.main, ["--dir", str(tmp_path)])
    assert code == 0, error
    assert figures["re_drv_10p_damped_ohm"] == pytest.approx(6 - 2, abs=0.05)
    assert figures["re_out_10p_damped_ohm"] == pytest.approx(6 - 4, abs=0.05)
    assert figures["re_out_20p_undamped_ohm"] == pytest.approx(6 - 4 * 2 * 1.2, abs=0.1)
    assert figures["re_out_10p_damped_ghz"] == pytest.approx(66, abs=1)
    assert figures["re_min_twice_ohm"] == pytest.approx(2, abs=0.05)


def test_worst_stage_in_both_orders(tmp_path, measure):
    dips = dict(DIPS)
    dips[("drv", "10p")] = 5.5
    write_all(tmp_path, dips)
    code, figures, error = measure(negres.main, ["--dir", str(tmp_path)])
    assert code == 0, error
    assert figures["re_min_twice_ohm"] == pytest.approx(6 - 5.5, abs=0.05)
    assert figures["re_min_twice_ohm"] == figures["re_drv_10p_damped_ohm"]


def test_estimate_moves_the_judged_strap(tmp_path, measure):
    write_all(tmp_path, DIPS)
    code, figures, error = measure(negres.main, ["--dir", str(tmp_path), "--estimate", "10p"])
    assert code == 0, error
    assert figures["re_min_twice_ohm"] == pytest.approx(6 - 4 * 2, abs=0.05)


def test_missing_file_fails(tmp_path, measure):
    write_all(tmp_path, DIPS)
    (tmp_path / "negres_out_20p_50u.txt").unlink()
    code, figures, error = measure(negres.main, ["--dir", str(tmp_path)])
    assert code != 0 and not figures and "negres_out_20p_50u" in error


def test_real_column_fails(tmp_path, measure):
    write_all(tmp_path, DIPS)
    write_wrdata(tmp_path / "negres_drv_5p_50u.txt", ("frequency", FREQUENCY), {"z": np.ones_like(FREQUENCY)})
    code, figures, error = measure(negres.main, ["--dir", str(tmp_path)])
    assert code != 0 and not figures and "complex" in error
