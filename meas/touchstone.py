# =============================================================================
# touchstone.py  four-port Touchstone file from one sparam run
# =============================================================================

import shlex
import sys
from pathlib import Path

import skrf

from meas.cli import MeasError, folder, parser, run
from meas.sparam import read_sweep

PORT_NAMES = ("in_p", "in_n", "out_p", "out_n")
Z0 = 50
DESIGNS = {
    "sp": "krivane, staggered PA",
    "bl": "synchronously tuned baseline, every transformer at 60 GHz",
}


def deck_title(directory):
    # signoff titles its deck with the run's models, supply and temperature
    deck = directory / "run.sp"
    if not deck.is_file():
        return None
    lines = deck.read_text().splitlines()
    if lines and lines[0].startswith("* run at "):
        return lines[0][2:].strip()
    return None


def header(directory, prefix, corner, bench_run, command):
    lines = [
        "Generated file, written by meas.touchstone. Do not edit.",
        f"Design: {DESIGNS[prefix]}",
        "Netlist: schematic PA with the extracted output_core (Magic, capacitance only)",
        f"Corner: {corner}",
    ]
    title = deck_title(directory)
    if title:
        lines.append(f"Deck title: {title}")
    lines.append(f"Run folder: {directory}")
    if bench_run:
        lines.append(f"Bench run: {bench_run}")
    lines += [
        f"Command: {command}",
        "Ports: " + ", ".join(f"{number} {name}" for number, name in enumerate(PORT_NAMES, start=1))
        + f", single-ended, {Z0} ohm each",
        f"scikit-rf {skrf.__version__}",
    ]
    return "\n".join(f" {line}" for line in lines)


def network(frequency, s, comments):
    result = skrf.Network(frequency=skrf.Frequency.from_f(frequency, unit="Hz"), s=s, z0=Z0)
    result.frequency.unit = "GHz"
    result.port_names = list(PORT_NAMES)
    result.comments = comments
    return result


def main(argv=None):
    arguments = parser("four-port Touchstone file of the PA or its baseline")
    arguments.add_argument("--prefix", choices=sorted(DESIGNS), default="sp",
                           help="sp for the staggered PA, bl for the baseline")
    arguments.add_argument("--corner", help="corner name (default the run folder's name)")
    arguments.add_argument("--run", dest="bench_run", help="command line of the bench run")
    arguments.add_argument("--out", required=True, help="the .s4p file to write")
    args = arguments.parse_args(argv)
    directory = folder(args)
    target = Path(args.out)

    # skrf appends its own extension to a name without one
    if target.suffix != ".s4p":
        raise MeasError(f"{target}: a four-port Touchstone file ends in .s4p")

    frequency, s = read_sweep(directory, args.prefix)
    command = shlex.join(["python3", "-m", "meas.touchstone"] + list(sys.argv[1:] if argv is None else argv))
    comments = header(directory, args.prefix, args.corner or directory.resolve().name, args.bench_run, command)

    try:
        network(frequency, s, comments).write_touchstone(str(target), skrf_comment=False)
    except OSError as error:
        raise MeasError(f"{target}: {error.strerror}") from None
    print(f"{target}: {len(frequency)} points, {frequency[0] / 1e9:g} to {frequency[-1] / 1e9:g} GHz")


if __name__ == "__main__":
    raise SystemExit(run(main))
