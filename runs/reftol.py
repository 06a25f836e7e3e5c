# =============================================================================
# reftol.py  reference-pin variants of the CI decks, real sources
# =============================================================================
"""Copies of the CI decks with their reference pins fed by a PMOS mirror."""

import argparse
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CI_CONFIGS = ("signoff/krivane.toml", "signoff/output_core.toml")
CI_LIMITS = ("signoff/krivane.limits.toml",)
ROW_LIMITS = ("min", "max", "unit", "corners", "samples", "statistic")
INCLUDE = "benches/reference_source.inc"
SCALES = ("ref1_scale", "ref2_scale")


class DeckChanged(Exception):
    pass


# -----------------------------------------------------------------------------
# Decks
# -----------------------------------------------------------------------------
# Each source sits on the node above the deck's 0 V sense source of the vcc
# pin. That node is the pin's own voltage, and the sense source then still
# carries the IP's vcc current alone, so the DC power counts each reference
# current once, as the CI decks do. The 0 V reference sense source moves to
# the pin side of the mirror.
#
# Each pin: (figure prefix, supply node, pin node, sense source). Each
# mirror reference device: (figure prefix, collector, emitter), whose VCE
# shows how near saturation the reference runs. window is the quiescent
# stretch of a transient, or None for the operating point.
PA_PINS    = [("ref1", "vs", "iref1", "vr1"), ("ref2", "vs", "iref2", "vr2")]
PA_DEVICES = [("ref1", "xpa.xdrv.ref_c", "xpa.xdrv.ref_ex"), ("ref2", "xpa.xout.ref_c", "xpa.xout.ref_ex")]


def pa_sources(sense1, sense2):
    """Replacements of a PA deck whose ideal sources run from vsup through
    the sense nodes sense1 and sense2."""
    return {
        f"vr1 vsup {sense1} 0":              "vr1 r1d iref1 0",
        f"ir1 {sense1} iref1 {{iref_driver}}": "xrs1 vs r1d 0 reference_source iout={ref1_scale*iref_driver}",
        f"vr2 vsup {sense2} 0":              "vr2 r2d iref2 0",
        f"ir2 {sense2} iref2 {{iref_output}}": "xrs2 vs r2d 0 reference_source iout={ref2_scale*iref_output}",
    }


DECKS = {
    "core_mirror": {
        "replace": {
            "vref vcc rs 0":             "vref refd ref 0",
            "iref rs ref {iref_output}": "xrs2 vcc refd 0 reference_source iout={ref2_scale*iref_output}",
        },
        "pins":     [("ref2", "vcc", "ref", "vref")],
        "devices":  [("ref2", "xcore.ref_c", "xcore.ref_ex")],
        "analysis": "tran 50p 60n 0 0.5n",
        "window":   ("50n", "60n"),
    },
    "idle": {
        "replace":  pa_sources("r1s", "r2s"),
        "anchors":  ["vcc vs vcc_pa 0"],
        "pins":     PA_PINS,
        "devices":  PA_DEVICES,
        "analysis": "tran 1p 18n 0 0.25p",
        "window":   ("2n", "4n"),
    },
    "pcomp": {
        "replace":  pa_sources("r1", "r2"),
        "anchors":  ["vcc vs vcc_pa 0"],
        "pins":     PA_PINS,
        "devices":  PA_DEVICES,
        "analysis": "run",
        "window":   ("0", "1n"),
    },
    # The baseline PA gets real sources too, from its own vcc pin, so both
    # PAs of the deck stay biased alike. Only the staggered PA's pins print.
    "sparam": {
        "replace": {
            "ir1a vsup iref1a {iref_driver}": "vr1a r1ad iref1a 0\n"
                                              "xrs1a vsa r1ad 0 reference_source iout={ref1_scale*iref_driver}",
            "ir2a vsup iref2a {iref_output}": "vr2a r2ad iref2a 0\n"
                                              "xrs2a vsa r2ad 0 reference_source iout={ref2_scale*iref_output}",
            "ir1b vsup iref1b {iref_driver}": "xrs1b vsb iref1b 0 reference_source iout={ref1_scale*iref_driver}",
            "ir2b vsup iref2b {iref_output}": "xrs2b vsb iref2b 0 reference_source iout={ref2_scale*iref_output}",
        },
        "anchors":  ["vcca vsa vcc_pa 0", "vccb vsb vcc_bl 0"],
        "pins":     [("ref1", "vsa", "iref1a", "vr1a"), ("ref2", "vsa", "iref2a", "vr2a")],
        "devices":  PA_DEVICES,
        "analysis": "op",
        "window":   None,
    },
}


