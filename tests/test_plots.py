# =============================================================================
# test_plots.py  tests of the datasheet plot scripts
# =============================================================================

import numpy as np
import pytest

from conftest import write_wrdata
from meas.cli import MeasError, run
from plots import pcomp, sdd21

POST = """\
p1db_dbm = 7.5
pin_p1db_dbm = -5
pae_p1db_pct = 8.2
gain_lin_db = 14
pin_l0_dbm = -30
pout_l0_dbm = -16
pdc_l0_mw = 64
pin_l1_dbm = -3
pout_l1_dbm = 10
pdc_l1_mw = 80
"""


# PAE of every level
def test_pae_per_level(tmp_path):
    (tmp_path / "post.log").write_text(POST)
    rows = pcomp.sweep(pcomp.read_figures(tmp_path / "post.log"))
    assert len(rows) == 2
    assert rows[1][:2] == (-3, 10)
    assert rows[1][2] == pytest.approx((10 - 10 ** -0.3) / 80 * 100)
    assert rows[0][2] == pytest.approx((10 ** -1.6 - 1e-3) / 64 * 100)


def test_level_without_dc_power_fails(tmp_path):
    (tmp_path / "post.log").write_text(POST.replace("pdc_l1_mw = 80\n", ""))
    with pytest.raises(MeasError, match="pdc_l1_mw"):
        pcomp.sweep(pcomp.read_figures(tmp_path / "post.log"))


def test_garbled_figure_fails(tmp_path, capsys):
    (tmp_path / "post.log").write_text(POST.replace("-16", "-1x6"))
    assert run(pcomp.main, [str(tmp_path), str(tmp_path / "pcomp.png")]) != 0
    assert "post.log:6" in capsys.readouterr().err
    assert not (tmp_path / "pcomp.png").exists()


def test_locked_limits():
    assert pcomp.lower_limit("pcomp.p1db_dbm") == 6
    assert pcomp.lower_limit("pcomp.pae_p1db_pct") == 8


def test_pcomp_plot_written(tmp_path):
    (tmp_path / "post.log").write_text(POST)
    assert run(pcomp.main, [str(tmp_path), str(tmp_path / "pcomp.png")]) == 0
    assert (tmp_path / "pcomp.png").read_bytes()[:4] == b"\x89PNG"


# Sdd21 at every corner
def flat_sweep(folder, prefix, gain):
    frequency = np.linspace(1e9, 110e9, 12)
    s = np.zeros((len(frequency), 4, 4), complex)
    s[:, 2, 0] = s[:, 3, 1] = gain
    for excited in range(4):
        voltages = s[:, :, excited] + np.eye(4)[:, excited]
        write_wrdata(folder / f"{prefix}{excited + 1}.txt", ("frequency", frequency),
                     {f"p{port + 1}": voltages[:, port] for port in range(4)})


def test_sdd21_plot(tmp_path, capsys):
    for corner in sdd21.CORNERS:
        (tmp_path / corner).mkdir()
        flat_sweep(tmp_path / corner, "sp", 5.0)
        flat_sweep(tmp_path / corner, "bl", 4.0)
    frequency, gain = sdd21.sdd21_db(tmp_path / "tt", "sp")
    assert frequency[-1] == pytest.approx(110) and np.allclose(gain, 20 * np.log10(5))

    assert run(sdd21.main, [str(tmp_path), str(tmp_path / "sdd21.png")]) == 0
    assert (tmp_path / "sdd21.png").exists()

    (tmp_path / "fast_cold" / "bl4.txt").unlink()
    assert run(sdd21.main, [str(tmp_path), str(tmp_path / "other.png")]) != 0
    assert "bl4.txt" in capsys.readouterr().err
