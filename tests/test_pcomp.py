# =============================================================================
# test_pcomp.py  tests of compression, PAE, stress and spurs
# =============================================================================

import re
from pathlib import Path

import numpy as np
import pytest
from scipy.optimize import brentq

from conftest import write_wrdata
from meas import pcomp

ROOT = Path(__file__).resolve().parent.parent
FREQUENCY = 60e9
LEVEL = 1e-9
START = 2e-9
LEVELS = 25
VSAT = 0.5
X0 = 0.05
VCC = 2.5
HOLD = 8.5e-9


def uneven_time(stop, seed=1):
    steps = np.random.default_rng(seed).uniform(0.3e-12, 1.2e-12, int(stop / 0.6e-12))
    time = np.concatenate(([0.0], np.cumsum(steps)))
    return time[time <= stop + 2e-12]


# Writing a record takes seconds, so each variant is written once a session.
RECORDS = {}


def stepped(folder, hold=HOLD, lines=(), drop=(), excursions=(), scale=None, ripple=None, zero=()):
    """Differential sine with tanh envelope compression, unity small-signal voltage gain."""
    key = (hold, lines, drop, excursions, scale, ripple, zero)
    if key not in RECORDS:
        write_record(folder, *key)
        RECORDS[key] = (folder / "pcomp.txt").read_bytes()
    (folder / "pcomp.txt").write_bytes(RECORDS[key])
    levels = X0 * 10 ** (np.arange(LEVELS) / 20)
    return levels, levels * VSAT


def write_record(folder, hold, lines, drop, excursions, scale, ripple, zero):
    time = uneven_time(START + LEVELS * LEVEL + hold)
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
    columns.update(nodes(time, level, late))
    columns.update(stress_columns(time, level, late, excursions, scale, ripple))
    for name in zero:
        columns[name] = np.zeros_like(time)

    # lines of the spur tests, under the held top level only
    held = time > START + LEVELS * LEVEL
    for name, frequency, dbc in lines:
        amplitude = VSAT * np.tanh(X0 * 10 ** ((LEVELS - 1) / 20)) * 10 ** (dbc / 20)
        line = np.where(held, amplitude * np.sin(2 * np.pi * frequency * time + 1.1), 0.0)
        if name == "diff":
            columns["out_p"] = columns["out_p"] + line / 2
            columns["out_n"] = columns["out_n"] - line / 2
        elif name == "mean":
            columns["out_p"] = columns["out_p"] + line
            columns["out_n"] = columns["out_n"] + line
        else:
            columns["out_col_p"] = columns["out_col_p"] + line
            columns["out_col_n"] = columns["out_col_n"] + line

    for name in drop:
        del columns[name]
    write_wrdata(folder / "pcomp.txt", ("time", time), columns)


# -----------------------------------------------------------------------------
# Driver and output-stage nodes with known swings
# -----------------------------------------------------------------------------
# Every node is a DC value plus a 60 GHz sine, so each VCE and VCB peak is the
# DC difference plus the magnitude of the phasor difference. The p and n sides
# and the output cells take turns at the worst value from level to level.
def sine(time, amplitude, phase):
    return amplitude * np.sin(2 * np.pi * FREQUENCY * time + phase)


def swings(k):
    base = 0.02 * 10 ** (k / 20)
    drive = {"base": base, "col": 8 * base / (1 + 0.02 * k),
             "a_p": 0.10 + 0.01 * k if k % 2 == 0 else 0.05,
             "a_n": 0.05 if k % 2 == 0 else 0.12 + 0.01 * k,
             "hot": ("p", 3) if k % 2 == 0 else ("n", 2), "g_hot": 0.25 + 0.005 * k,
             "out": 0.4 + 0.05 * k,
             "cb1_p": 1.56 - 0.002 * k, "cb1_n": 1.55 - 0.002 * k,
             "cb2_p": 1.43 - 0.001 * k - 0.01 * (k % 2), "cb2_n": 1.42 - 0.001 * k + 0.01 * (k % 2)}
    return drive


def cell(drive, side, number, early):
    if (side, number) == drive["hot"]:
        return drive["g_hot"] * (1.2 if early else 1.0)
    return 0.05 + 0.01 * number


