# =============================================================================
# test_pcomp.py  tests of compression and PAE
# =============================================================================

import numpy as np
import pytest
from scipy.optimize import brentq

from conftest import write_wrdata
from meas import pcomp

FREQUENCY = 60e9
LEVEL = 1e-9
START = 2e-9
LEVELS = 25
VSAT = 0.5
X0 = 0.05
VCC = 2.5


def uneven_time(stop, seed=1):
    steps = np.random.default_rng(seed).uniform(0.3e-12, 1.2e-12, int(stop / 0.6e-12))
    time = np.concatenate(([0.0], np.cumsum(steps)))
    return time[time <= stop + 2e-12]


def stepped(folder):
    """Differential sine with tanh envelope compression, unity small-signal voltage gain."""
    time = uneven_time(START + LEVELS * LEVEL)
    level = np.clip(np.floor((time - START) / LEVEL), 0, LEVELS - 1)
    x = X0 * 10 ** (level / 20)
    emf = x * VSAT
    late = (time - START - level * LEVEL) > 0.45e-9

    # the first part of each level carries a 3 dB higher drive, so a wrong window shows
    emf_now = np.where(late, emf, emf * 1.41)
    out = VSAT * np.tanh(emf_now / VSAT)
    carrier = np.sin(2 * np.pi * FREQUENCY * time + 0.3)
    icc = 0.02 + 0.0005 * level + 0.004 * np.sin(4 * np.pi * FREQUENCY * time)
    columns = {
        "es_p": emf_now / 2 * carrier, "es_n": -emf_now / 2 * carrier,
        "out_p": out / 2 * carrier, "out_n": -out / 2 * carrier,
        "icc": np.where(late, icc, 0.05), "iref1": np.full_like(time, 1e-3),
        "iref2": np.full_like(time, 2e-3), "vcc": np.full_like(time, VCC),
        "avg_vb": np.where(late, 0.8 + 0.01 * level, 0.0),
        "pk_swing": np.where(late, 0.9 + 0.01 * level, 2.0),
    }
    write_wrdata(folder / "pcomp.txt", ("time", time), columns)
    levels = X0 * 10 ** (np.arange(LEVELS) / 20)
    return levels, levels * VSAT


ARGS = ["--levels", str(LEVELS), "--level-ns", "1", "--start-ns", "2", "--freq-ghz", "60"]


def test_stepped_compression(tmp_path, measure):
    x, emf = stepped(tmp_path)
    code, figures, error = measure(pcomp.main, ["--dir", str(tmp_path)] + ARGS)
    assert code == 0, error

    # per level
    for k in range(LEVELS):
        pin = emf[k] ** 2 / 800
        pout = (VSAT * np.tanh(x[k])) ** 2 / 200
        assert figures[f"pin_l{k}_dbm"] == pytest.approx(10 * np.log10(pin * 1e3), abs=0.01)
        assert figures[f"pout_l{k}_dbm"] == pytest.approx(10 * np.log10(pout * 1e3), abs=0.01)
        assert figures[f"pdc_l{k}_mw"] == pytest.approx(VCC * (0.023 + 0.0005 * k) * 1e3, rel=1e-3)
        assert figures[f"vb_l{k}"] == pytest.approx(0.8 + 0.01 * k, abs=1e-3)
        assert figures[f"swing_l{k}"] == pytest.approx(0.9 + 0.01 * k, abs=1e-6)
    assert figures["gain_lin_db"] == pytest.approx(10 * np.log10(800 / 200 * (np.tanh(X0) / X0) ** 2), abs=0.01)

    # compression point
    target = 10 ** (-1 / 20) * np.tanh(X0) / X0
    x1 = brentq(lambda value: np.tanh(value) / value - target, 0.1, 2)
    pin1 = (x1 * VSAT) ** 2 / 800
    pout1 = (VSAT * np.tanh(x1)) ** 2 / 200
    assert figures["p1db_dbm"] == pytest.approx(10 * np.log10(pout1 * 1e3), abs=0.03)
    assert figures["pin_p1db_dbm"] == pytest.approx(10 * np.log10(pin1 * 1e3), abs=0.03)
    assert figures["psat_dbm"] == pytest.approx(figures[f"pout_l{LEVELS - 1}_dbm"])
    level = np.interp(10 * np.log10(pin1 * 1e3), [figures[f"pin_l{k}_dbm"] for k in range(LEVELS)],
                      np.arange(LEVELS))
    pdc = VCC * (0.023 + 0.0005 * level)
    assert figures["pae_p1db_pct"] == pytest.approx((pout1 - pin1) / pdc * 100, rel=0.01)


def test_never_compressed_fails_but_prints_levels(tmp_path, measure):
    stepped(tmp_path)
    args = ["--dir", str(tmp_path), "--levels", "5", "--level-ns", "1", "--start-ns", "2",
            "--freq-ghz", "60"]
    code, figures, error = measure(pcomp.main, args)
    assert code != 0 and "1 dB" in error
    assert "p1db_dbm" not in figures and "pin_l4_dbm" in figures


def test_missing_and_garbled_input(tmp_path, measure):
    code, figures, _ = measure(pcomp.main, ["--dir", str(tmp_path)] + ARGS)
    assert code != 0 and not figures
    stepped(tmp_path)
    text = (tmp_path / "pcomp.txt").read_text().splitlines()
    text[5000] = text[5000].replace("e-", "x-", 1)
    (tmp_path / "pcomp.txt").write_text("\n".join(text))
    code, figures, error = measure(pcomp.main, ["--dir", str(tmp_path)] + ARGS)
    assert code != 0 and not figures and "garbled" in error


def test_missing_column(tmp_path, measure):
    time = uneven_time(5e-9)
    write_wrdata(tmp_path / "pcomp.txt", ("time", time),
                 {name: np.sin(time) for name in ("es_p", "es_n", "out_p", "out_n", "icc", "vcc")})
    code, figures, error = measure(pcomp.main, ["--dir", str(tmp_path)] + ARGS)
    assert code != 0 and not figures and "iref1" in error
