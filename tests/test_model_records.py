# =============================================================================
# test_model_records.py  tests of the AM-AM, AM-PM and two-tone records
# =============================================================================

import numpy as np
import pytest

from meas.cli import MeasError
from model import records


def time_axis(stop, step=0.25e-12):
    return np.arange(0, stop + step / 2, step)


def amam_data(gain_db, phase_deg):
    """Thirty levels 1 dB apart, output gain and phase moved by known amounts."""
    grid = records.AMAM
    time = time_axis(grid["t0"] + grid["count"] * grid["length"])
    level = np.clip(np.floor((time - grid["t0"]) / grid["length"]), 0, grid["count"] - 1).astype(int)
    emf = np.sqrt(0.2 * 10 ** ((-25 + level) / 10)) * (time >= grid["t0"])
    carrier = 2 * np.pi * records.CARRIER * time
    out = emf * 10 ** ((8 + gain_db[level]) / 20) / 2
    shift = np.radians(phase_deg[level])
    return {"time": time, "es_p": emf * np.sin(carrier), "es_n": -emf * np.sin(carrier),
            "out_p": out * np.sin(carrier + 0.4 + shift), "out_n": -out * np.sin(carrier + 0.4 + shift)}


def test_am_records_follow_known_gain_and_phase():
    gain = -np.linspace(0, 3, 30) ** 2 / 3
    phase = np.linspace(0, 6, 30)
    pin, pout, relative_gain, relative_phase = records.am_records(amam_data(gain, phase))
    assert pin == pytest.approx(-25 + np.arange(30), abs=1e-3)
    assert relative_gain == pytest.approx(gain, abs=1e-3)
    assert relative_phase == pytest.approx(phase, abs=1e-2)
    # delivered into 50 ohm a side, 8 dB over the available power
    assert pout == pytest.approx(pin + 8 + gain, abs=1e-3)


def test_am_phase_sign_follows_the_output():
    phase = -np.linspace(0, 4, 30)
    _, _, _, relative = records.am_records(amam_data(np.zeros(30), phase))
    assert relative[-1] == pytest.approx(-4, abs=1e-2)


def two_tone_data(im3_dbc):
    grid = records.TWOTONE
    time = time_axis(grid["t0"] + grid["count"] * grid["length"])
    level = np.clip(np.floor((time - grid["t0"]) / grid["length"]), 0, grid["count"] - 1).astype(int)
    emf = np.sqrt(0.2 * 10 ** ((-35 + 4 * level) / 10))
    tones = sum(np.sin(2 * np.pi * frequency * time) for frequency in records.TONES)
    products = [np.sin(2 * np.pi * frequency * time + 0.7) for frequency in records.PRODUCTS]
    out = 3 * emf * tones + 3 * emf * 10 ** (np.asarray(im3_dbc)[level] / 20) * (products[0] + 0.5 * products[1])
    return {"time": time, "es_p": emf * tones, "es_n": -emf * tones, "out_p": out / 2, "out_n": -out / 2}


def test_two_tone_reads_the_larger_product():
    im3 = -80 + 8 * np.arange(8)
    rows = records.two_tone(two_tone_data(im3))
    assert rows[:, 0] == pytest.approx(-35 + 4 * np.arange(8), abs=1e-3)
    assert rows[:, 2] == pytest.approx(im3, abs=1e-3)
    assert records.im3_slope(rows) == pytest.approx(3.0, abs=1e-3)
    assert records.tone_at(rows, -30) == pytest.approx(np.interp(-30, im3, rows[:, 1]), abs=1e-3)


def test_tone_at_refuses_products_that_never_cross():
    rows = records.two_tone(two_tone_data(-80 + 4 * np.arange(8)))
    with pytest.raises(MeasError):
        records.tone_at(rows, -30)
    rows[3, 2] = rows[2, 2] - 1
    with pytest.raises(MeasError):
        records.tone_at(rows, -60)
