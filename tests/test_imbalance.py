# =============================================================================
# test_imbalance.py  tests of output balance and per-sample quiescent power
# =============================================================================

import numpy as np
import pytest

from conftest import garble, write_wrdata
from meas import imbalance

# -----------------------------------------------------------------------------
# Bench outputs with known answers
# -----------------------------------------------------------------------------
ARGS = ["--freq-ghz", "60", "--from-ns", "2", "--to-ns", "4"]
START, STOP = 2e-9, 4e-9

# pin current, references and output stage current in the window, A
ICC    = 0.0284
IREF1  = 1.0e-3
IREF2  = 0.83e-3
IQ_OUT = 0.0203
VCC    = 2.4858


def write_balance(folder, ratio_db=0.4, skew_deg=3.0):
    frequency = np.linspace(50e9, 70e9, 41)
    out_n = 0.3 * np.exp(-1j * frequency / 1e10)
    ratio = 10 ** (ratio_db / 20) * np.exp(1j * np.radians(180 + skew_deg))
    write_wrdata(folder / "imb.txt", ("frequency", frequency),
                 {"out_p": out_n * ratio, "out_n": out_n})


def supply(time):
    # The pin current starts 20 % high and settles by 1.5 ns, so a mean taken
    # outside the window reads high.
    settle = np.where(time < 1.5e-9, 1.2 - 0.2 * time / 1.5e-9, 1.0)
    return {"vcc": np.full_like(time, VCC), "icc": ICC * settle,
            "iref1": np.full_like(time, IREF1), "iref2": np.full_like(time, IREF2),
            "iq_out": IQ_OUT * settle}


def write_supply(folder, columns=None, step=10e-12, end=4e-9):
    time = np.arange(0, end + step / 2, step)
    vectors = supply(time)
    for name, function in (columns or {}).items():
        if function is None:
            del vectors[name]
        else:
            vectors[name] = function(time)
    write_wrdata(folder / "imb_idle.txt", ("time", time), vectors)


def fails(measure, folder, argv=ARGS):
    code, figures, error = measure(imbalance.main, ["--dir", str(folder)] + argv)
    assert code != 0 and not figures
    return error


# -----------------------------------------------------------------------------
# Output balance
# -----------------------------------------------------------------------------
@pytest.mark.parametrize("ratio_db, skew_deg", [(0.4, 3.0), (-0.4, -3.0), (0.0, 0.0), (1.0, -7.0)])
def test_known_ratio(tmp_path, measure, ratio_db, skew_deg):
    write_balance(tmp_path, ratio_db, skew_deg)
    write_supply(tmp_path)
    code, figures, error = measure(imbalance.main, ["--dir", str(tmp_path)] + ARGS)
    assert code == 0, error
    assert figures["amp_db"] == pytest.approx(abs(ratio_db), abs=1e-4)
    assert figures["phase_deg"] == pytest.approx(abs(skew_deg), abs=1e-3)


def test_real_columns_fail(tmp_path, measure):
    frequency = np.linspace(50e9, 70e9, 41)
    write_wrdata(tmp_path / "imb.txt", ("frequency", frequency),
                 {"out_p": np.ones(41), "out_n": -np.ones(41)})
    write_supply(tmp_path)
    assert "complex" in fails(measure, tmp_path)


# -----------------------------------------------------------------------------
# Quiescent power
# -----------------------------------------------------------------------------
def test_known_power(tmp_path, measure):
    write_balance(tmp_path)
    write_supply(tmp_path)
    code, figures, error = measure(imbalance.main, ["--dir", str(tmp_path)] + ARGS)
    assert code == 0, error

    # A missing reference is 2 to 3 mW off, a doubled one as much again.
    expected = VCC * (ICC + IREF1 + IREF2) * 1e3
    assert figures["pdc_mw"] == pytest.approx(expected, rel=1e-6)
    assert abs(figures["pdc_mw"] - VCC * (ICC + IREF1) * 1e3) > 2
    assert figures["iq_out_ma"] == pytest.approx(IQ_OUT * 1e3, rel=1e-6)
    assert figures["icc_drift_pct"] == pytest.approx(0, abs=1e-9)


def test_small_drift_is_printed(tmp_path, measure):
    # a linear creep of 0.1 % over the window gives 0.05 % between its halves
    creep = {"icc": lambda t: ICC * (1 + 1e-3 * np.clip(t - START, 0, None) / (STOP - START))}
    write_balance(tmp_path)
    write_supply(tmp_path, creep)
    code, figures, error = measure(imbalance.main, ["--dir", str(tmp_path)] + ARGS)
    assert code == 0, error
    assert figures["icc_drift_pct"] == pytest.approx(0.05 / 1.00075, rel=1e-3)


def test_unsettled_supply_fails(tmp_path, measure):
    # a creep of 1 % over the window, 0.5 % between its halves
    creep = {"icc": lambda t: ICC * (1 + 1e-2 * np.clip(t - START, 0, None) / (STOP - START))}
    write_balance(tmp_path)
    write_supply(tmp_path, creep)
    assert "not settled" in fails(measure, tmp_path)


def test_missing_supply_file_fails(tmp_path, measure):
    write_balance(tmp_path)
    assert "imb_idle.txt" in fails(measure, tmp_path)


@pytest.mark.parametrize("column", ["vcc", "icc", "iref1", "iref2", "iq_out"])
def test_missing_column_fails(tmp_path, measure, column):
    write_balance(tmp_path)
    write_supply(tmp_path, {column: None})
    assert f"column {column} missing" in fails(measure, tmp_path)


def test_garbled_number_fails(tmp_path, measure):
    write_balance(tmp_path)
    write_supply(tmp_path)
    garble(tmp_path / "imb_idle.txt", 150, "e-02", "e-0x")
    assert "garbled" in fails(measure, tmp_path)


def test_short_transient_fails(tmp_path, measure):
    write_balance(tmp_path)
    write_supply(tmp_path, end=3e-9)
    assert "not covered" in fails(measure, tmp_path)


def test_reversed_output_current_fails(tmp_path, measure):
    write_balance(tmp_path)
    write_supply(tmp_path, {"iq_out": lambda t: np.full_like(t, -IQ_OUT)})
    assert "not positive" in fails(measure, tmp_path)


def test_reversed_pin_current_fails(tmp_path, measure):
    write_balance(tmp_path)
    write_supply(tmp_path, {"icc": lambda t: np.full_like(t, -ICC)})
    assert "not positive" in fails(measure, tmp_path)


def test_window_is_required(tmp_path, measure):
    write_balance(tmp_path)
    write_supply(tmp_path)
    with pytest.raises(SystemExit):
        imbalance.main(["--dir", str(tmp_path), "--freq-ghz", "60"])
