# =============================================================================
# detail.py  output reflection and idle spectra of the sweeps
# =============================================================================

import argparse
import sys
from pathlib import Path

import numpy as np

from meas.cli import MeasError, emit, run
from meas.sparam import db, mixed_mode, read_sweep, rollett
from meas.spicedata import read

# -----------------------------------------------------------------------------
# Settings
# -----------------------------------------------------------------------------
GRID       = 0.25e-12             # resampling grid, s
QUIET      = (1e-9, 4e-9)         # idle bench, settled and before the first kick, s
LATE       = (14.6e-9, 18e-9)     # idle bench, after the last kick to the end, s
KICKS      = (4e-9, 7.5e-9, 11e-9, 14.5e-9)
WATCH      = 3.5e-9               # watch after each kick, s
DEPTH_DB   = 40.0
LOWEST     = 0.5e9                # lines below this are the window's own, Hz
SIGNALS    = ("r_out_d", "r_out_col_c", "vcc")


# -----------------------------------------------------------------------------
# S-parameters
# -----------------------------------------------------------------------------
def below_one(frequency, k):
    """Lowest and highest frequency at which K is below 1, or None."""
    low = frequency[k < 1]
    if len(low) == 0:
        return None
    return float(low.min()), float(low.max())


def sparam_detail(directory):
    frequency, s = read_sweep(directory, "sp")
    sdd, _ = mixed_mode(frequency, s)
    k, _ = rollett(sdd)
    sdd22 = db(sdd[:, 1, 1])
    figures = [("sdd22_max_db", float(sdd22.max())),
               ("sdd22_ghz", float(frequency[np.argmax(sdd22)]) / 1e9),
               ("k_diff_min_ghz", float(frequency[np.argmin(k)]) / 1e9)]
    band = below_one(frequency, k)
    if band:
        figures += [("k_diff_below_1_from_ghz", band[0] / 1e9), ("k_diff_below_1_to_ghz", band[1] / 1e9)]
    return figures


# -----------------------------------------------------------------------------
# Idle waveforms
# -----------------------------------------------------------------------------
def stretch(time, values, start, stop):
    if time[0] > start + GRID or time[-1] < stop - GRID:
        raise MeasError(f"the run does not cover {start * 1e9:g} to {stop * 1e9:g} ns")
    grid = np.arange(start, stop, GRID)
    return np.interp(grid, time, values)


def strongest_line(values):
    values = values - values.mean()
    spectrum = np.abs(np.fft.rfft(values * np.hanning(len(values))))
    frequency = np.fft.rfftfreq(len(values), GRID)
    spectrum[frequency < LOWEST] = 0
    return float(frequency[np.argmax(spectrum)])


def settle_time(time, values, kick):
    # unfiltered, so slow supply ringing counts here
    level = np.interp(kick - 0.05e-9, time, values)
    response = stretch(time, values, kick, kick + WATCH) - level
    peak = np.abs(response).max()
    if peak == 0:
        return 0.0
    above = np.nonzero(np.abs(response) > peak * 10 ** (-DEPTH_DB / 20))[0]
    return float(above[-1] * GRID)


def idle_detail(directory):
    data = read(Path(directory) / "idle.txt")
    time = data["time"]
    figures = []
    for name in SIGNALS:
        if name not in data:
            raise MeasError(f"idle.txt has no column {name}")
        label = name.removeprefix("r_")
        quiet = stretch(time, data[name], *QUIET)
        late = stretch(time, data[name], *LATE)
        figures += [(f"{label}_quiet_pp_mv", float(np.ptp(quiet)) * 1e3),
                    (f"{label}_late_pp_mv", float(np.ptp(late)) * 1e3),
                    (f"{label}_late_ghz", strongest_line(late) / 1e9)]
    settle = max(settle_time(time, data["vcc"], kick) for kick in KICKS)
    figures.append(("vcc_settle_ns", settle * 1e9))
    return figures


# -----------------------------------------------------------------------------
# Every run folder given
# -----------------------------------------------------------------------------
def main(argv=None):
    arguments = argparse.ArgumentParser(description="output reflection and idle spectra of sweep runs")
    arguments.add_argument("folders", nargs="+", help="run folders of the sparam and idle benches")
    args = arguments.parse_args(argv)
    done = 0
    for directory in map(Path, args.folders):
        if (directory / "sp1.txt").exists():
            figures = sparam_detail(directory)
        elif (directory / "idle.txt").exists():
            figures = idle_detail(directory)
        else:
            continue
        print(f"{directory.parent.name} {directory.name}:", file=sys.stderr)
        emit(figures)
        done += 1
    if not done:
        raise MeasError("no sparam or idle run among the folders")


if __name__ == "__main__":
    raise SystemExit(run(main))
