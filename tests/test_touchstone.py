# =============================================================================
# test_touchstone.py  tests of the four-port Touchstone writer
# =============================================================================

import numpy as np
import pytest
import skrf

from conftest import write_wrdata
from meas import touchstone
from meas.cli import run

FREQUENCY = np.arange(1e9, 110.5e9, 0.5e9)


def known_network(frequency):
    """Every entry different, so a swapped port or a transpose shows."""
    rows, columns = np.meshgrid(np.arange(4), np.arange(4), indexing="ij")
    magnitude = 0.05 + 0.1 * rows + 0.02 * columns
    phase = frequency[:, None, None] / 20e9 * (1 + rows + 4 * columns)
    return magnitude * np.exp(1j * phase)


def write_sweep(folder, prefix, s):
    for excited in range(4):
        voltages = s[:, :, excited] + np.eye(4)[:, excited]
        write_wrdata(folder / f"{prefix}{excited + 1}.txt", ("frequency", FREQUENCY),
                     {f"p{port + 1}": voltages[:, port] for port in range(4)})


def convert(capsys, folder, target, *extra):
    code = run(touchstone.main, ["--dir", str(folder), "--out", str(target), *extra])
    return code, capsys.readouterr().err


@pytest.fixture
def corner(tmp_path):
    folder = tmp_path / "slow_hot"
    folder.mkdir()
    return folder


# round trip through skrf
@pytest.mark.parametrize("prefix", ["sp", "bl"])
def test_round_trip(corner, tmp_path, capsys, prefix):
    s = known_network(FREQUENCY)
    write_sweep(corner, prefix, s)
    target = tmp_path / "pa.s4p"
    code, error = convert(capsys, corner, target, "--prefix", prefix)
    assert code == 0, error

    network = skrf.Network(str(target))
    assert np.allclose(network.f, FREQUENCY, rtol=0, atol=1e-3)
    assert np.allclose(network.s, s, rtol=0, atol=1e-9)
    assert np.allclose(network.z0, 50)
    assert network.port_names == ["in_p", "in_n", "out_p", "out_n"]

    # in_p to out_p is S31
    assert network.s[:, 2, 0] == pytest.approx(s[:, 2, 0], abs=1e-9)


def test_comments(corner, tmp_path, capsys):
    write_sweep(corner, "sp", known_network(FREQUENCY))
    (corner / "run.sp").write_text("* run at ss, 2.375 V, 125 C, res wcs\n.end\n")
    target = tmp_path / "pa.s4p"
    code, _ = convert(capsys, corner, target, "--run", "signoff sim krivane.toml sparam")
    assert code == 0
    comments = [line for line in target.read_text().splitlines() if line.startswith("!")]
    text = "\n".join(comments)
    for phrase in ("meas.touchstone", "Corner: slow_hot", "Deck title: run at ss, 2.375 V, 125 C, res wcs",
                   "extracted output_core", "capacitance only", "1 in_p, 2 in_n, 3 out_p, 4 out_n",
                   "Bench run: signoff sim krivane.toml sparam", "Command: python3 -m meas.touchstone --dir"):
        assert phrase in text, phrase


# bad input
def test_missing_file_fails(corner, tmp_path, capsys):
    write_sweep(corner, "sp", known_network(FREQUENCY))
    (corner / "sp3.txt").unlink()
    target = tmp_path / "pa.s4p"
    code, error = convert(capsys, corner, target)
    assert code != 0 and "sp3.txt" in error
    assert not target.exists()


def test_garbled_file_fails(corner, tmp_path, capsys):
    write_sweep(corner, "sp", known_network(FREQUENCY))
    lines = (corner / "sp2.txt").read_text().splitlines()
    lines[40] = lines[40].replace("e-", "x-", 1)
    (corner / "sp2.txt").write_text("\n".join(lines) + "\n")
    target = tmp_path / "pa.s4p"
    code, error = convert(capsys, corner, target)
    assert code != 0 and "sp2.txt" in error and "garbled" in error
    assert not target.exists()


def test_other_suffix_fails(corner, tmp_path, capsys):
    write_sweep(corner, "sp", known_network(FREQUENCY))
    code, error = convert(capsys, corner, tmp_path / "pa.s2p")
    assert code != 0 and ".s4p" in error
