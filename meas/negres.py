# =============================================================================
# negres.py  lowest real part into the cascode emitters
# =============================================================================

import numpy as np

from meas.cli import MeasError, complex_column, emit, folder, load, parser, run

STAGES = ("drv", "out")
STRAPS = ("5p", "10p", "20p", "30p")
DAMPERS = {"50u": "damped", "0.5u": "undamped"}
LOW, HIGH = 1e9, 150e9


def lowest(frequency, impedance):
    inside = (frequency >= LOW) & (frequency <= HIGH)
    if np.count_nonzero(inside) < 10:
        raise MeasError("fewer than 10 points from 1 to 150 GHz")
    real = impedance.real[inside]
    index = int(np.argmin(real))
    return float(real[index]), float(frequency[inside][index])


def main(argv=None):
    arguments = parser("real part into the cascode emitters")
    arguments.add_argument("--estimate", default="5p", choices=STRAPS, help="strap estimate of the netlist")
    args = arguments.parse_args(argv)
    directory = folder(args)
    twice = STRAPS[STRAPS.index(args.estimate) + 1]

    figures, worst_twice = [], None
    for stage in STAGES:
        for width, label in DAMPERS.items():
            for strap in STRAPS:
                data = load(directory, f"negres_{stage}_{strap}_{width}.txt", ("z",), "frequency")
                value, where = lowest(data["frequency"], complex_column(data, "z"))
                figures += [(f"re_{stage}_{strap}_{label}_ohm", value),
                            (f"re_{stage}_{strap}_{label}_ghz", where / 1e9)]
                if strap == twice and label == "damped":
                    worst_twice = value if worst_twice is None else min(worst_twice, value)
    emit(figures + [("re_min_twice_ohm", worst_twice)])


if __name__ == "__main__":
    raise SystemExit(run(main))