def nodes(time, level, late):
    k = level.astype(int)
    table = [swings(value) for value in range(LEVELS)]
    drive = {name: np.array([row[name] for row in table])[k] for name in table[0] if name != "hot"}
    hot_side = np.array([row["hot"][0] for row in table])[k]
    hot_number = np.array([row["hot"][1] for row in table])[k]
    base = np.where(late, drive["base"], 1.3 * drive["base"])
    collector = np.where(late, drive["col"], 0.7 * drive["col"])
    columns = {"tap3": np.where(late, VCC - (0.002 + 0.0005 * k), VCC - 0.05),
               "i_out": np.where(late, 0.010 + 0.0004 * k, 0.03), "i_drv": 0.008 + 0.0002 * k}
    i0, i1 = currents(k)
    boost = np.where(late, 1.0, 1.5)
    columns["icol_p"] = boost * (i0 + sine(time, i1, 0.7))
    columns["icol_n"] = boost * (i0 - sine(time, i1, 0.7))
    for side, sign in (("p", 1), ("n", -1)):
        columns[f"drv_base_{side}"] = 0.9 + sign * sine(time, base / 2, 0.3)
        columns[f"drv_ex_{side}"] = np.full_like(time, 0.05)
        columns[f"drv_mid_{side}"] = 0.75 + sine(time, drive[f"a_{side}"], 1.0)
        columns[f"drv_col_{side}"] = 2.4 + sign * sine(time, collector / 2, 2.0)
        columns[f"out_base_{side}"] = np.full_like(time, 0.85)
        columns[f"out_col_{side}"] = 2.3 + sign * sine(time, drive["out"] / 2, 2.5)
        for name in ("cb1", "cb2"):
            columns[f"{name}_{side}"] = drive[f"{name}_{side}"]
        for number in (1, 2, 3):
            hot = (hot_side == side) & (hot_number == number)
            amplitude = np.where(hot, np.where(late, 1.0, 1.2) * drive["g_hot"], 0.05 + 0.01 * number)
            columns[f"out_ex_{side}{number}"] = np.full_like(time, 0.01)
            columns[f"out_mid_{side}{number}"] = 0.65 + sine(time, amplitude, 0.5)
    return columns


def currents(k):
    return 0.005 + 0.0005 * k, 0.004 + 0.0006 * k


# -----------------------------------------------------------------------------
# Bias and switch nets and every base current
# -----------------------------------------------------------------------------
# The nets that only the stress table reads are numbered in name order, and
# net i sits at 0.2 + 0.15 i V, rising 2 i mV a level. In the window of each
# level every RF device draws 10 uA less 0.2 uA a level, and bias class j a
# steady 1 + 0.5 j uA. Before the window every base current is -20 uA, so a
# wrong window shows, and its step at each window's end moves a mean by a few
# hundredths of a microampere. An excursion holds one device's base current
# at a value through a level, and a ripple adds a 60 GHz sine of zero mean.
EARLY_IB_UA = -20.0


def bias_nets():
    own = set(pcomp.COLUMNS) | {pcomp.GROUND}
    return sorted({net for role, devices in pcomp.STRESS.values() if role != pcomp.RF
                   for device in devices for net in device[1:]} - own)


def classes_of(role):
    return [name for name, (kind, _) in pcomp.STRESS.items() if kind == role]


def net_value(name, k, scale=None):
    if name == pcomp.GROUND:
        return 0.0
    if name == "vcc":
        return VCC
    index = bias_nets().index(name)
    value = 0.2 + 0.15 * index + 0.002 * index * k
    return value * (scale[1] if scale and scale[0] == name else 1)


def steady_ib_ua(name, k):
    if pcomp.STRESS[name][0] == pcomp.RF:
        return 10 - 0.2 * k
    return 1 + 0.5 * classes_of(pcomp.BIAS).index(name)


def stress_columns(time, level, late, excursions=(), scale=None, ripple=None):
    k = level.astype(int)
    columns = {name: net_value(name, k, scale) + 0 * time for name in bias_nets()}
    for name, (role, devices) in pcomp.STRESS.items():
        if role == pcomp.SWITCH:
            continue
        for instance, *_ in devices:
            columns[pcomp.base_current(instance)] = np.where(late, steady_ib_ua(name, k), EARLY_IB_UA) * 1e-6
    for instance, at_level, value_ua in excursions:
        column = pcomp.base_current(instance)
        columns[column] = np.where(k == at_level, value_ua * 1e-6, columns[column])
    if ripple:
        instance, at_level, amplitude_ua = ripple
        column = pcomp.base_current(instance)
        columns[column] = columns[column] + np.where(k == at_level, sine(time, amplitude_ua * 1e-6, 0.4), 0)
    return columns


def expected_bias(name, k, scale=None):
    """Peak VCE and VCB of a bias class, or VDS and VGS of a switch, at level k."""
    role, devices = pcomp.STRESS[name]
    value = lambda net: net_value(net, k, scale)
    if role == pcomp.SWITCH:
        return (max(value(drain) - value(source) for _, drain, _, source in devices),
                max(value(gate) - value(source) for _, _, gate, source in devices))
    return (max(value(collector) - value(emitter) for _, collector, _, emitter in devices),
            max(value(collector) - value(base) for _, collector, base, _ in devices))


