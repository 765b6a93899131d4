#!/usr/bin/env python3
"""The closed loop's phase transfer at one corner, at N = 16, 20 and 24 and both temperature ends:
the behavioural loop's, as the loop's equations fitted to its simulated phase steps (solid), read
directly from the responses' spectrum (thin, pale), and the loop's equations from the fitted
blocks (dotted).

    python3 model/plot_transfer.py RUN_DIR/transfer.csv OUT.png --caption TEXT [--title TITLE]

RUN_DIR is the model bench's folder at one corner; make plots draws doc/plots/model_transfer_tt.png
through bench/run_plots.py, which writes the caption.
"""
import csv
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "bench"))
import plot_caption  # noqa: E402


def main(argv):
    ap = plot_caption.parser("the model bench's closed-loop transfer as a plot")
    ap.add_argument("table")
    ap.add_argument("out")
    ap.add_argument("--title", default="closed-loop phase transfer (model); dotted: loop equations")
    args = ap.parse_args(argv[1:])
    curves = {}
    with open(args.table) as handle:
        for row in csv.DictReader(handle):
            key = (int(row["n"]), float(row["temp_c"]))
            curves.setdefault(key, []).append((float(row["f_hz"]), float(row["sim_gain_db"]), float(row["eq_gain_db"]),
                                               float(row["fit_gain_db"])))
    if not curves:
        print(f"plot_transfer: no rows in {args.table}", file=sys.stderr)
        return 1
    fig, ax = plt.subplots(figsize=(6.4, 4.0), dpi=80)
    colours = {16: "tab:blue", 20: "tab:green", 24: "tab:red"}
    for (n, temp), rows in sorted(curves.items()):
        if n not in colours:
            continue
        f = [r[0] / 1e6 for r in rows]
        style = "-" if temp < 50 else "-."
        ax.semilogx(f, [r[1] for r in rows], "-", color=colours[n], lw=0.5, alpha=0.35)
        ax.semilogx(f, [r[3] for r in rows], style, color=colours[n], lw=1.4, label=f"N = {n}, {temp:g} C, model run")
        ax.semilogx(f, [r[2] for r in rows], ":", color=colours[n], lw=1.0)
    ax.axhline(-3.01, color="grey", lw=0.6)
    ax.axhline(2.0, color="grey", lw=0.6, ls="--")
    ax.set_xlim(0.1, 125)
    ax.set_ylim(-20, 4)
    ax.set_xlabel("frequency (MHz)")
    ax.set_ylabel("|div phase / ref phase| (dB)")
    ax.set_title(args.title, fontsize=9)
    ax.grid(True, which="both", lw=0.3)
    ax.legend(fontsize=7, loc="lower left")
    plot_caption.add(fig, args.caption)
    fig.savefig(args.out)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
