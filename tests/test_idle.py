# =============================================================================
# test_idle.py  tests of quiescent power and ring-down
# =============================================================================

import numpy as np
import pytest

from conftest import garble, write_wrdata
from meas import idle
from meas.dcpower import dc_power

# -----------------------------------------------------------------------------
# Signals with known answers
# -----------------------------------------------------------------------------
STEP = 0.25e-12
END = 10e-9
KICKS = (3e-9, 6.5e-9)
NODES = ("drv_in_p", "cb2_p")


def args(window="3.5", kicks="drv_in_p:3,cb2_p:6.5"):
    return ["--from-ns", "0.5", "--to-ns", "2.5", "--kicks", kicks, "--window-ns", window]


def network(time):
    # 2.5 V across 100 ohm for icc, two 1 kohm legs for the references
    vcc = np.full_like(time, 2.5)
    return {"icc": vcc / 100, "iref1": vcc / 1000, "iref2": vcc / 1000, "vcc": vcc}


def ringing(time, kick, frequency, quality, amplitude=0.1):
    """A bias of 0.7 V, a 10 mV step and a ring of the given Q from the kick."""
    after = np.clip(time - kick, 0, None)
    decay = np.exp(-np.pi * frequency * after / quality)
    return 0.7 + np.where(time > kick, 0.01 + amplitude * decay
                          * np.sin(2 * np.pi * frequency * after), 0)


def nudge(time, kick):
    """Kicked node: 1 mV reached over 2 ps, then a 20 ps relaxation."""
    after = time - kick
    rise = np.clip(after / 2e-12, 0, 1)
    return 1e-3 * rise * np.exp(-np.clip(after - 2e-12, 0, None) / 20e-12)


def ring_time(frequency, quality):
    return np.log(100) * quality / (np.pi * frequency) * 1e9


def write_idle(folder, signals, step=STEP, kicked=NODES, supply=None):
    time = np.arange(0, END + step / 2, step)
    columns = dict(network(time))
    for name, function in (supply or {}).items():
        columns[name] = function(time)
    for node, kick in zip(NODES, KICKS):
        if node in kicked:
            columns[f"k_{node}"] = 0.9 + nudge(time, kick)
    for name, function in signals.items():
        columns[name] = function(time)
    write_wrdata(folder / "idle.txt", ("time", time), columns)


def both(function_first, function_second):
    """One signal ringing after each kick."""
    return lambda t: function_first(t) + function_second(t) - 0.7


# -----------------------------------------------------------------------------
# Quiescent power
# -----------------------------------------------------------------------------
def test_dc_power_counts_each_reference_once():
    time = np.linspace(0, 10e-9, 1001)
    data = dict(network(time), time=time)
    expected = 2.5 * (0.025 + 2 * 0.0025)
    assert dc_power(data, 2e-9, 8e-9) == pytest.approx(expected)
    assert dc_power(data, 2e-9, 8e-9) != pytest.approx(2.5 * (0.025 + 3 * 0.0025))


# -----------------------------------------------------------------------------
# Ring-down
# -----------------------------------------------------------------------------
def test_fast_decay_passes(tmp_path, measure):
    write_idle(tmp_path, {"r_mid_d": lambda t: ringing(t, KICKS[0], 60e9, 10)})
    code, figures, error = measure(idle.main, ["--dir", str(tmp_path)] + args())
    assert code == 0, error
    assert figures["pdc_mw"] == pytest.approx(2.5 * 0.03 * 1e3)
    assert figures["icc_ma"] == pytest.approx(25)
    assert figures["ringdown_ns"] == pytest.approx(ring_time(60e9, 10), rel=0.05)
    assert figures["ringdown_ns"] < 1
    assert figures["kick_drv_in_p_mv"] == pytest.approx(1, rel=0.01)
    assert figures["kick_cb2_p_mv"] == pytest.approx(1, rel=0.01)


def test_damped_ring(tmp_path, measure):
    frequency, quality = 20e9, 20
    write_idle(tmp_path, {
        "r_vb1": lambda t: ringing(t, KICKS[0], frequency, quality),
        "r_vb2": lambda t: ringing(t, KICKS[1], frequency, quality / 2),
    })
    code, figures, error = measure(idle.main, ["--dir", str(tmp_path)] + args())
    assert code == 0, error
    expected = ring_time(frequency, quality)
    assert figures["ringdown_vb1"] == pytest.approx(expected, rel=0.05)
    assert figures["ringdown_vb2"] == pytest.approx(expected / 2, rel=0.05)
    assert figures["ringdown_ns"] == figures["ringdown_vb1"]


def test_slow_differential_decay_reads_whole_window(tmp_path, measure):
    # a Q of 200 at 60 GHz needs 4.9 ns to fall 40 dB
    assert ring_time(60e9, 200) == pytest.approx(4.89, abs=0.01)
    write_idle(tmp_path, {"r_out_col_d": lambda t: ringing(t, KICKS[0], 60e9, 200)})
    code, figures, error = measure(idle.main, ["--dir", str(tmp_path)] + args(window="3"))
    assert code == 0, error
    assert figures["ringdown_ns"] == pytest.approx(3, abs=0.01)
    assert figures["ringdown_q"] == pytest.approx(200, rel=0.1)
    assert figures["ringdown_ghz"] == pytest.approx(60, rel=0.02)


