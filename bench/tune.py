#!/usr/bin/env python3
"""Tuning bench `tune`: the ring (idl_ring) fed by the bias mirror (idl_bias) and the integral DAC
(idl_dac), loaded by the output buffer (idl_buf) and the divider's first cell (idl_div23_tspc).

Sweeps all 32 bands at DAC codes 0 and 1023 at the corner that sign-off sets and prints:
fmin_ghz, fmax_ghz, overlap_pct, kc_bNN_mhz_per_ua (df/dI between the two codes, each band),
vr_6g_v, vdd_minus_vr_6g_v (band and code nearest 6 GHz), vdd_minus_vr_min_v (least over the
sweep, at the ripple's top), source_margin_v (least Vsd - vdssat of the bias's I0 source and the
DAC's unit sources over the sweep, instant by instant), clk_duty_pct (clk_out at the point nearest
5 GHz), vbp_shift_codes (how far the pump at each kp and the TDC move the ring current through
the bias, in DAC codes; design review of the first loop, L2), f_settle_ppm (the largest change of
f between the two halves of a point's count), step_reruns and cpu_seconds. The sweep's table goes
to $SIGNOFF_DIR/tune.csv.

Cost (design review of the first loop, L7: at most 300 s of CPU a point; doc/runs/tune-cost.md).
The bench's sweep is sweep(): a first run holds vr in its operating point at a guess and measures
band 0 and band 31 at code 0 and band 0 at code 1023, which give vr at each code and a line of the
period against the band (linear in the band's capacitance; the line through bands 0 and 31 was
0.03% to 2.9% above every band's period at ss). Then four runs, one for each code and band group
(0 to 7, 8 to 31), each a continuous transient through its bands (the bits stepped by PWL sources
through R_BIT) from one operating point with vr held at the first run's value for its code, so the
ring never restarts. Each point is a window of SWEEP_SETTLE (more after a step of three or more
bits) plus WINDOW_CYCLES predicted periods; f is counted from the full cycles of a ring node after
the settling part (o1, o2 or o3, rising or falling crossings, whichever has most in the window),
and the point fails if fewer than MIN_CYCLES are left. A group's largest step is its fastest
predicted cycle over 50, at most 4 ps (a run that stops early there is run again at MAX_STEP and
counted in step_reruns). The vbp check runs first; its operating point starts from a first guess
at every node (see vbp_shift), and its bias nodes are the first guess for a sweep run whose
operating point fails (doc/notes/tune-op-start.md). The importers' functions below keep the
earlier runs: a first run at a middle band, then one run for each code and eight bands, windows
from the estimate of f, a largest step of a fortieth of the fastest estimated cycle and at most
MAX_STEP (against runs at a 2 ps step, f agreed within 0.04% at tt, doc/runs/tune-tt.md).
Their runs, too, start again when the operating point fails (_run_sched's op_tries: the
bias's nodes from the call's first run as a first guess; doc/notes/loop-ratios-fit-op.md).
Each run's first point waits SWEEP_WARMUP (4.5 ns) for the buffer's self-bias (1 Mohm, 2 fF) to
settle from the operating point, where clk_out's duty starts near 80% (the earlier runs read it
2 to 3 ns in; doc/notes/tune-duty-buffer-start.md).

Other benches import it:
    measure(header, netlist, work, band, code)          -> (f_hz, ring_current_a, vr_v)
    measure_many(header, netlist, work, points)         -> [(f_hz, ring_current_a, vr_v), ...]
    nearest(header, netlist, work, f_target_hz)         -> (band, code, f_hz)
"""
import bisect
import csv
import os
import re
from measure import crossings
from runcost import cpu_seconds
import struct
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

NBANDS = 32
CODES = (0, 1023)
SETTLE_CYCLES = 2    # cycles after a step of the band bits before counting (importers' runs)
COUNT_CYCLES = 5     # cycles (at the estimate) counted in each window (importers' runs)
WARMUP_CYCLES = 12   # extra cycles at the start of a run (the ring's start, the buffer's self-bias)
MIN_CYCLES = 4       # a point with fewer full cycles in its count fails
STEPS_PER_CYCLE = 40 # largest step: the run's fastest cycle (estimate x 1.3) / 40, and at most
MAX_STEP = 2.5e-12   # ASAP7 runs stopped ("timestep too small") at 6.2 ps here, and at 3.3 ps
                     # in the first bench (ff, band 20), with or without chgtol at node scale
VR_GUESS = 0.44      # vr held in the first run's operating point (it measures vr at each code)
EDGE = 20e-12        # rise and fall of the bit sources' PWL steps
R_BIT = "2k"         # the bits' source impedance: a kit INVx1's output (static bits, so a resistor
                     # serves; 15 kit inverters cost a fifth of the run's device evaluations)
BANDS_PER_RUN = 8    # importers' runs: one code and at most eight bands each
# The bench's own sweep (sweep(), design review of the first loop, L7): a first run of three
# points gives vr at each code and the periods' line; then one run for each code and band group,
# its windows from the predicted periods and its step from the group's fastest predicted cycle.
FIRST_POINTS = ((0, 0), (NBANDS - 1, 0), (0, 1023))  # the periods' two ends at code 0, and code 1023
FIRST_SETTLE = 2     # cycles (at the estimate) after each of the first run's steps (its first
FIRST_COUNT = 4      # point has WARMUP_CYCLES more), and counted (a window of 5 at F_LOW), on
                     # any ring node's crossings
BAND_GROUPS = ((0, 8), (8, NBANDS))  # the fast bands in a run of their own, at their own step
STEPS_PER_CYCLE_FIT = 50  # a group's largest step: its fastest predicted cycle over 50 (tooling
                          # notes: trap with 50 steps a ring cycle for frequency),
MAX_STEP_FIT = 4e-12 # and at most 4 ps: runs stopped at clk_out's edges at 5 ps (tt 0 C, bands 24
                     # to 31), and once at 3.28 ps (ff 0 C, bands 8 to 31; doc/notes/
                     # tune-step-clk-edges.md); such a run is run again at MAX_STEP
