#!/usr/bin/env python3
"""Offset bench `offset`: the 3-sigma zero of the delta-sigma TDC with its comparator under
threshold mismatch, and beside it the zero of the PFD with the proportional pump under the same
draws ("InuDriftLock: design review of the plan", R2, R3 and R9; "InuDriftLock: architecture and
budgets", section Budgets; the design review of the second loop, M4).

What enters offset_3sigma_ps, and why. In lock the integral path accumulates the TDC's bits, so
its only resting point is a bit density of 1/2: e sits at the TDC's zero, comparator included,
whatever the proportional path does. At that e the PFD and pump deliver a net charge each cycle,
Ip x Delta with Delta = TDC zero - PFD zero. That charge is a DC current into vr, which the DAC's
code takes back (it moves the code, not e), and a pulse each cycle, which is the reference spur.
So the static error's random part is the TDC's zero alone (offset_3sigma_ps), and the PFD's and
the pump's zero enter Delta and the spur only (delta_3sigma_ps, the spur's budget line). The bench
shows the size of that DC current at each seed's TDC zero (pump_current_held_max_ua): at most 1.5
to 2.2 uA (tt, ss), under ten of the DAC's 0.23 uA steps, which the integral path absorbs.

Mismatch: every BSIM-CMG device of the TDC's leaves (idl_tdc_delay, six idl_mux2, idl_tdc_gate,
idl_tdc_cp, idl_strongarm), of the PFD, of the pump and of the bias block gets a threshold offset
`delvtrand` drawn from a normal law with sigma = 27 mV / sqrt(nfin * L / 20 nm), by this script,
from a fixed seed, one draw per device instance (every instance of a leaf its own). The draws run
over the bias, the TDC, the PFD and the pump in that order, so the bias's and the TDC's draws are
those of the earlier forced-bit bench. The bench's own drivers (inverters, the iref mirror) get
none.

Two circuits, each in its own ngspice process (sections of bench/offset.sp): the TDC (section
tdc) and the PFD with the pump at kp = 10, its output into a source held at vr's level (section
pfd): in one deck they cost about twice as much a cycle as the TDC alone. Each holds the bias
block with the same draws, so a seed is one circuit. A first, short run of each finds its nominal
operating point, whose node voltages become .nodeset guesses (from them each case's operating
point takes about 50 Newton iterations instead of about 1,500 of gmin stepping). For each case the
.control block sets every device's delvtrand with `alter` and runs the transient from the case's
own operating point. Cases of the TDC: the nominal circuit at centres e = -DC, 0, +DC, then SEEDS
seeds at 0; of the PFD: the nominal circuit and the seeds at 0. e = t(div) - t(ref) at the pins
is measured, not assumed: it is the centre + DE in odd cycles and the centre - DE in even ones,
but for the TDC's cycle 0 (E0, the start), so each pair of cycles gives the pump two points of its
charge.

The TDC's own bit closes its loop in every cycle. The operating point starts the comparator and
the select latch at bit 0 and vint at vcm (idl_tdc_cp's 10 Mohm), and cycle 0's short UP pulse
(e = E0) lifts vint by a fraction of a step, so that with the comparator's threshold within about a
step of vcm the loop is in its limit cycle (bits 0 and 1 in turn about the threshold) from cycle
1. The integrator's charge is read over windows of one reference period from AFTER past one
reference edge to AFTER past the next (vint sampled while only its leak moves it), so window k
holds cycle k's pulse, the comparator's two kicks and one period of leak, Q = Cint x dV (Cint
nominal, for the printout only). A case measures the windows of cycles LAST - 1 and LAST, which
must hold one bit 0 and one bit 1; a case whose loop has not reached that by then (a comparator
threshold more than about a step from vcm) runs again in a second process to LAST_LONG (printed
as `longer`), and one that has not reached it there fails the bench. nom_0 measures four windows,
for the repeat figure. vint sits where the loop holds it, about the comparator's threshold, so the
integrator's leak to vcm and its sources' drain voltages there are in each seed's charges. With the
bit 1 (ref delayed by tau) the gate makes a DN pulse of about tau - e, with the bit 0 an UP pulse
of about tau + e, so

    offset = e - ((Q1 + Q0) / 2) / slope,   slope = (Q0 - Q1) / (dd0 - dd1 + 2 ext)

where dd is the edge difference c2a - c1a at the gate's inputs in each state (dd0 - dd1 = 2 tau
plus the two windows' difference of e), and ext is the part by which the pulses are longer than
the edge differences in both states (it adds to tau, not to the zero), read from the nominal
circuit's slope measured directly, d((Q1 + Q0) / 2) / de from the cases at -DC and +DC.

The pump's pulse charge in a cycle is its current into the held source from PULSE[0] before to
PULSE[1] after the reference edge, less its idle current read later in the same cycle (IDLE).
Cycles 0 and 1 are measured (the PFD needs no start: nom_0's cycles 2 and 3 give the same zero
within pfd_repeat_ps), and the zero is where the line through their charges crosses 0 (a chord
over 2 DE: near e = 0 the charge bends, doc/notes/pump-tail-charge.md, so a zero further out than
DE is extrapolated along that chord).

Cost (design review of the first loop, L7; doc/notes/offset-bench-cost.md): the time goes with
the edges, so a TDC case runs only the start cycle and its two windows (2.3 periods), a PFD case
two cycles without the TDC's breakpoints, div falls with
ref (its high time that of 8 ring cycles at 4 GHz, so one falling-edge event a cycle), the largest
step is TMAX where nothing switches, with breakpoints (COMB) where the gate's reset and the
comparator regenerate, and the drivers are plain transistors without the kit cell's parasitics. A
case that stops short is run again at 10 ps, then 5 ps.

Prints (name = number): offset_3sigma_ps = |mean| + 3 sigma of the 30 seeds' TDC zeros (sigma the
sample standard deviation, about the mean), offset_mean_ps, offset_sigma_ps, offset_nominal_ps;
pfd_zero_3sigma_ps, pfd_zero_mean_ps, pfd_zero_sigma_ps, pfd_zero_nominal_ps (the PFD and pump's
zero), pfd_repeat_ps; delta_3sigma_ps, delta_mean_ps, delta_sigma_ps (TDC zero less PFD zero,
seed by seed); pump_slope_nominal_fc_per_ps, pump_current_held_max_ua; slope_ratio (the nominal (Q0 - Q1) /
(dd0 - dd1) over the measured slope), pulse_extension_ps (ext), tau_ps, repeat_max_ps (nom_0's
two windows of each bit, the larger difference, as e), vint_dev_max_mv, vint_hold_nominal_mv and
vint_hold_sigma_mv (vint's mean over the windows less vcm: where the comparator holds the loop),
vcm_nominal_mv, vcm_sigma_mv, per seed offset_sNN_ps and pfd_zero_sNN_ps, longer, retries
(cases run again at a smaller step) and cpu_seconds (this process and its children, user +
system).
"""
import os
import re
import resource
import measure
from runcost import cpu_seconds
import subprocess
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
T = 4e-9            # reference period
T0 = 0.5e-9         # ref's first rising edge at its source
DIVHI = 2.0e-9      # div's high time (8 ring cycles at 4 GHz): div falls with ref
E0 = -30e-12        # e in cycle 0 of the TDC, the start: bit 0 and a short UP pulse
LAST = 2            # the measured windows are cycles LAST - 1 and LAST
LAST_LONG = 4       # a TDC case whose windows are not a bit 0 and a bit 1 runs again to this cycle
NWIN_REPEAT = 4     # nom_0 measures four windows, for the repeat figure
AFTER = 0.8e-9      # vint is sampled this long after each reference edge (the pulse, the
                    # comparator and its kick are over; only vint's leak moves it until the next edge)