def test_growing_tone_reads_whole_window(tmp_path, measure):
    # fast pulse, then a tone 55 dB down that grows with a Q of -150
    frequency = 60e9

    def signal(time):
        after = np.clip(time - KICKS[0], 0, None)
        pulse = 1e-3 * np.exp(-after / 5e-12) * (time > KICKS[0])
        tone = 1e-3 * 10 ** (-55 / 20) * np.exp(np.pi * frequency * after / 150) \
            * np.sin(2 * np.pi * frequency * after) * (time > KICKS[0])
        return 0.5 + pulse + tone

    write_idle(tmp_path, {"r_out_c": signal})
    code, figures, error = measure(idle.main, ["--dir", str(tmp_path)] + args(window="3"))
    assert code == 0, error
    assert figures["ringdown_ns"] == pytest.approx(3, abs=0.01)
    assert figures["ringdown_q"] == pytest.approx(-150, rel=0.1)


def test_steady_sine_reads_whole_window(tmp_path, measure):
    write_idle(tmp_path, {"r_vb1": lambda t: ringing(t, KICKS[0], 20e9, 1e12)})
    code, figures, error = measure(idle.main, ["--dir", str(tmp_path)] + args())
    assert code == 0, error
    assert figures["ringdown_ns"] == pytest.approx(3.5, abs=0.01)
    assert abs(figures["ringdown_q"]) > 1e3


def test_oscillation_before_the_kicks_reads_whole_window(tmp_path, measure):
    def signal(time):
        tone = 1e-3 * np.sin(2 * np.pi * 61e9 * time)
        return 0.5 + tone + ringing(time, KICKS[0], 60e9, 5) - 0.7

    write_idle(tmp_path, {"r_out_col_c": signal})
    code, figures, error = measure(idle.main, ["--dir", str(tmp_path)] + args())
    assert code == 0, error
    assert figures["ringdown_ns"] == pytest.approx(3.5, abs=0.01)


def test_fitted_q_of_known_decay(tmp_path, measure):
    write_idle(tmp_path, {"r_drv_in_d": lambda t: ringing(t, KICKS[1], 58e9, 30)})
    code, figures, error = measure(idle.main, ["--dir", str(tmp_path)] + args())
    assert code == 0, error
    assert figures["ringdown_ns"] == pytest.approx(ring_time(58e9, 30), rel=0.05)
    assert figures["ringdown_q"] == pytest.approx(30, rel=0.1)
    assert figures["ringdown_ghz"] == pytest.approx(58, rel=0.02)


@pytest.mark.parametrize("swap", [False, True])
def test_worst_signal_is_picked(tmp_path, measure, swap):
    slow = lambda t: ringing(t, KICKS[0], 60e9, 40)
    fast = lambda t: ringing(t, KICKS[0], 45e9, 15)
    first, second = (fast, slow) if swap else (slow, fast)
    write_idle(tmp_path, {"r_a": first, "r_b": second})
    code, figures, error = measure(idle.main, ["--dir", str(tmp_path)] + args())
    assert code == 0, error
    slow_name, fast_name = ("ringdown_b", "ringdown_a") if swap else ("ringdown_a", "ringdown_b")
    assert figures[slow_name] == pytest.approx(ring_time(60e9, 40), rel=0.05)
    assert figures[fast_name] == pytest.approx(ring_time(45e9, 15), rel=0.05)
    assert figures["ringdown_ns"] == figures[slow_name]
    assert figures["ringdown_q"] == pytest.approx(40, rel=0.1)
    assert figures["ringdown_ghz"] == pytest.approx(60, rel=0.02)


@pytest.mark.parametrize("swap", [False, True])
def test_worst_kick_is_picked(tmp_path, measure, swap):
    slow = (KICKS[1], 55e9, 35) if swap else (KICKS[0], 55e9, 35)
    fast = (KICKS[0], 62e9, 12) if swap else (KICKS[1], 62e9, 12)
    write_idle(tmp_path, {"r_out_in_d": both(lambda t: ringing(t, *slow),
                                             lambda t: ringing(t, *fast))})
    code, figures, error = measure(idle.main, ["--dir", str(tmp_path)] + args())
    assert code == 0, error
    assert figures["ringdown_ns"] == pytest.approx(ring_time(55e9, 35), rel=0.05)
    assert figures["ringdown_q"] == pytest.approx(35, rel=0.1)
    assert figures["ringdown_ghz"] == pytest.approx(55, rel=0.02)


