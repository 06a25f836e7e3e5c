# =============================================================================
# sparam.py  mixed-mode S-parameters of the PA and baseline
# =============================================================================

import numpy as np
import skrf

from meas.cli import MeasError, complex_column, emit, folder, load, parser, run

PORTS = ("p1", "p2", "p3", "p4")


def read_sweep(directory, prefix):
    # file j has port j driven by 2 V EMF behind 50 ohm, so its incident wave is 1
    frequency = None
    columns = []
    for excited in range(1, 5):
        data = load(directory, f"{prefix}{excited}.txt", PORTS, "frequency")
        if frequency is None:
            frequency = data["frequency"]
        elif len(data["frequency"]) != len(frequency) or not np.allclose(data["frequency"], frequency):
            raise MeasError(f"{prefix}{excited}.txt: frequency points differ from {prefix}1.txt")
        columns.append(np.stack([complex_column(data, port) for port in PORTS], axis=1))
    if len(frequency) < 3 or np.any(np.diff(frequency) <= 0):
        raise MeasError(f"{prefix}: too few or unordered frequency points")
    s = np.stack(columns, axis=2)
    s -= np.eye(4)
    return frequency, s


def mixed_mode(frequency, s):
    # se2gmm pairs ports (0, 1) and (2, 3), which is in_p/in_n and out_p/out_n
    network = skrf.Network(frequency=skrf.Frequency.from_f(frequency, unit="Hz"), s=s, z0=50)
    network.se2gmm(p=2)
    return network.s[:, 0:2, 0:2], network.s[:, 2:4, 2:4]


def db(values):
    magnitude = np.abs(values)
    if np.any(magnitude == 0):
        raise MeasError("zero S-parameter, dB undefined")
    return 20 * np.log10(magnitude)


def rollett(s):
    s11, s12, s21, s22 = s[:, 0, 0], s[:, 0, 1], s[:, 1, 0], s[:, 1, 1]
    delta = s11 * s22 - s12 * s21
    loop = np.abs(s12 * s21)
    if np.any(loop == 0):
        raise MeasError("S12*S21 is zero, K undefined")
    k = (1 - abs(s11) ** 2 - abs(s22) ** 2 + abs(delta) ** 2) / (2 * loop)
    mu = (1 - abs(s11) ** 2) / (np.abs(s22 - delta * np.conj(s11)) + loop)
    return k, mu


def at(frequency, values, point):
    if not frequency[0] <= point <= frequency[-1]:
        raise MeasError(f"{point / 1e9:g} GHz outside the sweep")
    return float(np.interp(point, frequency, values))


def band(frequency, values, low, high):
    # samples inside the band plus the interpolated band edges
    inside = (frequency > low) & (frequency < high)
    return np.concatenate(([at(frequency, values, low)], values[inside], [at(frequency, values, high)]))


def bandwidth(frequency, gain_db):
    peak = int(np.argmax(gain_db))
    floor = gain_db[peak] - 3

    def edge(indices):
        previous = peak
        for index in indices:
            if gain_db[index] < floor:
                share = (floor - gain_db[previous]) / (gain_db[index] - gain_db[previous])
                return frequency[previous] + share * (frequency[index] - frequency[previous])
            previous = index
        raise MeasError("3 dB band reaches the end of the sweep")

    low = edge(range(peak - 1, -1, -1))
    high = edge(range(peak + 1, len(frequency)))
    return frequency[peak], low, high


def figures(frequency, s):
    sdd, scc = mixed_mode(frequency, s)
    s21 = db(sdd[:, 1, 0])
    k_diff, mu_diff = rollett(sdd)
    k_common, mu_common = rollett(scc)
    peak, low, high = bandwidth(frequency, s21)

    # mu is near 1 wherever the transformers pass nothing, so it is also
    # taken over the band in which the PA has gain
    gaining = s21 > 0
    if not np.any(gaining):
        raise MeasError("Sdd21 never exceeds 0 dB")
    return {
        "s21_60g_db":    at(frequency, s21, 60e9),
        "band_droop_db": s21.max() - band(frequency, s21, 56e9, 64e9).min(),
        "wide_droop_db": s21.max() - band(frequency, s21, 54e9, 66e9).min(),
        "k_diff_min":    k_diff.min(),
        "k_common_min":  k_common.min(),
        "mu_diff_min":   mu_diff.min(),
        "mu_common_min": mu_common.min(),
        "mu_diff_gain_min": mu_diff[gaining].min(),
        "mu_common_gain_min": mu_common[gaining].min(),
        "sdd11_max_db":  band(frequency, db(sdd[:, 0, 0]), 57e9, 63e9).max(),
        "scc21_max_db":  db(scc[:, 1, 0]).max(),
        "peak_ghz":      peak / 1e9,
        "bw3_lo_ghz":    low / 1e9,
        "bw3_hi_ghz":    high / 1e9,
        "bw3_ghz":       (high - low) / 1e9,
    }


def main(argv=None):
    args = parser("S-parameter figures of the PA").parse_args(argv)
    directory = folder(args)
    pa = figures(*read_sweep(directory, "sp"))
    base = figures(*read_sweep(directory, "bl"))
    result = list(pa.items())
    result += [("base_bw3_ghz", base["bw3_ghz"]),
               ("base_s21_60g_db", base["s21_60g_db"]),
               ("bw_gain_ghz", pa["bw3_ghz"] - base["bw3_ghz"])]
    emit(result)


if __name__ == "__main__":
    raise SystemExit(run(main))
