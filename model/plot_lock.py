#!/usr/bin/env python3
"""Draws the loop bench's settling run: phase error at the detector and the integral code, each
reference cycle. Usage: plot_lock.py RUN_FOLDER OUT.png --caption TEXT (RUN_FOLDER holds
settle.csv, the loop bench's folder at one corner, whose name is the corner; bench/run_plots.py
writes the caption for make lock and make plots)."""

import csv
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "bench"))
import plot_caption  # noqa: E402


def main(folder, out, caption):
    rows = list(csv.DictReader(open(Path(folder) / "settle.csv")))
    cycles = [int(r["cycle"]) for r in rows if r["e_ps"]]
    errors = [float(r["e_ps"]) for r in rows if r["e_ps"]]
    codes = [int(r["code"]) for r in rows]
    fig, (top, bottom) = plt.subplots(2, 1, figsize=(8, 5), sharex=True, dpi=100)
    top.plot(cycles, errors, ".-", ms=3)
    top.axhline(0, color="grey", lw=0.5)
    top.set_ylabel("e = t(div) - t(ref), ps")
    corner = Path(folder).resolve().name
    top.set_title(f"InuDriftLock lock transient, settling run at {corner} (schematic; ring and divider behavioural)",
                  fontsize=9)
    bottom.step(range(len(codes)), codes, where="post")
    bottom.set_ylabel("integral code")
    bottom.set_xlabel("reference cycle (4 ns)")
    plot_caption.add(fig, caption)
    fig.savefig(out)


if __name__ == "__main__":
    ap = plot_caption.parser("the loop bench's settling run as a plot")
    ap.add_argument("folder")
    ap.add_argument("out")
    args = ap.parse_args()
    main(args.folder, args.out, args.caption)
