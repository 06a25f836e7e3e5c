# =============================================================================
# test_model_fit.py  tests of the model's tank, Rapp and port fits
# =============================================================================

import numpy as np
import pytest

from meas.cli import MeasError
from model import fit

FREQUENCY = np.linspace(20e9, 110e9, 121)


# -----------------------------------------------------------------------------
# Elements
# -----------------------------------------------------------------------------
def test_tank_peak_and_half_power_width():
    assert abs(fit.tank(60e9, 60e9, 2.5)) == pytest.approx(1.0)
    # half-power points lie where q (f/f0 - f0/f) = +-1
    upper = 60e9 * (1 / 5 + np.sqrt(1 / 25 + 1))
    assert abs(fit.tank(upper, 60e9, 2.5)) == pytest.approx(1 / np.sqrt(2))
    assert np.angle(fit.tank(upper, 60e9, 2.5)) == pytest.approx(-np.pi / 4)


def test_fundamental_small_and_hard_limits():
    assert fit.fundamental(1e-4, 1.0, 2.0)[0] == pytest.approx(1e-4, rel=1e-6)
    # a hard limiter at vsat gives 4 vsat / pi far above it
    assert fit.fundamental(100.0, 0.5, 20.0)[0] == pytest.approx(4 * 0.5 / np.pi, rel=0.01)
    # smoother curves compress earlier at the same vsat
    assert fit.fundamental(0.5, 1.0, 1.0)[0] < fit.fundamental(0.5, 1.0, 4.0)[0]


# -----------------------------------------------------------------------------
# Band
# -----------------------------------------------------------------------------
def cascade(*tanks, gain=7.0):
    response = gain * np.exp(-1j * 2 * np.pi * FREQUENCY * 5e-12)
    for f0, q in tanks:
        response = response * fit.tank(FREQUENCY, f0, q)
    return response


def test_band_recovers_two_tanks():
    tanks, rms = fit.fit_band(FREQUENCY, cascade((48e9, 2.0), (75e9, 1.4)), [(80e9, 1.5), (46e9, 1.5)])
    found = sorted(tanks)
    assert found[0][0] == pytest.approx(48e9, rel=0.01) and found[0][1] == pytest.approx(2.0, rel=0.02)
    assert found[1][0] == pytest.approx(75e9, rel=0.01) and found[1][1] == pytest.approx(1.4, rel=0.02)
    assert rms < 0.01


def test_band_recovers_one_tank_from_either_side():
    for guess in (45e9, 85e9):
        tanks, _ = fit.fit_band(FREQUENCY, cascade((63e9, 3.0)), [(guess, 1.0)])
        assert tanks[0][0] == pytest.approx(63e9, rel=0.005)
        assert tanks[0][1] == pytest.approx(3.0, rel=0.01)


def test_band_refuses_a_short_or_narrow_sweep():
    with pytest.raises(MeasError):
        fit.fit_band(FREQUENCY[:3], cascade((60e9, 2.0))[:3], [(60e9, 1.0)])
    narrow = np.linspace(50e9, 70e9, 41)
    with pytest.raises(MeasError):
        fit.fit_band(narrow, fit.tank(narrow, 60e9, 2.0), [(60e9, 1.0)])
    with pytest.raises(MeasError):
        fit.fit_band(FREQUENCY, np.zeros(len(FREQUENCY)), [(60e9, 1.0)])


# -----------------------------------------------------------------------------
# Compression
# -----------------------------------------------------------------------------
def stage(drive, gain, vsat, p, scale):
    return scale * fit.fundamental(gain * drive, vsat, p)


DRIVE = 0.01 * 10 ** (np.arange(10) * 2.5 / 20)


def test_compression_recovers_gain_vsat_and_smoothness():
    response = stage(DRIVE, 12.0, 0.5, 2.5, 0.4)
    gain, vsat, p, rms = fit.fit_compression(DRIVE, response, 0.4)
    assert gain == pytest.approx(12.0, rel=0.01)
    assert vsat == pytest.approx(0.5, rel=0.02)
    assert p == pytest.approx(2.5, rel=0.05)
    assert rms < 0.01


def test_compression_scale_moves_gain_not_vsat():
    # the same response behind twice the scale needs half the gain
    response = stage(DRIVE, 12.0, 0.5, 2.5, 0.4)
    gain, vsat, _, _ = fit.fit_compression(DRIVE, response, 0.8)
    assert gain == pytest.approx(6.0, rel=0.01)
    assert vsat == pytest.approx(0.25, rel=0.02)


