#!/usr/bin/env python3
"""Divider channels sweep (`make channels`): the feedback divider counts right at every ratio.

For every corner and temperature point and every ratio N = 16 to 24 it writes one plain ngspice
deck, a copy of bench/divider.sp (idl_buf's odiv tap clocking idl_divider, fed by a ring-like
clock: a kit inverter on vr driving 4 fF) in which only the lines that deck marks `set by
channels.py` change: the corner's models, the include paths, .temp, the .param lines, and the
clock, a piecewise-linear source with the pulse source's 20 ps edges that steps its frequency
through segments:
    7.0 GHz        the ring's fastest (InuDriftLock: architecture and budgets, the divider's first
                   cell: works to 7 GHz at ss, every temperature), at the slow corner only
    6.3 GHz        the top of the range with 5% margin
    N x 262.5 MHz  the ratio's own channel, N x 250 MHz, with 5% margin (6.3 GHz at N = 24, so
                   that segment is not repeated)
Each segment lasts NPER + 1 div periods, the first 1 ns more (the buffer's self-bias from
power-up). A run passes when it reached its end time (and ngspice exited with 0), every div
period from the first div rise after 1 ns on is N periods of odiv (the divider's own clock;
counted as a fractional edge index on odiv's edges, so that the divider's latency, near one input
period, does not blur it), within 0.25 of N for the periods inside a segment (starting GUARD
after its start) and rounding to N for those across a frequency step; each segment holds at
least MIN_INSIDE such periods, each N/f long within a quarter of an input period; and div's
high time is at least 300 ps in every period.

It prints, per run, the counts, the high time in ps and in input periods, and at the end
`failed_runs = N` and `cpu_seconds = N` (this process and its children, user + system), and
writes the record doc/runs/channels.md (command, date, every run, failures too) when --record
is given. At most two ngspice runs at a time (--jobs), one thread each.

    python3 bench/channels.py [--out build/channels] [--record doc/runs/channels.md]
                              [--points tt:25,ss:105,...] [--ratios 16,17,...] [--tmax 10p]
                              [--jobs 1|2]
    --check-step    only the largest-step check: tt, 25 C, N = 17 at 2 ps and at --tmax, every
                    edge compared (stepcheck.json in --out, which the record includes)
    --check-gear    only the method check at a point of METHOD (--points, one; --ratios, one;
                    default ff:0, N = 17): trap at a 2 ps largest step against the point's own
                    method at --tmax, every edge compared (gearcheck.json in --out; its section
                    of --record, if given)
    --reanalyse     no runs: the runs already in --out analysed again into --record, naming the
                    commands that made them (--made-by)
    --signoff       bench channels of bench/sweeps.toml (signoff sim, one corner or --at point):
                    the corner and temperature from SIGNOFF_*, the corner's own ratio and N = 23,
                    sign-off's header and netlist, in SIGNOFF_DIR
"""
import argparse
import datetime
import json
import os
import re
import measure
from runcost import cpu_seconds
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
PDK = os.environ.get("PDK_ROOT", "/opt/pdk")
DECK = os.path.join(ROOT, "bench", "divider.sp")
JOBS = 2            # ngspice processes at a time (the task's share of the machine's cores)
NPER = 2            # each frequency segment lasts NPER + 1 div periods
SETTLE = 1e-9       # power-up time before the first counted div rise (buffer's self-bias)
EDGE = 20e-12       # the clock's linear 0-to-vr edge, as the pulse source's in bench/divider.sp
HIGH_MIN = 300e-12  # div's least high time (the plan's figure for the PFD's and TDC's input)
GUARD = 0.5e-9      # a period inside a segment starts this long after the segment's start
MIN_INSIDE = 1      # whole periods inside each segment, at least (all periods are counted)
VR = 0.43           # ring supply: the tuning bench at tt put vr at 0.428 to 0.439 V in every band
CWIRE = 0.15e-15

# corner: process, VDD, cscale = rscale (InuDriftLock: specification, corners)
CORNERS = {"tt": ("TT", 0.70, 1.00), "ss": ("SS", 0.665, 1.15), "ff": ("FF", 0.735, 0.85)}
POINTS = [("ss", 105), ("ss", 0), ("ff", 0), ("ff", 105), ("tt", 25), ("tt", 0), ("tt", 105)]
RATIOS = list(range(16, 25))
KIT = ("BUFx12f_ASAP7_75t_R", "INVx2_ASAP7_75t_R")
# Integration method by point: at ff, 0 C every trap run stopped with "timestep too small" at the
# clock's kit inverter (node xdrv.n_m0_d) within 4 ns; gear (order 2) runs there (InuDriftLock:
# tooling notes, the time step on ASAP7; the note on the divider channels at ff, 0 C).
METHOD = {("ff", 0): "gear maxord=2"}
NOT_RUN = "not run (no log or data file)"


