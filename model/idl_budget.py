#!/usr/bin/env python3
"""InuDriftLock's jitter budget: an ESTIMATE of the locked loop's integrated random jitter (10 kHz to
100 MHz at the output), from simulated sensitivities and device noise (InuDriftLock: architecture
and budgets, sections Model and Budgets). ngspice has no periodic noise analysis and its devices are
silent in transient, so no run here shows jitter: the figure is built from

  1. the ring's impulse sensitivity, h(x) = (phase moved) / (charge put in) in rad/C, at phase x of
     the cycle, for stage node o1 (24 kicks) and for the supply node vr (8 kicks), from small
     triangular current pulses in ONE transient of the ring at its band and code, fed by the bias
     mirror and the DAC and loaded as in the loop (bench/isf.sp): the edges of o1, o2 and o3 a few
     cycles before and after each kick give the phase it moved;
  2. device noise from .noise at bias points of the cycle: the ring held at the voltages that the
     transient had at each kick's phase (bench/noise_ring.sp), and vr held at its operating point
     for the bias mirror (I0 source and its mirror), the DAC at the code and the pump with its UP
     and DN on and off (bench/noise_vr.sp);
  3. each source's phase noise at the ring, by the ISF for the ring's own devices (cyclostationary
     noise: white through the mean of h^2 S over the cycle, flicker through the square of the mean of
     h sqrt(S)), and for current noise into vr through k_vr, the vr kicks' h averaged over the cycle
     over 2 pi (Hz/A): the ring's gain Kc times the share of a current into vr that enters the ring
     and not the sources' output conductance (Kc, from the ring's own current, misses that share;
     the figure had Kc been taken is printed beside);
  4. stated figures where nothing is simulated: the reference's phase noise (REF_* below), the
     delta-sigma TDC's quantisation as a linear model (first-order modulator, its error uniform,
     the DAC's truncation of the accumulator another uniform error), and the divider, buffer and
     PFD edges as sqrt(kT/C)/slew per gate (EDGE_* below);
  5. the linear loop (model/idl_equations.py): L(z) = (bp + bi/(z - 1))/(z - 1) with bi = g*Ki/tau,
     g = Kc*Ilsb*T/fv; the ring's, bias's, DAC's, pump's and TDC's noise reach the output through
     1/(1 + L), the reference's and the divider's through L/(1 + L), the buffer's directly; each is
     integrated from 10 kHz to 100 MHz and the sources are summed in power.

    estimate(corner, params) -> {"jitter_ps": x, "by_source": {name: ps}, ...}

corner is idl_model.Corner (header, netlist, dir, vdd, temp, process, nratio, fv, cwire, cscale,
rscale); params has fv, nratio, kc (Hz/A), ip (A), ilsb (A), tau (s), ki, k, bp, band, code,
i_ring (A), vr (V), temp, and may have kp (the pump's kp, default 1) and pump_on_s (the time both
pump halves conduct each cycle, the PFD's reset pulse; default PUMP_ON_S). It runs 1 transient and
about 26 .noise decks, one ngspice process at a time.

As the command bench jitter_budget of bench/sweeps.toml, which no row reads (`make jitter-budget`
runs it at ss and draws its plot), or by hand inside a signoff-set environment:

    signoff sim bench/sweeps.toml jitter_budget --corner ss --out build/jitter_budget
    python3 model/idl_budget.py                      (with every SIGNOFF_* variable set)
    python3 model/idl_budget.py plot CSV PNG --caption TEXT   (phase noise by source, from phase_noise.csv)

The command first fits what estimate() takes at the corner (band and code nearest fv, Kc, the
DAC's step, the pump's current and tau, by the tuning and pump benches' functions) and designs the
loop as the loop bench does; then it prints jitter_ps, each source's share and cpu_seconds.
"""

import cmath
import math
import os
import re
import resource
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "bench"))

import idl_equations as eq  # noqa: E402
import measure  # noqa: E402

FREF = eq.FREF
T = eq.T
KB = 1.380649e-23

# ---- the ISF transient (counts, not seconds)
KICKS_O1 = 24            # kicks into stage node o1, spread over the cycle
KICKS_VR = 8             # kicks into the supply node vr
Q_KICK = 2e-15           # charge of each kick: about 2% of a stage node's charge swing (~0.45 V x ~240 fF)
KICK_WIDTH = 3e-12       # triangular pulse, base width: short against a 130 to 340 ps cycle
SLOT = 6                 # ring cycles from one kick to the next
SETTLE = 12              # ring cycles before the first kick (vr, the buffer's self-bias)
BEFORE = 3.0             # cycles of edges before a kick that the fit takes
AFTER = (1.5, 5.5)       # cycles after a kick whose edges the fit takes (the ring has recovered)
STEPS = 50               # largest time step: a ring cycle / STEPS (the kick's corners add points).
                         # 50 against 100 on the same deck (ss, band 2, code 457, 2026-12-21): 73 s
                         # of CPU against 118 s, the estimate 1.401 against 1.440 ps, k_vr 0.896
                         # against 0.929 Kc, the ring 0.06% slower (doc/runs/model.md, Cost)
