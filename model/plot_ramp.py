#!/usr/bin/env python3
"""Draws the ramp bench's run: the die's temperature, the band, the integral code and e at the
detector over each judged segment (the ramp, and the placed runs of case C3). Usage: plot_ramp.py
RAMP.CSV OUT.png --caption TEXT (bench/run_plots.py writes the caption for make ramp)."""

import csv
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "bench"))
import plot_caption  # noqa: E402

T_US = 4e-3


def main(path, out, caption):
    rows = list(csv.DictReader(open(path)))
    names = list(dict.fromkeys(r["segment"] for r in rows))
    fig, axes = plt.subplots(4, 1, figsize=(9, 7), sharex=True, dpi=100)
    for name in names:
        part = [r for r in rows if r["segment"] == name]
        t = [int(r["cycle"]) * T_US for r in part]
        for ax, key in zip(axes, ("temp_c", "band", "code", "e_ps")):
            ax.plot(t, [float(r[key]) for r in part], lw=0.8, label=name if key == "temp_c" else None)
    for ax, label in zip(axes, ("die, C", "band", "integral code", "e, ps")):
        ax.set_ylabel(label)
    axes[3].axhline(50, color="grey", lw=0.5, ls="--")
    axes[3].axhline(-50, color="grey", lw=0.5, ls="--")
    axes[0].legend(fontsize=7, loc="upper right")
    axes[0].set_title("InuDriftLock drift tracking: 0 to 105 C and back in 100 us with band hops (model)", fontsize=9)
    axes[3].set_xlabel("time from reset, us")
    plot_caption.add(fig, caption)
    fig.savefig(out)


if __name__ == "__main__":
    ap = plot_caption.parser("the ramp bench's run as a plot")
    ap.add_argument("csv")
    ap.add_argument("out")
    args = ap.parse_args()
    main(args.csv, args.out, args.caption)
