# =============================================================================
# test_enable.py  tests of turn-on time and overshoot
# =============================================================================

import numpy as np
import pytest

from conftest import write_wrdata
from meas import enable

RISE = 100e-9
FALL = 600e-9


def responses(time):
    after = np.clip(time - RISE, 0, None)
    en = 1.2 / (1 + np.exp(-(time - RISE) / 0.2e-9))
    tau = 20e-9
    first = 1e-3 * (1 - np.exp(-after / tau))

    # second order, zeta 0.5 gives 16.3 % overshoot
    zeta, natural = 0.5, 2 * np.pi * 20e6
    damped = natural * np.sqrt(1 - zeta ** 2)
    second = 2e-3 * (1 - np.exp(-zeta * natural * after)
                     * (np.cos(damped * after) + zeta / np.sqrt(1 - zeta ** 2) * np.sin(damped * after)))
    return en, first, second, tau


def write(folder, swap=False):
    time = np.sort(np.concatenate((np.linspace(0, 700e-9, 20001), [RISE])))
    en, first, second, tau = responses(time)
    ic1, ic2 = (second, first) if swap else (first, second)
    write_wrdata(folder / "enable.txt", ("time", time),
                 {"en": en, "icc": 10 * first + 1e-6, "ic1": ic1, "ic2": ic2})
    return tau


ARGS = ["--en-rise-ns", "100", "--en-fall-ns", "600"]


@pytest.mark.parametrize("swap", [False, True])
def test_step_responses(tmp_path, measure, swap):
    tau = write(tmp_path, swap)
    code, figures, error = measure(enable.main, ["--dir", str(tmp_path)] + ARGS)
    assert code == 0, error
    assert figures["t_on_ns"] == pytest.approx(tau * np.log(20) * 1e9, rel=0.01)
    overshoot = 100 * np.exp(-np.pi * 0.5 / np.sqrt(1 - 0.25))
    stages = (figures["overshoot2_pct"], figures["overshoot1_pct"]) if swap else \
             (figures["overshoot1_pct"], figures["overshoot2_pct"])
    assert stages[0] == pytest.approx(0, abs=0.01)
    assert stages[1] == pytest.approx(overshoot, rel=0.01)
    assert figures["overshoot_pct"] == pytest.approx(overshoot, rel=0.01)


def test_unsettled_current_fails(tmp_path, measure):
    write(tmp_path)
    code, figures, error = measure(enable.main, ["--dir", str(tmp_path), "--en-rise-ns", "100",
                                                 "--en-fall-ns", "150"])
    assert code != 0 and not figures and "settled" in error


def test_early_fall_fails(tmp_path, measure):
    # en falls at 400 ns while the post step is told 600 ns
    write(tmp_path)
    path = tmp_path / "enable.txt"
    lines = path.read_text().splitlines()
    rows = []
    for line in lines[1:]:
        fields = line.split()
        if float(fields[0]) > 400e-9:
            fields[1] = f"{0.0: .10e}"
        rows.append(" ".join(fields))
    path.write_text("\n".join([lines[0]] + rows) + "\n")
    code, figures, error = measure(enable.main, ["--dir", str(tmp_path)] + ARGS)
    assert code != 0 and not figures and "en falls" in error
