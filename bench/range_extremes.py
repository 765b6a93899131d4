#!/usr/bin/env python3
"""The band bank's range with I0 at a 3-sigma extreme of threshold mismatch (design review of the
second loop, M1): the tuning bench's own sweep (bench/tune.py, imported unchanged) with the bench's
iref source scaled by 1 + SHARE, so that I0 and every current mirrored from vbp (the DAC's span
among them) move by that share. An equivalent run, not the seeds' own draws: the DAC's own
mismatch, which is not a share of iref, is left out.

    python3 bench/range_extremes.py HEADER NETLIST WORK SHARE

HEADER and NETLIST are a sign-off run's header.spice and cells.spice for the corner and
temperature (a tuning bench run's folder holds both). Prints fmin_ghz, fmax_ghz, overlap_pct and
source_margin_v of the scaled sweep, and cpu_seconds.
"""
import os
import sys

import tune
from runcost import cpu_seconds

IREF_LINE = "Iset pbr 0 10u\n"


def scaled_deck(share):
    deck = tune._deck

    def build(*args, **kwargs):
        text = deck(*args, **kwargs)
        if IREF_LINE not in text:
            raise SystemExit(f"range_extremes: the tuning deck has no line {IREF_LINE.strip()!r}")
        return text.replace(IREF_LINE, f"Iset pbr 0 {10e-6 * (1 + share):.6e}\n")
    return build


def main(argv):
    if len(argv) != 4:
        raise SystemExit(__doc__)
    header, netlist, work, share = argv[0], argv[1], argv[2], float(argv[3])
    for path in (header, netlist):
        if not os.path.isfile(path):
            raise SystemExit(f"range_extremes: {path} is missing")
    work = os.path.abspath(work)
    os.makedirs(work, exist_ok=True)
    # outside sign-off, the folder's own start file: one thread and the kit's device models
    with open(os.path.join(work, ".spiceinit"), "w") as fh:
        fh.write("set num_threads=1\nset ng_nomodcheck\n"
                 f"osdi {os.environ['PDK_ROOT']}/asap7/models/osdi/bsimcmg.osdi\n")
    tune._deck = scaled_deck(share)
    loads = {"buf": tune._has(netlist, "idl_buf"), "div": tune._has(netlist, "idl_div23_tspc")}
    result, _ = tune.sweep(header, netlist, work, tune._vdd_of(header), loads, None)
    rows = {(r["band"], r["code"]): r for r in result}
    missing = [(b, c) for b in range(tune.NBANDS) for c in tune.CODES if (b, c) not in rows]
    if missing:
        raise SystemExit(f"range_extremes: no frequency at {missing}")
    print(f"iref_share_pct = {share * 100:.2f}")
    print(f"fmin_ghz = {min(rows[(b, 0)]['f_hz'] for b in range(tune.NBANDS)) / 1e9:.4f}")
    print(f"fmax_ghz = {max(rows[(b, 1023)]['f_hz'] for b in range(tune.NBANDS)) / 1e9:.4f}")
    print(f"overlap_pct = {tune._overlap_pct(rows):.2f}")
    print(f"source_margin_v = {min(min(r['margin_i0_v'], r['margin_dac_v']) for r in result):.4f}")
    print(f"cpu_seconds = {cpu_seconds():.0f}")


if __name__ == "__main__":
    main(sys.argv[1:])
