# =============================================================================
# characterise.py  model bench: block runs, fit, model against transistors
# =============================================================================

import os
import re
import subprocess
from pathlib import Path

import numpy as np

from meas.cli import MeasError, complex_column, emit, load, real, run
from meas.pcomp import WINDOW, compression, levels as pcomp_levels, p1db
from meas.wave import gain, phasor
from model import fit

FREQUENCY = 60e9
LOAD = 100.0
SOURCE = 100.0
PA_DECK = Path("benches/pcomp.sp")
AC_DECK = Path("model/blocks_ac.sp")
MODEL_DECK = Path("model/model_step.sp")
CARD = "model.spice"

# -----------------------------------------------------------------------------
# Drives
# -----------------------------------------------------------------------------
# The comparison is the pcomp bench's own drive, with its top level held only
# for the window. The characterisation sweep is shorter and lies between the
# comparison's levels, so the fit is not taken on the points it is judged on.
COMPARISON = {"hold": "0.5n"}
SWEEP = {"lvl": "1n", "hold": "0.5n", "p1": "-13.5", "p2": "-11.25", "p3": "-9.75",
         "p4": "-8.25", "p5": "-6.75", "p6": "-5.25", "p7": "-3.75", "p8": "-2.25",
         "p9": "-0.75", "p10": "0.75", "p11": "2.25"}
COUNT = 12
T0 = 1e-9


# -----------------------------------------------------------------------------
# Decks and runs
# -----------------------------------------------------------------------------
def assemble(deck, includes, overrides, target):
    """Write deck into target with the includes after its title line and the
    parameter overrides ahead of its control block."""
    lines = deck.read_text().splitlines()
    controls = [number for number, line in enumerate(lines) if line.strip().lower() == ".control"]
    if len(controls) != 1:
        raise MeasError(f"{deck}: expected one .control line, found {len(controls)}")
    body = lines[1:controls[0]] + [f".param {name} = {value}" for name, value in overrides.items()]
    text = [lines[0]] + [f".include {path}" for path in includes] + body + lines[controls[0]:]
    target.write_text("\n".join(text) + "\n")


def simulate(folder, deck, includes, overrides, outputs):
    folder.mkdir(parents=True, exist_ok=True)
    for name in outputs:
        (folder / name).unlink(missing_ok=True)
    target = folder / "run.sp"
    assemble(deck, includes, overrides, target)
    with open(folder / "run.log", "w") as log:
        status = subprocess.run(["ngspice", "-b", str(target.resolve())], cwd=folder,
                                stdout=log, stderr=subprocess.STDOUT).returncode
    text = (folder / "run.log").read_text(errors="replace")
    errors = [line for line in text.splitlines() if re.match(r"\s*error", line, re.IGNORECASE)]
    if status != 0 or errors:
        raise MeasError(f"{folder.name}: ngspice failed ({status}): {'; '.join(errors[:3])}")
    for name in outputs:
        if not (folder / name).is_file():
            raise MeasError(f"{folder.name}: ngspice wrote no {name}")


# -----------------------------------------------------------------------------
# Small-signal: bands and port resistances
# -----------------------------------------------------------------------------
def small_signal(folder):
    forward = load(folder, "forward.txt", ("es", "vin", "vbase", "vmid", "vout", "isec"), "frequency")
    interstage = load(folder, "interstage.txt", ("vmid",), "frequency")
    reverse = load(folder, "reverse.txt", ("es", "vout"), "frequency")
    frequency = forward["frequency"]
    for data in (interstage, reverse):
        if len(data["frequency"]) != len(frequency) or not np.allclose(data["frequency"], frequency):
            raise MeasError("small-signal sweeps have different frequency points")
    es, vin, vbase, vmid, vout, isec = (complex_column(forward, name)
                                        for name in ("es", "vin", "vbase", "vmid", "vout", "isec"))

    # each stage's input and output, real parts at 60 GHz
    z_in1 = vin / ((es - vin) / SOURCE)
    z_in2 = vmid / isec
    z_node = complex_column(interstage, "vmid")
    z_out1 = 1.0 / (1.0 / z_node - 1.0 / z_in2)
    z_out2 = complex_column(reverse, "vout") / ((complex_column(reverse, "es") - complex_column(reverse, "vout")) / LOAD)
    ports = {"rin1": fit.resistance(frequency, z_in1, "stage 1 input"),
             "rout1": fit.resistance(frequency, z_out1, "stage 1 output"),
             "rin2": fit.resistance(frequency, z_in2, "stage 2 input"),
             "rout2": fit.resistance(frequency, z_out2, "stage 2 output")}

    # one tank a transformer, each on its own node pair, from the tunings
    band_a, rms_a = fit.fit_band(frequency, vbase / es, [(80e9, 1.5)])
    band_b, rms_b = fit.fit_band(frequency, vmid / vbase, [(46e9, 1.5)])
    band_c, rms_c = fit.fit_band(frequency, vout / vmid, [(70e9, 1.5)])
    gains = {"ac_gain1_60g": abs(np.interp(FREQUENCY, frequency, np.abs(vmid / es))),
             "ac_gain2_60g": abs(np.interp(FREQUENCY, frequency, np.abs(vout / vmid)))}
    errors = {"band_x1_rms_db": rms_a, "band_x2_rms_db": rms_b, "band_x3_rms_db": rms_c}
    return ports, band_a + band_b + band_c, errors, gains


# -----------------------------------------------------------------------------
# Stepped runs
# -----------------------------------------------------------------------------
def windows(length):
    return [(T0 + (level + 1) * length - WINDOW, T0 + (level + 1) * length) for level in range(COUNT)]