PULSE = (0.3e-9, 0.8e-9)  # the pump's pulse charge is read from this long before to this long
                    # after a reference edge (the pulse and its tail)
IDLE = (1.2e-9, 3.7e-9)  # and its idle current from IDLE[0] to IDLE[1] after the edge
DE = 5e-12          # e is the case's centre + DE in odd cycles and - DE in even ones
DC = 5e-12          # the nominal slope check: centres -DC and +DC
SEEDS = 30          # mismatch seeds
SEED0 = 20261220    # fixed: seed k draws from numpy's default_rng(SEED0 + k)
SIGMA_A = 27e-3     # V: sigma = SIGMA_A / sqrt(nfin * L / 20 nm)
TMAX = "50p"        # largest time step where nothing switches
COMB = (100e-12, 400e-12, 20e-12)  # breakpoints from 100 to 400 ps after each reference edge,
                    # 20 ps apart: the step restarts small there (the gate's reset, the comparator)
RETRY = ("10p", "5p")  # largest steps for a case that stopped short at TMAX
CHGTOL = "1e-17"    # charge tolerance at node scale (tooling notes, the time step on ASAP7)
CINT = 30e-15       # idl_tdc_cp's Cint, nominal, for printing charges
NU = 4              # the pump's unit in idl_pll
METHOD = "method=trap"
CELLS = ("idl_bias", "idl_tdc_delay", "idl_mux2", "idl_tdc_gate",
         "idl_tdc_cp", "idl_strongarm", "idl_pfd", "idl_pump")
VECS = {"tdc": "v(ref) v(div) v(xtdc.c1a) v(xtdc.c2a) v(xtdc.vint) v(xtdc.vcm) v(xtdc.sel)",
        "pfd": "v(ref) v(div) i(vvrp)"}
ENV = ("SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST")


class Stop(Exception):
    pass




