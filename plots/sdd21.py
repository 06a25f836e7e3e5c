# =============================================================================
# sdd21.py  Sdd21 of the PA and baseline at every corner
# =============================================================================

import argparse
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

from meas.cli import MeasError, run
from meas.sparam import db, mixed_mode, read_sweep

CORNERS = {
    "tt":        "tab:green",
    "slow_hot":  "tab:red",
    "slow_cold": "tab:blue",
    "fast_cold": "tab:purple",
}
BAND = (56, 64)
ZOOM = (50, 70)
DPI = 100


def sdd21_db(directory, prefix):
    frequency, s = read_sweep(directory, prefix)
    sdd, _ = mixed_mode(frequency, s)
    return frequency / 1e9, db(sdd[:, 1, 0])


def load(runs):
    curves = {}
    for corner in CORNERS:
        directory = Path(runs) / corner
        if not directory.is_dir():
            raise MeasError(f"{directory}: no sparam run at {corner}")
        curves[corner] = {prefix: sdd21_db(directory, prefix) for prefix in ("sp", "bl")}
    return curves


def draw(curves, target):
    figure, (full, zoom) = plt.subplots(1, 2, figsize=(9, 4), width_ratios=(1.6, 1))

    for axes in (full, zoom):
        axes.axvspan(*BAND, color="0.88", zorder=0)
        for corner, colour in CORNERS.items():
            axes.plot(*curves[corner]["sp"], color=colour, linewidth=1.4)
            axes.plot(*curves[corner]["bl"], color=colour, linewidth=1.1, linestyle="--")
        axes.set_xlabel("Frequency (GHz)")
        axes.grid(True, color="0.8", linewidth=0.5)

    # low end clipped, the transformers pass nothing below about 10 GHz
    full.set_xlim(1, 110)
    full.set_ylim(-30, 30)
    full.set_ylabel("Sdd21 (dB)")
    zoom.set_xlim(*ZOOM)
    zoom.set_ylim(5, 30)
    zoom.set_xticks(range(ZOOM[0], ZOOM[1] + 1, 4))

    # one legend for the corners, one for the two designs
    corner_keys = [plt.Line2D([], [], color=colour, linewidth=1.4) for colour in CORNERS.values()]
    design_keys = [plt.Line2D([], [], color="0.2", linewidth=1.4),
                   plt.Line2D([], [], color="0.2", linewidth=1.1, linestyle="--"),
                   plt.Rectangle((0, 0), 1, 1, color="0.88")]
    full.legend(corner_keys, list(CORNERS), loc="lower right", fontsize=9, title="Corner", title_fontsize=9)
    figure.legend(design_keys, ["staggered PA", "synchronously tuned baseline", f"{BAND[0]} to {BAND[1]} GHz"],
                  loc="upper center", ncol=3, fontsize=9, frameon=False)

    figure.tight_layout(rect=(0, 0, 1, 0.93))
    figure.savefig(target, dpi=DPI, pil_kwargs={"optimize": True})
    plt.close(figure)


def main(argv=None):
    arguments = argparse.ArgumentParser(description="Sdd21 of the PA and baseline at every corner")
    arguments.add_argument("runs", help="sparam run folder holding one folder a corner")
    arguments.add_argument("png", help="image to write")
    args = arguments.parse_args(argv)
    draw(load(args.runs), args.png)


if __name__ == "__main__":
    raise SystemExit(run(main))
