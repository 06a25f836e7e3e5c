# =============================================================================
# test_detail.py  tests of the sweep detail figures
# =============================================================================

import numpy as np
import pytest

from conftest import write_wrdata
from meas import detail

STEP = 0.25e-12
END = 18e-9


def write_idle(folder, oscillating):
    time = np.arange(0, END + STEP, STEP)
    out = np.zeros_like(time)
    if oscillating:
        out = 0.5 * np.sin(2 * np.pi * 65e9 * time)
    # the supply rings at 2 GHz with a Q of 2 after each kick
    vcc = np.full_like(time, 2.4)
    for kick in detail.KICKS:
        after = np.clip(time - kick, 0, None)
        vcc += np.where(time > kick, 1e-3 * np.exp(-np.pi * 2e9 * after / 2) * np.sin(2 * np.pi * 2e9 * after), 0)
    write_wrdata(folder / "idle.txt", ("time", time),
                 {"r_out_d": out, "r_out_col_c": np.zeros_like(time), "vcc": vcc})


def test_quiet_idle(tmp_path, measure):
    write_idle(tmp_path, oscillating=False)
    code, figures, _ = measure(detail.main, [str(tmp_path)])
    assert code == 0
    assert figures["out_d_late_pp_mv"] == 0
    assert figures["vcc_late_ghz"] == pytest.approx(2.0, abs=0.3)
    # 40 dB takes ln(100) Q / (pi f), 1.47 ns, and the last crest above it lies within half a period
    assert 1.47 - 0.25 <= figures["vcc_settle_ns"] <= 1.47


def test_oscillating_idle(tmp_path, measure):
    write_idle(tmp_path, oscillating=True)
    code, figures, _ = measure(detail.main, [str(tmp_path)])
    assert figures["out_d_quiet_pp_mv"] == pytest.approx(1000, rel=1e-3)
    assert figures["out_d_late_ghz"] == pytest.approx(65, abs=0.3)


def test_band_below_one():
    frequency = np.linspace(1e9, 110e9, 219)
    k = np.where((frequency > 50e9) & (frequency < 70e9), -5.0, 100.0)
    low, high = detail.below_one(frequency, k)
    assert 50e9 < low < 51e9 and 69e9 < high < 70e9
    assert detail.below_one(frequency, np.full_like(frequency, 2.0)) is None


def test_no_run_folder(tmp_path, measure):
    code, _, error = measure(detail.main, [str(tmp_path)])
    assert code == 1
    assert "no sparam or idle run" in error