def expected_stress(k):
    drive = swings(k)
    rotate = lambda amplitude, phase: amplitude * np.exp(1j * phase)
    figures = {}

    # driver, early and late parts of the level
    lower, cascode_vce, cascode_vcb = [], [], []
    for side, sign in (("p", 1), ("n", -1)):
        a = drive[f"a_{side}"]
        for base in (drive["base"], 1.3 * drive["base"]):
            lower.append(-0.15 + abs(rotate(a, 1.0) - sign * rotate(base / 2, 0.3)))
        for collector in (drive["col"], 0.7 * drive["col"]):
            cascode_vce.append(abs(sign * rotate(collector / 2, 2.0) - rotate(a, 1.0)))
        cascode_vcb.append(2.4 - drive[f"cb1_{side}"] + drive["col"] / 2)
    widest = max(drive["a_p"], drive["a_n"])
    figures["drv_lo"] = (0.70 + widest, 0.70 - widest, max(lower))
    figures["drv_cas"] = (1.65 + max(cascode_vce), 1.65 - max(cascode_vce), max(cascode_vcb))

    # output stage
    g_max = 1.2 * drive["g_hot"]
    cascode_vce, cascode_vcb = [], []
    for side, sign in (("p", 1), ("n", -1)):
        for number in (1, 2, 3):
            for early in (False, True):
                g = cell(drive, side, number, early)
                cascode_vce.append(abs(sign * rotate(drive["out"] / 2, 2.5) - rotate(g, 0.5)))
        cascode_vcb.append(2.3 - drive[f"cb2_{side}"] + drive["out"] / 2)
    figures["out_lo"] = (0.64 + g_max, 0.64 - g_max, -0.2 + g_max)
    figures["out_cas"] = (1.65 + max(cascode_vce), 1.65 - max(cascode_vce), max(cascode_vcb))
    return figures


CELLS = ["--pitch-um", "13", "--stack-um", "8.5", "--halves-um", "60"]
ARGS = ["--levels", str(LEVELS), "--level-ns", "1", "--start-ns", "2", "--freq-ghz", "60"] + CELLS + ["--temp-c", "125"]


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
            "--freq-ghz", "60", "--temp-c", "125"] + CELLS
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


def test_missing_node_column(tmp_path, measure):
    stepped(tmp_path, drop=("out_mid_n3",))
    code, figures, error = measure(pcomp.main, ["--dir", str(tmp_path)] + ARGS)
    assert code != 0 and not figures and "out_mid_n3" in error


# stress, driver, tap and cascode bases
def test_stress_driver_and_bias(tmp_path, measure):
    stepped(tmp_path)
    code, figures, error = measure(pcomp.main, ["--dir", str(tmp_path)] + ARGS)
    assert code == 0, error

    # a sampled sine can read up to 2.6 % of its amplitude low at 1.2 ps steps
    worst_vce, worst_vcb = -np.inf, -np.inf
    for k in range(LEVELS):
        for name, (vce_pk, vce_mn, vcb_pk) in expected_stress(k).items():
            assert figures[f"vce_{name}_pk_l{k}"] == pytest.approx(vce_pk, abs=0.03)
            assert figures[f"vce_{name}_mn_l{k}"] == pytest.approx(vce_mn, abs=0.03)
            assert figures[f"vcb_{name}_pk_l{k}"] == pytest.approx(vcb_pk, abs=0.03)
            worst_vce, worst_vcb = max(worst_vce, vce_pk), max(worst_vcb, vcb_pk)
    assert figures["bvceo_margin_v"] == pytest.approx(1.4 - worst_vce, abs=0.03)
    assert figures["bvcbo_margin_v"] == pytest.approx(3.8 - worst_vcb, abs=0.03)
    cascode = max(expected_stress(k)["out_cas"][2] for k in range(LEVELS))
    assert figures["bvcbo_margin_out_cas_v"] == pytest.approx(3.8 - cascode, abs=0.03)

    # each RF class over every level, base currents in the level's window
    for name in expected_stress(0):
        assert figures[f"pk_vce_{name}_v"] == pytest.approx(max(expected_stress(k)[name][0] for k in range(LEVELS)), abs=0.03)
        assert figures[f"pk_vcb_{name}_v"] == pytest.approx(max(expected_stress(k)[name][2] for k in range(LEVELS)), abs=0.03)
        for k in range(LEVELS):
            assert figures[f"ib_{name}_mn_l{k}_ua"] == pytest.approx(10 - 0.2 * k, abs=0.05)
        assert figures[f"min_ib_{name}_ua"] == pytest.approx(10 - 0.2 * (LEVELS - 1), abs=0.05)

    # the rating is the highest level up to which every peak VCB stays below BVCBO
    levels_vcb = [max(stress[2] for stress in expected_stress(k).values()) for k in range(LEVELS)]
    held = [k for k in range(LEVELS) if max(levels_vcb[:k + 1]) < 3.8]
    assert held, "the synthetic levels must hold at the first level"
    assert figures["pin_rated_dbm"] == pytest.approx(figures[f"pin_l{held[-1]}_dbm"], abs=1e-9)

    # driver swing and compression against the first level
    for k in range(LEVELS):
        drive = swings(k)
        assert figures[f"drv_swing_l{k}"] == pytest.approx(drive["col"], rel=1e-3)
        assert figures[f"drv_comp_l{k}_db"] == pytest.approx(-20 * np.log10(1 + 0.02 * k), abs=0.01)
        assert figures[f"tap3_drop_l{k}_mv"] == pytest.approx(2 + 0.5 * k, abs=0.05)
        for name in ("cb1_p", "cb1_n", "cb2_p", "cb2_n"):
            assert figures[f"{name}_l{k}_v"] == pytest.approx(drive[name], abs=1e-4)
    assert figures["drv_comp_l24_db"] < -3

    # the undriven stretch carries the early current of the fixture
    assert figures["icc_idle_ma"] == pytest.approx(50, abs=1e-3)
    assert figures["iout_idle_ma"] == pytest.approx(30, abs=1e-3)
    assert figures["idle_drift_pct"] == pytest.approx(0, abs=1e-6)
    assert figures["spur_dbc"] < -80


