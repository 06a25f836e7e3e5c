# =============================================================================
# test_loop.py  tests of the Tian probe loop gain and margins
# =============================================================================

import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest
from scipy.optimize import brentq

from meas import loop
from meas.cli import MeasError

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"


def closed_form(frequency, gain, pole1, pole2, rin=10e3, cin=0.1e-12, rout=1e3):
    s = 2j * np.pi * frequency
    zin = rin / (1 + s * rin * cin)
    return gain / ((1 + s / (2 * np.pi * pole1)) * (1 + s / (2 * np.pi * pole2))) * zin / (zin + rout)


def closed_form_margin(*parameters):
    crossing = np.exp(brentq(lambda x: abs(closed_form(np.exp(x), *parameters)) - 1,
                             np.log(1e3), np.log(1e11)))
    return 180 + np.degrees(np.angle(closed_form(crossing, *parameters))), crossing


def probe_runs(frequency, gain, zout, zin):
    """Probe readings for a unilateral loop, drive -gain*v(fwd) behind zout into zin."""
    y11, y12, y21, y22 = 1 / zout, gain / zout, 0.0, 1 / zin
    total = y11 + y12 + y21 + y22
    return (y12 + y22) / total, (y21 + y22) / total


def test_formula_on_synthetic_loop():
    frequency = np.logspace(3, 11, 801)
    gain = closed_form(frequency, 100, 1e6, 1e8, rin=1e12, cin=0, rout=0)
    zout, zin = 1e3, 10e3 / (1 + 2j * np.pi * frequency * 10e3 * 0.1e-12)
    v_run, i_run = probe_runs(frequency, gain, zout, zin)
    assert np.allclose(loop.loop_gain(v_run, i_run), gain * zin / (zin + zout))


def test_flipped_sign_fails():
    frequency = np.logspace(3, 11, 801)
    gain = -closed_form(frequency, 100, 1e6, 1e8)
    v_run, i_run = probe_runs(frequency, gain, 1e3, 1e12)
    with pytest.raises(MeasError):
        loop.margin(frequency, loop.loop_gain(v_run, i_run))


def test_low_gain_without_crossing_fails():
    frequency = np.logspace(3, 11, 801)
    with pytest.raises(MeasError):
        loop.margin(frequency, closed_form(frequency, 0.5, 1e6, 1e8))


def shelf_loop(phases):
    """Loop gain resting near 1, crossing down, up and down again.

    log10 |T| and the phase are piecewise linear in log10 f with knots on the
    sweep points, so the interpolated crossings are exact. The phase is held
    flat at each crossing, at the given value in degrees.
    """
    frequency = np.logspace(3, 11, 801)
    decade = np.log10(frequency)
    knots = [3.0, 8.0, 8.5, 9.0, 10.0, 11.0]
    levels = [2.0, 0.13, -0.07, 0.09, -1.0, -2.0]
    crossings = [8.0 + 0.5 * 0.13 / 0.2, 8.5 + 0.5 * 0.07 / 0.16, 9.0 + 0.09 / 1.09]
    phase_knots, phase_values = [3.0], [0.0]
    for crossing, phase in zip(crossings, phases):
        phase_knots += [round(crossing - 0.05, 2), round(crossing + 0.05, 2)]
        phase_values += [phase, phase]
    phase_knots.append(11.0)
    phase_values.append(-180.0)
    magnitude = 10 ** np.interp(decade, knots, levels)
    phase = np.radians(np.interp(decade, phase_knots, phase_values))
    return frequency, magnitude * np.exp(1j * phase), [10 ** c for c in crossings]


@pytest.mark.parametrize("phases, worst", [((-60, -140, -90), 1), ((-60, -100, -150), 2)])
def test_every_unity_crossing_counts(phases, worst):
    frequency, gain, crossings = shelf_loop(phases)
    (pm, crossing), t0 = loop.margin(frequency, gain)
    assert pm == pytest.approx(180 + phases[worst], abs=1e-6)
    assert crossing == pytest.approx(crossings[worst], rel=1e-6)
    assert t0 == pytest.approx(40, abs=1e-6)


def test_gain_ending_above_one_fails():
    frequency, gain, _ = shelf_loop((-60, -100, -150))
    with pytest.raises(MeasError):
        loop.margin(frequency[:601], gain[:601])


def test_thermal_sign_artefact_fails():
    # linearised self-heating flips the sign below the thermal corner
    frequency = np.logspace(3, 11, 801)
    healthy = closed_form(frequency, 100, 1e6, 1e10)
    artefact = healthy * (1 - 2 / (1 + 1j * frequency / 30e6))
    with pytest.raises(MeasError):
        loop.margin(frequency, artefact)


def test_known_loop_in_ngspice(tmp_path, measure):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    for name in ("known_loop.sp", "tian_probe.sp"):
        shutil.copy(CASES / name, tmp_path)
    subprocess.run(["ngspice", "-b", "known_loop.sp"], cwd=tmp_path, capture_output=True,
                   check=True, timeout=60)
    code, figures, error = measure(loop.main, ["--dir", str(tmp_path)])
    assert code == 0, error
    margin1, crossing1 = closed_form_margin(100, 1e6, 1e8)
    margin2, crossing2 = closed_form_margin(30, 10e6, 200e6)
    assert figures["pm1_deg"] == pytest.approx(margin1, abs=1)
    assert figures["pm2_deg"] == pytest.approx(margin2, abs=1)
    assert figures["pm_deg"] == pytest.approx(min(margin1, margin2), abs=1)
    assert figures["fc1_ghz"] == pytest.approx(crossing1 / 1e9, rel=0.01)
    assert figures["fc2_ghz"] == pytest.approx(crossing2 / 1e9, rel=0.01)
    assert figures["t0_1_db"] == pytest.approx(20 * np.log10(100 * 10 / 11), abs=0.01)


def test_loop_lists_every_hbt():
    deck = (ROOT / "benches/loop.sp").read_text()
    lists = dict((instance, set(devices.split())) for devices, instance in re.findall(
        r"^foreach device ([^\n]+)\n\s*altermod xpa\.(\w+)\.\$device:npn13g2_nx_vbic", deck, re.M))
    for instance, block in (("xdrv", "driver"), ("xout", "output_core")):
        text = (ROOT / f"spice/{block}.spice").read_text()
        devices = {name.lower() for name in re.findall(r"^(X\w+)\s.*\snpn13G2\s", text, re.M)}
        assert devices and lists.get(instance) == devices
