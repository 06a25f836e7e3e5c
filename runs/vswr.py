# =============================================================================
# vswr.py  pcomp decks into a mismatched load, and their table
# =============================================================================
"""Copies of the pcomp deck driving a mismatched differential load."""

import argparse
import math
import re
import sys
import tomllib
from pathlib import Path

from runs.reftol import ROOT, DeckChanged, find_once, printed, words

FREQUENCY = 60e9
IMPEDANCE = 50.0
BVCBO = 3.8
DECK = "benches/pcomp.sp"
CONFIG = "runs/vswr.toml"
OUT = "build/vswr"
LOADS = {"p": "rlp out_p 0 50", "n": "rln out_n 0 50"}

# -----------------------------------------------------------------------------
# Short drive
# -----------------------------------------------------------------------------
# The top pcomp levels alone, 3 dB apart, set by .param lines after the
# stepped-drive include. tstop ends the run with the last of them, so ngspice
# warns that the drive's time points do not increase: the include's later
# levels stand past tstop and are never reached.
#
# The drive starts at -9 dBm, although -6 dBm is the lowest level of
# interest. Switching the carrier on within 50 ps lifts the first level's
# peak VCB about 60 mV above its settled value (fast_cold, 50 ohm), which
# -9 dBm keeps clear of BVCBO.
DRIVE_INCLUDE = ".include benches/stepped_drive.inc"
LEVELS = (-9, -6, -3, 0, 3)
LEVEL_NS = 1.5
START_NS = 1
LEVEL_TOLERANCE_DB = 0.05
POST = ("python3 -m meas.pcomp --levels {count} --level-ns {length:g} --start-ns {start:g} "
        "--freq-ghz {frequency:g} --pitch-um 13 --stack-um 8.65 --halves-um 106 --stress-only").format(
    count=len(LEVELS), length=LEVEL_NS, start=START_NS, frequency=FREQUENCY / 1e9)


def drive():
    levels = "  ".join(f"p{index} = {level:g}" for index, level in enumerate(LEVELS))
    return ["* short drive, the top pcomp levels only",
            f".param t0 = {START_NS:g}n  lvl = {LEVEL_NS:g}n",
            f".param {levels}",
            f".param tstop = {{t0 + {len(LEVELS)}*lvl}}"]


# -----------------------------------------------------------------------------
# Load network
# -----------------------------------------------------------------------------
# Each side is a resistor of 50 ohm times the VSWR behind an ideal 50 ohm
# line. Its reflection is real at the resistor and is turned by the round
# trip, -720 f td degrees, at out_p and out_n.
def delay(phase, frequency=FREQUENCY):
    """Line delay in seconds that puts the reflection at phase degrees."""
    turn = -phase % 360

    # Phase 0 takes a whole turn, because ngspice needs a line of some
    # length. That line is invisible at 60 GHz and at every harmonic.
    if math.isclose(turn, 0, abs_tol=1e-9) or math.isclose(turn, 360, abs_tol=1e-9):
        turn = 360
    return turn / (720 * frequency)


def resistance(vswr):
    if not vswr >= 1:
        raise ValueError(f"VSWR {vswr:g} is below 1")
    return IMPEDANCE * vswr


# rel=10 abs=10 keep the line from setting breakpoints. With its defaults the
# line sets one a delay after every peak of the carrier on either side, and
# the run stopped with timestep too small. The bench's 0.25 ps step resolves
# the carrier without them.
def network(side, vswr, phase):
    node = f"load_{side}"
    line = f"z0={IMPEDANCE:g} td={delay(phase) * 1e12:.6g}p rel=10 abs=10"
    return [f"tl{side}   out_{side} 0     {node} 0  {line}",
            f"rl{side}   {node}  0     {resistance(vswr):g}"]


def variant(text, vswr, phase):
    """pcomp with its two 50 ohm loads replaced and the short drive."""
    lines = text.splitlines()
    for side, old in LOADS.items():
        index = find_once(lines, old, DECK)
        lines[index:index + 1] = network(side, vswr, phase)
    index = find_once(lines, DRIVE_INCLUDE, DECK)
    lines[index + 1:index + 1] = drive()
    return "\n".join(lines) + "\n"


# -----------------------------------------------------------------------------
# Configuration
# -----------------------------------------------------------------------------
BENCH = re.compile(r"vswr_(\d{3})$")


def deck_path(vswr, phase):
    return f"{OUT}/{vswr}/phase_{phase:03d}.sp"