SWEEP_SETTLE = 1.0   # cycles after a step of the band bits before the count's first crossing, so
                     # the count starts in the second cycle after the step or later (after a step
                     # of one or two bits the second cycle was within 0.03% of the settled period)
SETTLE_FLIP = 2      # and 2k - 1 more for a step that changes 2 + k band bits (a step of all five
                     # bits, band 15 to 16, moved f by 0.3% in its next cycle, then about halved
                     # it each cycle; three bits, band 11 to 12, by 0.08%; ss 0 C)
SWEEP_WARMUP = 4.5e-9  # seconds before a run's first point: the buffer's self-bias (1 Mohm,
                     # 2 fF) settles from the operating point with a time constant of about 1.5 ns,
                     # clk_out's duty from about 80% (within 1.5 points by 4.5 ns), and the ring's
                     # period to 0.02% by 4 ns (doc/notes/tune-duty-buffer-start.md)
WINDOW_CYCLES = MIN_CYCLES + 0.3  # holds MIN_CYCLES full cycles on some ring node (_run_sched)
FIT_MARGIN = 0.99    # windows sized for f 1% under the prediction: the line through bands 0 and
                     # 31 never fell below a band's period (0.03% to 2.9% above it at ss)
RING_EDGES = ("v(o1)", "v(o2)", "v(o3)")  # the sweep counts on any ring node's crossings

# Estimate of f (Hz) at the typical corner, from the ring's design (fixed node load plus a band
# unit a step): it only sizes windows and steps; every figure is counted from the run.
F_EST_B0 = 7.3e9     # band 0 at code 0
BAND_UNIT = 0.056    # a band's capacitance over the band-0 node load
CODE_GAIN = 0.085    # code 1023 over code 0
F_LOW = 0.75         # slowest corner over the estimate (the first run's windows)
F_MARGIN = 0.9       # the other runs' windows: the first run's f over the estimate, times this
OPTIONS = "rshunt=1e10"
# Gmin stepping off in the runs' operating point: every run failed both gmin steppings and converged
# by source stepping, so it goes to source stepping at once (a loop bench fit deck at tt: 9.6 s of
# CPU against 7.4 s, f the same to 0.02 ppm, by hand). A run with no operating point that way is
# run once more with ngspice's whole sequence, after its op_tries.
GMIN_OFF = "gminsteps=0"
# The operating point with the ring held can fail where a nearby start converges (doc/notes/
# tune-op-start.md): a run whose log shows none is started again (_run_sched, op_tries). The
# bench's sweep gives its tries (the vbp check's bias nodes); the importers' runs (simulate_many)
# take the bias's nodes from their call's first run's operating point, or, for that first run,
# whose vr is a guess anyway, a vr held OP_DVR higher, then lower.
OP_DVR = 0.002       # V
GUESS_NODES = ("pbr", "iref", "vbp", "vbn", "xbias.pd", "xbias.vb0")  # the bias's six nodes

ENV = ("SIGNOFF_CORNER", "SIGNOFF_PROCESS", "SIGNOFF_VDD", "SIGNOFF_TEMP", "SIGNOFF_CWIRE",
       "SIGNOFF_CSCALE", "SIGNOFF_RSCALE", "SIGNOFF_NRATIO", "SIGNOFF_DIR", "SIGNOFF_HEADER",
       "SIGNOFF_NETLIST")
ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def _has(netlist, cell):
    with open(netlist) as fh:
        return re.search(r"^\s*\.subckt\s+" + re.escape(cell) + r"\b", fh.read(),
                         re.M | re.I) is not None


def _vdd_of(header):
    """VDD from the corner's header (.param vdd=...), else from SIGNOFF_VDD."""
    with open(header) as fh:
        m = re.search(r"\bvdd\s*=\s*([0-9.eE+-]+)", fh.read())
    if m:
        return float(m.group(1))
    return float(os.environ["SIGNOFF_VDD"])


def f_est(band, code):
    """Estimate of f at the typical corner (sizes windows and steps only)."""
    return F_EST_B0 / (1.0 + BAND_UNIT * band) * (1.0 + CODE_GAIN * code / 1023.0)


def _read_raw(path):
    """ngspice binary raw file (one real plot) -> {name: list of floats}."""
    with open(path, "rb") as fh:
        data = fh.read()
    k = data.index(b"Binary:\n")
    head = data[:k].decode("ascii", "replace").splitlines()
    nvar = npts = None
    names = []
    in_vars = False
    for line in head:
        if line.startswith("No. Variables:"):
            nvar = int(line.split(":")[1])
        elif line.startswith("No. Points:"):
            npts = int(line.split(":")[1])
        elif line.startswith("Flags:") and "complex" in line:
            raise RuntimeError(f"{path}: complex data")
        elif line.startswith("Variables:"):
            in_vars = True
        elif in_vars and line.strip():
            names.append(line.split()[1].lower())
    if nvar is None or npts is None or len(names) != nvar:
        raise RuntimeError(f"{path}: unreadable header")
    body = data[k + len(b"Binary:\n"):]
    if len(body) < 8 * nvar * npts:
        raise RuntimeError(f"{path}: {npts} points announced, fewer written")
    vals = struct.unpack(f"<{nvar * npts}d", body[:8 * nvar * npts])
    return {n: vals[i::nvar] for i, n in enumerate(names)}


def _crossings(t, v, level, rising=True):
    return crossings(t, v, level, rising).tolist()


def _window_avg(t, v, t0, t1):
    """Time average of v over [t0, t1] (trapezoids; t0, t1 inside the run)."""
    acc = 0.0
    for i in range(1, len(t)):
        a, b = max(t[i - 1], t0), min(t[i], t1)
        if b <= a:
            continue
        f = lambda x: v[i - 1] + (v[i] - v[i - 1]) * (x - t[i - 1]) / (t[i] - t[i - 1])
        acc += 0.5 * (f(a) + f(b)) * (b - a)
    return acc / (t1 - t0)


