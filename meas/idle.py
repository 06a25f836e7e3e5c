# =============================================================================
# idle.py  quiescent power and ring-down after current kicks
# =============================================================================

import numpy as np
from scipy.signal import butter, hilbert, sosfiltfilt

from meas.cli import MeasError, emit, folder, load, parser, real, run
from meas.dcpower import COLUMNS, dc_power, drift_pct
from meas.wave import clean, covered, mean, uniform

# -----------------------------------------------------------------------------
# Settings
# -----------------------------------------------------------------------------
GRID          = 0.25e-12     # analysis grid, s
MAX_STEP      = 0.3e-12      # coarsest simulator step allowed in a window, s
MIN_WINDOW    = 3e-9         # shortest watch after a kick, s
CORNER        = 10e9         # high-pass corner, Hz
ORDER         = 2            # Butterworth order of each filter pass
LEAD          = 0.5e-9       # filtered stretch before the kick, s
QUIET_GAP     = 0.1e-9       # end of that stretch before the kick, s
DEPTH_DB      = 40.0         # ring-down depth below the peak
REACH_SPAN    = 3e-12        # the kicked node must move within this, s
REACH_MIN     = 0.1e-3       # and by at least this, V
FLOOR         = 1e-8         # smallest response that is judged, V
MIN_SPAN      = 0.2e-9       # shortest stretch for the strongest line, s
RESERVED      = ("ns", "q", "ghz")


# -----------------------------------------------------------------------------
# Kicks
# -----------------------------------------------------------------------------
def kick_list(text):
    """Parse NODE:NS pairs, for example drv_in_p:4,cb1_p:7.5."""
    kicks = []
    for item in text.split(","):
        node, _, when = item.strip().partition(":")
        try:
            kicks.append((node, float(when) * 1e-9))
        except ValueError:
            raise MeasError(f"bad kick {item!r}, NODE:NS expected") from None
        if not node:
            raise MeasError(f"bad kick {item!r}, no node")
    times = [when for _, when in kicks]
    if times != sorted(times):
        raise MeasError("kicks are not in time order")
    return kicks


def reach(time, values, kick):
    """Move of the kicked node within REACH_SPAN of the kick start."""
    time, values = clean(time, values)
    covered(time, kick, kick + REACH_SPAN)
    inside = (time >= kick) & (time <= kick + REACH_SPAN)
    before = np.interp(kick, time, values)
    return np.max(np.abs(values[inside] - before))


def check_step(time, start, stop):
    time, _ = clean(time, time)
    inside = time[(time >= start) & (time <= stop)]
    if len(inside) < 2 or np.max(np.diff(inside)) > MAX_STEP * (1 + 1e-6):
        raise MeasError(f"simulator step in {start * 1e9:.4g}..{stop * 1e9:.4g} ns exceeds "
                        f"{MAX_STEP * 1e12:g} ps, numerical damping would hide ringing")


# -----------------------------------------------------------------------------
# Ring-down
# -----------------------------------------------------------------------------
def response(time, values, kick, window):
    """High-passed response and envelope after a kick, and the level before it."""
    start = max(kick - LEAD, time[0])
    grid, segment = uniform(time, values, start, kick + window, GRID)
    segment = segment - np.interp(kick, grid, segment)
    sections = butter(ORDER, CORNER, btype="highpass", fs=1 / GRID, output="sos")
    filtered = sosfiltfilt(sections, segment)

    # zero padding keeps the circular Hilbert transform from folding the
    # end of the window onto its start
    padded = np.concatenate((filtered, np.zeros_like(filtered)))
    envelope = np.abs(hilbert(padded))[:len(filtered)]
    after = grid >= kick - GRID / 2
    before = grid <= kick - QUIET_GAP
    carried = np.max(np.abs(filtered[before])) if np.any(before) else 0.0
    return grid[after] - kick, filtered[after], envelope[after], carried


def ringdown(delay, filtered, envelope):
    """Time of the last sample above the threshold."""
    # the peak is read on the signal, because the envelope of a ring that
    # starts abruptly spikes at its start
    peak = np.max(np.abs(filtered))
    above = np.nonzero(envelope >= peak * 10 ** (-DEPTH_DB / 20))[0]
    return delay[above[-1]]


def late_level(delay, envelope):
    """Mean envelope over the late half of the watch window, V."""
    return np.mean(envelope[delay >= delay[-1] / 2])


def pick(responses, longest):
    """Response to fit: the longest ring-down, and among those that tie with
    it within a grid step, the largest late envelope."""
    tied = [entry for entry in responses if longest - entry[0] <= GRID * (1 + 1e-6)]

    # When the PA oscillates, every response fills its window, and the
    # flattest one can be a small harmonic on a common-mode node. The largest
    # swing is fitted, so the oscillation's own frequency is read.
    return max(tied, key=lambda entry: late_level(entry[1], entry[3]))


