# =============================================================================
# test_model_va.py  compiled PA model against its equations
# =============================================================================

import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from meas.spicedata import read
from meas.wave import phasor
from model import fit

SOURCE = Path(__file__).resolve().parents[1] / "model" / "krivane_pa.va"
VALUES = {"rin1": 70.0, "gain1": 9.0, "fa": 90e9, "qa": 0.8, "fb": 45e9, "qb": 2.0,
          "vsat1": 3.0, "p1": 1.5, "rout1": 50.0, "rin2": 20.0, "gain2": 12.0,
          "fc": 62e9, "qc": 3.0, "vsat2": 3.5, "p2": 2.3, "rout2": 140.0}


@pytest.fixture(scope="module")
def folder(tmp_path_factory):
    for tool in ("openvaf", "ngspice"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} not on PATH")
    folder = tmp_path_factory.mktemp("model")
    subprocess.run(["openvaf", str(SOURCE), "-o", str(folder / "krivane_pa.osdi")],
                   check=True, capture_output=True)
    (folder / ".spiceinit").write_text(f"set num_threads=1\nosdi {folder / 'krivane_pa.osdi'}\n")
    return folder


def simulate(folder, name, values, source, analysis, vectors):
    card = " ".join(f"{key}={value:g}" for key, value in values.items())
    deck = f"""* {name}
.model pa krivane_pa {card}
vs   es_p 0 {source}
es   es_n 0 es_p 0 -1
rsp  es_p in_p 50
rsn  es_n in_n 50
npa  in_p in_n out_p out_n pa
rlp  out_p 0 50
rln  out_n 0 50
.control
set wr_vecnames
set wr_singlescale
{analysis}
wrdata {name}.txt {vectors}
.endc
.end
"""
    (folder / f"{name}.sp").write_text(deck)
    run = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True)
    assert run.returncode == 0, run.stdout + run.stderr
    return read(folder / f"{name}.txt")


def test_small_signal_gain_is_the_product_of_its_parts(folder):
    data = simulate(folder, "ac", VALUES, "dc 0 ac 1", "ac lin 9 40g 80g",
                    "v(out_p)-v(out_n) v(es_p)-v(es_n)")
    frequency = data["frequency"]
    measured = data["v(out_p)-v(out_n)"] / data["v(es_p)-v(es_n)"]
    v = VALUES
    expected = (v["rin1"] / (v["rin1"] + 100) * fit.tank(frequency, v["fa"], v["qa"]) * v["gain1"]
                * fit.tank(frequency, v["fb"], v["qb"]) * v["rin2"] / (v["rin2"] + v["rout1"])
                * v["gain2"] * fit.tank(frequency, v["fc"], v["qc"]) * 100 / (100 + v["rout2"]))
    assert np.allclose(measured, expected, rtol=1e-3)


def test_output_stage_compresses_as_fitted(folder):
    # stage 1 kept linear, so the output-stage bases see a clean sine
    values = dict(VALUES, vsat1=1e3)
    emf = 0.6
    data = simulate(folder, "tran", values, f"sin(0 {emf / 2} 60g)", "tran 0.1p 1n 0 0.1p",
                    "v(out_p) v(out_n)")
    time = data["time"]
    output = abs(phasor(time, data["v(out_p)"] - data["v(out_n)"], 0.5e-9, 1e-9, 60e9))
    v = values
    middle = (emf * v["rin1"] / (v["rin1"] + 100) * abs(fit.tank(60e9, v["fa"], v["qa"])) * v["gain1"]
              * abs(fit.tank(60e9, v["fb"], v["qb"])) * v["rin2"] / (v["rin2"] + v["rout1"]))
    expected = (abs(fit.tank(60e9, v["fc"], v["qc"])) * 100 / (100 + v["rout2"])
                * fit.fundamental(v["gain2"] * middle, v["vsat2"], v["p2"])[0])
    linear = expected / fit.fundamental(v["gain2"] * middle, v["vsat2"], v["p2"])[0] * v["gain2"] * middle
    assert 20 * np.log10(linear / expected) > 1.0
    assert output == pytest.approx(expected, rel=0.01)