# ---- offsets
F_LO, F_HI = 1e4, 1e8    # the specification's integration band
GRID = 400               # log-spaced points over it
# ---- stated figures (not simulated)
# The reference: an assumed 250 MHz crystal oscillator, -135 dBc/Hz at 10 kHz falling 20 dB a
# decade to a floor of -158 dBc/Hz.
REF_L10K_DBC = -135.0
REF_FLOOR_DBC = -158.0
# Divider, PFD and buffer edges: each gate's crossing moves by sqrt(kT/C)/slew (its load's thermal
# charge noise over its edge's slope), uncorrelated from gate to gate and edge to edge. EDGE_C is a
# gate's load, EDGE_RISE its edge (10 to 90%), counts of gates on each path: the reference's two
# inverters and the PFD's flop (4 gates), the divider's cells (about 3 gates each of 4 cells) and
# the buffer's tap (2 gates) reach the detector; the buffer's four stages and the clock root
# (5 gates) reach clk_out outside the loop.
EDGE_C = 2e-15
EDGE_RISE = 15e-12
EDGE_GATES_DETECTOR = 18
EDGE_GATES_OUTPUT = 5
# The pump's UP and DN both conduct for the PFD's reset pulse every cycle in lock: 18.2 ps at tt
# (the run "PFD and proportional pump at tt"); taken as 25 ps at every corner where the caller
# gives none (an assumption: the slow corner's reset pulse is not measured).
PUMP_ON_S = 25e-12

SOURCES = ("ring", "bias", "dac", "iref", "pump", "tdc_bits", "reference", "divider_pfd", "buffer")


class BudgetError(Exception):
    """A run failed, stopped early or gave a figure that can't be read: no estimate."""


def say(message):
    """Log lines: never in the form 'name = number'."""
    print(f"# {message}", flush=True)


# --------------------------------------------------------------------------------------- decks

def _deck(template, corner, params):
    """The template deck with the corner's header and netlist and every .param set; every name in
    params must be on a .param line of the template."""
    text = (ROOT / "bench" / template).read_text()
    text = re.sub(r"(?m)^\.include HEADER$", f'.include "{corner.header}"', text)
    text = re.sub(r"(?m)^\.include NETLIST$", f'.include "{corner.netlist}"', text)
    for name, value in params.items():
        pattern = rf"(?m)^(\.param\b.*?\b{re.escape(name)}\s*=\s*)(\S+)"
        if not re.search(pattern, text):
            raise BudgetError(f"bench/{template} has no .param {name}")
        text = re.sub(pattern, lambda m: m.group(1) + (f"{value:.9g}" if isinstance(value, float) else str(value)),
                      text, count=1)
    return text


def _run(corner, name, text, end=None):
    """One ngspice run in the corner's folder; fails unless it ended cleanly (and reached end)."""
    work = corner.dir / "jitter"
    work.mkdir(exist_ok=True)
    (work / f"{name}.sp").write_text(text)
    done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=work, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (work / f"{name}.log").write_text(log)
    if done.returncode != 0 or re.search(r"Timestep too small|simulation\(s\) aborted|^Error|doAnalyses: ", log, re.M):
        raise BudgetError(f"ngspice failed on {name}; see {work / name}.log")
    if end is not None:
        reached = re.findall(r"(?m)^reached_end\s*=\s*(\S+)", log)
        if not reached or float(reached[-1]) < end * (1 - 1e-6):
            raise BudgetError(f"ngspice did not reach {end:g} s on {name}; see {work / name}.log")
    return work, log


def _table(path):
    """wrdata with one scale and vector names: {name: [values]} (a repeated name keeps its first)."""
    lines = Path(path).read_text().split("\n")
    names = lines[0].split()
    rows = [list(map(float, line.split())) for line in lines[1:] if line.strip()]
    if not rows or any(len(row) != len(names) for row in rows):
        raise BudgetError(f"{path}: unreadable table")
    out = {}
    for k, name in enumerate(names):
        out.setdefault(name, [row[k] for row in rows])
    return out


def _bits(value, count):
    return [(value >> k) & 1 for k in range(count)]


# --------------------------------------------------------------------------------------- the ISF

def _crossings(t, v, level, rising):
    return measure.crossings(t, v, level, rising).tolist()


