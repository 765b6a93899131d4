#!/usr/bin/env python3
"""Plots the tuning bench's table (tune.csv, written by bench/tune.py into its run folder):
f against band at DAC codes 0 and 1023, with the 4.0 to 6.0 GHz output range and the plan's 3.8 to
6.3 GHz range marked.

    python3 bench/plot_tune.py RUN_FOLDER/tune.csv OUT.png --caption TEXT

(make plots draws doc/plots/tuning.png through bench/run_plots.py, which writes the caption.)
"""
import csv
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt

import plot_caption


def main(src, dst, caption):
    rows = list(csv.DictReader(open(src)))
    if not rows:
        sys.stderr.write(f"plot_tune: {src} has no rows\n")
        return 1
    corner, temp, vdd = rows[0]["corner"], rows[0]["temp_c"], rows[0]["vdd_v"]
    fig, ax = plt.subplots(figsize=(8, 5), dpi=100)
    for code, style in (("0", "o-"), ("1023", "s-")):
        pts = sorted((int(r["band"]), float(r["f_ghz"])) for r in rows if r["code"] == code)
        ax.plot([p[0] for p in pts], [p[1] for p in pts], style, ms=3,
                label=f"DAC code {code}")
    ax.axhspan(3.8, 6.3, color="0.95", zorder=0, label="plan's range 3.8 to 6.3 GHz")
    ax.axhspan(4.0, 6.0, color="0.85", zorder=0, label="output range 4.0 to 6.0 GHz")
    ax.set_xlabel("band code b[4:0] (larger: more capacitance)")
    ax.set_ylabel("ring frequency (GHz)")
    ax.set_title(f"InuDriftLock ring tuning, schematic: corner {corner}, {temp} C, "
                 f"VDD {float(vdd):.3f} V", fontsize=10)
    ax.grid(True, alpha=0.4)
    ax.legend()
    plot_caption.add(fig, caption)
    fig.savefig(dst)
    return 0


if __name__ == "__main__":
    ap = plot_caption.parser("the tuning bench's table as a plot")
    ap.add_argument("table")
    ap.add_argument("out")
    args = ap.parse_args()
    sys.exit(main(args.table, args.out, args.caption))
