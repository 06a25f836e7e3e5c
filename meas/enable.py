# =============================================================================
# enable.py  turn-on time and bias overshoot after en
# =============================================================================

import numpy as np

from meas.cli import MeasError, emit, folder, load, parser, real, run
from meas.wave import clean, mean

SETTLE_WINDOW = 20e-9
BAND = 0.05


def half_swing(en):
    if en.max() - en.min() <= 0:
        raise MeasError("en does not move")
    return (en.min() + en.max()) / 2


def rising_edge(time, en, near):
    threshold = half_swing(en)
    rising = np.nonzero((en[:-1] < threshold) & (en[1:] >= threshold))[0]
    if len(rising) == 0:
        raise MeasError("en never rises through half its swing")
    index = rising[np.argmin(np.abs(time[rising] - near))]
    share = (threshold - en[index]) / (en[index + 1] - en[index])
    return time[index] + share * (time[index + 1] - time[index])


def settling(time, current, start, stop, settled):
    inside = (time >= start) & (time <= stop)
    outside = np.nonzero(inside & (np.abs(current - settled) > BAND * abs(settled)))[0]
    if len(outside) == 0:
        raise MeasError("icc is already settled when en rises")
    last = outside[-1]
    if time[last] >= stop - SETTLE_WINDOW:
        raise MeasError("icc is not settled in the 20 ns before en falls")

    # band crossing between the last sample outside and the next one
    limit = settled + np.sign(current[last] - settled) * BAND * abs(settled)
    share = (limit - current[last]) / (current[last + 1] - current[last])
    return time[last] + share * (time[last + 1] - time[last])


def overshoot(time, current, start, stop):
    settled = mean(time, current, stop - SETTLE_WINDOW, stop)
    if settled <= 0:
        raise MeasError("settled collector current is not positive")
    inside = (time >= start) & (time <= stop)
    return (current[inside].max() - settled) / settled * 100


def main(argv=None):
    arguments = parser("enable timing and overshoot")
    arguments.add_argument("--en-rise-ns", type=float, required=True)
    arguments.add_argument("--en-fall-ns", type=float, required=True)
    args = arguments.parse_args(argv)
    data = load(folder(args), "enable.txt", ("en", "icc", "ic1", "ic2"), "time")
    time = real(data, "time")
    time, index = clean(time, np.arange(len(time)))
    en, icc, ic1, ic2 = (real(data, name)[index] for name in ("en", "icc", "ic1", "ic2"))

    stop = args.en_fall_ns * 1e-9
    edge = rising_edge(time, en, args.en_rise_ns * 1e-9)

    # the edge times are given twice, in the deck and here, so check they agree
    held = (time > edge) & (time <= stop)
    if np.any(en[held] < half_swing(en)):
        raise MeasError("en falls before --en-fall-ns, the deck and the edge times disagree")
    settled = mean(time, icc, stop - SETTLE_WINDOW, stop)
    if settled == 0:
        raise MeasError("settled icc is zero")
    t_on = settling(time, icc, edge, stop, settled) - edge
    first, second = overshoot(time, ic1, edge, stop), overshoot(time, ic2, edge, stop)
    emit([("t_on_ns", t_on * 1e9), ("overshoot1_pct", first), ("overshoot2_pct", second),
          ("overshoot_pct", max(first, second))])


if __name__ == "__main__":
    raise SystemExit(run(main))