def vdd_of(header):
    """VDD from the corner's header (its last .param vdd), else from SIGNOFF_VDD."""
    found = re.findall(r"(?mi)^\.param\s+vdd\s*=\s*(\S+)", open(header).read())
    return float(found[-1]) if found else float(os.environ["SIGNOFF_VDD"])


def spice_number(text):
    m = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?\d+)?)(meg|[fpnumkgt])?", text.strip().lower())
    if not m:
        raise Stop(f"cannot read the number {text!r}")
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6,
             "g": 1e9, "t": 1e12, None: 1.0}
    return float(m.group(1)) * scale[m.group(2)]


def subckts(text):
    """{name: (ports, default params, body lines)} for every .subckt in text, continuations joined."""
    lines, out, cur = [], {}, None
    for raw in text.split("\n"):
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)
    for line in lines:
        s = line.split("$")[0].strip()
        if not s or s.startswith("*"):
            continue
        w = s.split()
        if w[0].lower() == ".subckt":
            ports = [x for x in w[2:] if "=" not in x]
            params = dict(x.split("=", 1) for x in w[2:] if "=" in x)
            cur = w[1]
            out[cur] = (ports, params, [])
        elif w[0].lower() == ".ends":
            cur = None
        elif cur:
            out[cur][2].append(s)
    return out


def evaluate(expr, params):
    expr = expr.strip().strip("{}")
    try:
        return spice_number(expr)
    except Stop:
        pass
    env = {k: spice_number(v) if isinstance(v, str) else v for k, v in params.items()}
    try:
        return float(eval(expr, {"__builtins__": {}}, env))
    except Exception as exc:
        raise Stop(f"cannot evaluate {expr!r} with {params}: {exc}")


def devices(lib, cell, path, params, out):
    """Append (ngspice name, nfin, L) for every N device under instance path of cell."""
    if cell not in lib:
        raise Stop(f"cell {cell} is not in the netlist")
    ports, defaults, body = lib[cell]
    env = dict(defaults)
    env.update(params)
    for s in body:
        w = s.split()
        name = w[0].lower()
        if name.startswith("x"):
            pos = [x for x in w[1:] if "=" not in x]
            sub = pos[-1]
            if sub.upper().endswith("_ASAP7_75T_R"):
                continue
            kv = {k: evaluate(v, env) for k, v in (x.split("=", 1) for x in w[1:] if "=" in x)}
            devices(lib, sub, path + [name], kv, out)
        elif name.startswith("n"):
            kv = dict(x.split("=", 1) for x in w[1:] if "=" in x)
            if "nfin" not in kv or "l" not in kv:
                raise Stop(f"{cell}: device {w[0]} has no nfin or l")
            out.append(("n." + ".".join(path + [name]), evaluate(kv["nfin"], env),
                        evaluate(kv["l"], env)))
        elif name.startswith("m"):
            raise Stop(f"{cell}: device {w[0]} is not a BSIM-CMG instance (N...)")


def draws(devs, k):
    """delvtrand (V) of every device for seed k (0: the nominal circuit)."""
    if k == 0:
        return np.zeros(len(devs))
    rng = np.random.default_rng(SEED0 + k)
    sig = np.array([SIGMA_A / np.sqrt(nfin * l / 20e-9) * on for _, nfin, l, on in devs])
    return rng.standard_normal(len(devs)) * sig


def owned(devs, part):
    """For each device, whether the part's deck holds it (the bias block is in both)."""
    cells = {"tdc": ("n.xbias.", "n.xtdc."), "pfd": ("n.xbias.", "n.xpfd.", "n.xpump.")}[part]
    return [d[0].startswith(cells) for d in devs]


def tstop_of(last, part="tdc"):
    """A case's stop time: AFTER past cycle last's reference edge (tdc), or the end of its idle
    stretch (pfd)."""
    return T0 + last * T + (AFTER if part == "tdc" else IDLE[1]) + 0.05e-9