def _solve(a, b):
    """Least squares by the normal equations (small, well posed systems)."""
    n = len(a[0])
    m = [[sum(row[i] * row[j] for row in a) for j in range(n)] + [sum(row[i] * y for row, y in zip(a, b))]
         for i in range(n)]
    for c in range(n):
        p = max(range(c, n), key=lambda r: abs(m[r][c]))
        m[c], m[p] = m[p], m[c]
        if abs(m[c][c]) < 1e-300:
            raise BudgetError("singular fit of a kick's edges")
        for r in range(n):
            if r != c:
                f = m[r][c] / m[c][c]
                m[r] = [x - f * y for x, y in zip(m[r], m[c])]
    return [m[i][n] / m[i][i] for i in range(n)]


def _kick_shift(edges, tk, period):
    """The shift (s) of every edge after a kick at tk: one line a kind of edge (six kinds: o1, o2,
    o3 rising and falling) with one common period, and one common step after the kick. Returns the
    step, its standard error and the fitted o1 rising edge before the kick."""
    rows, ys, kinds = [], [], len(edges)
    for j, times in enumerate(edges):
        before = [x for x in times if tk - BEFORE * period < x < tk - 0.01 * period]
        after = [x for x in times if tk + AFTER[0] * period < x < tk + AFTER[1] * period]
        if len(before) < 2 or len(after) < 2:
            raise BudgetError(f"too few edges around the kick at {tk:.4e} s")
        t0 = before[0]
        for x, late in [(x, 0) for x in before] + [(x, 1) for x in after]:
            m = round((x - t0) / period)
            row = [0.0] * (kinds + 2)
            row[j] = 1.0
            row[kinds] = m * period * 1e9      # scaled for the solver's conditioning
            row[kinds + 1] = late
            rows.append(row)
            ys.append((x - t0) * 1e9)
    sol = _solve(rows, ys)
    res = [y - sum(c * s for c, s in zip(row, sol)) for row, y in zip(rows, ys)]
    dof = max(1, len(rows) - len(sol))
    sigma = math.sqrt(sum(r * r for r in res) / dof)
    n_late = sum(row[kinds + 1] for row in rows)
    stderr = sigma * math.sqrt(1 / n_late + 1 / (len(rows) - n_late))
    # o1 rising edge (kind 0) of the cycle the kick falls in
    o1r = [x for x in edges[0] if x < tk]
    return sol[kinds + 1] * 1e-9, stderr * 1e-9, o1r[-1]


def isf(corner, params):
    """The ring's ISF at the loop's band and code from one transient (bench/isf.sp). Returns the
    kicks' phases and h (rad/C) for o1 and vr, the hold points' voltages, the measured frequency,
    and checks."""
    f_est = params["fv"]
    period0 = 1 / f_est
    slots = KICKS_O1 + KICKS_VR
    t_first = SETTLE * period0
    kicks = []   # (time of the pulse's centre, node)
    for s in range(slots):
        node = "o1" if s < KICKS_O1 else "vr"
        j = s if s < KICKS_O1 else s - KICKS_O1
        n = KICKS_O1 if s < KICKS_O1 else KICKS_VR
        kicks.append((t_first + s * SLOT * period0 + (j + 0.5) / n * period0, node))
    tstop = t_first + (slots * SLOT + 2) * period0
    peak = 2 * Q_KICK / KICK_WIDTH
    pwl = {"o1": ["0 0"], "vr": ["0 0"]}
    for tk, node in kicks:
        half = KICK_WIDTH / 2
        pwl[node] += [f"{tk - half:.6e} 0", f"{tk:.6e} {peak:.6e}", f"{tk + half:.6e} 0"]
    kick_text = ("* kicks written by model/idl_budget.py: triangles of "
                 f"{Q_KICK * 1e15:.2f} fC, {KICK_WIDTH * 1e12:.1f} ps base\n"
                 f"Iko 0 o1 pwl({' '.join(pwl['o1'])})\n"
                 f"Ikv 0 vr pwl({' '.join(pwl['vr'])})\n")
    p = {f"bb{i}": b for i, b in enumerate(_bits(params["band"], 5))}
    p.update({f"dd{i}": b for i, b in enumerate(_bits(params["code"], 10))})
    tmax = float(f"{period0 / STEPS:.4g}")
    p.update({"tstop": float(f"{tstop:.6g}"), "tmax": tmax, "vvr": float(params["vr"])})
    work = corner.dir / "jitter"
    work.mkdir(exist_ok=True)
    (work / "isf_kicks.inc").write_text(kick_text)
    work, _ = _run(corner, "isf", _deck("isf.sp", corner, p), end=float(f"{tstop:.6g}"))
    data = _table(work / "isf.dat")
    t = data["time"]
    vr = data["v(vr)"]
    start = [k for k in range(len(t)) if t[k] > (SETTLE - 4) * period0][0]
    vr_mean = sum(vr[start:]) / len(vr[start:])
    level = vr_mean / 2
    edges = [_crossings(t, data[f"v({node})"], level, rising) for node in ("o1", "o2", "o3") for rising in (True, False)]
    o1r = [x for x in edges[0] if x > (SETTLE - 4) * period0]
    if len(o1r) < slots * SLOT:
        raise BudgetError(f"the ring gave {len(o1r)} o1 edges in the ISF run, fewer than {slots * SLOT}")
    period = (o1r[-1] - o1r[0]) / (len(o1r) - 1)   # the mean period, kicks' shifts included (tiny)
    out = {"o1": [], "vr": [], "f_ring": 1 / period, "vr_mean": vr_mean, "stderr": [],
           "i_ring": abs(sum(data["i(Vir)"][start:]) / len(t[start:]))}
    for tk, node in kicks:
        shift, stderr, rise = _kick_shift(edges, tk, period)
        x = ((tk - rise) / period) % 1.0
        h = -2 * math.pi * shift / period / Q_KICK      # an earlier edge is a phase advance
        hold = tk - period                              # the same phase one cycle before the kick
        volts = {name: measure.interp(t, data[f"v({name})"], hold) for name in ("o1", "o2", "o3", "vr")}
        out[node].append({"x": x, "h": h, "shift": shift, "volts": volts})
        out["stderr"].append(abs(stderr * 2 * math.pi / period / Q_KICK))
    for node in ("o1", "vr"):
        out[node].sort(key=lambda k: k["x"])
    return out


