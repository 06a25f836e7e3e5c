# =============================================================================
# loop.py  phase margin of the bias loops by Tian probe
# =============================================================================

import sys

import numpy as np

from meas.cli import MeasError, complex_column, emit, folder, load, parser, run


def loop_gain(v_run, i_run):
    """Loop gain from the two probe runs (Middlebrook double injection).

    v_run is v(ret) with the 1 V probe source active, i_run the current
    i(vtian) with the 1 A probe source active.
    """
    voltage_ratio = -v_run / (v_run - 1)
    current_ratio = (1 - i_run) / i_run
    return (voltage_ratio * current_ratio - 1) / (voltage_ratio + current_ratio + 2)


def margin(frequency, gain):
    if np.real(gain[0]) <= 0:
        raise MeasError("low-frequency loop gain is not positive, probe reversed or positive feedback")
    magnitude = np.abs(gain)
    phase = np.unwrap(np.angle(gain))

    # a gain resting near 1 can cross more than once, and each crossing counts
    above = magnitude >= 1
    crossings = np.nonzero(above[:-1] != above[1:])[0]
    if len(crossings) == 0 and magnitude[0] < 1:
        raise MeasError(f"loop gain {magnitude[0]:.3g} below 1 with no crossing, margin undefined")
    if above[-1]:
        raise MeasError("loop gain does not fall to 1 within the sweep")
    results = []
    for index in crossings:
        share = np.log(magnitude[index]) / np.log(magnitude[index] / magnitude[index + 1])
        crossing = frequency[index] * (frequency[index + 1] / frequency[index]) ** share
        angle = phase[index] + share * (phase[index + 1] - phase[index])
        results.append((180 + np.degrees(angle), crossing))
    if len(results) > 1:
        listing = ", ".join(f"{f / 1e9:.4g} GHz" for _, f in results)
        print(f"note: {len(results)} unity crossings ({listing}), the lowest margin is kept",
              file=sys.stderr)
    return min(results), 20 * np.log10(magnitude[0])


def main(argv=None):
    args = parser("bias loop phase margins").parse_args(argv)
    directory = folder(args)
    result = {}
    for loop in (1, 2):
        v_data = load(directory, f"loop{loop}_v.txt", ("vret",), "frequency")
        i_data = load(directory, f"loop{loop}_i.txt", ("iprobe",), "frequency")
        frequency = v_data["frequency"]
        if len(frequency) != len(i_data["frequency"]) or not np.allclose(frequency, i_data["frequency"]):
            raise MeasError(f"loop{loop}: the two runs have different frequency points")
        gain = loop_gain(complex_column(v_data, "vret"), complex_column(i_data, "iprobe"))
        (pm, crossing), t0 = margin(frequency, gain)
        result[loop] = (pm, crossing, t0)
    emit([("pm1_deg", result[1][0]), ("pm2_deg", result[2][0]),
          ("pm_deg", min(result[1][0], result[2][0])),
          ("fc1_ghz", result[1][1] / 1e9), ("fc2_ghz", result[2][1] / 1e9),
          ("t0_1_db", result[1][2]), ("t0_2_db", result[2][2])])


if __name__ == "__main__":
    raise SystemExit(run(main))