# -----------------------------------------------------------------------------
# Probe lines
# -----------------------------------------------------------------------------
# Quiescent figures are averaged over the deck's own quiescent window. The
# least headroom and VCE and the highest pin voltage are taken from the start
# of that window to the end of the run, which in pcomp includes the drive.
def transient_probes(pins, devices, window):
    start, stop = window
    lines = []
    for prefix, collector, emitter in devices:
        lines += [
            f"let {prefix}_vce = v({collector}) - v({emitter})",
            f"meas tran {prefix}_vce_v avg {prefix}_vce from={start} to={stop}",
            f"meas tran {prefix}_vce_min_v min {prefix}_vce from={start}",
        ]
    for prefix, supply, pin, sense in pins:
        lines += [
            f"let {prefix}_headroom = v({supply}) - v({pin})",
            f"meas tran {prefix}_iq avg i({sense}) from={start} to={stop}",
            f"meas tran {prefix}_pin_v avg v({pin}) from={start} to={stop}",
            f"meas tran {prefix}_headroom_v avg {prefix}_headroom from={start} to={stop}",
            f"meas tran {prefix}_headroom_min_v min {prefix}_headroom from={start}",
            f"meas tran {prefix}_pin_max_v max v({pin}) from={start}",
            f"let {prefix}_ma = 1e3 * {prefix}_iq",
            f"print {prefix}_ma",
        ]
    return lines


def operating_point_probes(pins, devices):
    lines = []
    for prefix, collector, emitter in devices:
        lines += [f"let {prefix}_vce_v = v({collector}) - v({emitter})", f"print {prefix}_vce_v"]
    for prefix, supply, pin, sense in pins:
        lines += [
            f"let {prefix}_ma = 1e3 * i({sense})",
            f"let {prefix}_pin_v = v({pin})",
            f"let {prefix}_headroom_v = v({supply}) - v({pin})",
            f"print {prefix}_ma {prefix}_pin_v {prefix}_headroom_v",
        ]
    return lines


# -----------------------------------------------------------------------------
# Rewriting
# -----------------------------------------------------------------------------
def words(line):
    return line.split("$")[0].lower().split()


# A line that is replaced or leaned on must stand exactly once in the CI deck.
# Otherwise the deck has changed under the variant, and nothing is written.
def find_once(lines, text, deck):
    """Index of the one line whose words are those of text."""
    hits = [index for index, line in enumerate(lines) if words(line) == text.lower().split()]
    if len(hits) != 1:
        raise DeckChanged(f"{deck}: expected the line '{text}' once, found it {len(hits)} times")
    return hits[0]


def variant(text, name, plan):
    """The deck text with real reference sources and probe lines."""
    lines = text.splitlines()
    for anchor in plan.get("anchors", []):
        find_once(lines, anchor, name)
    for old, new in plan["replace"].items():
        lines[find_once(lines, old, name)] = new

    # Probes follow the analysis at once. The decks later name vectors after
    # their pins (let iref1 = i(vr1)), and v(iref1) would then read those.
    analysis = find_once(lines, plan["analysis"], name)
    ending = find_once(lines, ".endc", name)
    if not analysis < ending:
        raise DeckChanged(f"{name}: '{plan['analysis']}' is not inside the control block")
    nodes = sorted({node for _, supply, pin, _ in plan["pins"] for node in (supply, pin)}
                   | {node for _, collector, emitter in plan["devices"] for node in (collector, emitter)})
    if plan["window"] is None:
        probes = operating_point_probes(plan["pins"], plan["devices"])
    else:
        probes = transient_probes(plan["pins"], plan["devices"], plan["window"])
    lines[analysis + 1:analysis + 1] = probes
    if plan["window"] is not None:
        lines[analysis:analysis] = ["save " + " ".join(nodes)]

    # source subcircuit and scale defaults ahead of the deck's own includes
    includes = [index for index, line in enumerate(lines) if words(line)[:1] == [".include"]]
    if not includes:
        raise DeckChanged(f"{name}: no .include line to place the reference source after")
    lines[includes[0]:includes[0]] = [f".include {INCLUDE}"] + [f".param {scale} = 1" for scale in SCALES]
    return "\n".join(lines) + "\n"


# -----------------------------------------------------------------------------
# Configuration
# -----------------------------------------------------------------------------
def ci_benches():
    benches = {}
    for config in CI_CONFIGS:
        for bench in tomllib.loads((ROOT / config).read_text()).get("bench", []):
            if "deck" in bench:
                benches[bench["deck"]] = bench
    return benches


def ci_rows():
    rows = {}
    for config in CI_CONFIGS + CI_LIMITS:
        for row in tomllib.loads((ROOT / config).read_text()).get("spec", []):
            rows.setdefault(row["figure"], []).append(row)
    return rows