def _periodic_interp(points, x):
    xs = [p["x"] for p in points]
    hs = [p["h"] for p in points]
    n = len(xs)
    for k in range(n):
        a, b = xs[k], xs[(k + 1) % n] + (1.0 if k == n - 1 else 0.0)
        xx = x if x >= a else x + 1.0
        if a <= xx <= b:
            return hs[k] + (hs[(k + 1) % n] - hs[k]) * ((xx - a) / (b - a) if b > a else 0.0)
    return hs[0]


def _weights(xs):
    """Trapezoid weights of sorted phases on the unit circle (they sum to 1)."""
    n = len(xs)
    return [((xs[(k + 1) % n] - xs[k]) % 1.0 + (xs[k] - xs[k - 1]) % 1.0) / 2 for k in range(n)]


# --------------------------------------------------------------------------------------- noise

def _device_totals(data):
    """Each device's total output noise density (A/sqrt(Hz)) from a noise1 table: a vector
    onoise_NAME that is not another vector's NAME_SOURCE."""
    names = [n for n in data if n.startswith("onoise_") and n != "onoise_spectrum"]
    totals = {}
    for n in names:
        if not any(n != m and n.startswith(m + "_") for m in names):
            totals[n[len("onoise_"):]] = data[n]
    if not totals:
        raise BudgetError("the .noise run gave no device contributions")
    return totals


def _loglog(freqs, values, f):
    """Log-log interpolation of a density (clamped to the grid's ends)."""
    if f <= freqs[0]:
        return values[0]
    if f >= freqs[-1]:
        return values[-1]
    k = next(i for i in range(1, len(freqs)) if freqs[i] >= f)
    a, b = max(values[k - 1], 1e-60), max(values[k], 1e-60)
    w = math.log(f / freqs[k - 1]) / math.log(freqs[k] / freqs[k - 1])
    return math.exp(math.log(a) + w * (math.log(b) - math.log(a)))