def test_collectors_and_supply_split(tmp_path, measure):
    stepped(tmp_path)
    code, figures, error = measure(pcomp.main, ["--dir", str(tmp_path)] + ARGS)
    assert code == 0, error
    ratio = []
    for k in range(LEVELS):
        i0, i1 = currents(k)
        ratio.append(i1 / i0)
        assert figures[f"col_swing_l{k}_v"] == pytest.approx(swings(k)["out"], rel=1e-3)
        assert figures[f"col_i1_l{k}_ma"] == pytest.approx(i1 * 1e3, rel=1e-3)
        assert figures[f"col_i0_l{k}_ma"] == pytest.approx(i0 * 1e3, rel=1e-3)
        assert figures[f"col_i1_i0_l{k}"] == pytest.approx(i1 / i0, rel=1e-3)
        assert figures[f"iout_l{k}_ma"] == pytest.approx(10 + 0.4 * k, abs=0.03)
        assert figures[f"idrv_l{k}_ma"] == pytest.approx(8 + 0.2 * k, abs=0.01)
        assert figures[f"iother_l{k}_ma"] == pytest.approx(23 + 0.5 * k - 18 - 0.6 * k, abs=0.06)

    # at the compression point, between the two levels around it
    level = np.interp(figures["pin_p1db_dbm"], [figures[f"pin_l{k}_dbm"] for k in range(LEVELS)],
                      np.arange(LEVELS))
    assert 5 < level < LEVELS - 1
    assert figures["iout_p1db_ma"] == pytest.approx(10 + 0.4 * level, abs=0.03)
    assert figures["idrv_p1db_ma"] == pytest.approx(8 + 0.2 * level, abs=0.01)
    assert figures["col_i1_i0_p1db"] == pytest.approx(np.interp(level, np.arange(LEVELS), ratio), rel=1e-3)
    assert figures["col_swing_p1db_v"] == pytest.approx(0.4 + 0.05 * level, rel=1e-3)

    # the hot cell's lower device at its negative peak, 0.64 V less its swing
    assert figures["out_lo_vce_min_p1db_v"] == pytest.approx(0.64 - 0.25 - 0.005 * level, abs=0.012)


def test_idle_drift_sign():
    time = np.linspace(0, 3e-9, 3001)
    data = {"time": time, "icc": 0.02 + 0.001 * time / 1e-9, "i_out": 0.012 + 0.0 * time}
    figures = dict(pcomp.idle(data, 3e-9))
    assert figures["icc_idle_ma"] == pytest.approx(22.75, abs=1e-6)
    assert figures["iout_idle_ma"] == pytest.approx(12, abs=1e-6)
    assert figures["idle_drift_pct"] == pytest.approx((22.75 - 20.25) / 22.75 * 100, abs=1e-4)
    with pytest.raises(pcomp.MeasError):
        pcomp.idle(data, 0.8e-9)


# spurs under the held top level
@pytest.mark.parametrize("lines, worst, ghz", [
    ((("diff", 47.3e9, -45), ("col", 31.0e9, -38), ("mean", 83.7e9, -42)), -38, 31.0),
    ((("diff", 47.3e9, -30), ("col", 31.0e9, -50), ("mean", 83.7e9, -42)), -30, 47.3),
])
def test_spurs(tmp_path, measure, lines, worst, ghz):
    # a harmonic, a line below 1 GHz and one above 200 GHz lie outside the search
    ignored = (("diff", 120e9, -15), ("diff", 0.3e9, -10), ("diff", 230e9, -10))
    stepped(tmp_path, lines=lines + ignored)
    code, figures, error = measure(pcomp.main, ["--dir", str(tmp_path)] + ARGS)
    assert code == 0, error
    for name, _, dbc in lines:
        assert figures[f"spur_{name}_dbc"] == pytest.approx(dbc, abs=1)
    assert figures["spur_dbc"] == pytest.approx(worst, abs=1)
    assert figures["spur_ghz"] == pytest.approx(ghz, abs=0.15)


def test_short_hold_fails_but_prints(tmp_path, measure):
    stepped(tmp_path, hold=2e-9)
    code, figures, error = measure(pcomp.main, ["--dir", str(tmp_path)] + ARGS)
    assert code != 0 and "too short" in error
    assert "p1db_dbm" in figures and "spur_dbc" not in figures