def _schedule(points, settle, count, warmup, f_low):
    """Start, count start and end time of each point's window, from the estimate of f times
    f_low (F_LOW for the first run, which may be at any corner; for the others the first run's
    measured f over the estimate, times F_MARGIN), so that settle + count cycles fit."""
    t = 0.0
    out = []
    for k, (band, code) in enumerate(points):
        per = 1.0 / (f_low * f_est(band, code))
        t_set = t + (settle + (warmup if k == 0 else 0)) * per
        t_end = t_set + (count + 1) * per
        out.append((t, t_set, t_end))
        t = t_end
    return out


def _tstop(sched):
    """The run's stop time, as written in the deck."""
    return float(f"{sched[-1][2]:.6g}")


def _pwl(name, node, bit_of, points, sched, vdd):
    """PWL source for one bit (behind R_BIT), stepping at each window's start with EDGE-long
    ramps."""
    lvl = [vdd if bit_of(p) else 0.0 for p in points]
    pts = [(0.0, lvl[0])]
    for k in range(1, len(points)):
        if lvl[k] != lvl[k - 1]:
            t0 = sched[k][0]
            pts += [(t0, lvl[k - 1]), (t0 + EDGE, lvl[k])]
    body = " ".join(f"{t:.6g} {v:.4g}" for t, v in pts)
    return f"{name} {node} 0 PWL({body})"


def _deck(header, netlist, points, sched, vdd, loads, tmax, raw, vr_ic, guess=None,
          dvr=0.0, save_more="", gmin_off=True):
    """One ngspice run through a list of points: bias + DAC + ring + buffer (+ the divider's
    first cell); the band and code bits step at each window's start."""
    src = []
    for i in range(5):
        src.append(_pwl(f"Vbi{i}", f"bi{i}", lambda p, i=i: (p[0] >> i) & 1, points, sched, vdd))
        src.append(f"Rbi{i} bi{i} b{i} {R_BIT}")
    for i in range(10):
        src.append(_pwl(f"Vdi{i}", f"di{i}", lambda p, i=i: (p[1] >> i) & 1, points, sched, vdd))
        src.append(f"Rdi{i} di{i} d{i} {R_BIT}")
    if loads["buf"]:
        out = ("Xbuf VDD 0 o3 clk_out odiv idl_buf\n"
               "Xck 0 VDD clk_out ck_root BUFx12f_ASAP7_75t_R\n"
               "Cck clk_out 0 {5f*cscale}\n"
               "Cck_root ck_root 0 {5f*cscale}\n")
        if loads["div"]:
            out += ("Xdv VDD 0 odiv 0 0 dv_mod dv_o idl_div23_tspc\n"
                    "Cdv_o dv_o 0 {1f*cscale}\nCdv_mod dv_mod 0 {1f*cscale}\n")
        else:
            out += "Codiv odiv 0 {1f*cscale}\n"
        ck = " v(clk_out)"
    else:
        out = "Co3 o3 0 {1f*cscale}\n"
        ck = ""
    tstop = _tstop(sched)
    nl = "\n"
    nodeset = "" if not guess else ("\n* a first guess at the bias's nodes (the vbp check's operating point): a start "
                                    "for Newton's method only\n.nodeset " +
                                    " ".join(f"v({n})={v:.5g}" for n, v in sorted(guess.items())))
    return f"""* tune: {len(points)} points of band and code in one continuous run
.include {header}
.include {netlist}
Vdd VDD 0 {vdd}
* iref: 10 uA sourced from VDD through a bench PMOS mirror (a real source impedance)
Iset pbr 0 10u
Nbr1 pbr pbr VDD VDD pmos_lvt nfin=4 l=40n
Nbr2 iref pbr VDD VDD pmos_lvt nfin=4 l=40n
Xbias VDD 0 iref vr_s vbp vbn idl_bias
Xdac VDD 0 vbp vr_s d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 idl_dac
* ammeter: the ring current, bias I0 plus DAC
Vir vr_s vr 0
Xring vr 0 b0 b1 b2 b3 b4 o1 o2 o3 idl_ring
Cw_vr vr 0 {{cwire*cscale*wires}}
Cw_vbp vbp 0 {{cwire*cscale*wires}}
Cw_vbn vbn 0 {{cwire*cscale*wires}}
* band and code bits: PWL steps at each window's start, through the logic's output impedance
{nl.join(src)}
{out}
* start the ring from a defined state: o1 held low in the operating point, then released; vr
* held at its running value in the operating point, so I0's gate filter starts settled
.ic v(o1)=0 v(vr)={vr_ic + dvr:.4f}{nodeset}
* rshunt: 100 pS from every node to ground (70 pA at most) lets the operating point converge
* through the buffer's self-biased high-gain chain; far below any device's current here
.options {OPTIONS}{' ' + GMIN_OFF if gmin_off else ''}
.save v(o1) v(o2) v(o3) v(vr) i(vir) v(xdac.s9) v(xdac.s0) v(xbias.vb0){ck} @n.xbias.np0[vdssat] @n.xdac.nu9[vdssat] @n.xdac.nu0[vdssat]{save_more}
.tran {tmax:.4g} {tstop:.6g} 0 {tmax:.4g}
.control
set num_threads=1
set filetype=binary
run
write {raw}
let tlast = time[length(time) - 1]
print tlast
echo run_end
.endc
.end
"""


def _run_batch(header, netlist, work, points, vdd, loads, tag, settle, count, steps, vr_ic,
               f_low=F_LOW, edges=("v(o1)",), op_tries=None, op_nodes=None):
    """One continuous run through points, windows from the estimate of f times f_low; returns one
    dict a point. Raises RuntimeError when the run failed, stopped before its end, or a point has
    fewer than MIN_CYCLES full cycles. op_tries and op_nodes: as _run_sched."""
    sched = _schedule(points, settle, count, WARMUP_CYCLES, f_low)
    f_hi = max(1.3, 1.2 * f_low / F_MARGIN) * max(f_est(b, c) for b, c in points)
    tmax = float(f"{min(MAX_STEP, 1.0 / (f_hi * steps)):.4g}")
    return _run_sched(header, netlist, work, points, vdd, loads, tag, sched, tmax, vr_ic, edges,
                      op_tries, op_nodes)