def ring_noise(corner, params, isf_out, offsets):
    """Phase noise S_phi(f) (rad^2/Hz, single-sided) at the ring from its own devices: stage 1 held
    at each o1 kick's phase, by .noise; the three stages alike. Returns S_phi over offsets and the
    white and flicker parts' weights for the record."""
    band_bits = {f"bb{i}": b for i, b in enumerate(_bits(params["band"], 5))}
    points = isf_out["o1"]
    xs = [p["x"] for p in points]
    weights = _weights(xs)
    f_white = isf_out["f_ring"]
    stage = None
    per_point = []
    for k, p in enumerate(points):
        v = p["volts"]
        prm = dict(band_bits, vo1=v["o1"], vo2=v["o2"], vo3=v["o3"], vvr=v["vr"])
        work, _ = _run(corner, f"noise_ring_{k:02d}", _deck("noise_ring.sp", corner, prm))
        data = _table(work / "noise_ring.dat")
        freqs = data["frequency"]
        totals = _device_totals(data)
        mine = {name: dens for name, dens in totals.items()
                if re.fullmatch(r"n\.xring\.(nmp1|nmn1|ns1\d)", name)}
        if stage is None:
            stage = sorted(mine)
        if sorted(mine) != stage or not stage:
            raise BudgetError("the ring's noise decks gave different devices")
        per_point.append((freqs, mine))
        (work / "noise_ring.dat").rename(work / f"noise_ring_{k:02d}.dat")
    h_vr_at = [_periodic_interp(isf_out["vr"], x) for x in xs]
    s_phi = [0.0] * len(offsets)
    detail = {}
    for dev in stage:
        # the device's noise current: NMOS and band switches from o1 to VSS, PMOS from vr to o1
        h = [(p["h"] - hv) if dev.endswith("nmp1") else p["h"] for p, hv in zip(points, h_vr_at)]
        white = []
        flick = []
        for (freqs, mine) in per_point:
            dens = mine[dev]
            sw = _loglog(freqs, [d * d for d in dens], f_white)
            white.append(sw)
            flick.append([max(0.0, _loglog(freqs, [d * d for d in dens], f) - sw) for f in offsets])
        w_term = sum(w * hh * hh * sw for w, hh, sw in zip(weights, h, white))
        for i, f in enumerate(offsets):
            dc = sum(w * hh * math.sqrt(fl[i]) for w, hh, fl in zip(weights, h, flick))
            s_phi[i] += 3 * (w_term + dc * dc) / (2 * math.pi * f) ** 2
        detail[dev] = {"white_term": 3 * w_term}
    return s_phi, detail


def vr_noise(corner, params):
    """Current noise into vr (A^2/Hz over the .noise grid) by group: bias, dac, iref (the bench's
    mirror) with the pump off, and the pump's excess with UP and DN on."""
    nu = _pump_nu()
    p = {f"dd{i}": b for i, b in enumerate(_bits(params["code"], 10))}
    kp = int(params.get("kp", 1))
    p.update({"kp0": kp & 1, "kp1": kp >> 1 & 1, "vvr": float(params["vr"]), "nu": nu})
    groups = {}
    totals_by = {}
    for pon in (0, 1):
        work, _ = _run(corner, f"noise_vr_p{pon}", _deck("noise_vr.sp", corner, dict(p, pon=pon)))
        data = _table(work / "noise_vr.dat")
        freqs = data["frequency"]
        (work / "noise_vr.dat").rename(work / f"noise_vr_p{pon}.dat")
        totals_by[pon] = _device_totals(data)
    for name, dens in totals_by[0].items():
        group = ("bias" if ".xbias." in name else "dac" if ".xdac." in name else
                 "iref" if re.fullmatch(r"(n\.)?nbr\d", name) else "pump_off" if ".xpump." in name else "pins")
        acc = groups.setdefault(group, [0.0] * len(freqs))
        for i, d in enumerate(dens):
            acc[i] += d * d
    on = [sum(d[i] ** 2 for d in totals_by[1].values()) for i in range(len(freqs))]
    off = [sum(d[i] ** 2 for d in totals_by[0].values()) for i in range(len(freqs))]
    groups["pump_on_excess"] = [max(0.0, a - b) for a, b in zip(on, off)]
    return freqs, groups


def _pump_nu():
    found = re.findall(r"(?m)^Xpump\b.*\bidl_pump\s+nu\s*=\s*(\d+)", (ROOT / "analog" / "idl_pll.sp").read_text())
    if len(found) != 1:
        raise BudgetError("analog/idl_pll.sp must instantiate idl_pump once with its nu")
    return int(found[0])


# --------------------------------------------------------------------------------------- the loop

def transfers(params, f):
    """|1/(1 + L)|^2 and |L/(1 + L)|^2 and |z - 1|^2 of the sampled loop at offset f."""
    g_s = eq.g(params["kc"], params["ilsb"], params["fv"])
    bi_ = eq.bi(g_s, params["ki"], params["tau"])
    z = cmath.exp(2j * math.pi * f * T)
    loop = (params["bp"] + bi_ / (z - 1)) / (z - 1)
    return abs(1 / (1 + loop)) ** 2, abs(loop / (1 + loop)) ** 2, abs(z - 1) ** 2


def _integrate(freqs, values):
    """Trapezoid in log f of a density over the grid."""
    total = 0.0
    for k in range(1, len(freqs)):
        a, b = freqs[k - 1], freqs[k]
        total += 0.5 * (values[k - 1] * a + values[k] * b) * math.log(b / a)
    return total