# -----------------------------------------------------------------------------
# Bias devices and enable switches
# -----------------------------------------------------------------------------
def test_bias_and_switch_stress(tmp_path, measure):
    stepped(tmp_path)
    code, figures, error = measure(pcomp.main, ["--dir", str(tmp_path)] + ARGS)
    assert code == 0, error

    bias = classes_of(pcomp.BIAS)
    for name in bias:
        for k in range(LEVELS):
            vce, vcb = expected_bias(name, k)
            assert figures[f"vce_{name}_pk_l{k}"] == pytest.approx(vce, abs=1e-9)
            assert figures[f"vcb_{name}_pk_l{k}"] == pytest.approx(vcb, abs=1e-9)
            assert figures[f"ib_{name}_mn_l{k}_ua"] == pytest.approx(steady_ib_ua(name, k), abs=0.05)
        assert figures[f"pk_vce_{name}_v"] == pytest.approx(max(expected_bias(name, k)[0] for k in range(LEVELS)))
        assert figures[f"pk_vcb_{name}_v"] == pytest.approx(max(expected_bias(name, k)[1] for k in range(LEVELS)))
        assert figures[f"min_ib_{name}_ua"] == pytest.approx(steady_ib_ua(name, 0), abs=0.05)
    highest = max(bias, key=lambda name: figures[f"pk_vce_{name}_v"])
    assert figures["bias_vce_max_v"] == pytest.approx(max(expected_bias(highest, k)[0] for k in range(LEVELS)))
    assert figures["bias_ib_min_ua"] == pytest.approx(1.0, abs=0.05)
    notes = [line for line in error.splitlines() if line.startswith("note: ")]
    assert notes[0].endswith(f"V in {highest}") and notes[1].endswith(f"uA in {bias[0]}")

    # the switches over the whole record, against 3.3 V
    switches = classes_of(pcomp.SWITCH)
    assert switches
    for name in switches:
        assert figures[f"pk_vds_{name}_v"] == pytest.approx(max(expected_bias(name, k)[0] for k in range(LEVELS)))
        assert figures[f"pk_vgs_{name}_v"] == pytest.approx(max(expected_bias(name, k)[1] for k in range(LEVELS)))
    assert figures["hv_vds_margin_v"] == pytest.approx(3.3 - max(figures[f"pk_vds_{name}_v"] for name in switches))
    assert figures["hv_vgs_margin_v"] == pytest.approx(3.3 - max(figures[f"pk_vgs_{name}_v"] for name in switches))

    # the bias devices stay out of the RF margins and the rating
    rf = [expected_stress(k) for k in range(LEVELS)]
    assert figures["bvceo_margin_v"] == pytest.approx(1.4 - max(row[0] for level in rf for row in level.values()), abs=0.03)


@pytest.mark.parametrize("order", [(-3.0, -2.0), (-2.0, -3.0)])
def test_least_base_current_in_a_class(tmp_path, measure, order):
    first, second = (instance for instance, *_ in pcomp.STRESS["drv_cas"][1])
    stepped(tmp_path, excursions=((first, 5, order[0]), (second, 9, order[1])))
    code, figures, error = measure(pcomp.main, ["--dir", str(tmp_path)] + ARGS)
    assert code == 0, error
    assert figures["ib_drv_cas_mn_l5_ua"] == pytest.approx(order[0], abs=0.05)
    assert figures["ib_drv_cas_mn_l9_ua"] == pytest.approx(order[1], abs=0.05)
    assert figures["min_ib_drv_cas_ua"] == pytest.approx(-3.0, abs=0.05)
    assert figures["ib_drv_cas_mn_l6_ua"] == pytest.approx(10 - 0.2 * 6, abs=0.05)


@pytest.mark.parametrize("order", [(-0.6, -0.4), (-0.4, -0.6)])
def test_least_bias_base_current_names_its_class(tmp_path, measure, order):
    driver, output = pcomp.STRESS["drv_stk"][1][0][0], pcomp.STRESS["out_stk"][1][0][0]
    stepped(tmp_path, excursions=((driver, 3, order[0]), (output, 11, order[1])))
    code, figures, error = measure(pcomp.main, ["--dir", str(tmp_path)] + ARGS)
    assert code == 0, error
    assert figures["min_ib_drv_stk_ua"] == pytest.approx(order[0], abs=0.05)
    assert figures["min_ib_out_stk_ua"] == pytest.approx(order[1], abs=0.05)
    assert figures["bias_ib_min_ua"] == pytest.approx(-0.6, abs=0.05)
    worst = "drv_stk" if order[0] < order[1] else "out_stk"
    note = next(line for line in error.splitlines() if "least bias base current" in line)
    assert note.endswith(f"uA in {worst}")


def test_ripple_on_a_base_current_is_no_reversal(tmp_path, measure):
    # a 100 uA charge-current ripple of zero mean leaves the steady 1 uA
    instance = pcomp.STRESS[classes_of(pcomp.BIAS)[0]][1][0][0]
    stepped(tmp_path, ripple=(instance, 7, 100.0))
    code, figures, error = measure(pcomp.main, ["--dir", str(tmp_path)] + ARGS)
    assert code == 0, error
    assert figures[f"ib_{classes_of(pcomp.BIAS)[0]}_mn_l7_ua"] == pytest.approx(1.0, abs=0.05)


