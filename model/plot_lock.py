#!/usr/bin/env python3
"""Draws the loop bench's settling run: phase error at the detector and the integral code, each
reference cycle. Usage: plot_lock.py RUN_FOLDER OUT.png (RUN_FOLDER holds settle.csv, from
`signoff sim signoff/inudriftlock.toml loop --corner CORNER`; the corner is the folder's name)."""

import csv
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402


def main(folder, out):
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
    fig.text(0.01, 0.01, f"run: signoff sim signoff/inudriftlock.toml loop --corner {corner} (model/idl_model.py loop)",
             fontsize=7)
    fig.tight_layout(rect=(0, 0.03, 1, 1))
    fig.savefig(out)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit(__doc__)
    main(sys.argv[1], sys.argv[2])