def deck(cfg, devs, cases, nodeset=None, part="tdc"):
    """The deck of one part (tdc, pfd): every case (name, seed, centre e, last cycle), or (cases
    None) the part's nominal operating point written to op0_PART.raw."""
    vdd = cfg["vdd"]
    ncyc = max([c[3] for c in cases or []] + [LAST]) + 1
    comb = [T0 + k * T + c for k in range(ncyc)
            for c in np.arange(COMB[0], COMB[1] + COMB[2] / 2, COMB[2])]
    comb_s = " ".join(f"{t:.6e} 0" for t in comb)
    lines = [f"* offset bench, part {part}, corner {cfg['corner']}: {len(cases or [])} cases, "
             f"{sum(map(bool, owned(devs, part)))} devices with delvtrand",
             f".include {cfg['header']}", f".include {cfg['netlist']}",
             f".include {ROOT}/analog/idl_tdc.sp",
             f".param t0={T0:.6e} e0={E0:.6e} edel={DE:.6e} edel2={-DE:.6e} divhi={DIVHI:.6e}",
             f".lib {ROOT}/bench/offset.sp common", f".lib {ROOT}/bench/offset.sp {part}",
             f".options {METHOD} chgtol={CHGTOL}"]
    if part == "tdc":
        lines += ["* breakpoints only (no signal): the step restarts small where the gate's reset and",
                  "* the comparator regenerate, so the largest step elsewhere can be TMAX",
                  f"Vcomb comb 0 pwl(0 0 {comb_s})", "Rcomb comb 0 1meg"]
    if nodeset:
        items = [f"v({n})={v:.6g}" for n, v in nodeset]
        lines += [("* the nominal operating point (first run) as a guess\n.nodeset " if i == 0 else "+ ")
                  + " ".join(items[i:i + 6]) for i in range(0, len(items), 6)]
    lines += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames"]
    if cases is None:
        lines += ["tran 1p 2p 0 1p", "set filetype=ascii", f"write op0_{part}.raw", "quit", ".endc", ".end"]
        return "\n".join(lines) + "\n"
    mine = owned(devs, part)
    for name, k, e, last in cases:
        tstop = tstop_of(last, part)
        d = draws(devs, k)
        lines.append(f"echo case {name}")
        # the PFD needs no start: its cycle 0 is measured, at the centre - DE as the even cycles
        start = T0 + E0 if part == "tdc" else T0 + e - DE
        for src, at in (("vdiv0", start), ("vdiv1", T0 + T + e + DE), ("vdiv2", T0 + 2 * T + e - DE)):
            period = 1.0 if src == "vdiv0" else 2 * T
            lines.append(f"alter @{src}[pulse] = [ 0 {vdd} {at:.6e} 20p 20p {DIVHI - 20e-12:.6e} {period:.6e} ]")
        lines += [f"alter @{n}[delvtrand] = {v:.6e}" for (n, _, _, _), v, own in zip(devs, d, mine) if own]
        # a case that stops short ("timestep too small") is run again at the next smaller
        # largest step; each retry is logged and counted
        lines += [f"tran 1p {tstop:.6e} 0 {cfg['tmax']}",
                  "let reached_end = time[length(time) - 1]"]
        for tm in RETRY:
            lines += [f"if reached_end < {tstop * (1 - 1e-6):.6e}", f"echo retry_{name} {tm}",
                      "destroy all", f"tran 1p {tstop:.6e} 0 {tm}",
                      "let reached_end = time[length(time) - 1]", "end"]
        lines += [f"echo reached_end_{name} $&reached_end",
                  f"wrdata {part}_{name}.dat {VECS[part]}",
                  "destroy all"]
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def run(cfg, name, text):
    dpath = os.path.join(cfg["dir"], name + ".sp")
    with open(dpath, "w") as fh:
        fh.write(text)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    r = subprocess.run(["ngspice", "-b", dpath], cwd=cfg["dir"], capture_output=True, text=True)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    sys.stderr.write(f"offset: {name}: {after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime:.0f} s of CPU\n")
    log = r.stdout + r.stderr
    with open(os.path.join(cfg["dir"], name + ".log"), "w") as fh:
        fh.write(log)
    # "timestep too small" ends one transient; the deck retries it at a smaller step and every
    # case's end is checked by the caller, so only other errors stop here
    if r.returncode != 0 or re.search(r"(?mi)^error|fatal", log):
        raise Stop(f"ngspice exit {r.returncode} or an error (see {name}.log)")
    if re.search(r"(?mi)unknown parameter|no such (device|parameter)|could not find|not found", log):
        raise Stop(f"an alter or a vector did not apply (see {name}.log)")
    return log


def check_ends(log, deckname, cases, part="tdc"):
    """Every case of a deck reached its stop time; the retries (case, step) it logged."""
    for name, k, e, last, nwin in cases:
        got = re.findall(rf"(?m)^reached_end_{name}\s+(\S+)", log)
        if not got or float(got[-1]) < tstop_of(last, part) * (1 - 1e-6):
            raise Stop(f"case {name} did not reach {tstop_of(last, part):.4e} s (see {deckname}.log)")
    got = re.findall(r"(?m)^retry_(\S+)\s+(\S+)", log)
    for name, tm in got:
        sys.stderr.write(f"offset: {deckname}: case {name} stopped short and was run again at a {tm} step\n")
    return got


def raw_point(path):
    """Node voltages at the first point of an ASCII raw file (the operating point)."""
    text = open(path).read()
    names = re.findall(r"(?m)^\s*\d+\s+(\S+)\s+\S+\s*$", text.split("Values:")[0].split("Variables:")[-1])
    vals = text.split("Values:")[1].split()
    # first point: index, then one value per variable (time first)
    pt = [float(x) for x in vals[1:1 + len(names)]]
    out = []
    for n, v in zip(names, pt):
        m = re.fullmatch(r"v\((.+)\)", n) or re.fullmatch(r"([^()#%]+)", n)
        if m and "#" not in n and "%" not in n and n.lower() != "time":
            out.append((m.group(1), v))
    return out