def compare_edges(ea, eb, la, lb, rows, fails):
    """Every edge list of run a against run b, key by key: a count that differs is a failure
    (worded with the runs' labels la and lb); else one row (key, edges, largest |b - a| in ps,
    mean b - a in ps)."""
    for k in ea:
        if len(ea[k]) != len(eb[k]):
            fails.append(f"{k}: {len(ea[k])} edges {la}, {len(eb[k])} {lb}")
            continue
        d = (eb[k] - ea[k]) * 1e12
        rows.append((k, len(d), float(np.max(np.abs(d))), float(np.mean(d))))


def kit_cell_text(names):
    """The kit's cells `names` with their PM_ parasitic subcircuits, devices renamed N... (no W=),
    as one text; bench/loop_ratios.py takes its kit cells here too."""
    path = os.path.join(PDK, "asap7", "netlist", "asap7sc7p5t_28_R.sp")
    keep, body = False, []
    with open(path) as fh:
        for line in fh.read().split("\n"):
            m = re.match(r"\.subckt\s+(\S+)", line, re.I)
            if m:
                keep = any(m.group(1) == c or m.group(1).startswith("PM_" + c + "%") for c in names)
            if keep:
                if re.match(r"M\S*\s", line):
                    line = "N" + re.sub(r"\sW=\S+", "", line[1:])
                body.append(line)
            if re.match(r"\.ends", line, re.I):
                keep = False
    return "\n".join(body) + "\n"


def kit_cells(out):
    """The kit cells the deck uses, written to out."""
    with open(out, "w") as fh:
        fh.write(kit_cell_text(KIT))


def segments(corner, n):
    """Frequency segments of one run: (f_hz, start_s, end_s)."""
    fs = ([7.0e9] if corner == "ss" else []) + [6.3e9]
    if abs(n * 262.5e6 - 6.3e9) > 1e6:
        fs.append(n * 262.5e6)
    segs, t = [], 0.0
    for i, f in enumerate(fs):
        tdiv = n / f
        # whole input periods, so each segment starts on a rising edge
        ncyc = (NPER + 1) * n + (int(round(SETTLE * f)) if i == 0 else 0)
        segs.append((f, t, t + ncyc / f))
        t += ncyc / f
    return segs


def pwl(segs, vr):
    """The clock as a PWL source: rise over EDGE at each period's start, fall at half period."""
    pts = ["0 0"]
    for f, t0, t1 in segs:
        per = 1.0 / f
        k = 0
        while True:
            t = t0 + k * per
            if t > t1 - 0.5 * per:
                break
            pts += [f"{t + EDGE:.6e} {vr}", f"{t + 0.5 * per:.6e} {vr}",
                    f"{t + 0.5 * per + EDGE:.6e} 0", f"{t + per:.6e} 0"]
            k += 1
    lines = ["Vck pin 0 pwl("]
    for i in range(0, len(pts), 6):
        lines.append("+ " + " ".join(pts[i:i + 6]))
    lines.append("+ )")
    return "\n".join(lines)


def write_deck(path, corner, temp, n, segs, tmax, signoff=None, force_trap=False):
    """One deck from bench/divider.sp. With signoff = (header, netlist) the corner's models and
    parameters come from sign-off's header and the leaf cells (and the kit cells) from its
    netlist; only the parent idl_divider is included from analog/. force_trap: trap even at a
    point of METHOD (the method check)."""
    proc, vdd, scale = CORNERS[corner]
    tstop = segs[-1][2]
    with open(DECK) as fh:
        src = fh.read().split("\n")
    out = []
    for line in src:
        if re.match(r"\.include\s+\S*7nm_\w+\.pm", line):
            line = (f".include {signoff[0]}" if signoff else
                    f".include {PDK}/asap7/models/ngspice/7nm_{proc}.pm")
        elif re.match(r"\.include\s+kit_cells\.sp", line):
            line = f".include {signoff[1]}" if signoff else line
        elif re.match(r"\.include\s+\.\./analog/", line):
            name = os.path.basename(line.split()[1])
            line = ".include " + os.path.join(ROOT, "analog", name)
            if signoff and name != "idl_divider.sp":
                line = "* " + line + " (in sign-off's netlist)"
        elif re.match(r"\.temp\b", line):
            line = f".temp {temp}"
        elif line.startswith(".param vdd="):
            line = ("* the corner's vdd, cwire, wires, cscale and rscale: sign-off's header" if signoff
                    else f".param vdd={vdd} cwire={CWIRE} wires=1 cscale={scale} rscale={scale}")
        elif line.startswith(".param vr="):
            line = f".param vr={VR}"
        elif line.startswith(".param fmhz="):
            line = f".param fmhz={segs[0][0] / 1e6:g} nn={n} nper={NPER} tmax={tmax}"
        elif line.startswith(".param tset="):
            line = f".param tset={SETTLE + n / segs[0][0]:.6e} tstop={tstop:.6e}"
        elif line.startswith("Vck "):
            line = pwl(segs, VR)
        elif line.startswith(".options method=trap") and (corner, temp) in METHOD \
                and not force_trap:
            line = line.replace("method=trap", "method=" + METHOD[(corner, temp)])
        out.append(line)
    with open(path, "w") as fh:
        fh.write("\n".join(out))
    return tstop, vdd