def _run_sched(header, netlist, work, points, vdd, loads, tag, sched, tmax, vr_ic,
               edges=("v(o1)",), op_tries=None, op_nodes=None):
    """One continuous run through points with the given windows (start, count start, end) and
    largest step; returns one dict a point (as _run_batch). f is counted on the rising crossings
    of o1; with edges = RING_EDGES, on whichever of the ring nodes' rising and falling crossings
    has the most full cycles in the window (o1's rising first among equals): each repeats at the
    ring's period, and the six lie about a sixth of a period apart (o1's high time was 40 to 49%
    of its period at 0.4 VDD, which moves them by up to a twentieth: gaps of at most 0.27
    period), so a window of MIN_CYCLES + 0.3 periods holds MIN_CYCLES full cycles of one of
    them.
    op_tries: the starts of a run whose log shows no operating point, each (first guess at nodes
    or None, vr offset); the bench's sweep gives its own. None (the importers' runs): the bias's
    nodes from op_nodes["guess"] with vr as set, then vr OP_DVR higher; with no guess, vr OP_DVR
    higher, then lower. op_nodes: a dict that, when given, gets the run's operating point at
    GUESS_NODES (key "guess": {node: V}, the run's first time point) for its caller's next runs."""
    if op_tries is None:
        guess = (op_nodes or {}).get("guess")
        op_tries = ((guess, 0.0), (guess, OP_DVR)) if guess else ((None, OP_DVR), (None, -OP_DVR))
    # the bias's nodes saved too (xbias.vb0 is saved anyway) when the caller wants them
    save_more = "" if op_nodes is None else "".join(
        f" v({n})" for n in GUESS_NODES if n != "xbias.vb0")
    deck = os.path.join(work, tag + ".sp")
    log = os.path.join(work, tag + ".log")
    raw = os.path.join(work, tag + ".raw")
    starts = [((None, 0.0), True), *[(start, True) for start in op_tries], ((None, 0.0), False)]
    for attempt, (start, gmin_off) in enumerate(starts):
        if os.path.exists(raw):
            os.remove(raw)
        with open(deck, "w") as fh:
            fh.write(_deck(header, netlist, points, sched, vdd, loads, tmax, raw, vr_ic, *start,
                           save_more=save_more, gmin_off=gmin_off))
        with open(log, "w") as fh:
            rc = subprocess.run(["ngspice", "-b", deck], stdout=fh, stderr=subprocess.STDOUT,
                                cwd=work).returncode
        with open(log) as fh:
            text = fh.read()
        # the operating point with the ring held can fail where a nearby start converges (gmin
        # and source stepping both fail, chaotically: tt 0 C, vr at 0.440 failed, 0.442 or the
        # bias's nodes guessed converged); such a run is started again from op_tries' next
        # (first guess, vr offset), and its log kept
        if not re.search(r"Transient op failed|initial timepoint", text) or \
                attempt == len(starts) - 1:
            break
        os.replace(log, os.path.join(work, f"{tag}_op{attempt}.log"))
        sys.stderr.write(f"tune: run {tag}: no operating point; started again ({attempt + 1})\n")
    tl = _parse(text, "tlast")
    # the run must reach its stop time (ASAP7 runs can abort with exit code 0)
    if (rc != 0 or tl is None or tl < _tstop(sched) * (1 - 1e-9)
            or not re.search(r"^run_end\s*$", text, re.M) or not os.path.exists(raw)):
        raise RuntimeError(f"run {tag} failed or did not reach its end; see {log}")
    w = _read_raw(raw)
    t = w["time"]
    if None in (w.get("v(o1)"), w.get("v(vr)"), w.get("i(vir)")):
        raise RuntimeError(f"run {tag}: a saved vector is missing in {raw}")
    if abs(t[-1] - tl) > 1e-15:
        raise RuntimeError(f"run {tag}: raw file ends at {t[-1]}, the run at {tl}")
    if op_nodes is not None and "guess" not in op_nodes:
        got = {n: w.get(f"v({n})") for n in GUESS_NODES}
        if None in got.values():
            raise RuntimeError(f"run {tag}: the bias's nodes not saved in {raw}")
        op_nodes["guess"] = {n: v[0] for n, v in got.items()}
    vdsat = {n: w.get(f"@n.{n}[vdssat]", w.get(f"v(@n.{n}[vdssat])")) for n in ("xbias.np0", "xdac.nu9", "xdac.nu0")}
    kinds = [_crossings(t, w[node], 0.4 * vdd, rising) for node in edges
             for rising in (True, False)]
    out = []
    for k, ((band, code), (t0, ts, te)) in enumerate(zip(points, sched)):
        where = f"run {tag}, point {k} (band {band}, code {code})"
        cyc = max(([x for x in kind if ts <= x <= te] for kind in kinds), key=len)
        n = len(cyc) - 1
        if n < MIN_CYCLES:
            raise RuntimeError(f"{where}: {n} full cycles in its count, fewer than {MIN_CYCLES}")
        ta, tb = cyc[0], cyc[-1]
        h = n // 2
        res = {"band": band, "code": code, "f_hz": n / (tb - ta), "cycles": n,
               "f_first_hz": h / (cyc[h] - ta), "f_second_hz": (n - h) / (tb - cyc[h])}
        if None in vdsat.values():
            raise RuntimeError(f"run {tag}: vdssat not saved in {raw}")
        # the time points of the count (and one either side, for the averages' end pieces)
        i0, i1 = bisect.bisect_left(t, ta), bisect.bisect_right(t, tb)
        sl = slice(max(i0 - 1, 0), min(i1 + 1, len(t)))
        ts_, ir_, vr_ = t[sl], w["i(vir)"][sl], w["v(vr)"][sl]
        res["i_a"] = abs(_window_avg(ts_, ir_, ta, tb))
        res["vr_v"] = _window_avg(ts_, vr_, ta, tb)
        idx = range(i0, i1)
        vr = w["v(vr)"]
        res["vrmax_v"] = max(vr[i] for i in idx)
        res["vb0_drift_v"] = w["v(xbias.vb0)"][idx[-1]] - w["v(xbias.vb0)"][idx[0]]
        # Source margins, instant by instant: Vsd - vdssat of I0's source (drain on vr) and of
        # the DAC's units whose bit steers into vr (drain on s_i, a switch's drop above vr).
        res["margin_i0_v"] = min(vdd - vr[i] - abs(vdsat["xbias.np0"][i]) for i in idx)
        m = 1.0
        for bit, node, dev in ((9, "v(xdac.s9)", "xdac.nu9"), (0, "v(xdac.s0)", "xdac.nu0")):
            if (code >> bit) & 1:
                m = min(m, min(vdd - w[node][i] - abs(vdsat[dev][i]) for i in idx))
        res["margin_dac_v"] = m
        res["duty_pct"] = None
        if "v(clk_out)" in w:
            # clk_out's own crossings over the whole settled window: bounded by the ring node's
            # counted crossings, a whole clk_out period was lost where the buffer's edges fell a
            # fraction of a ps outside them (doc/notes/tune-duty-window.md)
            j0, j1 = bisect.bisect_left(t, ts), bisect.bisect_right(t, te)
            tw, ck = t[max(j0 - 1, 0):j1 + 1], w["v(clk_out)"][max(j0 - 1, 0):j1 + 1]
            r = [x for x in _crossings(tw, ck, vdd / 2, True) if ts <= x <= te]
            f = [x for x in _crossings(tw, ck, vdd / 2, False) if ts <= x <= te]
            highs = []
            for a, b in zip(r, r[1:]):
                fa = [x for x in f if a < x < b]
                if len(fa) == 1:
                    highs.append((fa[0] - a) / (b - a))
            if len(highs) >= MIN_CYCLES - 1:
                res["duty_pct"] = 100.0 * sum(highs) / len(highs)
        out.append(res)
    return out


