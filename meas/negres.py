# =============================================================================
# negres.py  lowest real part into the cascode emitters
# =============================================================================

import numpy as np

from meas.cli import MeasError, complex_column, emit, folder, load, parser, run

STRAPS = ("5p", "10p", "20p", "30p")
LABELS = ("damped", "undamped")
LOW, HIGH = 1e9, 300e9


def lowest(frequency, impedance):
    inside = (frequency >= LOW) & (frequency <= HIGH)
    if np.count_nonzero(inside) < 10:
        raise MeasError(f"fewer than 10 points from {LOW / 1e9:g} to {HIGH / 1e9:g} GHz")
    real = impedance.real[inside]
    index = int(np.argmin(real))
    return float(real[index]), float(frequency[inside][index])


def judge(directory, name):
    data = load(directory, name, ("z",), "frequency")
    return lowest(data["frequency"], complex_column(data, "z"))


def main(argv=None):
    arguments = parser("real part into the cascode emitters")
    arguments.add_argument("--estimate", default="5p", choices=STRAPS[:-1], help="strap estimate of the netlist")
    args = arguments.parse_args(argv)
    directory = folder(args)
    twice = STRAPS[STRAPS.index(args.estimate) + 1]

    # driver, strap swept with its damper in and out
    figures, worst_twice = [], None
    for label in LABELS:
        for strap in STRAPS:
            value, where = judge(directory, f"negres_drv_{strap}_{label}.txt")
            figures += [(f"re_drv_{strap}_{label}_ohm", value),
                        (f"re_drv_{strap}_{label}_ghz", where / 1e9)]
            if strap == twice and label == "damped":
                worst_twice = value

    # output stage with its drawn bypass
    value, where = judge(directory, "negres_out.txt")
    figures += [("re_out_ohm", value), ("re_out_ghz", where / 1e9)]
    emit(figures + [("re_min_twice_ohm", min(worst_twice, value))])


if __name__ == "__main__":
    raise SystemExit(run(main))