def stage_amplitudes(folder, length):
    """Fundamental amplitudes of the EMF, the output-stage bases and the output."""
    data = load(folder, "pcomp.txt", ("es_p", "es_n", "out_base_p", "out_base_n", "out_p", "out_n"), "time")
    time = real(data, "time")
    rows = []
    for start, stop in windows(length):
        rows.append([abs(phasor(time, real(data, f"{name}_p") - real(data, f"{name}_n"), start, stop, FREQUENCY))
                     for name in ("es", "out_base", "out")])
    return np.array(rows)


def phase_shift(data, length):
    """Phase of the output against the EMF at the top level, less that at the
    first level, in degrees."""
    time = real(data, "time")
    angles = []
    for start, stop in (windows(length)[0], windows(length)[-1]):
        emf, out = (phasor(time, real(data, f"{signal}_p") - real(data, f"{signal}_n"), start, stop, FREQUENCY)
                    for signal in ("es", "out"))
        angles.append(np.angle(out / emf, deg=True))
    return (angles[1] - angles[0] + 180) % 360 - 180


def transistor_p1db(data, length):
    pout, pin, pae, _ = compression(pcomp_levels(data, COUNT, length, T0, FREQUENCY))
    return pout, pin, pae


def model_p1db(data, length):
    return p1db(np.array([gain(data, start, stop, FREQUENCY) for start, stop in windows(length)]))


# -----------------------------------------------------------------------------
# Fit of both stages
# -----------------------------------------------------------------------------
def parameters(ports, tanks, amplitudes):
    (fa, qa), (fb, qb), (fc, qc) = tanks
    source, middle, output = amplitudes.T

    # stage 1: EMF to the output-stage bases, behind the input divider
    divider1 = ports["rin1"] / (ports["rin1"] + SOURCE)
    load1 = ports["rin2"] / (ports["rin2"] + ports["rout1"])
    before1 = abs(fit.tank(FREQUENCY, fa, qa)) * divider1
    after1 = abs(fit.tank(FREQUENCY, fb, qb)) * load1
    gain1, vsat1, p1, rms1 = fit.fit_compression(source * before1, middle, after1)

    # stage 2: output-stage bases to the load
    after2 = abs(fit.tank(FREQUENCY, fc, qc)) * LOAD / (LOAD + ports["rout2"])
    gain2, vsat2, p2, rms2 = fit.fit_compression(middle, output, after2)

    values = dict(ports, gain1=gain1, fa=fa, qa=qa, fb=fb, qb=qb, vsat1=vsat1, p1=p1,
                  gain2=gain2, fc=fc, qc=qc, vsat2=vsat2, p2=p2)
    return values, {"comp1_rms_db": rms1, "comp2_rms_db": rms2}


def agreement(model, transistor):
    return abs(model - transistor)


def card(values):
    lines = [".model krivane_model krivane_pa"]
    for name, value in values.items():
        lines.append(f"+ {name:<6} = {value:.8g}")
    return "\n".join(lines) + "\n"


# -----------------------------------------------------------------------------
# Entry
# -----------------------------------------------------------------------------
def environment():
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise MeasError(f"run under signoff: {', '.join(missing)} not set")
    return (Path(os.environ[name]).resolve() for name in names)


def fitted(directory, header, netlist):
    """Block runs at the corner and the model card fitted to them."""
    cells = [header, netlist]
    simulate(directory / "ac", AC_DECK, cells, {}, ("forward.txt", "interstage.txt", "reverse.txt"))
    simulate(directory / "sweep", PA_DECK, cells, SWEEP, ("pcomp.txt",))
    ports, tanks, band_error, ac_gains = small_signal(directory / "ac")
    values, compression_error = parameters(ports, tanks, stage_amplitudes(directory / "sweep", 1e-9))
    (directory / CARD).write_text(card(values))
    scaled = {"fa": 1e-9, "fb": 1e-9, "fc": 1e-9}
    figures = [(f"{name}_ghz" if name in scaled else name, value * scaled.get(name, 1.0))
               for name, value in values.items()]
    figures += list(band_error.items()) + list(compression_error.items()) + list(ac_gains.items())
    return directory / CARD, figures


def main(argv=None):
    directory, header, netlist = environment()
    model_card, fit_figures = fitted(directory, header, netlist)

    # the model and the transistor PA through the comparison drive
    simulate(directory / "model", MODEL_DECK, [header, model_card], COMPARISON, ("model_step.txt",))
    simulate(directory / "pa", PA_DECK, [header, netlist], COMPARISON, ("pcomp.txt",))
    model = load(directory / "model", "model_step.txt", ("es_p", "es_n", "out_p", "out_n"), "time")
    transistors = load(directory / "pa", "pcomp.txt",
                       ("es_p", "es_n", "out_p", "out_n", "vcc", "icc", "iref1", "iref2"), "time")
    model_out, model_in = model_p1db(model, 1.5e-9)
    pa_out, pa_in, pa_pae = transistor_p1db(transistors, 1.5e-9)

    emit([("p1db_error_db", agreement(model_out, pa_out)),
          ("p1db_model_dbm", model_out), ("p1db_transistor_dbm", pa_out),
          ("pin_p1db_model_dbm", model_in), ("pin_p1db_transistor_dbm", pa_in),
          ("pae_p1db_transistor_pct", pa_pae),
          ("am_pm_top_model_deg", phase_shift(model, 1.5e-9)),
          ("am_pm_top_transistor_deg", phase_shift(transistors, 1.5e-9))] + fit_figures)


if __name__ == "__main__":
    raise SystemExit(run(main))
