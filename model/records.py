# =============================================================================
# records.py  long model records: AM-AM, AM-PM and two tones
# =============================================================================

from pathlib import Path

import numpy as np

from meas.cli import MeasError, emit, load, real, run
from meas.wave import available_power, dbm, delivered_power, phasor
from model.characterise import environment, fitted, simulate

AMAM_DECK = Path("model/records_amam.sp")
TWOTONE_DECK = Path("model/records_twotone.sp")
CARRIER = 60e9
TONES = (59.8e9, 60.2e9)
PRODUCTS = (2 * TONES[0] - TONES[1], 2 * TONES[1] - TONES[0])

# level grids, as in the decks
AMAM = {"t0": 0.5e-9, "length": 0.5e-9, "window": 0.25e-9, "count": 30}
TWOTONE = {"t0": 0.5e-9, "length": 5.5e-9, "window": 5e-9, "count": 8}


def windows(grid):
    return [(grid["t0"] + (level + 1) * grid["length"] - grid["window"],
             grid["t0"] + (level + 1) * grid["length"]) for level in range(grid["count"])]


def phasors(data, start, stop, frequency):
    time = real(data, "time")
    return [phasor(time, real(data, name), start, stop, frequency) for name in ("es_p", "es_n", "out_p", "out_n")]


# -----------------------------------------------------------------------------
# AM-AM and AM-PM
# -----------------------------------------------------------------------------
def am_records(data):
    """Available input power, output power, gain and phase a level; gain and
    phase are relative to the first level."""
    rows = []
    for start, stop in windows(AMAM):
        emf_p, emf_n, out_p, out_n = phasors(data, start, stop, CARRIER)
        rows.append((dbm(available_power(emf_p, emf_n)), dbm(delivered_power(out_p, out_n)),
                     np.angle((out_p - out_n) / (emf_p - emf_n), deg=True)))
    rows = np.array(rows)
    if np.any(np.diff(rows[:, 0]) <= 0):
        raise MeasError("AM-AM: input power does not rise from level to level")
    gain = rows[:, 1] - rows[:, 0]
    phase = (rows[:, 2] - rows[0, 2] + 180) % 360 - 180
    return rows[:, 0], rows[:, 1], gain - gain[0], phase


# -----------------------------------------------------------------------------
# Two tones
# -----------------------------------------------------------------------------
def two_tone(data):
    """Per level: input a tone, output a tone and the larger third-order
    product against the tones, from one window of whole periods."""
    rows = []
    for start, stop in windows(TWOTONE):
        tones = [phasors(data, start, stop, frequency) for frequency in TONES]
        products = [phasors(data, start, stop, frequency) for frequency in PRODUCTS]
        pin = np.mean([dbm(available_power(emf_p, emf_n)) for emf_p, emf_n, _, _ in tones])
        pout = np.mean([dbm(delivered_power(out_p, out_n)) for _, _, out_p, out_n in tones])
        im3 = max(dbm(delivered_power(out_p, out_n)) for _, _, out_p, out_n in products)
        rows.append((pin, pout, im3 - pout))
    return np.array(rows)


def im3_slope(rows):
    """Rise of the third-order products in dB per dB of tone at the lowest levels.

    A Rapp curve expands as x (1 - (x/vsat)^(2p) / 2p), so its products rise
    by 2p + 1 dB per dB and not by 3, and no third-order intercept is taken.
    """
    return ((rows[1, 1] + rows[1, 2]) - (rows[0, 1] + rows[0, 2])) / (rows[1, 0] - rows[0, 0])


def tone_at(rows, dbc):
    """Output power a tone where the larger product stands dbc below the tones."""
    im3 = rows[:, 2]
    if np.any(np.diff(im3) <= 0):
        raise MeasError("two tones: the products do not rise from level to level")
    if not im3[0] < dbc <= im3[-1]:
        raise MeasError(f"two tones: the products never cross {dbc:g} dBc")
    return float(np.interp(dbc, im3, rows[:, 1]))


# -----------------------------------------------------------------------------
# Entry
# -----------------------------------------------------------------------------
def main(argv=None):
    directory, header, netlist = environment()
    model_card, fit_figures = fitted(directory, header, netlist)
    simulate(directory / "amam", AMAM_DECK, [header, model_card], {}, ("amam.txt",))
    simulate(directory / "twotone", TWOTONE_DECK, [header, model_card], {}, ("twotone.txt",))

    pin, pout, gain, phase = am_records(load(directory / "amam", "amam.txt",
                                             ("es_p", "es_n", "out_p", "out_n"), "time"))
    tones = two_tone(load(directory / "twotone", "twotone.txt", ("es_p", "es_n", "out_p", "out_n"), "time"))
    figures = [("pout_tone_im3_30dbc_dbm", tone_at(tones, -30)), ("im3_slope", im3_slope(tones)),
               ("am_gain_top_db", gain[-1]), ("pm_phase_top_deg", phase[-1])]
    for level in range(len(pin)):
        figures += [(f"am_pin_l{level}_dbm", pin[level]), (f"am_pout_l{level}_dbm", pout[level]),
                    (f"am_gain_l{level}_db", gain[level]), (f"pm_phase_l{level}_deg", phase[level])]
    for level, (tone_in, tone_out, im3) in enumerate(tones):
        figures += [(f"tt_pin_l{level}_dbm", tone_in), (f"tt_pout_l{level}_dbm", tone_out),
                    (f"tt_im3_l{level}_dbc", im3)]
    emit(figures + fit_figures)


if __name__ == "__main__":
    raise SystemExit(run(main))
