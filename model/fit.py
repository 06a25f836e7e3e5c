# =============================================================================
# fit.py  tank, Rapp and port fits of the PA model
# =============================================================================

import numpy as np
from scipy.optimize import least_squares

from meas.cli import MeasError

QUADRATURE = 256
BAND = (30e9, 90e9)
CENTRE = 60e9


# -----------------------------------------------------------------------------
# Model elements
# -----------------------------------------------------------------------------
def tank(frequency, f0, q):
    """Unit-peak parallel RLC response, as the model's resonators on internal nodes."""
    ratio = np.asarray(frequency, dtype=float) / f0
    return 1.0 / (1.0 + 1j * q * (ratio - 1.0 / ratio))


def rapp(x, vsat, p):
    return x / (1.0 + (x * x / (vsat * vsat)) ** p) ** (0.5 / p)


def fundamental(amplitude, vsat, p):
    """Fundamental amplitude of rapp() driven by amplitude * cos(theta)."""
    theta = (np.arange(QUADRATURE) + 0.5) * np.pi / QUADRATURE
    amplitude = np.atleast_1d(np.asarray(amplitude, dtype=float))
    wave = rapp(np.outer(amplitude, np.cos(theta)), vsat, p)
    return 2.0 / QUADRATURE * np.sum(wave * np.cos(theta), axis=1)


# -----------------------------------------------------------------------------
# Band: tanks fitted to a measured transfer
# -----------------------------------------------------------------------------
def fit_band(frequency, transfer, guesses):
    """Centre frequencies and Q of a cascade of tanks, from the shape of
    |transfer| over BAND normalised at CENTRE. guesses is a list of (f0, q)."""
    frequency = np.asarray(frequency, dtype=float)
    magnitude = np.abs(np.asarray(transfer))
    if frequency.shape != magnitude.shape or len(frequency) < 2 * len(guesses) + 2:
        raise MeasError("band fit: too few or mismatched points")
    if np.any(magnitude <= 0):
        raise MeasError("band fit: zero transfer")
    inside = (frequency >= BAND[0]) & (frequency <= BAND[1])
    if frequency[0] > BAND[0] or frequency[-1] < BAND[1] or np.count_nonzero(inside) < 2 * len(guesses) + 2:
        raise MeasError("band fit: sweep does not cover 30 to 90 GHz")
    measured = 20 * np.log10(magnitude[inside] / np.interp(CENTRE, frequency, magnitude))

    def shape(parameters):
        response = np.ones(np.count_nonzero(inside))
        centre = 1.0
        for index in range(len(guesses)):
            f0, q = parameters[2 * index] * 1e9, parameters[2 * index + 1]
            response = response * np.abs(tank(frequency[inside], f0, q))
            centre = centre * np.abs(tank(CENTRE, f0, q))
        return 20 * np.log10(response / centre)

    start = [value for f0, q in guesses for value in (f0 / 1e9, q)]
    lower = [value for _ in guesses for value in (20.0, 0.1)]
    upper = [value for _ in guesses for value in (300.0, 20.0)]
    result = least_squares(lambda parameters: shape(parameters) - measured, start,
                           bounds=(lower, upper))
    if not result.success:
        raise MeasError(f"band fit did not converge: {result.message}")
    tanks = [(result.x[2 * index] * 1e9, result.x[2 * index + 1]) for index in range(len(guesses))]
    return tanks, float(np.sqrt(np.mean(result.fun ** 2)))


# -----------------------------------------------------------------------------
# Compression: linear gain, Rapp saturation and smoothness
# -----------------------------------------------------------------------------
def fit_compression(drive, response, scale):
    """Fit response = scale * fundamental(gain * drive, vsat, p).

    drive and response are fundamental amplitudes at the stage's input and
    output, one pair a level. scale is the known linear factor between the
    Rapp output and the measured response (tanks and port dividers at 60 GHz).
    Returns gain, vsat, p and the rms error in dB over the levels above the
    first. Levels beyond 6 dB of compression are left out, because the 1 dB
    point is what the model must hold and a Rapp curve cannot follow a stage
    past saturation.
    """
    drive = np.asarray(drive, dtype=float)
    response = np.asarray(response, dtype=float)
    if drive.shape != response.shape or len(drive) < 4:
        raise MeasError("compression fit: at least four levels are needed")
    if np.any(drive <= 0) or np.any(response <= 0) or scale <= 0:
        raise MeasError("compression fit: amplitudes must be positive")
    if np.any(np.diff(drive) <= 0):
        raise MeasError("compression fit: drive does not rise from level to level")
    ratio = response / drive
    compression = 20 * np.log10(ratio / ratio[0])
    used = compression > -6
    if np.count_nonzero(used) < 4:
        raise MeasError("compression fit: fewer than four levels within 6 dB of compression")
    if compression.min() > -0.5:
        raise MeasError(f"compression fit: the stage compresses only {-compression.min():.2f} dB")
    drive, response = drive[used], response[used]

    # The gain is held to the lowest level, which is where a P1dB is
    # referred, and only the shape of the curve is fitted.
    gain0 = ratio[0] / scale
    knee = drive[np.argmax(compression[used] <= -1)] if np.any(compression[used] <= -1) else drive[-1]

    def anchored(vsat, p):
        gain = gain0
        for _ in range(4):
            gain = gain0 * gain * drive[0] / fundamental(gain * drive[0], vsat, p)[0]
        return gain

    def error(parameters):
        vsat, p = np.exp(parameters)
        gain = anchored(vsat, p)
        return 20 * np.log10(scale * fundamental(gain * drive[1:], vsat, p) / response[1:])

    lower = [np.log(gain0 * drive[0]), np.log(0.5)]
    upper = [np.log(gain0 * drive[-1] * 100), np.log(20.0)]
    start = np.clip([np.log(gain0 * knee), np.log(2.0)], lower, upper)
    result = least_squares(error, start, bounds=(lower, upper))
    if not result.success:
        raise MeasError(f"compression fit did not converge: {result.message}")
    vsat, p = np.exp(result.x)
    return anchored(vsat, p), vsat, p, float(np.sqrt(np.mean(result.fun ** 2)))


# -----------------------------------------------------------------------------
# Ports: real parts at the centre frequency
# -----------------------------------------------------------------------------
def resistance(frequency, impedance, name):
    value = float(np.interp(CENTRE, frequency, np.real(impedance)))
    if not value > 0:
        raise MeasError(f"{name}: real part {value:.4g} ohm at 60 GHz is not positive")
    return value