def phases(config):
    """Phase of each bench of the configuration by its name, and the
    problems found: a deck that this script does not write, or a post script
    other than that of the short drive."""
    found, problems = {}, []
    for bench in tomllib.loads(Path(config).read_text()).get("bench", []):
        match = BENCH.match(bench.get("name", ""))
        if not match:
            problems.append(f"{bench.get('name')}: not named vswr_ and a phase in degrees")
            continue
        phase = int(match[1])
        if bench.get("deck") != deck_path("$vswr", phase):
            problems.append(f"{bench['name']}: deck is not {deck_path('$vswr', phase)}")
        if bench.get("post") != POST:
            problems.append(f"{bench['name']}: post is not '{POST}'")
        found[bench["name"]] = phase
    if not found:
        problems.append(f"{config}: no vswr_ bench")
    return found, problems


# -----------------------------------------------------------------------------
# Table of a run
# -----------------------------------------------------------------------------
# VSWR and phase are read back from the p side's load lines in the deck that
# each point simulated, so the table cannot name a load that was not run.
def load_of(deck, name="deck"):
    """VSWR and phase in degrees of the load network in the text of a deck."""
    resistor = line = None
    for text in deck.splitlines():
        fields = words(text)
        if fields[:2] == ["rlp", "load_p"] and len(fields) == 4:
            resistor = fields
        if fields[:2] == ["tlp", "out_p"]:
            line = fields
    if resistor is None or line is None:
        raise DeckChanged(f"{name}: no load network on out_p")
    options = dict(field.split("=", 1) for field in line[5:] if "=" in field)
    if options.get("z0") != f"{IMPEDANCE:g}" or not options.get("td", "").endswith("p"):
        raise DeckChanged(f"{name}: the load line is not {IMPEDANCE:g} ohm with its delay in ps")
    vswr = float(resistor[3]) / IMPEDANCE
    phase = round(-720 * FREQUENCY * float(options["td"][:-1]) * 1e-12, 3) % 360
    return vswr, phase


def peaks(figures):
    """Input and highest peak VCB of every level, or None where one is missing."""
    rows = []
    for index in range(len(LEVELS)):
        level = [value for name, value in figures.items() if re.fullmatch(rf"vcb_\w+_pk_l{index}", name)]
        if not level or f"pin_l{index}_dbm" not in figures:
            return None
        rows.append((figures[f"pin_l{index}_dbm"], max(level)))
    return rows


def rated(figures):
    """pin_rated_dbm, minus infinity where the first level already passes
    BVCBO (the post script then prints no rating), or None."""
    if "pin_rated_dbm" in figures:
        return figures["pin_rated_dbm"]
    rows = peaks(figures)
    if rows and rows[0][1] >= BVCBO:
        return -math.inf
    return None


# The rating steps with the 3 dB levels, so the input at which the highest
# peak VCB reaches BVCBO is also given, linear in dB between the two levels
# around it. It is an estimate, and the rating stays the level-by-level one.
def reached(figures):
    """Input in dBm at which BVCBO is reached, plus infinity if no level
    reaches it, minus infinity if the first does, or None."""
    rows = peaks(figures)
    if rows is None:
        return None
    for index, (pin, peak) in enumerate(rows):
        if peak >= BVCBO:
            if index == 0:
                return -math.inf
            below, lower = rows[index - 1]
            return below + (BVCBO - lower) / (peak - lower) * (pin - below)
    return math.inf


def drive_problems(figures):
    problems = []
    for index, level in enumerate(LEVELS):
        value = figures.get(f"pin_l{index}_dbm")
        if value is None or abs(value - level) > LEVEL_TOLERANCE_DB:
            problems.append(f"level {index} is {value} dBm, not {level:g}")
    return problems


def collect(specs, expected):
    """Points of the runs as {(vswr, corner): {phase: (margin, rating,
    reached)}}, and the problems found. Every corner of a VSWR must hold
    every expected phase."""
    points, problems = {}, []
    for spec in map(Path, specs):
        benches = sorted(folder for folder in spec.glob("vswr_*") if folder.is_dir())
        if not benches:
            problems.append(f"no vswr_ runs in {spec}")
        for bench in benches:
            for point in sorted(folder for folder in bench.iterdir() if folder.is_dir()):
                where = f"{bench.name}/{point.name}"
                try:
                    deck = point / "run.sp"
                    vswr, phase = load_of(deck.read_text(errors="replace"), deck)
                except (DeckChanged, OSError, ValueError) as error:
                    problems.append(f"{where}: {error}")
                    continue
                figures = printed(point)
                values = (figures.get("bvcbo_margin_v"), rated(figures), reached(figures))
                for name, value in zip(("bvcbo_margin_v", "pin_rated_dbm", "peak VCB of every level"), values):
                    if value is None:
                        problems.append(f"{where}: no {name}")
                problems += [f"{where}: {problem}" for problem in drive_problems(figures)]
                points.setdefault((vswr, point.name), {})[phase] = values
    for (vswr, corner), found in sorted(points.items()):
        missing = sorted(set(expected) - set(found))
        if missing:
            problems.append(f"VSWR {vswr:g} at {corner}: no run at phase "
                            + ", ".join(f"{phase:g}" for phase in missing))
    return points, problems