@pytest.mark.parametrize("swap", [False, True])
def test_oscillation_reads_its_fundamental(tmp_path, measure, swap):
    # The kick lifts the 60 GHz swing, which then settles back to its level,
    # so the small 120 GHz harmonic has the flatter envelope of the two.
    frequency = 60e9

    def fundamental(time):
        after = np.clip(time - KICKS[0], 0, None)
        swing = 0.39 * (1 + np.exp(-after / 0.3e-9) * (time > KICKS[0]))
        return 0.6 + swing * np.sin(2 * np.pi * frequency * time)

    def harmonic(time):
        return 1.2 + 0.075 * np.sin(4 * np.pi * frequency * time + 0.4)

    names = ("r_out_col_c", "r_out_mid_d")
    first, second = (fundamental, harmonic) if swap else (harmonic, fundamental)
    write_idle(tmp_path, dict(zip(names, (first, second))))
    code, figures, error = measure(idle.main, ["--dir", str(tmp_path)] + args())
    assert code == 0, error
    assert figures["ringdown_out_col_c"] == pytest.approx(3.5, abs=0.01)
    assert figures["ringdown_out_mid_d"] == pytest.approx(3.5, abs=0.01)
    assert figures["ringdown_ns"] == pytest.approx(3.5, abs=0.01)
    assert figures["ringdown_ghz"] == pytest.approx(60, rel=0.01)


@pytest.mark.parametrize("swap", [False, True])
def test_longest_decay_beats_a_larger_one(tmp_path, measure, swap):
    # the shorter ring keeps the larger envelope over the late half of the window
    slow = lambda t: ringing(t, KICKS[0], 50e9, 40)
    fast = lambda t: ringing(t, KICKS[0], 65e9, 44, amplitude=2.0)
    first, second = (fast, slow) if swap else (slow, fast)
    write_idle(tmp_path, {"r_a": first, "r_b": second})
    code, figures, error = measure(idle.main, ["--dir", str(tmp_path)] + args())
    assert code == 0, error
    assert ring_time(65e9, 44) < 0.9 * ring_time(50e9, 40)
    assert figures["ringdown_ns"] == pytest.approx(ring_time(50e9, 40), rel=0.05)
    assert figures["ringdown_q"] == pytest.approx(40, rel=0.1)
    assert figures["ringdown_ghz"] == pytest.approx(50, rel=0.02)


# -----------------------------------------------------------------------------
# Inputs that must fail
# -----------------------------------------------------------------------------
def fails(measure, folder, argv=None):
    code, figures, error = measure(idle.main, ["--dir", str(folder)] + (argv or args()))
    assert code != 0 and not figures
    return error


def test_missing_file_fails(tmp_path, measure):
    assert "not found" in fails(measure, tmp_path)


def test_garbled_file_fails(tmp_path, measure):
    write_idle(tmp_path, {"r_vb1": lambda t: ringing(t, KICKS[0], 60e9, 10)})
    garble(tmp_path / "idle.txt", 400, "e-", "x-")
    assert "garbled" in fails(measure, tmp_path)


def test_no_ring_signal_fails(tmp_path, measure):
    write_idle(tmp_path, {})
    assert "r_" in fails(measure, tmp_path)


def test_missing_kicked_node_fails(tmp_path, measure):
    write_idle(tmp_path, {"r_vb1": lambda t: ringing(t, KICKS[0], 60e9, 10)},
               kicked=("drv_in_p",))
    assert "k_cb2_p" in fails(measure, tmp_path)


def test_kick_that_misses_its_node_fails(tmp_path, measure):
    write_idle(tmp_path, {"r_vb1": lambda t: ringing(t, KICKS[0], 60e9, 10)})
    # the first kick is declared 100 ps early, where its node is quiet
    assert "does not reach" in fails(measure, tmp_path, args(kicks="drv_in_p:2.9,cb2_p:6.5"))


def test_coarse_step_fails(tmp_path, measure):
    write_idle(tmp_path, {"r_vb1": lambda t: ringing(t, KICKS[0], 60e9, 10)}, step=1e-12)
    assert "step" in fails(measure, tmp_path)


def test_short_window_fails(tmp_path, measure):
    write_idle(tmp_path, {"r_vb1": lambda t: ringing(t, KICKS[0], 60e9, 10)})
    assert "shorter" in fails(measure, tmp_path, args(window="1.2"))


def test_overlapping_windows_fail(tmp_path, measure):
    write_idle(tmp_path, {"r_vb1": lambda t: ringing(t, KICKS[0], 60e9, 10)})
    assert "inside the window" in fails(measure, tmp_path, args(window="4"))


def test_unsettled_supply_is_printed(tmp_path, measure):
    # icc creeping by 5 % over the record, 0.5 % between the window halves
    creep = {"icc": lambda t: 0.025 * (1 + 0.05 * t / END)}
    write_idle(tmp_path, {"r_vb1": lambda t: ringing(t, KICKS[0], 60e9, 10)}, supply=creep)
    code, figures, error = measure(idle.main, ["--dir", str(tmp_path)] + args())
    assert code == 0, error
    # the mean of a linear creep over each half sits at the half's middle
    early = 1 + 0.05 * 1.0e-9 / END
    late = 1 + 0.05 * 2.0e-9 / END
    assert figures["icc_drift_pct"] == pytest.approx((late - early) / late * 100, rel=0.02)
    assert "ringdown_ns" in figures