def estimate(corner, params):
    """The locked loop's integrated random jitter, 10 kHz to 100 MHz: an estimate from simulated
    sensitivities and device noise (see the module's text). Returns jitter_ps (rms, all sources in
    power), by_source (ps each), the phase noise by source (dBc/Hz over offsets) and checks."""
    fv = params["fv"]
    offsets = [F_LO * (F_HI / F_LO) ** (k / GRID) for k in range(GRID + 1)]
    t0 = time.monotonic()
    isf_out = isf(corner, params)
    say(f"ISF run: ring at {isf_out['f_ring'] / 1e9:.4f} GHz, vr {isf_out['vr_mean']:.4f} V, "
        f"{isf_out['i_ring'] * 1e3:.4f} mA, {time.monotonic() - t0:.0f} s")
    s_ring_phi, ring_detail = ring_noise(corner, params, isf_out, offsets)
    freqs, groups = vr_noise(corner, params)
    kc = params["kc"]
    fr = isf_out["f_ring"]
    to_x = 1 / (2 * math.pi * fr) ** 2          # rad^2 of the ring -> s^2 at its edges
    # a slow current into vr moves the ring's frequency by k_vr = (the vr kicks' h over the cycle)
    # / 2 pi, in Hz/A: Kc times the share of the current that enters the ring rather than the
    # sources' output conductance (I0's source works near the edge of saturation at ss)
    xs_vr = [p["x"] for p in isf_out["vr"]]
    h_vr_mean = sum(w * p["h"] for w, p in zip(_weights(xs_vr), isf_out["vr"]))
    k_vr = h_vr_mean / (2 * math.pi)
    if not 0.3 * kc < k_vr < 1.5 * kc:
        raise BudgetError(f"the vr kicks give {k_vr:.4g} Hz/A against Kc {kc:.4g} Hz/A: no estimate")

    # free-running timing noise S_x (s^2/Hz) of each source at the ring, then through the loop;
    # a current noise S_i into vr: S_phi = k_vr^2 S_i / f^2
    free = {"ring": [s * to_x for s in s_ring_phi]}
    share = params.get("pump_on_s", PUMP_ON_S) / T
    for name in ("bias", "dac", "iref"):
        free[name] = [k_vr ** 2 * _loglog(freqs, groups[name], f) / f ** 2 * to_x for f in offsets]
    # the pump's excess: white part (its value at 1 GHz) gated by the share of the cycle it is on,
    # its low-frequency rise (flicker) by the share squared (the gated mean of a slow noise)
    excess = groups["pump_on_excess"]
    white = _loglog(freqs, excess, 1e9)
    free["pump"] = [k_vr ** 2 * (share * white + share ** 2 * max(0.0, _loglog(freqs, excess, f) - white))
                    / f ** 2 * to_x for f in offsets]
    g_s = eq.g(kc, params["ilsb"], fv)
    var_code = params["ki"] ** 2 / 3 + 1 / 12      # LSB^2: modulator error through Ki, the DAC's truncation
    kt = KB * (corner.temp + 273.15)
    slew = 0.8 * corner.vdd / EDGE_RISE
    sigma_gate = math.sqrt(kt / (EDGE_C * corner.cscale)) / slew
    out_x = {name: [] for name in SOURCES}
    for i, f in enumerate(offsets):
        hp, lp, z1 = transfers(params, f)
        for name in ("ring", "bias", "dac", "iref", "pump"):
            out_x[name].append(free[name][i] * hp)
        out_x["tdc_bits"].append(g_s ** 2 * 2 * var_code * T / z1 * hp)
        l_ref = 10 ** (REF_L10K_DBC / 10) * (1e4 / f) ** 2 + 10 ** (REF_FLOOR_DBC / 10)
        out_x["reference"].append(2 * l_ref / (2 * math.pi * FREF) ** 2 * lp)
        out_x["divider_pfd"].append(2 * EDGE_GATES_DETECTOR * sigma_gate ** 2 * T * lp)
        out_x["buffer"].append(2 * EDGE_GATES_OUTPUT * sigma_gate ** 2 / fv)
    by_source = {name: math.sqrt(_integrate(offsets, out_x[name])) * 1e12 for name in SOURCES}
    total = math.sqrt(sum(v * v for v in by_source.values()))
    # checks: k_vr against Kc (and the total had Kc been taken); the kicks' measurement error
    on_vr = sum(by_source[n] ** 2 for n in ("bias", "dac", "iref", "pump"))
    with_kc = math.sqrt(total ** 2 + on_vr * ((kc / k_vr) ** 2 - 1))
    h_o1 = [p["h"] for p in isf_out["o1"]]
    w_o1 = _weights([p["x"] for p in isf_out["o1"]])
    spectra = {name: [10 * math.log10(max(1e-30, x * (2 * math.pi * fv) ** 2 / 2)) for x in out_x[name]]
               for name in SOURCES}
    spectra["total"] = [10 * math.log10(max(1e-30, sum(out_x[n][i] for n in SOURCES) * (2 * math.pi * fv) ** 2 / 2))
                        for i in range(len(offsets))]
    return {
        "jitter_ps": total,
        "by_source": by_source,
        "offsets_hz": offsets,
        "phase_noise_dbc": spectra,
        "checks": {
            "f_ring_hz": fr, "vr_v": isf_out["vr_mean"], "i_ring_a": isf_out["i_ring"],
            "h_vr_over_2pi_kc": k_vr / kc,
            "jitter_ps_with_kc": with_kc,
            "h_o1_rms": math.sqrt(sum(w * h * h for w, h in zip(w_o1, h_o1))),
            "h_o1_mean": sum(w * h for w, h in zip(w_o1, h_o1)),
            "kick_stderr_max": max(isf_out["stderr"]),
            "sigma_gate_s": sigma_gate,
            "pump_share": share,
            "var_code_lsb2": var_code,
            "g_s": g_s,
            "isf_o1": [(p["x"], p["h"]) for p in isf_out["o1"]],
            "isf_vr": [(p["x"], p["h"]) for p in isf_out["vr"]],
            "ring_white_terms": ring_detail,
        },
    }