def strongest_line(filtered):
    """Frequency of the largest spectral line above the high-pass corner."""
    count = len(filtered)
    size = 1 << int(np.ceil(np.log2(count * 16)))
    spectrum = np.abs(np.fft.rfft(filtered * np.hanning(count), size))
    lowest = int(np.ceil(CORNER * size * GRID))
    index = lowest + int(np.argmax(spectrum[lowest:-1]))

    # parabolic interpolation on the log magnitude
    left, centre, right = np.log(spectrum[index - 1:index + 2] + 1e-300)
    curvature = left - 2 * centre + right
    shift = 0.5 * (left - right) / curvature if curvature < 0 else 0.0
    shift = min(max(shift, -0.5 if index > lowest else 0.0), 0.5)
    return (index + shift) / (size * GRID)


def decay_fit(delay, filtered, envelope, duration):
    """Q and frequency of the mode that remains in the late half of the ring-down."""
    late = (delay >= duration / 2) & (delay <= duration)
    if np.count_nonzero(late) < 8:
        raise MeasError("ring-down too short to fit a decay")

    # a short ring-down holds too few periods to show its line
    span = (delay >= duration / 2) & (delay <= max(duration, duration / 2 + MIN_SPAN))
    frequency = strongest_line(filtered[span])
    slope = np.polyfit(delay[late], np.log(envelope[late]), 1)[0]
    if slope == 0:
        raise MeasError("envelope is exactly flat, no Q can be fitted")
    return -np.pi * frequency / slope, frequency


# -----------------------------------------------------------------------------
# Main
# -----------------------------------------------------------------------------
def main(argv=None):
    arguments = parser("quiescent power and ring-down")
    arguments.add_argument("--from-ns", type=float, required=True)
    arguments.add_argument("--to-ns", type=float, required=True)
    arguments.add_argument("--kicks", required=True)
    arguments.add_argument("--window-ns", type=float, required=True)
    args = arguments.parse_args(argv)
    kicks = kick_list(args.kicks)
    window = args.window_ns * 1e-9
    if window < MIN_WINDOW * (1 - 1e-9):
        raise MeasError(f"window {args.window_ns:g} ns is shorter than {MIN_WINDOW * 1e9:g} ns")
    for (_, first), (_, second) in zip(kicks, kicks[1:]):
        if second < first + window:
            raise MeasError("a kick falls inside the window of the one before")

    kicked = [f"k_{node}" for node, _ in kicks]
    data = load(folder(args), "idle.txt", COLUMNS + tuple(kicked), "time")
    time = real(data, "time")

    # quiescent supply
    start, stop = args.from_ns * 1e-9, args.to_ns * 1e-9
    if stop > kicks[0][1]:
        raise MeasError("the supply window reaches into the first kick")
    icc = real(data, "icc")

    # A drifting supply is printed, not refused, so that a PA which oscillates
    # on its own still reads its ring-down. A row holds the drift.
    figures = [("pdc_mw", dc_power(data, start, stop) * 1e3),
               ("icc_ma", mean(time, icc, start, stop) * 1e3),
               ("icc_drift_pct", drift_pct(data, start, stop))]

    # each kick moves its own node
    for (node, kick), column in zip(kicks, kicked):
        check_step(time, kick, kick + window)
        move = reach(time, real(data, column), kick)
        if move < REACH_MIN:
            raise MeasError(f"the kick at {kick * 1e9:g} ns moves {node} by only "
                            f"{move * 1e3:.3g} mV, it does not reach the node")
        figures.append((f"kick_{node}_mv", move * 1e3))

    # ring-down of every signal after every kick
    signals = [name for name in data if name.startswith("r_")]
    if not signals:
        raise MeasError("idle.txt has no r_ column")
    responses = []
    for name in signals:
        label = name[2:]
        if label in RESERVED:
            raise MeasError(f"column {name} clashes with a figure name")
        values = real(data, name)
        longest = None
        for index, (_, kick) in enumerate(kicks):
            delay, filtered, envelope, carried = response(time, values, kick, window)

            # After a later kick, a response that does not stand 40 dB clear
            # of what the signal carried before it would time the earlier
            # tail, which the earlier window has judged. Activity before the
            # first kick is the circuit's own, so that window is always judged.
            peak = np.max(np.abs(filtered))
            if peak < FLOOR or (index > 0 and peak < carried * 10 ** (DEPTH_DB / 20)):
                continue
            duration = ringdown(delay, filtered, envelope)
            if longest is None or duration > longest:
                longest = duration
            responses.append((duration, delay, filtered, envelope))
        if longest is None:
            raise MeasError(f"{name} does not respond to any kick")
        figures.append((f"ringdown_{label}", longest * 1e9))

    slowest = max(entry[0] for entry in responses)
    duration, delay, filtered, envelope = pick(responses, slowest)
    quality, frequency = decay_fit(delay, filtered, envelope, duration)
    figures += [("ringdown_ns", slowest * 1e9), ("ringdown_q", quality),
                ("ringdown_ghz", frequency * 1e-9)]
    emit(figures)


if __name__ == "__main__":
    raise SystemExit(run(main))