crossings = measure.crossings


def load(cfg, part, name, last, keep=False):
    """A case's waveforms (time first), checked to reach cycle last's stop time where last is
    given (every case's end is also checked on its deck's log)."""
    path = os.path.join(cfg["dir"], f"{part}_{name}.dat")
    if not os.path.exists(path):
        raise Stop(f"case {part} {name}: no waveform written (see offset_{part}.log)")
    d = np.loadtxt(path, skiprows=1)
    if not keep:
        os.remove(path)
    if last is not None and d[-1, 0] < tstop_of(last, part) * (1 - 1e-6):
        raise Stop(f"case {part} {name}: stopped at {d[-1, 0]:.4e} s before {tstop_of(last, part):.4e} s")
    return d


def edges(cfg, name, t, wave, k):
    """Window k (from AFTER past cycle k-1's reference edge to AFTER past cycle k's), its mask,
    and the rising edges of each wave inside it, one each."""
    a = T0 + (k - 1) * T + AFTER
    b = a + T
    out = []
    for x in wave:
        c = crossings(t, x, cfg["vdd"] / 2)
        c = c[(c > a) & (c < b)]
        if len(c) != 1:
            raise Stop(f"case {name}, cycle {k}: {len(c)} rising edges of a clock in the window")
        out.append(c[0])
    return a, b, (t >= a) & (t <= b), out


def measure_tdc(cfg, name, last, nwin):
    """The integrator's charge in the windows of cycles last - nwin + 1 to last, each holding its
    cycle's pulse, the comparator's kicks and one cycle of vint's leak. None when the loop had not
    reached its limit cycle (the windows' bits not 0 and 1 in turn)."""
    d = load(cfg, "tdc", name, last)
    t = d[:, 0]
    ref, div, c1a, c2a, vint, vcm, sel = (d[:, i] for i in range(1, 8))
    cyc = []
    for k in range(last - nwin + 1, last + 1):
        a, b, w, (r, dv, c1, c2) = edges(cfg, name, t, (ref, div, c1a, c2a), k)
        va, vb = np.interp(a, t, vint), np.interp(b, t, vint)
        cyc.append({"bit": int(np.interp(r + 0.2e-9, t, sel) > cfg["vdd"] / 2), "e": dv - r,
                    "dd": c2 - c1, "dv": vb - va, "dev": float(np.max(np.abs(vint[w] - vcm[w]))),
                    "hold": 0.5 * (va + vb) - float(np.interp(a, t, vcm))})
    bits = [c["bit"] for c in cyc]
    if any(bits[i] == bits[i + 1] for i in range(len(bits) - 1)):
        return None
    one = [c for c in cyc if c["bit"] == 1]
    zero = [c for c in cyc if c["bit"] == 0]
    m = lambda lst, key: float(np.mean([c[key] for c in lst]))
    dv1, dv0, dd1, dd0, e1, e0 = (m(one, "dv"), m(zero, "dv"), m(one, "dd"), m(zero, "dd"),
                                  m(one, "e"), m(zero, "e"))
    slope = (dv0 - dv1) / (dd0 - dd1)            # V per second of e
    if not (dd0 > 0 > dd1) or slope <= 0:
        raise Stop(f"case {name}: dd0 {dd0*1e12:.2f} ps, dd1 {dd1*1e12:.2f} ps, slope {slope:.3e} V/s")
    # repeatability (cases with two windows of each bit): the larger difference, as e
    rep = None
    if len(one) > 1 and len(zero) > 1:
        rep = max(abs(zero[0]["dv"] - zero[1]["dv"]), abs(one[0]["dv"] - one[1]["dv"])) / slope
    return {"e": m(cyc, "e"), "dv1": dv1, "dv0": dv0, "dd": dd0 - dd1, "mean": 0.5 * (dv1 + dv0),
            "slope": slope, "tau": 0.5 * ((dd0 - e0) - (dd1 - e1)), "rep": rep, "bits": bits,
            "dev": max(c["dev"] for c in cyc), "vcm": float(np.interp(T0, t, vcm)),
            "hold": float(np.mean([c["hold"] for c in cyc])), "last": last}