# --------------------------------------------------------------------------------------- by hand

def fit(corner):
    """What estimate() takes, measured at the corner as the loop bench measures it, one ngspice
    run at a time: the band from band 0 at mid code (1/f about linear in the band's capacitance,
    about 240 fF a node at band 0 and 9 fF a band step), the code and Kc from two codes of that
    band, the pump's current at each kp and its charge slope at kp = 1, tau; then the loop bench's
    design step (bp nearest 0.135 for N >= 22, else 0.15; Ki = 2^-k for zeta >= 1)."""
    import tune
    import pump_fit
    work = corner.dir / "jitter" / "fit"
    work.mkdir(parents=True, exist_ok=True)
    h, n = str(corner.header), str(corner.netlist)
    fv = corner.fv

    cache = {}

    def measure(band, code):
        if (band, code) not in cache:
            try:
                cache[(band, code)] = tune.measure(h, n, str(work), band, code)
            except RuntimeError as error:
                raise BudgetError(str(error)) from None
        return cache[(band, code)]

    f_a, _, _ = measure(0, 512)
    band = max(0, min(31, round((f_a / fv - 1) * 240 / 9)))
    for _ in range(3):
        f_b, i_b, vr_b = measure(band, 512)
        c2 = 768 if f_b < fv else 256
        f_c, i_c, vr_c = measure(band, c2)
        kc = (f_c - f_b) / (i_c - i_b)
        ilsb = (i_c - i_b) / (c2 - 512)
        code = round(512 + (fv - f_b) / (kc * ilsb))
        if 16 <= code <= 1007:
            break
        band = max(0, min(31, band + (1 if code < 16 else -1)))
    else:
        raise BudgetError(f"no band brings fv {fv / 1e9:.3f} GHz inside codes 16 to 1007")
    w = (code - 512) / (c2 - 512)
    i_ring, vr = i_b + w * (i_c - i_b), vr_b + w * (vr_c - vr_b)
    nu = _pump_nu()
    try:
        dc = pump_fit.pump_currents(h, n, str(work), vr, nu)
        slope, _, _ = pump_fit.pump_charge(h, n, str(work), vr, nu, 1)
        tau = pump_fit.tdc_tau(h, n, str(work))
    except RuntimeError as error:
        raise BudgetError(str(error)) from None
    ips = [slope * current / dc[1] for current in dc]
    target = 0.135 if corner.nratio >= 22 else 0.15
    kp = min(range(4), key=lambda k: abs(eq.bp(kc, ips[k], fv) - target))
    bp = eq.bp(kc, ips[kp], fv)
    g_s = eq.g(kc, ilsb, fv)
    k, ki = eq.ki_for_damping(bp, g_s, tau)
    return {"fv": fv, "nratio": corner.nratio, "kc": kc, "ip": ips[kp], "ilsb": ilsb, "tau": tau, "ki": ki,
            "k": k, "bp": bp, "kp": kp, "band": band, "code": code, "i_ring": i_ring, "vr": vr,
            "temp": corner.temp}


def write_csv(path, result):
    names = list(result["phase_noise_dbc"])
    lines = ["offset_hz," + ",".join(f"{n}_dbc_hz" for n in names)]
    for i, f in enumerate(result["offsets_hz"]):
        lines.append(f"{f:.6e}," + ",".join(f"{result['phase_noise_dbc'][n][i]:.3f}" for n in names))
    Path(path).write_text("\n".join(lines) + "\n")