def check_config(config, out):
    """Each bench of the variant configuration runs a written deck with its CI
    post script, and each row holds a variant figure to the limits of a CI row
    on the same figure of the CI bench."""
    ci = ci_benches()
    problems = []
    settings = tomllib.loads(Path(config).read_text())
    for bench in settings.get("bench", []):
        deck = Path(bench.get("deck", ""))
        if deck.parent != out or deck.stem not in DECKS:
            problems.append(f"{bench['name']}: deck {deck} is not one that this script writes")
            continue
        original = ci.get(f"benches/{deck.name}")
        if original is None:
            problems.append(f"{bench['name']}: no CI bench runs benches/{deck.name}")
        elif bench.get("post") != original.get("post"):
            problems.append(f"{bench['name']}: post differs from the CI bench {original['name']}")

    # ref_idle.pdc_mw answers to a CI row on idle.pdc_mw
    rows = ci_rows()
    for row in settings.get("spec", []):
        bench, _, figure = row.get("figure", "").partition(".")
        if not bench.startswith("ref_"):
            problems.append(f"{row['name']}: figure {row.get('figure')} is not one of a variant bench")
            continue
        limits = {key: row.get(key) for key in ROW_LIMITS}
        originals = rows.get(f"{bench[4:]}.{figure}", [])
        if not any(limits == {key: original.get(key) for key in ROW_LIMITS} for original in originals):
            problems.append(f"{row['name']}: no CI row holds {bench[4:]}.{figure} to the same limits")
    return problems


# -----------------------------------------------------------------------------
# Summary of a run
# -----------------------------------------------------------------------------
# Figures tabled for each bench, from the deck's own lines and its post script
PIN_FIGURES = ["ref1_ma", "ref1_pin_v", "ref1_headroom_v", "ref1_vce_v",
               "ref2_ma", "ref2_pin_v", "ref2_headroom_v", "ref2_vce_v"]
SUMMARY = {
    "ref_mirror": ["mirror_ratio", "rf_current_ma", "drift_pct", "ref2_ma", "ref2_pin_v",
                   "ref2_headroom_v", "ref2_headroom_min_v", "ref2_vce_v"],
    "ref_idle":   ["pdc_mw", "icc_ma", "icc_drift_pct", "ringdown_ns"] + PIN_FIGURES,
    "ref_sparam": ["s21_60g_db", "band_droop_db", "k_diff_min", "k_common_min", "sdd11_max_db"]
                  + PIN_FIGURES,
    "ref_pcomp":  ["p1db_dbm", "pae_p1db_pct", "psat_dbm", "icc_idle_ma"] + PIN_FIGURES
                  + ["ref1_headroom_min_v", "ref2_headroom_min_v", "ref1_pin_max_v", "ref2_pin_max_v",
                     "ref1_vce_min_v", "ref2_vce_min_v"],
}
FIGURE = re.compile(r"^\s*([a-z]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)", re.I)


def printed(folder):
    figures = {}
    for log in ("run.log", "post.log"):
        path = folder / log
        if path.is_file():
            for line in path.read_text(errors="replace").splitlines():
                match = FIGURE.match(line)
                if match:
                    figures[match[1].lower()] = float(match[2])
    return figures


def summary(spec):
    """Markdown tables of the tabled figures, and whether every point gave them all."""
    lines, complete = [], True
    benches = [folder for folder in sorted(Path(spec).iterdir()) if folder.name in SUMMARY]
    if not benches:
        return [f"no runs of {', '.join(SUMMARY)} in {spec}"], False
    for bench in benches:
        names = SUMMARY[bench.name]
        lines += ["", f"### {bench.name}", "", "| point | " + " | ".join(names) + " |",
                  "|---" * (len(names) + 1) + "|"]
        for point in sorted(folder for folder in bench.iterdir() if folder.is_dir()):
            figures = printed(point)
            missing = [name for name in names if name not in figures]
            complete = complete and not missing
            cells = [f"{figures[name]:.4g}" if name in figures else "none" for name in names]
            lines.append(f"| {point.name} | " + " | ".join(cells) + " |")
    return lines, complete


# -----------------------------------------------------------------------------
# Command line
# -----------------------------------------------------------------------------
def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--config", action="append", help="variant configuration to check "
                        "(repeatable, default runs/reftol.toml)")
    parser.add_argument("--out", default="build/reftol")
    parser.add_argument("--summary", metavar="SPEC", help="table the figures of a run's spec folder")
    parser.add_argument("decks", nargs="*", default=sorted(DECKS))
    args = parser.parse_args(argv)

    # a point that printed no figure has failed, so the summary fails with it
    if args.summary:
        lines, complete = summary(args.summary)
        print("\n".join(lines))
        return 0 if complete else 1

    out = Path(args.out)
    problems = []
    for config in args.config or ["runs/reftol.toml"]:
        problems += check_config(config, out)
    written = {}
    for name in args.decks:
        if name not in DECKS:
            problems.append(f"{name}: no reference-source plan for this deck")
            continue
        try:
            written[name] = variant((ROOT / "benches" / f"{name}.sp").read_text(), name, DECKS[name])
        except (DeckChanged, OSError) as error:
            problems.append(str(error))
    if problems:
        for problem in problems:
            print(f"reftol: {problem}", file=sys.stderr)
        return 1

    out.mkdir(parents=True, exist_ok=True)
    for name, text in written.items():
        (out / f"{name}.sp").write_text(text)
        print(f"wrote {out / name}.sp")
    return 0


if __name__ == "__main__":
    sys.exit(main())