def test_compression_skips_levels_past_six_db():
    response = stage(DRIVE, 12.0, 0.5, 2.5, 0.4)
    deep = np.append(DRIVE, DRIVE[-1] * 30)
    wrong = np.append(response, response[-1] * 0.2)
    gain, vsat, p, rms = fit.fit_compression(deep, wrong, 0.4)
    assert vsat == pytest.approx(0.5, rel=0.02) and rms < 0.01


def test_compression_refuses_bad_sweeps():
    response = stage(DRIVE, 12.0, 0.5, 2.5, 0.4)
    with pytest.raises(MeasError):
        fit.fit_compression(DRIVE[:3], response[:3], 0.4)
    with pytest.raises(MeasError):
        fit.fit_compression(DRIVE[::-1], response[::-1], 0.4)
    with pytest.raises(MeasError):
        fit.fit_compression(DRIVE, 5 * DRIVE, 0.4)
    with pytest.raises(MeasError):
        fit.fit_compression(DRIVE, -response, 0.4)


# -----------------------------------------------------------------------------
# Ports
# -----------------------------------------------------------------------------
def test_resistance_takes_real_part_at_sixty_gigahertz():
    impedance = 50 + (FREQUENCY - 60e9) / 1e9 + 1j * 30
    assert fit.resistance(FREQUENCY, impedance, "port") == pytest.approx(50.0)
    with pytest.raises(MeasError):
        fit.resistance(FREQUENCY, -impedance, "port")


# -----------------------------------------------------------------------------
# Characterisation steps
# -----------------------------------------------------------------------------
def test_small_signal_recovers_ports_and_tanks(tmp_path):
    from conftest import write_wrdata
    from model import characterise

    es = np.full(len(FREQUENCY), 2.0 + 0j)
    z_in1, z_out1, z_in2, z_out2 = 60 + 10j, 50 + 20j, 20 - 5j, 140 - 30j
    vbase = 0.5 * es * fit.tank(FREQUENCY, 95e9, 0.7)
    vmid = 0.8 * vbase * fit.tank(FREQUENCY, 41e9, 2.0)
    vout = 6 * vmid * fit.tank(FREQUENCY, 61e9, 3.0)
    scale = ("frequency", FREQUENCY)
    write_wrdata(tmp_path / "forward.txt", scale, {
        "es": es, "vin": es * z_in1 / (z_in1 + 100), "vbase": vbase, "vmid": vmid, "vout": vout, "isec": vmid / z_in2})
    write_wrdata(tmp_path / "interstage.txt", scale, {"vmid": np.full(len(FREQUENCY), 1 / (1 / z_out1 + 1 / z_in2))})
    write_wrdata(tmp_path / "reverse.txt", scale, {"es": es, "vout": es * z_out2 / (z_out2 + 100)})

    ports, tanks, errors, _ = characterise.small_signal(tmp_path)
    assert ports["rin1"] == pytest.approx(60.0)
    assert ports["rout1"] == pytest.approx(50.0)
    assert ports["rin2"] == pytest.approx(20.0)
    assert ports["rout2"] == pytest.approx(140.0)
    for (f0, q), (expected_f0, expected_q) in zip(tanks, [(95e9, 0.7), (41e9, 2.0), (61e9, 3.0)]):
        assert f0 == pytest.approx(expected_f0, rel=0.005) and q == pytest.approx(expected_q, rel=0.01)
    assert max(errors.values()) < 0.01

    # a sweep that lost a column must fail
    write_wrdata(tmp_path / "reverse.txt", scale, {"es": es})
    with pytest.raises(MeasError):
        characterise.small_signal(tmp_path)


def test_agreement_is_a_magnitude_in_both_orders():
    from model import characterise

    assert characterise.agreement(7.2, 8.0) == pytest.approx(0.8)
    assert characterise.agreement(8.0, 7.2) == pytest.approx(0.8)


def test_assemble_places_includes_and_overrides(tmp_path):
    from model import characterise

    deck = tmp_path / "deck.sp"
    deck.write_text("* title\n.param lvl = 1.5n\nr1 a 0 1\n.control\nrun\n.endc\n.end\n")
    characterise.assemble(deck, ["/h.spice", "/c.spice"], {"lvl": "1n"}, tmp_path / "run.sp")
    lines = (tmp_path / "run.sp").read_text().splitlines()
    assert lines[:3] == ["* title", ".include /h.spice", ".include /c.spice"]
    assert lines.index(".param lvl = 1n") > lines.index(".param lvl = 1.5n")
    assert lines.index(".param lvl = 1n") < lines.index(".control")

    deck.write_text("* title\n.control\n.endc\n.control\n.endc\n.end\n")
    with pytest.raises(MeasError):
        characterise.assemble(deck, [], {}, tmp_path / "run.sp")


def test_bench_refuses_to_run_outside_signoff(monkeypatch):
    from model import characterise

    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(MeasError):
        characterise.main([])
