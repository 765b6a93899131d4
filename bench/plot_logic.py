#!/usr/bin/env python3
"""InuDriftLock: plot of the logic bench's band hops (make logic-plot).

Reads the trace lines `trace CASE CYCLE BAND CODE E_PS LOCK` that tb/idl_ctrl_bench.cpp prints
with IDL_TRACE set (the 2,048 reference cycles after each hop, the RTL in Verilator around the
loop model) and draws e and the integral code against cycles for the cases at 3 ppm of drift, one colour a
case.
Usage: plot_logic.py TRACE PNG
"""
import sys
from collections import defaultdict

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt

TAU_PS = 38.3


def main():
    src, png = sys.argv[1], sys.argv[2]
    runs = defaultdict(lambda: ([], [], []))
    with open(src) as f:
        for line in f:
            w = line.split()
            if len(w) != 7 or w[0] != "trace" or not w[1].endswith("_3ppm"):
                continue
            c, e, code = runs[w[1]]
            c.append(int(w[2]))
            code.append(int(w[4]))
            e.append(float(w[5]))
    if not runs:
        sys.exit("plot_logic: no trace lines")
    fig, (ax1, ax2) = plt.subplots(2, 1, figsize=(7, 5), sharex=True)
    for name, (c, e, code) in runs.items():
        ax1.plot(c, e, lw=0.8, label=name)
        ax2.plot(c, [x - code[0] for x in code], lw=0.8, label=name)
    for s in (1, -1):
        ax1.axhline(s * TAU_PS, color="k", ls=":", lw=0.8)
    ax1.set_ylim(-60, 60)
    ax1.set_ylabel("e (ps); dotted: +-tau")
    ax2.set_ylabel("code - code after the hop")
    ax2.set_xlabel("reference cycles after the hop")
    ax1.legend(fontsize=7, loc="upper right")
    ax1.set_title("Band hops at N = 20, drift 3 ppm/cycle: RTL (Verilator) around the loop model",
                  fontsize=9)
    ax1.set_xlim(0, 400)
    fig.tight_layout()
    fig.savefig(png, dpi=90)


if __name__ == "__main__":
    main()