def test_doubled_voltage_shows(tmp_path, measure):
    name = next(name for name in classes_of(pcomp.BIAS)
                if all(emitter == pcomp.GROUND for *_, emitter in pcomp.STRESS[name][1]))
    collector = pcomp.STRESS[name][1][0][1]
    stepped(tmp_path)
    _, plain, _ = measure(pcomp.main, ["--dir", str(tmp_path)] + ARGS)
    stepped(tmp_path, scale=(collector, 2.0))
    code, doubled, error = measure(pcomp.main, ["--dir", str(tmp_path)] + ARGS)
    assert code == 0, error
    assert doubled[f"pk_vce_{name}_v"] == pytest.approx(2 * plain[f"pk_vce_{name}_v"], rel=1e-9)
    assert doubled[f"vce_{name}_pk_l4"] == pytest.approx(2 * plain[f"vce_{name}_pk_l4"], rel=1e-9)
    assert doubled[f"pk_vcb_{name}_v"] == pytest.approx(max(expected_bias(name, k, (collector, 2.0))[1]
                                                            for k in range(LEVELS)))


def small_record(drop=(), zero=()):
    """Every column of the stress table over 11 points, each at 1."""
    time = np.linspace(0, 1e-9, 11)
    names = set().union(*(pcomp.class_columns(role, devices) for role, devices in pcomp.STRESS.values()))
    data = {name: np.ones_like(time) for name in names - set(drop)}
    data.update({name: np.zeros_like(time) for name in zero})
    return dict(data, time=time)


def test_missing_class_fails(tmp_path, measure):
    column = pcomp.base_current(pcomp.STRESS["drv_stk"][1][0][0])
    stepped(tmp_path, drop=(column,))
    code, figures, error = measure(pcomp.main, ["--dir", str(tmp_path)] + ARGS)
    assert code != 0 and not figures
    assert f"drv_stk needs {column}" in error and "benches/pcomp.sp" in error


@pytest.mark.parametrize("name", list(pcomp.STRESS))
def test_every_class_needs_its_columns(name):
    for column in sorted(pcomp.class_columns(*pcomp.STRESS[name])):
        owners = [other for other, entry in pcomp.STRESS.items() if column in pcomp.class_columns(*entry)]
        with pytest.raises(pcomp.MeasError) as failure:
            pcomp.stress_data(small_record(drop=(column,)))
        for owner in owners:
            assert f"{owner} needs {column}" in str(failure.value)


def test_zero_base_current_fails():
    column = pcomp.base_current(pcomp.STRESS["out_fol"][1][0][0])
    with pytest.raises(pcomp.MeasError, match="out_fol.*zero throughout"):
        pcomp.stress_data(small_record(zero=(column,)))
    assert pcomp.stress_data(small_record())["out_fol"][0] == pcomp.BIAS


def deck_names():
    """Names of the stress block's list and of the deck's wrdata line."""
    text = (ROOT / "benches" / "pcomp.sp").read_text()
    joined = re.sub(r"\n\+", " ", text)
    listed = re.search(r"^set stress = \((.*?)\)\s*$", joined, re.MULTILINE)
    written = re.search(r"^wrdata pcomp\.txt (.*)$", joined, re.MULTILINE)
    assert listed and written, "the deck has no stress list or no wrdata line"
    assert re.search(r"^save \$stress$", joined, re.MULTILINE), "the stress list is not saved"
    return set(listed.group(1).split()), written.group(1).split()


def test_stress_block_matches_the_table():
    listed, written = deck_names()
    assert "$stress" in written
    own = set(written) - {"$stress"}
    needed = set().union(*(pcomp.class_columns(role, devices) for role, devices in pcomp.STRESS.values()))
    assert needed - own - listed == set(), "save these in the stress block"
    assert listed - needed == set(), "the stress block saves what no class reads"
    assert listed & own == set(), "the stress block repeats a column of the deck"


# -----------------------------------------------------------------------------
# Electrothermal loop gain
# -----------------------------------------------------------------------------
GEOMETRY = (13e-6, 8.5e-6, 60e-6)


def expected_thermal(vce, vbe, current, ambient, heating=None):
    junction = ambient + 273.15 + 3260.0 * vce * current
    vt = 8.617333e-5 * junction
    slope = (1.056 + 2.30 * vt - vbe) / junction
    gm = current / (1.018 * vt)
    return slope * (3260.0 * vce if heating is None else heating) * gm / (1 + 5.0 * gm)


def resistance(distance_um, ambient):
    conductivity = 148 * (300 / (ambient + 273.15)) ** 1.3
    return 1 / (2 * np.pi * conductivity * distance_um * 1e-6)