def _groups(points):
    """Splits a list of points into runs of one code and at most BANDS_PER_RUN bands each: vr
    depends on the current (the code), not on the band, so it stays put through a run."""
    out = []
    for c in sorted({c for _, c in points}):
        bands = sorted({b for b, cc in points if cc == c})
        for i in range(0, len(bands), BANDS_PER_RUN):
            out.append([(b, c) for b in bands[i:i + BANDS_PER_RUN]])
    return out


def simulate_many(header, netlist, work, points, vdd=None, loads=None, tag="many",
                  settle=SETTLE_CYCLES, count=COUNT_CYCLES, steps=STEPS_PER_CYCLE, jobs=1):
    """Runs a list of (band, code) points, one run for each code and BANDS_PER_RUN bands;
    returns one dict a point, in the order given.
    Each run starts with vr held in its operating point at the value a short first run measured
    at that code: I0's gate filter (100 kohm, 1 pF) takes about 100 ns to recover from a step of
    vr, which couples into it through the 630-fin source's gate-drain capacitance, and a ring
    held still in the operating point sits 0.13 V above its running vr (see the bias's note on
    the tuning bench's start)."""
    vdd = _vdd_of(header) if vdd is None else vdd
    if loads is None:
        loads = {"buf": _has(netlist, "idl_buf"), "div": _has(netlist, "idl_div23_tspc")}
    os.makedirs(work, exist_ok=True)
    uniq = list(dict.fromkeys(points))
    codes = sorted({c for _, c in uniq})
    mid = sorted({b for b, _ in uniq})[len({b for b, _ in uniq}) // 2]
    # a run whose operating point fails starts again (_run_sched): this first run with vr held
    # OP_DVR higher, then lower; the others from the bias's nodes in this run's operating point
    op_nodes = {}
    first = _run_batch(header, netlist, work, [(mid, c) for c in codes], vdd, loads,
                       f"{tag}_vr", settle + WARMUP_CYCLES, count, steps, VR_GUESS,
                       op_nodes=op_nodes)
    vr_of = {r["code"]: r["vr_v"] for r in first}
    # windows for this corner: the first run's f over the estimate, with F_MARGIN to spare
    f_low = F_MARGIN * min(r["f_hz"] / f_est(r["band"], r["code"]) for r in first)
    groups = _groups(uniq)
    with ThreadPoolExecutor(jobs) as ex:
        res = list(ex.map(lambda ig: _run_batch(header, netlist, work, ig[1], vdd, loads,
                                                f"{tag}_{ig[0]}", settle, count, steps,
                                                vr_of[ig[1][0][1]], f_low, op_nodes=op_nodes),
                          enumerate(groups)))
    by = {(r["band"], r["code"]): r for rr in res for r in rr}
    return [by[p] for p in points]


def _fit_periods(first, codes):
    """Predicted period of every band at each code, from the first run's three points: the period
    is linear in the band's capacitance (within 1.3% between bands 0 and 31 at every corner of the
    CI run of 8ac3925, and never below the line), and a code scales every band alike (within
    0.6%)."""
    by = {(r["band"], r["code"]): 1.0 / r["f_hz"] for r in first}
    c0 = codes[0]
    p0, p1 = by[(0, c0)], by[(NBANDS - 1, c0)]
    out = {}
    for c in codes:
        scale = by[(0, c)] / p0
        for b in range(NBANDS):
            out[(b, c)] = scale * (p0 + (p1 - p0) * b / (NBANDS - 1))
    return out


def _flips(a, b):
    """Band bits that change from band a to band b."""
    return bin(a ^ b).count("1")


def _sched_periods(points, periods, warmup, margin):
    """Windows from predicted periods (each lengthened by 1/margin): SWEEP_SETTLE cycles after the
    band bits' step (and warmup seconds before the run's first point; more after a step of three
    or more bits, SETTLE_FLIP), then a count window of WINDOW_CYCLES."""
    t = 0.0
    out = []
    for k, per in enumerate(periods):
        per = per / margin
        if k == 0:
            t_set = t + warmup + SWEEP_SETTLE * per
        else:
            extra = _flips(points[k - 1][0], points[k][0]) - 2
            t_set = t + (SWEEP_SETTLE + max(0, SETTLE_FLIP * extra - 1)) * per
        t_end = t_set + WINDOW_CYCLES * per
        out.append((t, t_set, t_end))
        t = t_end
    return out


def sweep(header, netlist, work, vdd, loads, guess=None):
    """Every band at each code of CODES (the bench's own sweep; see the docstring's cost
    paragraph). Returns one dict a point and the count of runs run again at MAX_STEP."""
    codes = list(CODES)
    os.makedirs(work, exist_ok=True)
    # a run whose operating point fails starts again from the bias's nodes guessed, then (the
    # first run only, whose vr is a guess anyway) with vr 2 mV higher too
    tries = ((guess, 0.0),) if guess else ()
    first = _run_batch(header, netlist, work, list(FIRST_POINTS), vdd, loads, "sweep_first",
                       FIRST_SETTLE, FIRST_COUNT, STEPS_PER_CYCLE, VR_GUESS, edges=RING_EDGES,
                       op_tries=tries + ((guess, 0.002),))
    vr_of = {c: sum(r["vr_v"] for r in first if r["code"] == c) /
             sum(1 for r in first if r["code"] == c) for c in codes}
    period = _fit_periods(first, codes)
    res, reruns = [], 0
    for c in codes:
        for lo, hi in BAND_GROUPS:
            points = [(b, c) for b in range(lo, hi)]
            pers = [period[p] for p in points]
            sched = _sched_periods(points, pers, SWEEP_WARMUP, FIT_MARGIN)
            # the largest step: STEPS_PER_CYCLE_FIT steps in the group's fastest predicted cycle,
            # and at most MAX_STEP_FIT
            tmax = float(f"{min(MAX_STEP_FIT, min(pers) / STEPS_PER_CYCLE_FIT):.4g}")
            tag = f"sweep_c{c}_b{lo:02d}"
            try:
                res += _run_sched(header, netlist, work, points, vdd, loads, tag, sched, tmax,
                                  vr_of[c], RING_EDGES, tries)
            except RuntimeError as exc:
                # a run that stopped early above MAX_STEP is run again once at MAX_STEP (ASAP7
                # runs stopped at clk_out's edges at 5 ps); any other failure stands
                if tmax <= MAX_STEP or "did not reach its end" not in str(exc):
                    raise
                sys.stderr.write(f"tune: {exc}; run again at a largest step of {MAX_STEP:g} s\n")
                reruns += 1
                res += _run_sched(header, netlist, work, points, vdd, loads, tag + "_again",
                                  sched, MAX_STEP, vr_of[c], RING_EDGES, tries)
    return res, reruns


def measure_many(header, netlist, work, points, tag="many"):
    """[(f_hz, ring_current_a, vr_v)] for a list of (band, code)."""
    return [(r["f_hz"], r["i_a"], r["vr_v"])
            for r in simulate_many(header, netlist, work, points, tag=tag)]


def measure(header, netlist, work, band, code):
    """f (Hz), ring current (A) and vr (V) at one band and code."""
    r = simulate_many(header, netlist, work, [(band, code)], tag=f"b{band:02d}_c{code:04d}")[0]
    return r["f_hz"], r["i_a"], r["vr_v"]


def _parse(text, name):
    if re.search(r"^\s*meas\s+\S+\s+" + re.escape(name) + r"\s.*failed", text, re.M | re.I):
        return None
    m = re.search(r"^\s*" + re.escape(name) + r"\s*=\s*([-+0-9.eE]+)", text, re.M | re.I)
    return float(m.group(1)) if m else None


def nearest(header, netlist, work, f_target):
    """Band and code nearest f_target (Hz): binary search on band at mid code (f falls with
    band), then the code from the band's two ends, refined once by the secant."""
    lo, hi = 0, NBANDS - 1
    cache = {}

    def f_at(b, c):
        if (b, c) not in cache:
            cache[(b, c)] = measure(header, netlist, work, b, c)[0]
        return cache[(b, c)]

    while hi - lo > 1:
        mid = (lo + hi) // 2
        if f_at(mid, 512) > f_target:
            lo = mid
        else:
            hi = mid
    band = min((lo, hi), key=lambda b: abs(f_at(b, 512) - f_target))
    f0, f1 = f_at(band, 0), f_at(band, 1023)
    code = int(round(1023 * (f_target - f0) / (f1 - f0))) if f1 != f0 else 512
    code = max(0, min(1023, code))
    fc = f_at(band, code)
    if 0 < code < 1023:
        ref_c, ref_f = (1023, f1) if fc < f_target else (0, f0)
        if ref_f != fc:
            c2 = int(round(code + (ref_c - code) * (f_target - fc) / (ref_f - fc)))
            c2 = max(0, min(1023, c2))
            if c2 != code:
                f2 = f_at(band, c2)
                if abs(f2 - f_target) < abs(fc - f_target):
                    code, fc = c2, f2
    return band, code, fc


def _overlap_pct(rows):
    """Least overlap of adjacent bands' spans (code 0 to 1023) as % of the narrower span."""
    worst = None
    for b in range(NBANDS - 1):
        lo_a, hi_a = rows[(b, 0)]["f_hz"], rows[(b, 1023)]["f_hz"]
        lo_b, hi_b = rows[(b + 1, 0)]["f_hz"], rows[(b + 1, 1023)]["f_hz"]
        ov = min(hi_a, hi_b) - max(lo_a, lo_b)
        pct = 100.0 * ov / min(hi_a - lo_a, hi_b - lo_b)
        worst = pct if worst is None else min(worst, pct)
    return worst


def _op(deck_lines, work, name, write_raw=False):
    """One ngspice operating point; returns the log's text (and the raw file's path)."""
    deck, log = os.path.join(work, name + ".sp"), os.path.join(work, name + ".log")
    raw = os.path.join(work, name + ".raw")
    if os.path.exists(raw):
        os.remove(raw)
    with open(deck, "w") as fh:
        fh.write("\n".join(deck_lines[:-3] + ([f"write {raw} all"] if write_raw else [])
                           + deck_lines[-3:]) + "\n")
    with open(log, "w") as fh:
        rc = subprocess.run(["ngspice", "-b", deck], stdout=fh, stderr=subprocess.STDOUT,
                            cwd=work).returncode
    with open(log) as fh:
        text = fh.read()
    if rc != 0 or not re.search(r"^op_end\s*$", text, re.M) or (write_raw and
                                                                not os.path.exists(raw)):
        raise RuntimeError(f"{name} deck failed; see {log}")
    return text, raw


# Inputs held by sources in the vbp check (never given a first guess: their sources set them)
_HELD = re.compile(r"^(d\d|ref|div|up|dnb|kp0|kp1)_|_s$")
# idl_pump's nodes that follow its kp segment j, and where they rest while the segment is off:
# the PMOS source's gate and source node and the gate inverter's output at VDD, the NMOS sink's
# gate and source node at 0 (operating point of kp = 00, tt 105 C: within 16 mV of these)
_SEGMENT = re.compile(r"\.(g(\d)p|k(\d)b|ps(\d)|g(\d)n|ns(\d))$")


def vbp_shift(header, netlist, work, vdd):
    """Design review of the first loop, L2: the bias's I0 and the DAC's full-scale current with
    the loop's other consumers of vbp and vbn attached (the TDC, the pump at each kp, idle) against
    the bias and DAC alone, in one operating point of seven copies side by side. vr is loaded by
    an NMOS diode sized to put it near the running ring's value (a DC point needs a DC load; the
    ring has none); the DAC, at code 1023, feeds its own diode so that its current does not move
    vr. Returns (largest |shift| of I0 + DAC in DAC codes, the table of shifts, the LSB, and the
    bias's node voltages in the first guess's copy, a first guess for the sweep's runs).
    Cost: the seven copies' point is searched from a first guess (.nodeset) at every node, taken
    from the operating point of one copy with every consumer attached (kp = 11), solved first on
    its own; gmin and source stepping on all seven copies' 1,700 devices took
    40 to 90 s in the CI run of 8ac3925. The guess only starts Newton's method: the answer is
    the circuit's own."""
    cases = [("bias", ()), ("dac", ("dac",)), ("tdc", ("dac", "tdc"))] + \
            [(f"kp{k}", ("dac", "tdc", "pump", k)) for k in range(4)]
    head = ["* tune: I0 and the DAC against the consumers of vbp and vbn",
            f".include {header}", f".include {netlist}", f".include {ROOT}/analog/idl_tdc.sp",
            f"Vdd VDD 0 {vdd}"]

    def level(name, high, node):
        return f"V{name} {node}_s 0 {vdd if high else 0.0}\nR{name} {node}_s {node} {R_BIT}"

    def copy(name, use):
        s = "_" + name
        lines = [f"Iset{s} pbr{s} 0 10u",
                 f"Nbr1{s} pbr{s} pbr{s} VDD VDD pmos_lvt nfin=4 l=40n",
                 f"Nbr2{s} iref{s} pbr{s} VDD VDD pmos_lvt nfin=4 l=40n",
                 f"Xbias{s} VDD 0 iref{s} vi0{s} vbp{s} vbn{s} idl_bias",
                 f"Vi0{s} vi0{s} vr{s} 0",
                 f"Nload{s} vr{s} vr{s} 0 0 nmos_lvt nfin=200 l=20n"]
        if "dac" in use:
            bits = " ".join(f"d{i}{s}" for i in range(10))
            lines += [f"Xdac{s} VDD 0 vbp{s} vd{s} {bits} idl_dac", f"Vid{s} vd{s} vrd{s} 0",
                      f"Nloadd{s} vrd{s} vrd{s} 0 0 nmos_lvt nfin=22 l=20n"]
            lines += [level(f"d{i}{s}", True, f"d{i}{s}") for i in range(10)]
        if "tdc" in use:
            lines += [level(f"ref{s}", False, f"ref{s}"), level(f"div{s}", False, f"div{s}"),
                      f"Xtdc{s} VDD 0 ref{s} div{s} vbp{s} vbn{s} bit{s} idl_tdc",
                      # the TDC's rest state as the operating point's first guess: its gate's
                      # flops cleared, the comparator's latch holding 0, vint at its reference.
                      # Without it the latches sit at a metastable balance and the point did
                      # not converge (tt, 0 C: gmin and source stepping failed; the note on the
                      # vbp check's operating point)
                      f".nodeset v(xtdc{s}.xgate.q1)=0 v(xtdc{s}.xgate.q2)=0 v(bit{s})=0 "
                      f"v(xtdc{s}.bitb)={vdd} v(xtdc{s}.vint)={vdd / 2:.4f}"]
        if "pump" in use:
            k = use[3]
            lines += [level(f"up{s}", False, f"up{s}"), level(f"dnb{s}", True, f"dnb{s}"),
                      level(f"kp0{s}", k & 1, f"kp0{s}"), level(f"kp1{s}", k & 2, f"kp1{s}"),
                      f"Xpump{s} VDD 0 up{s} dnb{s} vbp{s} vbn{s} kp0{s} kp1{s} vr{s} idl_pump nu=4"]
        return lines
    tail = [".options rshunt=1e10", ".control", "set num_threads=1", "op"]
    end = ["echo op_end", ".endc", ".end"]

    # the first guess: one copy with every consumer and both kp segments on (kp = 11), solved
    # on its own; an off segment's nodes rest at a rail
    _, raw = _op(head + copy("kp3", cases[-1][1]) + tail + end, work, "vbp_seed", write_raw=True)
    seed = {n[2:-1]: v[0] for n, v in _read_raw(raw).items()
            if n.startswith("v(") and "#" not in n and n != "v(vdd)"}
    lines = list(head)
    for name, use in cases:
        lines += copy(name, use)
        kp = use[3] if "pump" in use else 3
        guess = []
        for node, v in seed.items():
            if not node.split(".")[0].endswith("_kp3"):
                continue
            local = node.replace("_kp3", f"_{name}", 1)
            block = local.split(".")[0]
            if _HELD.search(block) or \
                    (block.startswith(("xdac_", "vd_", "vrd_")) and "dac" not in use) or \
                    (block.startswith(("xtdc_", "bit_")) and "tdc" not in use) or \
                    (block.startswith("xpump_") and "pump" not in use):
                continue
            seg = _SEGMENT.search(local) if block.startswith("xpump_") else None
            if seg and not (kp >> int(next(g for g in seg.groups()[1:] if g))) & 1:
                v = vdd if seg.group(1)[0] in "gkp" and seg.group(1)[-1] != "n" else 0.0
            guess.append(f"v({local})={v:.6g}")
        for i in range(0, len(guess), 8):
            lines.append(".nodeset " + " ".join(guess[i:i + 8]))
    lines += tail
    for name, use in cases:
        lines.append(f"print i(vi0_{name})" + (f" i(vid_{name})" if "dac" in use else ""))
    text, _ = _op(lines + end, work, "vbp")
    log = os.path.join(work, "vbp.log")
    got = {}
    for name, use in cases:
        for v in ("vi0", "vid"):
            if v == "vid" and "dac" not in use:
                continue
            x = _parse(text, f"i({v}_{name})")
            if x is None:
                raise RuntimeError(f"vbp deck: i({v}_{name}) not printed; see {log}")
            got[(v, name)] = abs(x)
    lsb = got[("vid", "dac")] / 1023
    i0 = got[("vi0", "bias")]
    idac = got[("vid", "dac")]
    table = []
    for name, use in cases[1:]:
        d0 = got[("vi0", name)] - i0
        dd = got[("vid", name)] - idac
        table.append((name, d0 / lsb, dd / lsb))
    bias = {n.replace("_kp3", ""): v for n, v in seed.items()
            if n in ("pbr_kp3", "iref_kp3", "vbp_kp3", "vbn_kp3") or n.startswith("xbias_kp3.")}
    return max(abs(a) + abs(b) for _, a, b in table), table, lsb, bias


def main():
    missing = [v for v in ENV if not os.environ.get(v)]
    if missing:
        sys.stderr.write("tune: set by signoff; missing: " + " ".join(missing) + "\n")
        return 2
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    out = os.environ["SIGNOFF_DIR"]
    work = os.path.join(out, "runs")
    os.makedirs(work, exist_ok=True)
    loads = {"buf": _has(netlist, "idl_buf"), "div": _has(netlist, "idl_div23_tspc")}
    for cell in ("idl_ring", "idl_bias", "idl_dac", "idl_pump", "idl_tdc_cp") + (
            ("BUFx12f_ASAP7_75t_R",) if loads["buf"] else ()):
        if not _has(netlist, cell):
            sys.stderr.write(f"tune: cell {cell} is not in the bench's netlist\n")
            return 2
    vdd = _vdd_of(header)
    try:
        shift, table, lsb, bias = vbp_shift(header, netlist, work, vdd)
        res, reruns = sweep(header, netlist, work, vdd, loads, bias)
    except RuntimeError as exc:
        sys.stderr.write(f"tune: {exc}\n")
        return 1
    rows = {(r["band"], r["code"]): r for r in res}

    with open(os.path.join(out, "tune.csv"), "w", newline="") as fh:
        wr = csv.writer(fh)
        wr.writerow(["corner", "temp_c", "vdd_v", "band", "code", "f_ghz", "i_ring_ma", "vr_v",
                     "vr_max_v", "margin_i0_v", "margin_dac_v", "duty_pct", "cycles"])
        for (b, c), r in sorted(rows.items()):
            wr.writerow([os.environ["SIGNOFF_CORNER"], os.environ["SIGNOFF_TEMP"], vdd, b, c,
                         f"{r['f_hz'] / 1e9:.5f}", f"{r['i_a'] * 1e3:.5f}", f"{r['vr_v']:.5f}",
                         f"{r['vrmax_v']:.5f}", f"{r['margin_i0_v']:.5f}",
                         f"{r['margin_dac_v']:.5f}",
                         "" if r["duty_pct"] is None else f"{r['duty_pct']:.3f}", r["cycles"]])
    for name, d0, dd in table:
        sys.stderr.write(f"tune: vbp check {name}: I0 {d0:+.3f} codes, DAC {dd:+.3f} codes "
                         f"(LSB {lsb * 1e9:.1f} nA)\n")

    fmin = min(rows[(b, 0)]["f_hz"] for b in range(NBANDS))
    fmax = max(rows[(b, 1023)]["f_hz"] for b in range(NBANDS))
    print(f"fmin_ghz = {fmin / 1e9:.4f}")
    print(f"fmax_ghz = {fmax / 1e9:.4f}")
    print(f"overlap_pct = {_overlap_pct(rows):.2f}")
    for b in range(NBANDS):
        r0, r1 = rows[(b, 0)], rows[(b, 1023)]
        kc = (r1["f_hz"] - r0["f_hz"]) / (r1["i_a"] - r0["i_a"])  # Hz/A
        print(f"kc_b{b:02d}_mhz_per_ua = {kc * 1e-12:.4f}")
    r6 = min(res, key=lambda r: abs(r["f_hz"] - 6e9))
    print(f"vr_6g_v = {r6['vr_v']:.4f}")
    print(f"vdd_minus_vr_6g_v = {vdd - r6['vr_v']:.4f}")
    print(f"vdd_minus_vr_min_v = {vdd - max(r['vrmax_v'] for r in res):.4f}")
    margin = min(min(r["margin_i0_v"], r["margin_dac_v"]) for r in res)
    print(f"source_margin_v = {margin:.4f}")
    settle = max(abs(r["f_second_hz"] - r["f_first_hz"]) / r["f_hz"] for r in res)
    print(f"f_settle_ppm = {settle * 1e6:.0f}")
    if loads["buf"]:
        r5 = min(res, key=lambda r: abs(r["f_hz"] - 5e9))
        if r5["duty_pct"] is None:
            sys.stderr.write("tune: clk_out duty not measured at the point nearest 5 GHz\n")
            return 1
        print(f"clk_duty_pct = {r5['duty_pct']:.2f}")
        duties = [r["duty_pct"] for r in res if r["duty_pct"] is not None]
        if len(duties) != len(res):
            sys.stderr.write("tune: clk_out duty not measured at every point\n")
            return 1
        print(f"clk_duty_min_pct = {min(duties):.2f}")
        print(f"clk_duty_max_pct = {max(duties):.2f}")
    print(f"vbp_shift_codes = {shift:.3f}")
    print(f"step_reruns = {reruns}")
    print(f"cpu_seconds = {cpu_seconds():.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
