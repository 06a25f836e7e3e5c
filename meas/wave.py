# =============================================================================
# wave.py  window phasors, means and RF power of transients
# =============================================================================

import numpy as np

from meas.cli import MeasError

SAMPLES_PER_PERIOD = 64
MIN_POINTS_PER_PERIOD = 8


def clean(time, values):
    # ngspice can repeat a time point at a breakpoint, keep the last sample
    keep = np.append(np.diff(time) != 0, True)
    time, values = time[keep], values[keep]
    if np.any(np.diff(time) < 0):
        raise MeasError("time is not increasing")
    return time, values


def covered(time, start, stop):
    span = stop - start
    if span <= 0:
        raise MeasError("empty window")
    if time[0] > start + 1e-6 * span or time[-1] < stop - 1e-6 * span:
        raise MeasError(f"window {start:.4g}..{stop:.4g} s not covered by the data")


def uniform(time, values, start, stop, step):
    time, values = clean(time, values)
    covered(time, start, stop)
    count = int(round((stop - start) / step))
    grid = start + step * np.arange(count + 1)
    return grid, np.interp(grid, time, values)


def phasor(time, values, start, stop, frequency):
    # peak phasor of the fundamental, single-bin DFT over whole periods

    # scipy is imported here, not at the top, because its import costs about
    # a second of CPU in every post step that needs only means
    from scipy.interpolate import CubicSpline

    time, values = clean(time, values)
    covered(time, start, stop)
    periods = frequency * (stop - start)
    if abs(periods - round(periods)) > 1e-6 * periods or round(periods) < 1:
        raise MeasError(f"window holds {periods:.4g} periods, not an integer")
    periods = int(round(periods))
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < MIN_POINTS_PER_PERIOD * periods:
        raise MeasError(f"too few points in window {start:.4g}..{stop:.4g} s")
    first = max(np.argmax(inside) - 2, 0)
    last = min(len(time) - np.argmax(inside[::-1]) + 2, len(time))
    spline = CubicSpline(time[first:last], values[first:last])
    count = SAMPLES_PER_PERIOD * periods
    grid = start + (stop - start) * np.arange(count) / count
    return 2.0 / count * np.sum(spline(grid) * np.exp(-2j * np.pi * frequency * grid))


def mean(time, values, start, stop):
    time, values = clean(time, values)
    covered(time, start, stop)
    inside = (time > start) & (time < stop)
    grid = np.concatenate(([start], time[inside], [stop]))
    return np.trapezoid(np.interp(grid, time, values), grid) / (stop - start)


def extreme(time, values, start, stop, function):
    time, values = clean(time, values)
    covered(time, start, stop)
    inside = (time >= start) & (time <= stop)
    if not np.any(inside):
        raise MeasError(f"no sample in window {start:.4g}..{stop:.4g} s")
    return function(values[inside])


# RF power
def available_power(emf_p, emf_n, resistance=100.0):
    return abs(emf_p - emf_n) ** 2 / (8 * resistance)


def delivered_power(out_p, out_n, resistance=50.0):
    return (abs(out_p) ** 2 + abs(out_n) ** 2) / (2 * resistance)


def dbm(watts):
    if watts <= 0:
        raise MeasError("power is not positive")
    return 10 * np.log10(watts * 1e3)


def gain(data, start, stop, frequency):
    # transducer gain of the differential source into the two loads
    time = data["time"]
    emf_p, emf_n, out_p, out_n = (phasor(time, data[name], start, stop, frequency)
                                  for name in ("es_p", "es_n", "out_p", "out_n"))
    return available_power(emf_p, emf_n), delivered_power(out_p, out_n)