def thermal_data(hot):
    """Two levels of 1 ns from 1 ns; the hot cell has 1.2 V of VCE and its
    cascode 1.4 V, the rest 0.8 V and 1.8 V."""
    time = np.linspace(0, 3e-9, 3001)
    level = np.clip(np.floor((time - 1e-9) / 1e-9), 0, 1).astype(int)
    data = {"time": time,
            "icol_p": np.where(level == 0, 6e-3, 12e-3) * np.ones_like(time),
            "icol_n": np.where(level == 0, 6e-3, 12e-3) * np.ones_like(time)}
    for side in ("p", "n"):
        data[f"out_base_{side}"] = np.full_like(time, 0.86)
        data[f"out_col_{side}"] = np.full_like(time, 2.62)
        for number in (1, 2, 3):
            data[f"out_ex_{side}{number}"] = np.full_like(time, 0.02)
            vce = np.where(np.array([entry == (side, number) for entry in hot])[level], 1.2, 0.8)
            data[f"out_mid_{side}{number}"] = 0.02 + vce
    return data


def figures_of(hot, ambient=125.0, geometry=GEOMETRY):
    return dict(pcomp.thermal(thermal_data(hot), 2, 1e-9, 1e-9, ambient, geometry))


def hand_heating(others, ambient):
    """Rise of a hot cell per ampere, with its distances to the other five in um."""
    total = 3260.0 * 1.2 + resistance(8.5, ambient) * 1.4
    for distance in others:
        total += resistance(distance, ambient) * 0.8 + resistance(np.hypot(distance, 8.5), ambient) * 1.8
    return total


def test_thermal_known_answer():
    # x in um: p3 -43, p2 -30, p1 -17, n1 17, n2 30, n3 43
    hot = [("p", 2), ("n", 3)]
    figures = figures_of(hot)
    first_heating = hand_heating((13, 13, 47, 60, 73), 125.0)
    second_heating = hand_heating((13, 26, 60, 73, 86), 125.0)
    first = expected_thermal(1.2, 0.84, 2e-3, 125.0, first_heating)
    second = expected_thermal(1.2, 0.84, 4e-3, 125.0, second_heating)
    assert figures["etherm_gain_l0"] == pytest.approx(first, rel=1e-3)
    assert figures["etherm_gain_l1"] == pytest.approx(second, rel=1e-3)
    assert figures["etherm_gain_top"] == pytest.approx(second, rel=1e-3)
    assert figures["etherm_gain_max"] == pytest.approx(max(first, second), rel=1e-3)
    assert 0.05 < second < 1.0

    # the farthest neighbour alone is well above the tolerance
    farthest = resistance(73, 125.0) * 0.8 + resistance(np.hypot(73, 8.5), 125.0) * 1.8
    assert farthest / first_heating > 5e-3
    assert figures["etherm_gain_l0"] != pytest.approx(first * (1 - farthest / first_heating), rel=1e-3)


def test_thermal_own_only_is_the_cell_alone():
    for hot in ([("p", 2), ("n", 3)], [("n", 1), ("p", 1)]):
        figures = figures_of(hot)
        own = expected_thermal(1.2, 0.84, 4e-3, 125.0)
        assert figures["etherm_self_top"] == pytest.approx(own, rel=1e-3)
        assert figures["etherm_gain_top"] > 1.2 * own


def test_thermal_worst_cell_either_side():
    for first, second in (((("p", 1), ("n", 2)), (("n", 1), ("p", 2))),
                          ((("n", 3), ("p", 3)), (("p", 3), ("n", 3)))):
        figures, mirrored = figures_of(list(first)), figures_of(list(second))
        for name in ("etherm_gain_l0", "etherm_gain_l1", "etherm_self_top"):
            assert figures[name] == pytest.approx(mirrored[name], rel=1e-9)
        assert figures["etherm_self_top"] == pytest.approx(expected_thermal(1.2, 0.84, 4e-3, 125.0), rel=1e-3)


def test_thermal_outer_cell_is_coolest():
    outer, middle = figures_of([("p", 3)] * 2), figures_of([("p", 2)] * 2)
    assert middle["etherm_gain_top"] > outer["etherm_gain_top"]


def test_thermal_rises_as_the_pitch_shrinks():
    hot = [("p", 2), ("n", 3)]
    gains = [figures_of(hot, geometry=(pitch, 8.5e-6, 60e-6))["etherm_gain_top"]
             for pitch in (20e-6, 13e-6, 8e-6)]
    assert gains[0] < gains[1] < gains[2]


def test_thermal_conductivity_falls_with_temperature():
    assert pcomp.conductivity(300.0) == pytest.approx(148.0)
    assert pcomp.conductivity(398.15) < pcomp.conductivity(233.15)
    assert pcomp.mutual(13e-6, 398.15) == pytest.approx(resistance(13, 125.0), rel=1e-9)

    # same data, so the share of the neighbours follows the mutual term alone
    warm, cold = figures_of([("p", 2)] * 2, 125.0), figures_of([("p", 2)] * 2, -40.0)
    assert (warm["etherm_gain_top"] / warm["etherm_self_top"]
            > cold["etherm_gain_top"] / cold["etherm_self_top"])


