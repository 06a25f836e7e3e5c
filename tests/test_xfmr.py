# =============================================================================
# test_xfmr.py  transformer model against closed-form Q and loss
# =============================================================================

import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest
from scipy.optimize import minimize_scalar

ROOT = Path(__file__).resolve().parent.parent
F0 = 60e9
K = 0.74
Q = 10

DECK = """* xfmr Z-matrix at 60 GHz
.include {model}
ip 0 pp dc 0 ac 0
is 0 sp dc 0 ac 0
rpn pn 0 1e-3
rsn sn 0 1e-3
rpc pc 0 1g
rsc sc 0 1g
x1 pp pn pc sp sn sc 0 xfmr lp={lp} ls={ls} {extra}
.control
set wr_singlescale
set wr_vecnames
alter ip ac = 1
ac lin 1 60g 60g
let v1 = v(pp) - v(pn)
let v2 = v(sp) - v(sn)
wrdata port1.txt v1 v2
alter ip ac = 0
alter is ac = 1
ac lin 1 60g 60g
let v1 = v(pp) - v(pn)
let v2 = v(sp) - v(sn)
wrdata port2.txt v1 v2
.endc
.end
"""


def zmatrix(tmp_path, lp, ls, extra="cww=0 csubp=0 csubs=0"):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    deck = DECK.format(model=ROOT / "spice" / "xfmr.spice", lp=lp, ls=ls, extra=extra)
    (tmp_path / "xfmr.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "xfmr.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stdout + result.stderr
    columns = []
    for name in ("port1.txt", "port2.txt"):
        row = np.loadtxt(tmp_path / name, skiprows=1)
        columns.append([row[1] + 1j * row[2], row[3] + 1j * row[4]])
    # the 1 mohm return of each winding end is left in, it is far below the winding
    return np.array(columns).T


def best_loss_both(z):
    # simultaneous conjugate match, maximum available gain of the two-port
    z11, z12, z21, z22 = z[0, 0], z[0, 1], z[1, 0], z[1, 1]
    r11, r22 = z11.real, z22.real
    stability = (2 * r11 * r22 - (z12 * z21).real) / abs(z12 * z21)
    assert stability > 1
    return abs(z21 / z12) * (stability - np.sqrt(stability ** 2 - 1))


def gain_one_side(z, load):
    # input conjugate matched, secondary into a bare resistor
    z11, z12, z21, z22 = z[0, 0], z[0, 1], z[1, 0], z[1, 1]
    current = z21 / (z22 + load)
    zin = z11 - z12 * z21 / (z22 + load)
    return load * abs(current) ** 2 / zin.real


def closed_form_both():
    x = 1 / (K * K * Q * Q)
    return 1 + 2 * x - 2 * np.sqrt(x * (1 + x))


def test_winding_q_is_ten(tmp_path):
    z = zmatrix(tmp_path, "200p", "80p")
    assert z[0, 0].imag / z[0, 0].real == pytest.approx(Q, rel=0.01)
    assert z[1, 1].imag / z[1, 1].real == pytest.approx(Q, rel=0.01)
    assert z[0, 0].imag / (2 * np.pi * F0) == pytest.approx(200e-12, rel=0.01)
    assert z[1, 1].imag / (2 * np.pi * F0) == pytest.approx(80e-12, rel=0.01)


def test_coupling_is_k(tmp_path):
    z = zmatrix(tmp_path, "200p", "80p")
    k = z[0, 1].imag / np.sqrt(z[0, 0].imag * z[1, 1].imag)
    assert k == pytest.approx(K, rel=0.01)
    assert z[0, 1] == pytest.approx(z[1, 0], rel=1e-6)


def test_best_loss_tuned_both_sides(tmp_path):
    assert -10 * np.log10(closed_form_both()) == pytest.approx(1.17, abs=0.01)
    for lp, ls in (("200p", "80p"), ("454p", "193p")):
        z = zmatrix(tmp_path, lp, ls)
        assert -10 * np.log10(best_loss_both(z)) == pytest.approx(1.17, abs=0.03)


def test_best_loss_one_side_unresonated(tmp_path):
    z = zmatrix(tmp_path, "454p", "193p")
    best = minimize_scalar(lambda load: -gain_one_side(z, load), bounds=(1, 1000), method="bounded")
    assert -10 * np.log10(-best.fun) == pytest.approx(1.74, abs=0.03)
    assert -10 * np.log10(gain_one_side(z, 100.0)) > 1.74


def test_missing_model_fails(tmp_path):
    deck = DECK.format(model=tmp_path / "nokit" / "xfmr.spice", lp="200p", ls="80p", extra="")
    (tmp_path / "xfmr.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "xfmr.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=60)
    assert result.returncode != 0 or not (tmp_path / "port1.txt").exists()


COMMON_DECK = """* xfmr common-mode Z-matrix at 60 GHz
.include {model}
ip 0 pc dc 0 ac 0
is 0 sc dc 0 ac 0
rpp pp 0 1e-3
rpn pn 0 1e-3
rsp sp 0 1e-3
rsn sn 0 1e-3
x1 pp pn pc sp sn sc 0 xfmr lp=200p ls=80p {extra}
.control
set wr_singlescale
alter ip ac = 1
ac lin 1 60g 60g
wrdata port1.txt v(pc) v(sc)
alter ip ac = 0
alter is ac = 1
ac lin 1 60g 60g
wrdata port2.txt v(pc) v(sc)
.endc
.end
"""


def common_zmatrix(tmp_path, extra):
    deck = COMMON_DECK.format(model=ROOT / "spice" / "xfmr.spice", extra=extra)
    (tmp_path / "common.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "common.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stdout + result.stderr
    columns = []
    for name in ("port1.txt", "port2.txt"):
        row = np.loadtxt(tmp_path / name)
        columns.append([row[1] + 1j * row[2], row[3] + 1j * row[4]])
    return np.array(columns).T


def test_common_mode_coupling_is_kcm(tmp_path):
    # with the skin branches made small the taps see the coupled halves alone
    lossless = "q=1e4 rdcp=1e-4 rdcs=1e-4 cww=0 csubp=0 csubs=0 khp=-0.1 khs=-0.15"
    for kcm in (0.0, 0.7):
        z = common_zmatrix(tmp_path, f"{lossless} kcm={kcm}")
        coupling = z[0, 1].imag / np.sqrt(z[0, 0].imag * z[1, 1].imag)
        assert coupling == pytest.approx(kcm, abs=0.005)
    # the differential coupling is still k
    z = zmatrix(tmp_path, "200p", "80p", extra="cww=0 csubp=0 csubs=0 khp=-0.1 khs=-0.15 kcm=0.7")
    assert z[0, 1].imag / np.sqrt(z[0, 0].imag * z[1, 1].imag) == pytest.approx(K, rel=0.01)
