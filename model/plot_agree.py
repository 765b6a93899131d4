#!/usr/bin/env python3
"""Draws the loop bench's comparison of the model with its two runs (the `agree` row): e at the
detector each reference cycle, the run's and the behavioural loop's (model/idl_loop.cir) from the
same start. Usage: plot_agree.py RUN_FOLDER OUT.png --caption TEXT (RUN_FOLDER holds agree.csv,
the loop bench's folder at one corner, whose name is the corner; bench/run_plots.py writes the
caption for make plots)."""

import csv
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "bench"))
import plot_caption  # noqa: E402

RUNS = (("settle", "settling run (schematic; ring and divider behavioural)"),
        ("trans", "transistor run (schematic, the whole idl_pll)"))


def main(folder, out, caption):
    rows = list(csv.DictReader(open(Path(folder) / "agree.csv")))
    present = [(key, label) for key, label in RUNS if any(r["run"] == key for r in rows)]
    if not present:
        sys.exit(f"{folder}/agree.csv holds no comparison")
    corner = Path(folder).resolve().name
    fig, axes = plt.subplots(len(present), 1, figsize=(8, 2.6 * len(present) + 0.6), dpi=100, squeeze=False)
    for ax, (key, label) in zip(axes[:, 0], present):
        mine = [r for r in rows if r["run"] == key]
        run = [(int(r["cycle"]), float(r["e_run_ps"])) for r in mine if r["e_run_ps"]]
        model = [(int(r["cycle"]), float(r["e_model_ps"])) for r in mine if r["e_model_ps"]]
        compared = [int(r["cycle"]) for r in mine if r["compared"] == "1"]
        ax.plot(*zip(*run), ".-", ms=3, label=label)
        ax.plot(*zip(*model), ".-", ms=3, label="model from the same start")
        if compared and len(compared) < len(mine):
            ax.axvspan(min(compared) - 0.5, max(compared) + 0.5, color="0.93", zorder=0, label="cycles compared")
        ax.axhline(0, color="grey", lw=0.5)
        ax.set_ylabel("e = t(div) - t(ref), ps")
        ax.legend(fontsize=7, loc="best")
    axes[-1, 0].set_xlabel("reference cycle (4 ns) from the first compared edge")
    axes[0, 0].set_title(f"InuDriftLock phase-step response, model against schematic runs at {corner}", fontsize=9)
    plot_caption.add(fig, caption)
    fig.savefig(out)


if __name__ == "__main__":
    ap = plot_caption.parser("the loop bench's comparison of the model with its runs as a plot")
    ap.add_argument("folder")
    ap.add_argument("out")
    args = ap.parse_args()
    main(args.folder, args.out, args.caption)