crossings = measure.crossings


def analyse(dat, n, segs, tstop, vdd):
    """Counts and high times from the run's odiv and div; a list of failure strings and rows."""
    fails = []
    with open(dat) as fh:
        head = fh.readline().split()
    d = np.loadtxt(dat, skiprows=1)
    col = {head[2 * i + 1]: d[:, 2 * i + 1] for i in range(len(head) // 2)}
    t = d[:, 0]
    if t[-1] < tstop - 0.5e-12:
        fails.append(f"stopped at {t[-1] * 1e9:.4f} ns before {tstop * 1e9:.4f} ns")
        return fails, [], [], float("nan")
    th = vdd / 2
    ck = crossings(t, col["v(odiv)"], th, True)
    dr = crossings(t, col["v(div)"], th, True)
    df = crossings(t, col["v(div)"], th, False)
    dr = dr[(dr > SETTLE) & (dr < ck[-1])]  # a div rise after odiv's last edge has no index
    if len(dr) < 2:
        fails.append("fewer than two div rises after 1 ns")
        return fails, [], [], float("nan")
    # Input cycles per div period: each div rise is placed on odiv's edge train as a fractional
    # edge index (edges before it plus the fraction of the current input period), and a period's
    # count is the difference. Counting odiv edges between div rises instead is ambiguous where
    # the divider's latency is near a whole input period (at ss it is about 145 ps, one 7 GHz
    # period), and shifts by one where the clock steps its frequency.
    def index(t_):
        j = int(np.searchsorted(ck, t_))
        if j < 1 or j >= len(ck):
            return float("nan")
        return j - 1 + (t_ - ck[j - 1]) / (ck[j] - ck[j - 1])
    # A period lies inside a segment when it starts GUARD after the segment's start (the div rise
    # that opens a period right after a step is still caused by an edge before it: the latency
    # is about one input period) and ends before its end. Every period must round to N; inside a
    # segment its fractional count must be within 0.25 of N and its length N/f within a quarter
    # of an input period (a source cycle that odiv dropped or added would move it by a whole
    # one; up to about 12 ps come from the buffer's self-bias still settling from power-up at ss).
    def inside(a, b, t0, t1):
        return t0 + GUARD <= a and b <= t1
    periods = list(zip(dr[:-1], dr[1:]))
    xs = [index(b) - index(a) for a, b in periods]
    counts = [int(round(x)) if np.isfinite(x) else -1 for x in xs]
    within = [abs(x - n) for (a, b), x in zip(periods, xs)
              if any(inside(a, b, t0, t1) for _, t0, t1 in segs)]
    dev = max(within or [float("nan")])
    if not all(c == n for c in counts) or not dev < 0.25:
        fails.append(f"counts {counts}, fractional {[float(round(x, 3)) for x in xs]} (N = {n})")
    highs = []
    for a, b in periods:
        f_ = df[(df > a) & (df < b)]
        if len(f_) != 1:
            fails.append(f"div has {len(f_)} falls in the period from {a * 1e9:.4f} ns")
            continue
        highs.append((a, f_[0] - a))
        if f_[0] - a < HIGH_MIN:
            fails.append(f"div high {1e12 * (f_[0] - a):.1f} ps from {a * 1e9:.4f} ns")
    rows = []
    for f, t0, t1 in segs:
        ins = [(a, b) for a, b in periods if inside(a, b, t0, t1)]
        if len(ins) < MIN_INSIDE:
            fails.append(f"{f / 1e9:.4f} GHz: {len(ins)} whole div periods (< {MIN_INSIDE})")
        perr = max([abs((b - a) - n / f) for a, b in ins] or [float("nan")])
        if not perr <= 0.25 / f:
            fails.append(f"{f / 1e9:.4f} GHz: a div period off N/f by {perr * 1e12:.2f} ps")
        hs = [h for a, h in highs if any(a == x for x, _ in ins)]
        rows.append({"f": f, "periods": len(ins),
                     "high_min": min(hs) if hs else float("nan"),
                     "high_max": max(hs) if hs else float("nan"),
                     "perr": perr})
    return fails, rows, counts, dev


def run_one(args, corner, temp, n):
    res = _run_one(args, corner, temp, n)
    with open(os.path.join(args.out, f"{corner}_{temp}C_n{n}", "result.json"), "w") as fh:
        json.dump({k: v for k, v in res.items()}, fh, default=float)
    return res


def _run_one(args, corner, temp, n):
    tag = f"{corner}_{temp}C_n{n}"
    work = os.path.join(args.out, tag)
    os.makedirs(work, exist_ok=True)
    for name in ("divider.dat",):
        if os.path.exists(os.path.join(work, name)):
            os.remove(os.path.join(work, name))
    init = os.path.join(work, ".spiceinit")
    if args.signoff:  # sign-off's own .spiceinit (one thread, the model's osdi) must be the one read
        if os.path.exists(init):
            os.remove(init)
    else:
        with open(init, "w") as fh:
            fh.write("set num_threads=1\nset ng_nomodcheck\n"
                     f"osdi {PDK}/asap7/models/osdi/bsimcmg.osdi\n")
    if not args.signoff and not os.path.lexists(os.path.join(work, "kit_cells.sp")):
        os.symlink(os.path.abspath(args.kit), os.path.join(work, "kit_cells.sp"))
    segs = segments(corner, n)
    tstop, vdd = write_deck(os.path.join(work, "deck.sp"), corner, temp, n, segs, args.tmax,
                            args.signoff, getattr(args, "force_trap", False))
    if args.signoff:
        vdd = float(os.environ["SIGNOFF_VDD"])
    with open(os.path.join(work, "ngspice.log"), "w") as log:
        p = subprocess.Popen(["ngspice", "-b", "deck.sp"], cwd=work, stdout=log,
                             stderr=subprocess.STDOUT)
        _, status, ru = os.wait4(p.pid, 0)  # this child's own CPU (two run side by side)
        p.returncode = rc = os.waitstatus_to_exitcode(status)
    res = {"corner": corner, "temp": temp, "n": n, "rc": rc, "segs": segs, "rows": [],
           "counts": [], "fails": [], "cpu": ru.ru_utime + ru.ru_stime}
    with open(os.path.join(work, "ngspice.log")) as fh:
        logtext = fh.read()
    m = re.search(r"^tend_ns = (\S+)", logtext, re.M)
    res["tend_ns"] = float(m.group(1)) if m else float("nan")
    if rc != 0:
        res["fails"].append(f"ngspice exit status {rc}")
    dat = os.path.join(work, "divider.dat")
    if not os.path.exists(dat):
        res["fails"].append("no divider.dat (the run did not reach its end)")
        return res
    try:
        out = analyse(dat, n, segs, tstop, vdd)
    except Exception as exc:  # an unreadable data file is a failure, never a pass
        res["fails"].append(f"analysis failed: {exc}")
        return res
    res["fails"] += out[0]
    res["rows"], res["counts"] = out[1], out[2]
    res["dev"] = out[3] if len(out) > 3 else float("nan")
    return res


def edge_times(dat, vdd):
    """Rising and falling crossings of odiv, div and clk_out at VDD/2 after 1 ns."""
    with open(dat) as fh:
        head = fh.readline().split()
    d = np.loadtxt(dat, skiprows=1)
    out = {}
    for i in range(len(head) // 2):
        t, x = d[:, 2 * i], d[:, 2 * i + 1]
        for rising in (True, False):
            e = crossings(t, x, vdd / 2, rising)
            out[head[2 * i + 1] + (" rise" if rising else " fall")] = e[e > SETTLE]
    return out, len(d)


def check_step(args):
    """The same deck (tt, 25 C, N = 17, an odd ratio: the swallow path of the first cell) at a
    2 ps largest step and at args.tmax: every edge of odiv, div and clk_out compared."""
    res = {}
    for tmax in ("2p", args.tmax):
        sub = argparse.Namespace(**vars(args))
        sub.out, sub.tmax = os.path.join(args.out, "step_" + tmax), tmax
        res[tmax] = sub
    with ThreadPoolExecutor(JOBS) as ex:
        runs = dict(zip(res, ex.map(lambda a: run_one(a, "tt", 25, 17), res.values())))
    fails = [f"{k}: {f}" for k, r in runs.items() for f in r["fails"]]
    rows = []
    if not fails:
        ea, na = edge_times(os.path.join(res["2p"].out, "tt_25C_n17", "divider.dat"), 0.70)
        eb, nb = edge_times(os.path.join(res[args.tmax].out, "tt_25C_n17", "divider.dat"), 0.70)
        compare_edges(ea, eb, "at 2p", f"at {args.tmax}", rows, fails)
    worst = max([r[2] for r in rows] or [float("nan")])
    chk = {"tmax": args.tmax, "fails": fails, "rows": rows, "worst_ps": worst,
           "points": [na, nb] if not fails else [],
           "cpu": [runs[k]["cpu"] for k in runs],
           "date": datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")}
    with open(os.path.join(args.out, "stepcheck.json"), "w") as fh:
        json.dump(chk, fh)
    return chk


def check_gear(args, corner, temp, n):
    """The method check: the deck at a point of METHOD with trap at a 2 ps largest step against
    the point's own method at args.tmax (as the sweep runs it), one run after the other; every
    edge of odiv, div and clk_out compared when both reach their ends."""
    runs, subs = {}, {}
    for key, tmax, trap in (("trap 2p", "2p", True), (f"{METHOD[(corner, temp)]} {args.tmax}",
                                                     args.tmax, False)):
        sub = argparse.Namespace(**vars(args))
        sub.out = os.path.join(args.out, "trap_2p" if trap else "method_" + args.tmax)
        sub.tmax, sub.force_trap = tmax, trap
        subs[key] = sub
        runs[key] = run_one(sub, corner, temp, n)
    tag = f"{corner}_{temp}C_n{n}"
    fails = [f"{k}: {f}" for k, r in runs.items() for f in r["fails"]]
    rows, points = [], {}
    ok = [k for k, r in runs.items() if not r["fails"]]
    edges = {k: edge_times(os.path.join(subs[k].out, tag, "divider.dat"), CORNERS[corner][1])
             for k in ok}
    points = {k: e[1] for k, e in edges.items()}
    if len(ok) == 2:
        (ka, (ea, _)), (kb, (eb, _)) = edges.items()
        compare_edges(ea, eb, f"with {ka}", f"with {kb}", rows, fails)
    chk = {"corner": corner, "temp": temp, "n": n, "keys": list(runs), "fails": fails,
           "rows": rows, "points": points,
           "tend_ns": {k: r["tend_ns"] for k, r in runs.items()},
           "cpu": {k: r["cpu"] for k, r in runs.items()},
           "worst_ps": max([r[2] for r in rows] or [float("nan")]),
           "date": datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")}
    with open(os.path.join(args.out, "gearcheck.json"), "w") as fh:
        json.dump(chk, fh)
    return chk


def gear_section(chk, cmd):
    """The record's section on the method check (from gearcheck.json)."""
    ka, kb = chk["keys"]
    L = [f"## Method check at {chk['corner']}, {chk['temp']} C", "",
         f"`{cmd}`, {chk['date']}: the deck at {chk['corner']}, {chk['temp']} C, N = {chk['n']} with "
         f"{ka} (largest step) against {kb} (the sweep's setting there), one run after the other, "
         "every edge at VDD/2 after 1 ns compared (the second's time minus the first's).", ""]
    for k in chk["keys"]:
        L.append(f"- {k}: end {chk['tend_ns'][k]:.3f} ns, CPU {chk['cpu'][k]:.0f} s"
                 + (f", {chk['points'][k]} time points" if k in chk["points"] else ""))
    L.append("")
    if chk["fails"]:
        L += [f"- FAILED: {f}" for f in chk["fails"]] + [""]
    if chk["rows"]:
        L += ["| signal | edges | largest difference (ps) | mean difference (ps) |",
              "|---|---|---|---|"]
        L += [f"| {k} | {n} | {w:.3f} | {m:+.3f} |" for k, n, w, m in chk["rows"]] + [""]
    return L


def step_section(chk):
    """The record's section on the largest step (from stepcheck.json)."""
    L = ["## Largest step check", ""]
    if chk is None:
        return L + ["Not run (`python3 bench/channels.py --check-step`).", ""]
    L += [f"`python3 bench/channels.py --check-step --tmax {chk['tmax']}`, {chk['date']}: the "
          "deck at tt, 25 C, N = 17 (6.3 GHz and 4.4625 GHz segments) at a 2 ps largest step "
          f"and at {chk['tmax']}, every edge at VDD/2 after 1 ns compared."]
    if chk["fails"]:
        return L + [""] + [f"- FAILED: {f}" for f in chk["fails"]] + [""]
    L += [f"Time points: {chk['points'][0]} at 2 ps, {chk['points'][1]} at {chk['tmax']}; CPU "
          f"{chk['cpu'][0]:.0f} s and {chk['cpu'][1]:.0f} s.", "",
          "| signal | edges | largest difference (ps) | mean difference (ps) |", "|---|---|---|---|"]
    for k, n, w, m in chk["rows"]:
        L.append(f"| {k} | {n} | {w:.3f} | {m:+.3f} |")
    return L + [""]


def reanalyse_one(args, corner, temp, n):
    """A finished run's data again, without running it: the exit is read from the deck's log
    (the deck prints div_power_uw last and then quits with 0; a run short of its end time prints
    run_failed and quits with 1, a missing div edge meas_failed)."""
    work = os.path.join(args.out, f"{corner}_{temp}C_n{n}")
    segs = segments(corner, n)
    res = {"corner": corner, "temp": temp, "n": n, "rc": "from log", "segs": segs, "rows": [],
           "counts": [], "fails": [], "cpu": float("nan"), "tend_ns": float("nan")}
    logp, dat = os.path.join(work, "ngspice.log"), os.path.join(work, "divider.dat")
    if not (os.path.exists(logp) and os.path.exists(dat)):
        res["fails"].append(NOT_RUN)
        return res
    text = open(logp, errors="replace").read()
    rj = os.path.join(work, "result.json")
    if os.path.exists(rj):  # runs of this version of the script keep their exit status and CPU
        with open(rj) as fh:
            old = json.load(fh)
        res["rc"], res["cpu"] = old["rc"], old["cpu"]
        if old["rc"] != 0:
            res["fails"].append(f"ngspice exit status {old['rc']}")
    m = re.search(r"^tend_ns = (\S+)", text, re.M)
    res["tend_ns"] = float(m.group(1)) if m else float("nan")
    if "run_failed" in text or "meas_failed" in text or \
            not re.search(r"^div_power_uw = \S+", text, re.M):
        res["fails"].append("the deck did not reach its last figure (see its log)")
    vdd = CORNERS[corner][1]
    try:
        out = analyse(dat, n, segs, segs[-1][2], vdd)
    except Exception as exc:
        res["fails"].append(f"analysis failed: {exc}")
        return res
    res["fails"] += out[0]
    res["rows"], res["counts"], res["dev"] = out[1], out[2], out[3]
    return res




def record(path, args, results, cpu, cmd, total):
    """The run record: command, date, every run, failures too, the high-time table."""
    date = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    L = ["# InuDriftLock: divider channels run", "",
         "Generated by bench/channels.py (`make channels`); the text below the tables is the",
         "generator's, the figures are the run's. Schematic figures (transistors, no extraction).", "",
         "## Command", "", f"    {cmd}", ""]
    known = [r["cpu"] for r in results if np.isfinite(r.get("cpu", float("nan")))]
    if args.reanalyse:
        L += ["Written by re-analysing the data files of runs that these commands made (no run "
              "of its own):", ""] + [f"    {c}" for c in args.made_by] + [""]
        cpu_text = (f"CPU of the runs that kept it (ngspice, user + system): {sum(known):.0f} s "
                    f"over {len(known)} runs; the others' is not known (the run that made them "
                    "was stopped before it printed its total).")
    else:
        cpu_text = (f"CPU: {cpu:.0f} s (this process and its children, user + system).")
    L += [f"Date: {date}. ngspice 45, one thread a run, at most {JOBS} runs at a time; largest "
          f"step {args.tmax}, `.options method=trap chgtol=1e-17` (gear, order 2, at "
          + ", ".join(f"{c} {t} C" for c, t in METHOD) + "). " + cpu_text
          + ("" if len(results) == total or args.reanalyse else
             f" Partial: {len(results)} of {total} runs had finished when this was written."), ""]
    L += [
         "Each run: ring-like clock (kit INVx2_ASAP7_75t_R on vr = "
         f"{VR} V, 4 fF of ring node load, 20 ps edges) -> idl_buf (clk_out into "
         "BUFx12f_ASAP7_75t_R + 5 fF) -> odiv -> idl_divider (p[3:0] from kit inverters) -> div "
         "into INVx2_ASAP7_75t_R + 2 fF; cwire 0.15 fF, cscale = rscale per corner. The clock "
         f"steps through its segments (7.0 GHz at ss only, 6.3 GHz, N x 262.5 MHz), each "
         f"{NPER} + 1 div periods long (the first 1 ns more). Pass: every div period after 1 ns is "
         "N input periods of odiv (the divider's clock), counted as a fractional edge index on "
         "odiv's edges: within 0.25 of N for a period inside a segment (from "
         f"{GUARD * 1e9:.1f} ns after its start to its end), rounding to N across a frequency "
         f"step; each segment holds >= {MIN_INSIDE} such period(s), each N/f long within a "
         "quarter of an input period; div high >= 300 ps in every period; the run reached its end time. "
         "The worst period error of a run's first segment is its first whole period after power-up, "
         "while idl_buf's self-bias (1 Mohm x rscale) still settles; the count is taken on odiv's "
         "own edges and does not see that drift.", ""]
    pts = []
    for r in results:
        if (r["corner"], r["temp"]) not in pts:
            pts.append((r["corner"], r["temp"]))
    nfail = sum(1 for r in results if r["fails"] and r["fails"][:1] != [NOT_RUN])
    nrun = sum(1 for r in results if r["fails"][:1] != [NOT_RUN])
    L += ["## Counts", "",
          f"{nrun} runs of {len(results)}, {nfail} failed. A cell gives the counts of every div period "
          "after 1 ns (all segments), or FAIL.", ""]
    L.append("| N | " + " | ".join(f"{c} {t} C" for c, t in pts) + " |")
    L.append("|---|" + "---|" * len(pts))
    by = {(r["corner"], r["temp"], r["n"]): r for r in results}
    ratios = sorted({r["n"] for r in results})
    for n in ratios:
        cells = []
        for c, t in pts:
            r = by.get((c, t, n))
            if r is None or r["fails"][:1] == [NOT_RUN]:
                cells.append("not run")
            elif r["fails"]:
                cells.append("FAIL")
            else:
                cs = sorted(set(r["counts"]))
                cells.append(f"{len(r['counts'])} x {cs[0]}" if len(cs) == 1 else str(cs))
        L.append(f"| {n} | " + " | ".join(cells) + " |")
    L += ["", "## div high time", "",
          "Least high time over the div periods inside each segment, in ps, and in input periods "
          "(high time x f) in brackets. The channel column is the segment at N x 262.5 MHz "
          "(6.3 GHz at N = 24).", ""]
    for label, pick in (("channel, N x 262.5 MHz", "chan"), ("6.3 GHz", 6.3e9),
                        ("7.0 GHz (ss)", 7.0e9)):
        cols = [(c, t) for c, t in pts if pick != 7.0e9 or c == "ss"]
        if not cols:
            continue
        L += [f"### {label}", ""]
        L.append("| N | " + " | ".join(f"{c} {t} C" for c, t in cols) + " |")
        L.append("|---|" + "---|" * len(cols))
        for n in ratios:
            cells = []
            for c, t in cols:
                r = by.get((c, t, n))
                row = None
                if r is not None:
                    for x in r["rows"]:
                        if pick == "chan" and abs(x["f"] - n * 262.5e6) < 1e6:
                            row = x
                        elif pick != "chan" and abs(x["f"] - pick) < 1e6:
                            row = x
                if row is None or not np.isfinite(row["high_min"]):
                    cells.append("not run" if r is None else "-")
                else:
                    cells.append(f"{row['high_min'] * 1e12:.1f} ({row['high_min'] * row['f']:.2f})")
            L.append(f"| {n} | " + " | ".join(cells) + " |")
        L.append("")
    sc = os.path.join(args.out, "stepcheck.json")
    L += step_section(json.load(open(sc)) if os.path.exists(sc) else None)
    L += ["## Failures", ""]
    if nfail == 0:
        L.append("None.")
    for r in results:
        for f in r["fails"]:
            if f != NOT_RUN:
                L.append(f"- {r['corner']} {r['temp']} C, N = {r['n']}: {f}")
    skipped = [r for r in results if r["fails"][:1] == [NOT_RUN]]
    if skipped:
        L += ["", "## Not run", "",
              ", ".join(f"{r['corner']} {r['temp']} C N = {r['n']}" for r in skipped) + "."]
    L += ["", "## Runs", "",
          "| corner | temp | N | end (ns) | ngspice exit | CPU (s) | periods | largest count - N inside a segment | segments (GHz: whole periods, worst period error ps) |",
          "|---|---|---|---|---|---|---|---|---|"]
    for r in results:
        if r["fails"][:1] == [NOT_RUN]:
            continue
        segs = "; ".join(f"{x['f'] / 1e9:.4f}: {x['periods']}, {x['perr'] * 1e12:.2f}"
                         for x in r["rows"]) or "-"
        L.append(f"| {r['corner']} | {r['temp']} | {r['n']} | {r['tend_ns']:.3f} | {r['rc']} | "
                 f"{r.get('cpu', float('nan')):.0f} | {len(r['counts'])} | "
                 f"{r.get('dev', float('nan')):.3f} | {segs} |")
    with open(path, "w") as fh:
        fh.write("\n".join(L) + "\n")


def main():
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--out", default=os.path.join(ROOT, "build", "channels"))
    ap.add_argument("--record", default=None)
    ap.add_argument("--points", default=",".join(f"{c}:{t}" for c, t in POINTS))
    ap.add_argument("--ratios", default=",".join(str(n) for n in RATIOS))
    ap.add_argument("--tmax", default="10p")
    ap.add_argument("--jobs", type=int, default=JOBS, help="ngspice runs at a time (at most 2)")
    ap.add_argument("--signoff", action="store_true",
                    help="a sign-off command bench: the corner and temperature from SIGNOFF_*, "
                         "the corner's own ratio and N = 23 (every swallow of cells 0 to 2)")
    ap.add_argument("--reanalyse", action="store_true",
                    help="no runs: analyse the runs already in --out again (with --record)")
    ap.add_argument("--made-by", action="append", default=[], metavar="CMD",
                    help="with --reanalyse: a command that made runs in --out (for the record)")
    ap.add_argument("--check-step", action="store_true",
                    help="only the largest-step check (N = 17 at tt, 2 ps against --tmax); it "
                         "rewrites that section of an existing --record")
    ap.add_argument("--check-gear", action="store_true",
                    help="only the method check at a point of METHOD (default ff:0, N = 17): trap "
                         "at 2 ps against the point's method at --tmax")
    args = ap.parse_args()
    if args.check_gear:
        point = "ff:0" if args.points == ap.get_default("points") else args.points
        corner, temp = point.split(":")[0], int(point.split(":")[1])
        n = 17 if args.ratios == ap.get_default("ratios") else int(args.ratios)
        if (corner, temp) not in METHOD:
            sys.exit(f"channels: {corner}:{temp} has no method of its own (METHOD)")
        os.makedirs(args.out, exist_ok=True)
        args.signoff = None
        args.kit = os.path.join(args.out, "kit_cells.sp")
        kit_cells(args.kit)
        chk = check_gear(args, corner, temp, n)
        for k, n_, w, m in chk["rows"]:
            print(f"gear_check {k}: {n_} edges, largest {w:.3f} ps, mean {m:+.3f} ps")
        for f in chk["fails"]:
            print(f"channels: gear check: {f}", file=sys.stderr)
        print(f"gear_check_worst_ps = {chk['worst_ps']:.3f}")
        print(f"cpu_seconds = {cpu_seconds():.0f}")
        if args.record and os.path.exists(args.record):
            cmd = "python3 bench/channels.py " + " ".join(sys.argv[1:])
            text = open(args.record).read()
            new = "\n".join(gear_section(chk, cmd)).rstrip("\n")
            head = f"## Method check at {corner}, {temp} C"
            if head in text:
                text = re.sub(re.escape(head) + r"\n.*?(?=\n## |\Z)", lambda m: new, text,
                              flags=re.S)
            else:
                text = text.replace("## Failures", new + "\n\n## Failures", 1)
            with open(args.record, "w") as fh:
                fh.write(text)
        sys.exit(1 if chk["fails"] else 0)
    if args.check_step:
        os.makedirs(args.out, exist_ok=True)
        args.signoff = None
        args.kit = os.path.join(args.out, "kit_cells.sp")
        kit_cells(args.kit)
        chk = check_step(args)
        print(f"step_check_worst_ps = {chk['worst_ps']:.3f}")
        print(f"cpu_seconds = {cpu_seconds():.0f}")
        if args.record and os.path.exists(args.record):
            text = open(args.record).read()
            new = "\n".join(step_section(chk))
            if "## Largest step check" in text:
                text = re.sub(r"## Largest step check\n.*?(?=\n## )",
                              lambda m: new.rstrip("\n"), text, flags=re.S)
            else:
                text = text.replace("## Failures", new + "\n## Failures", 1)
            with open(args.record, "w") as fh:
                fh.write(text)
        sys.exit(1 if chk["fails"] or not chk["worst_ps"] <= 2.0 else 0)
    points = [(p.split(":")[0], int(p.split(":")[1])) for p in args.points.split(",")]
    ratios = [int(x) for x in args.ratios.split(",")]
    if args.signoff:
        need = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_PROCESS",
                "SIGNOFF_VDD", "SIGNOFF_TEMP", "SIGNOFF_NRATIO")
        miss = [v for v in need if v not in os.environ]
        if miss:
            sys.exit("channels: --signoff needs " + " ".join(miss))
        points = [(os.environ["SIGNOFF_PROCESS"].lower(),
                   int(round(float(os.environ["SIGNOFF_TEMP"]))))]
        nr = int(round(float(os.environ["SIGNOFF_NRATIO"])))
        ratios = sorted({nr, 23})
        args.out = os.environ["SIGNOFF_DIR"]
        args.record = None
        args.signoff = (os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"])
    else:
        args.signoff = None
    for c, _ in points:
        if c not in CORNERS:
            sys.exit(f"channels: unknown corner {c}")
    os.makedirs(args.out, exist_ok=True)
    args.kit = os.path.join(args.out, "kit_cells.sp")
    if not args.signoff:
        kit_cells(args.kit)
    jobs = [(c, t, n) for c, t in points for n in ratios]
    cmd = "python3 bench/channels.py " + " ".join(sys.argv[1:])
    if args.reanalyse:
        results = [reanalyse_one(args, *j) for j in jobs]
        cpu = float("nan")
        for r in results:
            for f in r["fails"]:
                print(f"channels: {r['corner']}_{r['temp']}C_n{r['n']}: {f}", file=sys.stderr)
        nfail = sum(1 for r in results if r["fails"] and r["fails"][:1] != [NOT_RUN])
        print(f"failed_runs = {nfail}")
        print(f"channels: {sum(1 for r in results if r['fails'][:1] == [NOT_RUN])} runs not made")
        if args.record:
            record(args.record, args, results, cpu, cmd, len(jobs))
        sys.exit(1 if nfail else 0)
    results = []
    with ThreadPoolExecutor(max(1, min(args.jobs, JOBS))) as ex:
        for r in ex.map(lambda j: run_one(args, *j), jobs):
            results.append(r)
            # figure names: with the corner in them for the sweep, without under sign-off
            tag = f"n{r['n']}" if args.signoff else f"{r['corner']}_{r['temp']}C_n{r['n']}"
            for x in r["rows"]:
                g = f"{x['f'] / 1e9:.4f}".replace(".", "p")
                print(f"high_ps_{tag}_{g}ghz = {x['high_min'] * 1e12:.2f}")
            print(f"count_ok_{tag} = {0 if r['fails'] else 1}")
            for f in r["fails"]:
                print(f"channels: {tag}: {f}", file=sys.stderr)
            sys.stdout.flush()
            if args.record:  # rewritten after each run, so a cut-short sweep leaves its record
                record(args.record, args, results, cpu_seconds(), cmd, len(jobs))
    nfail = sum(1 for r in results if r["fails"])
    cpu = cpu_seconds()
    print(f"failed_runs = {nfail}")
    print(f"cpu_seconds = {cpu:.0f}")
    if args.record:
        record(args.record, args, results, cpu, cmd, len(jobs))
    sys.exit(1 if nfail else 0)


if __name__ == "__main__":
    main()
