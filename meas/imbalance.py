# =============================================================================
# imbalance.py  output balance and quiescent power of one sample
# =============================================================================

import numpy as np

from meas.cli import MeasError, complex_column, emit, folder, load, parser, real, run
from meas.dcpower import COLUMNS, dc_power, drift_pct
from meas.wave import mean

SETTLED_PCT = 0.1     # largest supply drift between the window halves, %


# -----------------------------------------------------------------------------
# Output balance
# -----------------------------------------------------------------------------
def balance(frequency, out_p, out_n, point):
    if not frequency[0] <= point <= frequency[-1]:
        raise MeasError(f"{point / 1e9:g} GHz outside the sweep")
    if np.any(out_n == 0):
        raise MeasError("out_n is zero")
    ratio = out_p / out_n
    ratio = np.interp(point, frequency, ratio.real) + 1j * np.interp(point, frequency, ratio.imag)
    if ratio == 0:
        raise MeasError("out_p is zero")
    amplitude = abs(20 * np.log10(abs(ratio)))
    phase = abs(np.angle(-ratio, deg=True))
    return amplitude, phase


# -----------------------------------------------------------------------------
# Quiescent supply
# -----------------------------------------------------------------------------
# A sample whose supply still moves has no quiescent power to give, so the
# drift is refused here rather than left to a row.
def quiescent(data, start, stop):
    for name in ("time",) + COLUMNS + ("iq_out",):
        real(data, name)
    drift = drift_pct(data, start, stop)
    if drift > SETTLED_PCT:
        raise MeasError(f"supply current moves {drift:.3g} % between the window halves, "
                        f"more than {SETTLED_PCT:g} %, the bias has not settled")
    output = mean(data["time"], data["iq_out"], start, stop)
    if output <= 0:
        raise MeasError(f"output stage current {output:.4g} A is not positive, check its sign")
    return [("pdc_mw", dc_power(data, start, stop) * 1e3),
            ("iq_out_ma", output * 1e3),
            ("icc_drift_pct", drift)]


# -----------------------------------------------------------------------------
# Main
# -----------------------------------------------------------------------------
def main(argv=None):
    arguments = parser("output balance at one frequency and quiescent power")
    arguments.add_argument("--freq-ghz", type=float, required=True)
    arguments.add_argument("--from-ns", type=float, required=True)
    arguments.add_argument("--to-ns", type=float, required=True)
    args = arguments.parse_args(argv)
    directory = folder(args)

    data = load(directory, "imb.txt", ("out_p", "out_n"), "frequency")
    amplitude, phase = balance(data["frequency"], complex_column(data, "out_p"),
                               complex_column(data, "out_n"), args.freq_ghz * 1e9)

    supply = load(directory, "imb_idle.txt", COLUMNS + ("iq_out",), "time")
    figures = quiescent(supply, args.from_ns * 1e-9, args.to_ns * 1e-9)
    emit([("amp_db", amplitude), ("phase_deg", phase)] + figures)


if __name__ == "__main__":
    raise SystemExit(run(main))