def plot(src, dst, caption):
    """Phase noise by source at the output (from write_csv's table) as a small PNG, its caption
    naming the run (bench/run_plots.py writes it)."""
    import csv
    import plot_caption
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    rows = list(csv.DictReader(open(src)))
    if not rows:
        raise BudgetError(f"{src} has no rows")
    title = Path(src).with_suffix(".title").read_text().strip() if Path(src).with_suffix(".title").is_file() else ""
    # the benches end the title with the command they assume; the caption names the actual run
    title = re.sub(r"\s*\(signoff sim [^)]*\)$", "", title)
    f = [float(r["offset_hz"]) for r in rows]
    fig, ax = plt.subplots(figsize=(8, 5), dpi=80)
    for key in rows[0]:
        if key == "offset_hz":
            continue
        name = key[:-len("_dbc_hz")]
        ax.semilogx(f, [float(r[key]) for r in rows], "k-" if name == "total" else "-",
                    lw=2.2 if name == "total" else 1.2, label=name.replace("_", " "))
    ax.set_xlabel("offset from the carrier (Hz)")
    ax.set_ylabel("L(f) at clk_out (dBc/Hz)")
    ax.set_ylim(-190, -70)
    ax.grid(True, which="both", lw=0.3)
    ax.legend(fontsize=8, ncol=2)
    ax.set_title(title or "InuDriftLock phase noise by source (estimate)", fontsize=9)
    plot_caption.add(fig, caption)
    fig.savefig(dst)
    return 0


def main(argv):
    if len(argv) == 6 and argv[1] == "plot" and argv[4] == "--caption":
        return plot(argv[2], argv[3], argv[5])
    if len(argv) != 1:
        print(f"usage: {argv[0]}   (signoff's SIGNOFF_* set)  |  {argv[0]} plot CSV PNG --caption TEXT",
              file=sys.stderr)
        return 2
    import idl_model
    try:
        corner = idl_model.Corner(os.environ)
        (corner.dir / "jitter").mkdir(exist_ok=True)
        started = time.monotonic()
        params = fit(corner)
        say("fit: " + ", ".join(f"{k} {v:.6g}" if isinstance(v, float) else f"{k} {v}" for k, v in params.items()))
        before = resource.getrusage(resource.RUSAGE_CHILDREN)
        result = estimate(corner, params)
        after = resource.getrusage(resource.RUSAGE_CHILDREN)
    except (idl_model.Stop, BudgetError) as error:
        print(f"idl_budget.py: {error}", file=sys.stderr)
        return 1
    c = result["checks"]
    say(f"estimate from simulated sensitivities and device noise, corner {corner.name}, "
        f"{time.monotonic() - started:.0f} s; ISF o1 (phase, h in rad/fC): "
        + " ".join(f"{x:.3f}:{h * 1e-15:+.4f}" for x, h in c["isf_o1"]))
    say("ISF vr (phase, h in rad/fC): " + " ".join(f"{x:.3f}:{h * 1e-15:+.4f}" for x, h in c["isf_vr"]))
    for key in ("band", "code", "kp", "k"):
        print(f"{key} = {params[key]}")
    print(f"kc_mhz_per_ua = {params['kc'] / 1e12:.6g}")
    print(f"ilsb_na = {params['ilsb'] * 1e9:.6g}")
    print(f"ip_ua = {params['ip'] * 1e6:.6g}")
    print(f"tau_ps = {params['tau'] * 1e12:.6g}")
    print(f"bp = {params['bp']:.6g}")
    print(f"f_ring_ghz = {c['f_ring_hz'] / 1e9:.6g}")
    print(f"h_vr_over_2pi_kc = {c['h_vr_over_2pi_kc']:.4g}")
    print(f"jitter_with_kc_ps = {c['jitter_ps_with_kc']:.4g}")
    print(f"h_o1_rms_rad_per_fc = {c['h_o1_rms'] * 1e-15:.4g}")
    print(f"h_o1_mean_rad_per_fc = {c['h_o1_mean'] * 1e-15:.4g}")
    print(f"kick_stderr_max_rad_per_fc = {c['kick_stderr_max'] * 1e-15:.4g}")
    for name, ps in result["by_source"].items():
        print(f"jitter_{name}_ps = {ps:.4g}")
    print(f"jitter_ps = {result['jitter_ps']:.4g}")
    write_csv(corner.dir / "phase_noise.csv", result)
    (corner.dir / "phase_noise.title").write_text(
        f"InuDriftLock: phase noise at clk_out by source, an estimate from schematic sensitivities and device noise\n"
        f"corner {corner.name}, N = {corner.nratio}: {result['jitter_ps']:.2f} ps rms from 10 kHz to 100 MHz "
        f"(signoff sim ... jitter_budget --corner {corner.name})")
    # the estimate's own ngspice runs (the model bench pays these), apart from the fits above
    print(f"estimate_cpu_seconds = {after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime:.0f}")
    from runcost import cpu_seconds
    print(f"cpu_seconds = {cpu_seconds():.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