def measure_pfd(cfg, name, first, keep=False):
    """The pump's pulse charge in cycles first and first + 1 (e = centre -+ DE) and the zero of the
    line through them."""
    d = load(cfg, "pfd", name, None, keep)
    t = d[:, 0]
    ref, div, ipump = d[:, 1], d[:, 2], d[:, 3]
    pts = []
    for k in (first, first + 1):
        edge = []
        for x in (ref, div):
            c = crossings(t, x, cfg["vdd"] / 2)
            c = c[np.abs(c - (T0 + k * T)) < 0.3e-9]
            if len(c) != 1:
                raise Stop(f"case {name}, cycle {k}: {len(c)} rising edges of a clock near the reference edge")
            edge.append(c[0])
        r, dv = edge
        # its current from PULSE[0] before to PULSE[1] after the edge, less its idle current
        # (leakage, which the DAC takes like any DC current and which makes no spur) read later in
        # the same cycle
        w = (t >= r - PULSE[0]) & (t <= r + PULSE[1])
        idle = (t >= r + IDLE[0]) & (t <= r + IDLE[1])
        if np.count_nonzero(idle) < 3:
            raise Stop(f"case {name}, cycle {k}: too few points in the pump's idle stretch")
        i_idle = np.trapezoid(ipump[idle], t[idle]) / (t[idle][-1] - t[idle][0])
        pts.append((dv - r, np.trapezoid(ipump[w], t[w]) - i_idle * (t[w][-1] - t[w][0]), i_idle))
    (ea, qa, ia), (eb, qb, ib) = pts
    slope = (qb - qa) / (eb - ea)
    if slope <= 0:
        raise Stop(f"case {name}: the pump's charge falls with e ({qa*1e15:+.3f} fC at {ea*1e12:+.2f} ps, "
                   f"{qb*1e15:+.3f} fC at {eb*1e12:+.2f} ps)")
    return {"zero": ea - qa / slope, "slope": slope, "q": 0.5 * (qa + qb), "e": 0.5 * (ea + eb),
            "idle": 0.5 * (ia + ib)}


def seed_statistics(offs, pz):
    """Mean, sigma and |mean| + 3 sigma over the seeds of the TDC's zero, of the PFD's zero and of
    Delta, the TDC's zero less the PFD's, seed by seed."""
    offs, pz = np.asarray(offs, dtype=float), np.asarray(pz, dtype=float)
    if offs.shape != pz.shape:
        raise Stop(f"{offs.size} TDC zeros against {pz.size} PFD zeros")
    return measure.three_sigma(offs), measure.three_sigma(pz), measure.three_sigma(offs - pz)


