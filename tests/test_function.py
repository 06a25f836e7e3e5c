# =============================================================================
# test_function.py  tests of transient gain and spurs
# =============================================================================

import numpy as np
import pytest

from conftest import write_wrdata
from meas import function
from meas.cli import MeasError
from meas.spectrum import spur_dbc

FREQUENCY = 60e9
EMF = 0.063


def uneven_time(stop, seed=2):
    steps = np.random.default_rng(seed).uniform(0.3e-12, 0.6e-12, int(1.2 * stop / 0.45e-12))
    time = np.concatenate(([0.0], np.cumsum(steps)))
    return np.append(time[time < stop], stop)


def record(folder, stop=30e-9, on=16e-9, out=None, spur=None, common=None, collector=None):
    """Drive switched on at on; out(time) is the differential output amplitude."""
    time = uneven_time(stop)
    gate = time >= on
    carrier = np.sin(2 * np.pi * FREQUENCY * (time - on)) * gate
    amplitude = out(time) if out else 0.2
    diff = amplitude * carrier
    extra = np.zeros_like(time)
    if spur:
        extra = spur[0] * 0.2 * np.sin(2 * np.pi * spur[1] * time)
    mean = common(time) if common else np.zeros_like(time)
    col = collector(time) if collector else np.zeros_like(time)
    write_wrdata(folder / "function.txt", ("time", time),
                 {"es_p": EMF / 2 * carrier, "es_n": -EMF / 2 * carrier,
                  "out_p": (diff + extra) / 2 + mean, "out_n": -(diff + extra) / 2 + mean,
                  "col_p": 2.5 + col, "col_n": 2.5 + col})


ARGS = ["--end-ns", "30", "--window-ns", "1", "--gap-ns", "10", "--freq-ghz", "60",
        "--drive-ns", "16", "--settle-ns", "1"]


def test_gain_and_windows(tmp_path, measure):
    record(tmp_path, out=lambda t: np.where(t > 24.5e-9, 0.2, 0.1))
    code, figures, error = measure(function.main, ["--dir", str(tmp_path)] + ARGS)
    assert code != 0 and "carrier moves" in error
    record(tmp_path)
    code, figures, error = measure(function.main, ["--dir", str(tmp_path)] + ARGS)
    assert code == 0, error
    expected = 10 * np.log10((0.2 ** 2 / 200) / (EMF ** 2 / 800))
    assert figures["gain_db"] == pytest.approx(expected, abs=0.01)
    assert figures["gain_delta_db"] == pytest.approx(0, abs=0.01)


def test_gated_clean_tone_reads_no_spur(tmp_path, measure):
    record(tmp_path)
    code, figures, error = measure(function.main, ["--dir", str(tmp_path)] + ARGS)
    assert code == 0, error
    assert figures["spur_dbc"] < -60


def test_record_across_the_gate_is_refused():
    time = uneven_time(30e-9)
    tone = np.sin(2 * np.pi * FREQUENCY * (time - 16e-9)) * (time >= 16e-9)
    with pytest.raises(MeasError, match="not steady"):
        spur_dbc(time, tone, {"diff": tone}, FREQUENCY, 14e-9, 30e-9)


def test_spur_beside_the_carrier(tmp_path, measure):
    record(tmp_path, spur=(10 ** (-30 / 20), 58.2e9))
    code, figures, error = measure(function.main, ["--dir", str(tmp_path)] + ARGS)
    assert code == 0, error
    assert figures["spur_dbc"] == pytest.approx(-30, abs=0.3)
    assert figures["spur_ghz"] == pytest.approx(58.2, abs=0.1)


def test_harmonic_is_no_spur(tmp_path, measure):
    record(tmp_path, spur=(10 ** (-20 / 20), 120e9))
    code, figures, error = measure(function.main, ["--dir", str(tmp_path)] + ARGS)
    assert code == 0, error
    assert figures["spur_dbc"] < -60


def test_common_mode_line_is_caught_in_both_orders(tmp_path, measure):
    # a 59.1 GHz line in the output mean and a weaker one at 45 GHz in the collector mean
    record(tmp_path, common=lambda t: 0.2 * 10 ** (-25 / 20) * np.sin(2 * np.pi * 59.1e9 * t),
           collector=lambda t: 0.2 * 10 ** (-35 / 20) * np.sin(2 * np.pi * 45e9 * t))
    code, figures, error = measure(function.main, ["--dir", str(tmp_path)] + ARGS)
    assert code == 0, error
    assert figures["spur_mean_dbc"] == pytest.approx(-25, abs=0.3)
    assert figures["spur_col_dbc"] == pytest.approx(-35, abs=0.3)
    assert figures["spur_dbc"] == figures["spur_mean_dbc"]
    assert figures["spur_diff_dbc"] < -60
    record(tmp_path, common=lambda t: 0.2 * 10 ** (-35 / 20) * np.sin(2 * np.pi * 59.1e9 * t),
           collector=lambda t: 0.2 * 10 ** (-25 / 20) * np.sin(2 * np.pi * 45e9 * t))
    code, figures, error = measure(function.main, ["--dir", str(tmp_path)] + ARGS)
    assert code == 0, error
    assert figures["spur_dbc"] == figures["spur_col_dbc"] == pytest.approx(-25, abs=0.3)
    assert figures["spur_ghz"] == pytest.approx(45, abs=0.1)


def test_window_outside_data(tmp_path, measure):
    record(tmp_path, stop=20e-9)
    code, figures, error = measure(function.main, ["--dir", str(tmp_path)] + ARGS)
    assert code != 0 and not figures and "covered" in error


def test_early_window_before_drive_fails(tmp_path, measure):
    record(tmp_path)
    args = list(ARGS)
    args[args.index("--drive-ns") + 1] = "20"
    code, figures, error = measure(function.main, ["--dir", str(tmp_path)] + args)
    assert code != 0 and not figures and "early gain window" in error


def test_missing_collector_column(tmp_path, measure):
    time = uneven_time(5e-9)
    write_wrdata(tmp_path / "function.txt", ("time", time),
                 {name: np.sin(time) for name in ("es_p", "es_n", "out_p", "out_n", "col_p")})
    code, figures, error = measure(function.main, ["--dir", str(tmp_path)] + ARGS)
    assert code != 0 and not figures and "col_n" in error