def test_thermal_colder_is_higher():
    hot = [("p", 2), ("n", 3)]
    warm, cold = figures_of(hot, 125.0), figures_of(hot, -40.0)
    assert cold["etherm_gain_top"] > warm["etherm_gain_top"]
    assert cold["etherm_self_top"] > warm["etherm_self_top"]


@pytest.mark.parametrize("option", ["--pitch-um", "--stack-um", "--halves-um"])
def test_thermal_needs_geometry(tmp_path, measure, option):
    stepped(tmp_path)
    index = ARGS.index(option)
    with pytest.raises(SystemExit):
        measure(pcomp.main, ["--dir", str(tmp_path)] + ARGS[:index] + ARGS[index + 2:])


@pytest.mark.parametrize("change, message", [
    (("--pitch-um", "0"), "positive"),
    (("--halves-um", "26"), "overlap"),
])
def test_thermal_bad_geometry_fails(tmp_path, measure, change, message):
    stepped(tmp_path)
    args = list(ARGS)
    args[args.index(change[0]) + 1] = change[1]
    code, figures, error = measure(pcomp.main, ["--dir", str(tmp_path)] + args)
    assert code != 0 and not figures and message in error


def test_thermal_needs_temperature(tmp_path, measure, monkeypatch):
    stepped(tmp_path)
    monkeypatch.delenv("SIGNOFF_TEMP", raising=False)
    code, _, error = measure(pcomp.main, ["--dir", str(tmp_path)] + ARGS[:-2])
    assert code != 0 and "temperature" in error


# input rating from the peak VCB of each level
def test_rating_stops_below_the_first_level_past_bvcbo():
    pins = 1e-3 * 10 ** (np.array([-30.0, -9.0, -6.0, -3.0, 0.0]) / 10)
    assert pcomp.rating(pins, np.array([1.2, 3.1, 3.79, 3.81, 3.7])) == pytest.approx(-6.0)
    assert pcomp.rating(pins, np.array([1.2, 3.1, 3.5, 3.6, 3.7])) == pytest.approx(0.0)
    with pytest.raises(pcomp.MeasError):
        pcomp.rating(pins, np.array([3.9, 3.1, 3.5, 3.6, 3.7]))


# -----------------------------------------------------------------------------
# Stress alone, for a load other than 50 ohm
# -----------------------------------------------------------------------------
POWER = re.compile(r"^(pout_|gain_|psat|pae_|spur_)|p1db")


def test_stress_only_prints_no_output_power(tmp_path, measure):
    stepped(tmp_path)
    code, everything, error = measure(pcomp.main, ["--dir", str(tmp_path)] + ARGS)
    assert code == 0, error
    code, figures, error = measure(pcomp.main, ["--dir", str(tmp_path)] + ARGS + ["--stress-only"])
    assert code == 0, error
    assert not [name for name in figures if POWER.search(name)]
    assert all(POWER.search(name) for name in set(everything) - set(figures))
    assert figures == {name: everything[name] for name in figures}
    assert "bvcbo_margin_v" in figures and "pin_rated_dbm" in figures


def test_stress_only_needs_no_compression_or_spur_record(tmp_path, measure):
    # five levels never compress by 1 dB, and the spur record runs into the next levels
    _, emf = stepped(tmp_path, hold=2e-9)
    count = 5
    args = ["--dir", str(tmp_path), "--levels", str(count)] + ARGS[2:]
    code, _, error = measure(pcomp.main, args)
    assert code != 0 and "1 dB" in error and "spurs:" in error

    code, figures, error = measure(pcomp.main, args + ["--stress-only"])
    assert code == 0, error
    for k in range(count):
        assert figures[f"pin_l{k}_dbm"] == pytest.approx(10 * np.log10(emf[k] ** 2 / 800 * 1e3), abs=0.01)
    levels_vcb = [max(stress[2] for stress in expected_stress(k).values()) for k in range(count)]
    assert figures["bvcbo_margin_v"] == pytest.approx(3.8 - max(levels_vcb), abs=0.03)
    held = [k for k in range(count) if max(levels_vcb[:k + 1]) < 3.8]
    assert figures["pin_rated_dbm"] == pytest.approx(figures[f"pin_l{held[-1]}_dbm"], abs=1e-9)


def test_stress_only_missing_and_garbled_input(tmp_path, measure):
    args = ["--dir", str(tmp_path)] + ARGS + ["--stress-only"]
    code, figures, _ = measure(pcomp.main, args)
    assert code != 0 and not figures

    stepped(tmp_path, drop=("cb2_n",))
    code, figures, error = measure(pcomp.main, args)
    assert code != 0 and not figures and "cb2_n" in error

    stepped(tmp_path)
    text = (tmp_path / "pcomp.txt").read_text().splitlines()
    text[5000] = text[5000].replace("e-", "x-", 1)
    (tmp_path / "pcomp.txt").write_text("\n".join(text))
    code, figures, error = measure(pcomp.main, args)
    assert code != 0 and not figures and "garbled" in error