def text(value, digits):
    if value is None:
        return "none"
    if value == -math.inf:
        return "below the first level"
    if value == math.inf:
        return "not reached"
    return f"{round(value, digits) + 0.0:.{digits}f}"


def worst(found):
    """(margin, where, rating, reached) of the least margin among points, and
    the lowest rating and reached input, ignoring points without the figure."""
    judged = [(values[0], where) + values[1:] for where, values in found.items() if values[0] is not None]
    lowest = [min((values[index] for values in found.values() if values[index] is not None), default=None)
              for index in (1, 2)]
    return min(judged, default=(None,) * 4), lowest


def table(points):
    lines = ["The margin is BVCBO less the highest peak VCB of any RF device over the short drive, the "
             "rating the highest level up to which every RF device stays below BVCBO, and the last "
             "column the input at which BVCBO is reached, interpolated between levels.",
             "",
             "| VSWR | corner | phase (deg) | bvcbo_margin_v (V) | pin_rated_dbm (dBm) | BVCBO reached (dBm) |",
             "|---|---|---|---|---|---|"]
    for (vswr, corner), found in sorted(points.items()):
        for phase, (margin, rating, limit) in sorted(found.items()):
            lines.append(f"| {vswr:g} | {corner} | {phase:g} | {text(margin, 3)} | {text(rating, 1)} "
                         f"| {text(limit, 1)} |")

    lines += ["", "The worst phase at each corner is given in the next table.", "",
              "| VSWR | corner | least margin (V) | at phase (deg) | pin_rated_dbm there | BVCBO reached there "
              "| lowest pin_rated_dbm | lowest BVCBO reached |",
              "|---|---|---|---|---|---|---|---|"]
    by_vswr = {}
    for (vswr, corner), found in sorted(points.items()):
        (margin, phase, rating, limit), (lowest, earliest) = worst(found)
        lines.append(f"| {vswr:g} | {corner} | {text(margin, 3)} | {text(phase, 0)} | {text(rating, 1)} "
                     f"| {text(limit, 1)} | {text(lowest, 1)} | {text(earliest, 1)} |")
        merged = by_vswr.setdefault(vswr, {})
        for phase, values in found.items():
            merged[corner, phase] = values

    lines += ["", "The worst over every phase and corner of each VSWR is given in the next table.", "",
              "| VSWR | least margin (V) | corner | phase (deg) | pin_rated_dbm there | BVCBO reached there "
              "| lowest pin_rated_dbm | lowest BVCBO reached |",
              "|---|---|---|---|---|---|---|---|"]
    for vswr, found in sorted(by_vswr.items()):
        (margin, where, rating, limit), (lowest, earliest) = worst(found)
        corner, phase = where or (None, None)
        lines.append(f"| {vswr:g} | {text(margin, 3)} | {corner or 'none'} | {text(phase, 0)} "
                     f"| {text(rating, 1)} | {text(limit, 1)} | {text(lowest, 1)} | {text(earliest, 1)} |")
    return lines


# -----------------------------------------------------------------------------
# Command line
# -----------------------------------------------------------------------------
def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--config", default=CONFIG)
    parser.add_argument("--out", default=OUT)
    action = parser.add_mutually_exclusive_group(required=True)
    action.add_argument("--vswr", help="write the decks of this VSWR and print their bench names")
    action.add_argument("--summary", nargs="+", metavar="SPEC", help="table the spec folders of runs")
    args = parser.parse_args(argv)

    # a point without its figures fails the table, which still prints
    found, problems = phases(ROOT / args.config)
    if args.summary:
        points, more = collect(args.summary, found.values())
        print("\n".join(table(points)))
        problems += more
    else:
        try:
            vswr = float(args.vswr)
            deck = (ROOT / DECK).read_text()
            written = {phase: variant(deck, vswr, phase) for phase in found.values()}
        except (DeckChanged, OSError, ValueError) as error:
            problems.append(str(error))
    if problems:
        for problem in problems:
            print(f"vswr: {problem}", file=sys.stderr)
        return 1

    if args.vswr:
        out = Path(args.out) / args.vswr
        out.mkdir(parents=True, exist_ok=True)
        for phase, deck in written.items():
            (out / f"phase_{phase:03d}.sp").write_text(deck)
        print(" ".join(found))
    return 0


if __name__ == "__main__":
    sys.exit(main())
