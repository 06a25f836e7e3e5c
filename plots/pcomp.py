# =============================================================================
# pcomp.py  output power and PAE against input power
# =============================================================================

import argparse
import math
import re
import tomllib
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

from meas.cli import MeasError, run

LIMITS = Path(__file__).resolve().parents[1] / "signoff" / "krivane.limits.toml"
FIGURE = re.compile(r"^(\w+) = (\S+)$")
DPI = 100
POWER_COLOUR = "tab:blue"
PAE_COLOUR = "tab:red"


# -----------------------------------------------------------------------------
# Figures of the run
# -----------------------------------------------------------------------------
def read_figures(path):
    path = Path(path)
    if not path.is_file():
        raise MeasError(f"{path}: file not found")
    figures = {}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        match = FIGURE.match(line.strip())
        if not match:
            continue
        try:
            value = float(match.group(2))
        except ValueError:
            raise MeasError(f"{path}:{number}: garbled number") from None
        if not math.isfinite(value):
            raise MeasError(f"{path}:{number}: {match.group(1)} is not a finite number")
        figures[match.group(1)] = value
    return figures


def sweep(figures):
    """Input power, output power and PAE of every level, in level order."""
    rows = []
    level = 0
    while f"pin_l{level}_dbm" in figures:
        names = (f"pin_l{level}_dbm", f"pout_l{level}_dbm", f"pdc_l{level}_mw")
        missing = [name for name in names if name not in figures]
        if missing:
            raise MeasError(f"level {level}: no {', '.join(missing)}")
        pin, pout, pdc = (figures[name] for name in names)
        if pdc <= 0:
            raise MeasError(f"level {level}: no DC power")
        rows.append((pin, pout, (10 ** (pout / 10) - 10 ** (pin / 10)) / pdc * 100))
        level += 1
    if level < 2:
        raise MeasError("fewer than two levels")
    return rows


def point(figures):
    names = ("pin_p1db_dbm", "p1db_dbm", "pae_p1db_pct")
    missing = [name for name in names if name not in figures]
    if missing:
        raise MeasError(f"no {', '.join(missing)}")
    return tuple(figures[name] for name in names)


def lower_limit(figure, path=LIMITS):
    for row in tomllib.loads(Path(path).read_text()).get("spec", []):
        if row.get("figure") == figure and "min" in row:
            return row["min"]
    raise MeasError(f"{path}: no lower limit on {figure}")


# -----------------------------------------------------------------------------
# Plot
# -----------------------------------------------------------------------------
def draw(rows, marked, limits, gain_db, target):
    pin, pout, pae = zip(*rows)
    pin_p1db, p1db, pae_p1db = marked
    power_limit, pae_limit = limits
    figure, power = plt.subplots(figsize=(6.4, 4.2))
    efficiency = power.twinx()

    power.plot(pin, [value + gain_db for value in pin], color=POWER_COLOUR, linewidth=0.8,
               linestyle=":", label=f"linear, {gain_db:.2f} dB gain")
    power.plot(pin, pout, color=POWER_COLOUR, marker="o", markersize=4, label="output power")
    power.axhline(power_limit, color=POWER_COLOUR, linewidth=0.9, linestyle="--",
                  label=f"P1dB limit, {power_limit:g} dBm")
    power.plot(pin_p1db, p1db, "D", color="black", markersize=6, label="P1dB")
    power.annotate(f"P1dB {p1db:.2f} dBm\nat {pin_p1db:.2f} dBm in", (pin_p1db, p1db),
                   xytext=(-110, 12), textcoords="offset points", fontsize=9,
                   arrowprops={"arrowstyle": "-", "color": "0.4"})

    efficiency.plot(pin, pae, color=PAE_COLOUR, marker="s", markersize=4, label="PAE")
    efficiency.axhline(pae_limit, color=PAE_COLOUR, linewidth=0.9, linestyle="--",
                       label=f"PAE limit, {pae_limit:g} %")
    efficiency.plot(pin_p1db, pae_p1db, "D", color="black", markersize=6)
    efficiency.annotate(f"PAE {pae_p1db:.2f} %", (pin_p1db, pae_p1db),
                        xytext=(14, -4), textcoords="offset points", fontsize=9)

    power.set_xlabel("Available input power (dBm)")
    power.set_ylabel("Output power (dBm)", color=POWER_COLOUR)
    efficiency.set_ylabel("PAE (%)", color=PAE_COLOUR)
    power.set_ylim(-20, 15)
    efficiency.set_ylim(0, max(pae) * 1.5)
    power.grid(True, color="0.8", linewidth=0.5)

    # both axes' lines in one legend
    lines = power.get_lines() + efficiency.get_lines()[:2]
    power.legend(lines, [line.get_label() for line in lines], loc="upper left", fontsize=8)

    figure.tight_layout()
    figure.savefig(target, dpi=DPI, pil_kwargs={"optimize": True})
    plt.close(figure)


def main(argv=None):
    arguments = argparse.ArgumentParser(description="output power and PAE of a pcomp run")
    arguments.add_argument("run", help="pcomp run folder of one corner, holding post.log")
    arguments.add_argument("png", help="image to write")
    arguments.add_argument("--limits", default=str(LIMITS), help="limits file (default the locked copy)")
    args = arguments.parse_args(argv)
    figures = read_figures(Path(args.run) / "post.log")
    limits = (lower_limit("pcomp.p1db_dbm", args.limits), lower_limit("pcomp.pae_p1db_pct", args.limits))
    gain_db = figures.get("gain_lin_db")
    if gain_db is None:
        raise MeasError("no gain_lin_db")
    draw(sweep(figures), point(figures), limits, gain_db, args.png)


if __name__ == "__main__":
    raise SystemExit(run(main))
