# =============================================================================
# spectrum.py  line spectra and the largest spur beside a carrier
# =============================================================================

import numpy as np
from scipy.interpolate import CubicSpline
from scipy.signal.windows import blackmanharris

from meas.cli import MeasError
from meas.wave import clean, covered

STEP = 0.25e-12
LOW = 1e9
HIGH = 200e9
GUARD = 0.5e9
SLICES = 4
STEADY_DB = 0.5
PADDING = 8


def resample(time, values, start, stop):
    time, values = clean(time, values)
    covered(time, start, stop)
    count = int(round((stop - start) / STEP))
    grid = start + STEP * np.arange(count)
    inside = np.nonzero((time >= start) & (time <= stop))[0]
    first, last = max(inside[0] - 2, 0), min(inside[-1] + 3, len(time))
    return CubicSpline(time[first:last], values[first:last])(grid)


def lines(samples):
    """Peak amplitude of each line, Blackman-Harris window.

    The transform is zero-padded eightfold, so a line between bins loses
    no more than a few hundredths of a dB to scalloping.
    """
    window = blackmanharris(len(samples))
    count = PADDING * len(samples)
    spectrum = 2 * np.abs(np.fft.rfft((samples - samples.mean()) * window, count)) / window.sum()
    return np.fft.rfftfreq(count, STEP), spectrum


def carrier_amplitude(frequency, spectrum, carrier):
    near = np.abs(frequency - carrier) <= GUARD
    if not np.any(near):
        raise MeasError("carrier outside the spectrum")
    return spectrum[near].max()


def steady(samples, carrier):
    # the carrier must hold its amplitude over the record, so that a drive
    # switched on inside it is refused rather than read as spurs
    amplitudes = []
    for piece in np.array_split(samples, SLICES):
        frequency, spectrum = lines(piece)
        amplitudes.append(carrier_amplitude(frequency, spectrum, carrier))
    spread = 20 * np.log10(max(amplitudes) / min(amplitudes))
    if spread > STEADY_DB:
        raise MeasError(f"carrier moves {spread:.2f} dB over the spur record, drive not steady")


def spur_dbc(time, reference, signals, carrier, start, stop):
    """Largest line of any signal, 1 to 200 GHz away from the carrier and its
    harmonics by more than 0.5 GHz, against the carrier line of reference."""
    if (stop - start) * GUARD < 4:
        raise MeasError("spur record too short to resolve the 0.5 GHz guard")
    samples = resample(time, reference, start, stop)
    steady(samples, carrier)
    frequency, spectrum = lines(samples)
    level = carrier_amplitude(frequency, spectrum, carrier)
    if level <= 0:
        raise MeasError("no carrier line")
    harmonic = np.round(frequency / carrier) * carrier
    allowed = (frequency >= LOW) & (frequency <= HIGH) & (np.abs(frequency - harmonic) > GUARD)
    result = {}
    for name, values in signals.items():
        frequency, spectrum = lines(resample(time, values, start, stop))
        index = np.argmax(np.where(allowed, spectrum, -1))
        result[name] = (20 * np.log10(max(spectrum[index], 1e-30) / level), frequency[index])
    return result