def main():
    missing = [k for k in ENV if not os.environ.get(k)]
    if missing:
        raise Stop("not run under sign-off: missing " + ", ".join(missing))
    sdir = os.environ["SIGNOFF_DIR"]
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    ntext = open(netlist).read()
    vdd = vdd_of(header)
    # A study (environment OFFSET_STUDY, by hand only, never in sign-off) prints its figures
    # under study_ names, so no row can read them:
    #   cp_only   mismatch only in idl_tdc_cp and idl_bias: the integrator's share
    #   no_cp     mismatch everywhere but idl_tdc_cp and idl_bias: the timing path's share
    # (the studies vcm_held and servo of doc/runs/offset.md replaced parts of the first design's
    # vcm divider, which the design no longer has)
    #   no_sa     mismatch everywhere but the comparator: the comparator's share
    study = os.environ.get("OFFSET_STUDY", "")
    if study not in ("", "cp_only", "no_cp", "no_sa"):
        raise Stop(f"unknown OFFSET_STUDY {study!r}")
    pre = f"study_{study}_" if study else ""
    lib = subckts(ntext)
    for c in CELLS:
        if c not in lib:
            raise Stop(f"cell {c} is not in $SIGNOFF_NETLIST")
    lib.update(subckts(open(os.path.join(ROOT, "analog", "idl_tdc.sp")).read()))
    # the draws' order: the bias and the TDC first (their draws stay those of the forced-bit
    # bench), then the PFD and the pump
    devs = []
    devices(lib, "idl_bias", ["xbias"], {}, devs)
    devices(lib, "idl_tdc", ["xtdc"], {}, devs)
    devices(lib, "idl_pfd", ["xpfd"], {}, devs)
    devices(lib, "idl_pump", ["xpump"], {"nu": NU}, devs)
    if study in ("cp_only", "no_cp"):
        cp = lambda n: n.startswith(("n.xbias.", "n.xtdc.xcp."))
        devs = [d + (cp(d[0]) == (study == "cp_only"),) for d in devs]
    elif study == "no_sa":
        devs = [d + (not d[0].startswith("n.xtdc.xsa."),) for d in devs]
    else:
        devs = [d + (True,) for d in devs]
    cfg = {"corner": os.environ["SIGNOFF_CORNER"], "dir": sdir, "header": header,
           "netlist": netlist, "vdd": vdd, "tmax": TMAX}
    with open(os.path.join(sdir, "offset_devices.csv"), "w") as fh:
        fh.write("device,nfin,l_m,sigma_v\n")
        for n, nfin, l, _ in devs:
            fh.write(f"{n},{nfin:g},{l:g},{SIGMA_A / np.sqrt(nfin * l / 20e-9):.5f}\n")

    # 1. each part's nominal operating point, for its main run's .nodeset
    nodesets = {}
    for part in ("tdc", "pfd"):
        run(cfg, f"offset_op_{part}", deck(cfg, devs, None, part=part))
        nodesets[part] = raw_point(os.path.join(sdir, f"op0_{part}.raw"))
        if len(nodesets[part]) < 50:
            raise Stop(f"op0_{part}.raw: only {len(nodesets[part])} node voltages read")

    # 2. the TDC: every case in one process; a case whose loop had not reached its limit cycle by
    # LAST runs again to LAST_LONG in a second process
    cases = [("nom_m", 0, -DC, LAST, 2), ("nom_0", 0, 0.0, LAST + 2, NWIN_REPEAT),
             ("nom_p", 0, DC, LAST, 2)] + \
            [(f"s{k:02d}", k, 0.0, LAST, 2) for k in range(1, SEEDS + 1)]
    res, retries, longer = {}, [], []
    todo = cases
    for attempt in (0, 1):
        deckname = "offset_tdc" + ("_long" if attempt else "")
        sys.stderr.write(f"offset: {sum(owned(devs, 'tdc'))} devices, {len(todo)} cases, {deckname}\n")
        log = run(cfg, deckname, deck(cfg, devs, [c[:4] for c in todo], nodesets["tdc"], "tdc"))
        retries += check_ends(log, deckname, todo)
        for name, k, e, last, nwin in todo:
            o = measure_tdc(cfg, name, last, nwin)
            if o is None and attempt == 1:
                raise Stop(f"case {name}: the loop had not reached its limit cycle by cycle {last}")
            if o is None:
                longer.append(name)
                sys.stderr.write(f"offset: case {name}: no limit cycle by cycle {last}, run again to {LAST_LONG}\n")
            else:
                res[name] = o
        todo = [(n, k, e, last + LAST_LONG - LAST, nwin) for n, k, e, last, nwin in cases if n in longer]
        if not todo:
            break

    # 3. the PFD and the pump: cycles 0 and 1 of every seed and of the nominal circuit, whose
    # cycles 2 and 3 give the repeat figure
    pcases = [("nom_0", 0, 0.0, 3)] + [(f"s{k:02d}", k, 0.0, 1) for k in range(1, SEEDS + 1)]
    log = run(cfg, "offset_pfd", deck(cfg, devs, pcases, nodesets["pfd"], "pfd"))
    retries += check_ends(log, "offset_pfd", [c + (2,) for c in pcases], "pfd")
    prepeat = measure_pfd(cfg, "nom_0", 2, keep=True)["zero"]
    pfd = {name: measure_pfd(cfg, name, 0) for name, _, _, _ in pcases}
    prepeat = abs(prepeat - pfd["nom_0"]["zero"])

    ps = 1e12
    nm, n0, npl = res["nom_m"], res["nom_0"], res["nom_p"]
    slope_meas = (npl["mean"] - nm["mean"]) / (npl["e"] - nm["e"])
    if slope_meas <= 0:
        raise Stop(f"the mean charge falls with e (measured slope {slope_meas:.3e} V/s)")
    # The gate's pulses are longer than the edge differences by a part common to both states
    # (idl_tdc_cp: each switch's drain charge joins the pulse), so (Q0 - Q1) / (dd0 - dd1)
    # overstates the slope. That part (ext, in seconds of e) is read from the nominal circuit's
    # measured slope and added to each case's dd0 - dd1, which also holds the windows' 2 DE.
    ext = 0.5 * ((n0["dv0"] - n0["dv1"]) / slope_meas - n0["dd"])
    ratio = n0["slope"] / slope_meas
    for o in res.values():
        o["offset"] = o["e"] - o["mean"] / ((o["dv0"] - o["dv1"]) / (o["dd"] + 2 * ext))
    names = [f"s{k:02d}" for k in range(1, SEEDS + 1)]
    offs = np.array([res[n]["offset"] for n in names])
    pz = np.array([pfd[n]["zero"] for n in names])
    vcms = np.array([res[n]["vcm"] for n in names])
    holds = np.array([res[n]["hold"] for n in names])
    # the pump's charge per cycle at each seed's TDC zero, where the integral path holds e: a DC
    # current into vr that the DAC takes back, shown as that current
    i_held = np.array([pfd[n]["slope"] * (res[n]["offset"] - pfd[n]["zero"]) / T for n in names])

    # Which devices carry each zero: each device's draws over the seeds (in sigmas) against the
    # seeds' zeros, a straight-line slope (ps per sigma) and its correlation. A diagnosis for the
    # log only: with 30 seeds and a hundred or more devices a correlation of about 0.5 arises by
    # chance, so only the devices far above that, and the same at every corner, mean anything.
    z = np.array([draws(devs, k) for k in range(1, SEEDS + 1)])
    sig = np.array([SIGMA_A / np.sqrt(nfin * l / 20e-9) for _, nfin, l, _ in devs])
    z = z / sig
    for label, values, part in (("TDC zero", offs, "tdc"), ("pump zero", pz, "pfd")):
        sens = []
        for i, ((n, _, _, on), own) in enumerate(zip(devs, owned(devs, part))):
            if on and own and np.std(z[:, i]) > 0:
                r = float(np.corrcoef(z[:, i], values)[0, 1])
                b = float(np.polyfit(z[:, i], values, 1)[0])
                sens.append((abs(r), r, b, n))
        for _, r, b, n in sorted(sens, reverse=True)[:8]:
            sys.stderr.write(f"offset: sensitivity of the {label}, {n}: {b * ps:+.2f} ps per sigma, r = {r:+.2f}\n")
    for name in res:
        o, p = res[name], pfd.get(name)
        sys.stderr.write(f"offset: {name}: bits {''.join(map(str, o['bits']))} to cycle {o['last']}, "
                         f"e {o['e']*ps:+.2f} ps, Q1 {o['dv1']*CINT*1e15:+.4f} fC, "
                         f"Q0 {o['dv0']*CINT*1e15:+.4f} fC, tau {o['tau']*ps:.2f} ps, "
                         f"offset {o['offset']*ps:+.2f} ps, "
                         + (f"repeat {o['rep']*ps:.2f} ps, " if o["rep"] is not None else "") +
                         f"vcm {o['vcm']*1e3:.0f} mV, vint held at vcm {o['hold']*1e3:+.1f} mV, "
                         f"|vint-vcm| {o['dev']*1e3:.0f} mV"
                         + (f"; pump {p['q']*1e15:+.3f} fC at {p['e']*ps:+.2f} ps, slope "
                            f"{p['slope']*1e3:.3f} fC/ps, idle {p['idle']*1e9:+.2f} nA, pump zero "
                            f"{p['zero']*ps:+.2f} ps" if p else "") + "\n")
    (mean, sigma, three), (pmean, psigma, pthree), (dmean, dsigma, dthree) = seed_statistics(offs, pz)
    print(f"{pre}offset_3sigma_ps = {three * ps:.3f}")
    print(f"{pre}offset_mean_ps = {mean * ps:.3f}")
    print(f"{pre}offset_sigma_ps = {sigma * ps:.3f}")
    print(f"{pre}offset_nominal_ps = {n0['offset'] * ps:.3f}")
    print(f"{pre}pfd_zero_3sigma_ps = {pthree * ps:.3f}")
    print(f"{pre}pfd_zero_mean_ps = {pmean * ps:.3f}")
    print(f"{pre}pfd_zero_sigma_ps = {psigma * ps:.3f}")
    print(f"{pre}pfd_zero_nominal_ps = {pfd['nom_0']['zero'] * ps:.3f}")
    print(f"{pre}delta_3sigma_ps = {dthree * ps:.3f}")
    print(f"{pre}delta_mean_ps = {dmean * ps:.3f}")
    print(f"{pre}delta_sigma_ps = {dsigma * ps:.3f}")
    print(f"{pre}pfd_repeat_ps = {prepeat * ps:.3f}")
    print(f"{pre}pump_slope_nominal_fc_per_ps = {pfd['nom_0']['slope'] * 1e3:.4f}")
    print(f"{pre}pump_current_held_max_ua = {float(np.max(np.abs(i_held))) * 1e6:.3f}")
    print(f"{pre}slope_ratio = {ratio:.4f}")
    print(f"{pre}pulse_extension_ps = {ext * ps:.2f}")
    print(f"{pre}tau_ps = {n0['tau'] * ps:.2f}")
    print(f"{pre}repeat_max_ps = {max(o['rep'] for o in res.values() if o['rep'] is not None) * ps:.3f}")
    print(f"{pre}vint_dev_max_mv = {max(o['dev'] for o in res.values()) * 1e3:.1f}")
    print(f"{pre}vint_hold_nominal_mv = {n0['hold'] * 1e3:.1f}")
    print(f"{pre}vint_hold_sigma_mv = {float(np.std(holds, ddof=1)) * 1e3:.1f}")
    print(f"{pre}vcm_nominal_mv = {n0['vcm'] * 1e3:.1f}")
    print(f"{pre}vcm_sigma_mv = {float(np.std(vcms, ddof=1)) * 1e3:.1f}")
    for k in range(1, SEEDS + 1):
        print(f"{pre}offset_s{k:02d}_ps = {offs[k - 1] * ps:.3f}")
    for k in range(1, SEEDS + 1):
        print(f"{pre}pfd_zero_s{k:02d}_ps = {pz[k - 1] * ps:.3f}")
    print(f"longer = {len(longer)}")
    print(f"retries = {len(retries)}")
    print(f"cpu_seconds = {cpu_seconds():.0f}")


if __name__ == "__main__":
    try:
        main()
    except (Stop, measure.MeasureError) as exc:
        sys.stderr.write("offset: " + str(exc) + "\n")
        sys.exit(1)
