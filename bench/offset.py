#!/usr/bin/env python3
"""Offset bench `offset`: the 3-sigma input offset of the delta-sigma TDC under threshold mismatch
("InuDriftLock: design review of the plan", R2 and R9; "InuDriftLock: architecture and budgets",
section Budgets).

Mismatch: every BSIM-CMG device of the TDC's leaves (idl_tdc_delay, six idl_mux2, idl_tdc_gate,
idl_tdc_cp, idl_strongarm) and of the bias block that feeds its pump (vbp, vbn) gets a
threshold offset `delvtrand` drawn from a normal law with sigma = 27 mV / sqrt(nfin * L / 20 nm),
by this script, from a fixed seed, one draw per device instance (every instance of a leaf its own).
The bench's own drivers (inverters, the iref mirror) get none.

One ngspice process runs every case (a first, short one finds the nominal operating point, whose
node voltages become .nodeset guesses: from them each case's operating point takes about 50
Newton iterations instead of about 1,500 of gmin stepping). For each case the .control block sets
every device's delvtrand with `alter` and runs the transient from the case's own operating
point, where idl_tdc_cp's 10 Mohm puts vint at vcm. Cases: the nominal circuit (no mismatch) at
e = -DE, 0, +DE, then SEEDS seeds at e = 0, where e = t(div) - t(ref) at the TDC's pins
(measured, not assumed).

The TDC's bit is forced through its select latch (the forced-bit copy of analog/idl_tdc.sp that
this script writes: the latch's data input is a bench pin, the comparator's output is left on its
load) to 1, 0, 1, 0, 1 in successive reference cycles. Cycle 0 (bit 1) settles the start. The
integrator's charge is read over windows of one reference period that run from AFTER past one
reference edge to AFTER past the next (vint sampled while nothing moves it but its leak), so
window k holds cycle k's pulse, the comparator's two kicks and one period of leak, Q = Cint x dV
(Cint nominal, for the printout only: the offset is a ratio and Cint cancels). A case measures
NWIN = 2 windows (bit 0, then bit 1); nom_0 measures NWIN_REPEAT = 4 (0, 1, 0, 1) for the repeat
figure. With the bit 1 (ref delayed by tau) the gate makes a DN pulse of about tau - e, with the
bit 0 an UP pulse of about tau + e, so

    offset = e - ((Q1 + Q0) / 2) / slope,   slope = (Q0 - Q1) / (dd0 - dd1) / ratio

where dd is the edge difference c2a - c1a at the gate's inputs in each state (dd0 - dd1 = 2 tau as
the gate sees it): the slope is from Q0 - Q1 over 2 tau, per case, with tau measured in the same
run, divided by `ratio`, the nominal circuit's (Q0 - Q1) / (dd0 - dd1) over its slope measured
directly, d((Q1 + Q0) / 2) / de from the nominal cases at e = -DE and +DE. The ratio is about 1.1
to 1.2: the pulses are longer than the edge differences by a part common to both states (it adds
to tau, not to the zero), so the plain Q0 - Q1 over 2 tau would understate every offset.

Cost (design review of the first loop, L7; docs/notes/offset-bench-cost.md): the time goes with
the edges, so a case runs only the settling cycle and its two windows (2.6 periods), div falls
with ref (its high time that of 8 ring cycles at 4 GHz, so one falling-edge event a cycle), the
largest step is TMAX where nothing switches, with breakpoints (COMB) where the gate's reset and
the comparator regenerate, and the drivers are plain transistors without the kit cell's
parasitics. A case that stops short is run again at 10 ps, then 5 ps.

The PFD and the pump are not in this bench: they add 95 devices to the 230 here (325 in all) and
the time goes with the device count, so their own zero shift per seed is not printed (it was asked
for only if cheap); an inverter of INVx2's devices on each clock stands in for the PFD's clock
inputs as a load.

Prints (name = number): offset_3sigma_ps = |mean| + 3 sigma of the 30 seeds' offsets (sigma the
sample standard deviation, about the mean), offset_mean_ps, offset_sigma_ps, offset_nominal_ps,
slope_ratio, tau_ps, repeat_max_ps (nom_0's two windows of each bit, the larger difference, as
e), vint_dev_max_mv,
vcm_nominal_mv, vcm_sigma_mv (vcm's spread over the seeds), per seed offset_sNN_ps, retries (cases
run again at a smaller step) and cpu_seconds (this process and its children, user + system).
"""
import os
import re
from runcost import cpu_seconds
import subprocess
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
T = 4e-9            # reference period
T0 = 0.5e-9         # ref's first rising edge at its source
DIVHI = 2.0e-9      # div's high time (8 ring cycles at 4 GHz): div falls with ref
BITS = (1, 0, 1, 0, 1)  # the forced bit in each cycle (cycle 0 settles the start)
NWIN = 2            # windows measured in each case: the bit-0 and the bit-1 pulse
NWIN_REPEAT = 4     # nom_0 measures four, for the repeat figure
AFTER = 0.8e-9      # vint is sampled this long after each reference edge (the pulse, the
                    # comparator and its kick are over; only vint's leak moves it until the next edge)
BITF_AT = 1.5e-9    # the forced bit changes this long after the reference edge (latch closed)
DE = 5e-12          # the nominal slope check: e = -DE and +DE
SEEDS = 30          # mismatch seeds
SEED0 = 20261220    # fixed: seed k draws from numpy's default_rng(SEED0 + k)
SIGMA_A = 27e-3     # V: sigma = SIGMA_A / sqrt(nfin * L / 20 nm)
TMAX = "50p"        # largest time step where nothing switches
COMB = (100e-12, 400e-12, 20e-12)  # breakpoints from 100 to 400 ps after each reference edge,
                    # 20 ps apart: the step restarts small there (the gate's reset, the comparator)
RETRY = ("10p", "5p")  # largest steps for a case that stopped short at TMAX
CHGTOL = "1e-17"    # charge tolerance at node scale (tooling notes, the time step on ASAP7)
CINT = 30e-15       # idl_tdc_cp's Cint, nominal, for printing charges
METHOD = "method=trap"
CELLS = ("idl_bias", "idl_tdc_delay", "idl_mux2", "idl_tdc_gate",
         "idl_tdc_cp", "idl_strongarm")
ENV = ("SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST")


class Stop(Exception):
    pass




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


def forced_tdc():
    """analog/idl_tdc.sp as idl_tdc_forced: the select latch's data input from a new port bitf."""
    text = open(os.path.join(ROOT, "analog", "idl_tdc.sp")).read()
    head = re.search(r"(?mi)^\.subckt\s+idl_tdc\s+(.*)$", text)
    latch = re.search(r"(?mi)^(Xsel\s+\S+\s+\S+\s+)bit(\s+sel\s+any\s+sel\s+idl_mux2\s*)$", text)
    if not head or not latch or not re.search(r"(?m)\bbit\b", head.group(1)):
        raise Stop("analog/idl_tdc.sp: no .subckt idl_tdc with port bit, or no line "
                   "'Xsel VDD VSS bit sel any sel idl_mux2' (the select latch) to force")
    text = text.replace(latch.group(0), latch.group(1) + "bitf" + latch.group(2))
    text = text.replace(head.group(0), ".subckt idl_tdc_forced " + head.group(1).strip() + " bitf")
    text = re.sub(r"(?mi)^\.ends\s+idl_tdc\s*$", ".ends idl_tdc_forced", text)
    return ("* Written by bench/offset.py from analog/idl_tdc.sp: the select latch's data input\n"
            "* is the port bitf (the forced bit); nothing else differs.\n" + text)


def draws(devs, k):
    """delvtrand (V) of every device for seed k (0: the nominal circuit)."""
    if k == 0:
        return np.zeros(len(devs))
    rng = np.random.default_rng(SEED0 + k)
    sig = np.array([SIGMA_A / np.sqrt(nfin * l / 20e-9) * on for _, nfin, l, on in devs])
    return rng.standard_normal(len(devs)) * sig


def tstop_of(nwin):
    """A case's stop time: cycle 0 settles, then nwin windows from AFTER past one edge to AFTER
    past the next."""
    return T0 + nwin * T + AFTER + 0.05e-9


def deck(cfg, devs, cases, nodeset=None):
    """The deck: every case (name, seed, e, windows), or (cases None) the nominal operating point
    written to op0.raw."""
    vdd = cfg["vdd"]
    pwl = [(0.0, BITS[0])]
    for k in range(1, len(BITS)):
        t = T0 + (k - 1) * T + BITF_AT      # ref and div still high: the latch is closed
        pwl += [(t, BITS[k - 1]), (t + 20e-12, BITS[k])]
    pwl_s = " ".join(f"{t:.6e} {b * vdd:.4f}" for t, b in pwl)
    comb = [T0 + k * T + c for k in range(len(BITS))
            for c in np.arange(COMB[0], COMB[1] + COMB[2] / 2, COMB[2])]
    comb_s = " ".join(f"{t:.6e} 0" for t in comb)
    lines = [f"* offset bench, corner {cfg['corner']}: {len(cases or [])} cases, {len(devs)} devices with delvtrand",
             f".include {cfg['header']}", f".include {cfg['netlist']}",
             f".include {cfg['forced']}",
             f".param t0={T0:.6e} edel=0 divhi={DIVHI:.6e}",
             f".include {ROOT}/bench/offset.sp",
             f"Vbitf bitfs 0 pwl({pwl_s})",
             "* breakpoints only (no signal): the step restarts small where the gate's reset and the",
             "* comparator regenerate, so the largest step elsewhere can be TMAX",
             f"Vcomb comb 0 pwl(0 0 {comb_s})", "Rcomb comb 0 1meg",
             f".options {METHOD} chgtol={CHGTOL}"]
    if nodeset:
        items = [f"v({n})={v:.6g}" for n, v in nodeset]
        lines += [("* the nominal operating point (first run) as a guess\n.nodeset " if i == 0 else "+ ")
                  + " ".join(items[i:i + 6]) for i in range(0, len(items), 6)]
    lines += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames"]
    if cases is None:
        lines += ["tran 1p 2p 0 1p", "set filetype=ascii", "write op0.raw", "quit", ".endc", ".end"]
        return "\n".join(lines) + "\n"
    vecs = "v(ref) v(div) v(xtdc.c1a) v(xtdc.c2a) v(xtdc.vint) v(xtdc.vcm) v(xtdc.sel)"
    for name, k, e, nwin in cases:
        tstop = tstop_of(nwin)
        d = draws(devs, k)
        lines.append(f"echo case {name}")
        lines.append(f"alter @vdiv[pulse] = [ 0 {vdd} {T0 + e:.6e} 20p 20p {DIVHI - 20e-12:.6e} {T:.6e} ]")
        lines += [f"alter @{n}[delvtrand] = {v:.6e}" for (n, _, _, _), v in zip(devs, d)]
        # a case that stops short ("timestep too small") is run again at the next smaller
        # largest step; each retry is logged and counted
        lines += [f"tran 1p {tstop:.6e} 0 {cfg['tmax']}",
                  "let reached_end = time[length(time) - 1]"]
        for tm in RETRY:
            lines += [f"if reached_end < {tstop * (1 - 1e-6):.6e}", f"echo retry_{name} {tm}",
                      "destroy all", f"tran 1p {tstop:.6e} 0 {tm}",
                      "let reached_end = time[length(time) - 1]", "end"]
        lines += [f"echo reached_end_{name} $&reached_end",
                  f"wrdata {name}.dat {vecs}",
                  "destroy all"]
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def run(cfg, name, text):
    dpath = os.path.join(cfg["dir"], name + ".sp")
    with open(dpath, "w") as fh:
        fh.write(text)
    r = subprocess.run(["ngspice", "-b", dpath], cwd=cfg["dir"], capture_output=True, text=True)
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


def crossings(t, x, th):
    i = np.where((x[:-1] < th) & (x[1:] >= th))[0]
    return t[i] + (th - x[i]) / (x[i + 1] - x[i]) * (t[i + 1] - t[i])


def measure(cfg, name, nwin):
    tstop = tstop_of(nwin)
    path = os.path.join(cfg["dir"], name + ".dat")
    if not os.path.exists(path):
        raise Stop(f"case {name}: no waveform written (see offset.log)")
    d = np.loadtxt(path, skiprows=1)
    os.remove(path)
    t = d[:, 0]
    if t[-1] < tstop * (1 - 1e-6):
        raise Stop(f"case {name}: stopped at {t[-1]:.4e} s before {tstop:.4e} s")
    ref, div, c1a, c2a, vint, vcm, sel = (d[:, i] for i in range(1, 8))
    half = cfg["vdd"] / 2
    tr, td = crossings(t, ref, half), crossings(t, div, half)
    t1, t2 = crossings(t, c1a, half), crossings(t, c2a, half)
    cyc = []
    for k in range(1, nwin + 1):
        # window k: from AFTER past cycle k-1's edge to AFTER past cycle k's, so it holds cycle
        # k's pulse, the comparator's kicks and one cycle of vint's leak
        a = T0 + (k - 1) * T + AFTER
        b = a + T
        inwin = lambda x: x[(x > a) & (x < b)]
        r, dv, c1, c2 = inwin(tr), inwin(td), inwin(t1), inwin(t2)
        if not (len(r) == len(dv) == len(c1) == len(c2) == 1):
            raise Stop(f"case {name}, cycle {k}: edges ref {len(r)}, div {len(dv)}, c1a {len(c1)}, c2a {len(c2)}")
        w = (t >= a) & (t <= b)
        va, vb = np.interp(a, t, vint), np.interp(b, t, vint)
        s = np.interp(r[0] + 0.2e-9, t, sel) > half
        if s != bool(BITS[k]):
            raise Stop(f"case {name}, cycle {k}: select latch at {int(s)}, forced {BITS[k]}")
        cyc.append({"bit": BITS[k], "e": dv[0] - r[0], "dd": c2[0] - c1[0], "dv": vb - va,
                    "dev": float(np.max(np.abs(vint[w] - vcm[w])))})
    one = [c for c in cyc if c["bit"] == 1]
    zero = [c for c in cyc if c["bit"] == 0]
    m = lambda lst, key: float(np.mean([c[key] for c in lst]))
    dv1, dv0, dd1, dd0 = m(one, "dv"), m(zero, "dv"), m(one, "dd"), m(zero, "dd")
    e = m(cyc, "e")
    slope = (dv0 - dv1) / (dd0 - dd1)            # V per second of e
    if not (dd0 > 0 > dd1) or slope <= 0:
        raise Stop(f"case {name}: dd0 {dd0*1e12:.2f} ps, dd1 {dd1*1e12:.2f} ps, slope {slope:.3e} V/s")
    # repeatability (cases with two windows of each bit): the larger difference, as e
    rep = None
    if len(one) > 1 and len(zero) > 1:
        rep = max(abs(zero[0]["dv"] - zero[1]["dv"]), abs(one[0]["dv"] - one[1]["dv"])) / slope
    return {"e": e, "dv1": dv1, "dv0": dv0, "mean": 0.5 * (dv1 + dv0), "slope": slope,
            "offset": e - 0.5 * (dv1 + dv0) / slope, "tau": 0.5 * (dd0 - dd1),
            "rep": rep, "dev": max(c["dev"] for c in cyc), "vcm": float(np.interp(T0, t, vcm))}


def main():
    missing = [k for k in ENV if not os.environ.get(k)]
    if missing:
        raise Stop("not run under sign-off: missing " + ", ".join(missing))
    sdir = os.environ["SIGNOFF_DIR"]
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    ntext = open(netlist).read()
    m = re.findall(r"(?mi)^\.param\s+vdd\s*=\s*(\S+)", open(header).read())
    vdd = float(m[-1]) if m else float(os.environ["SIGNOFF_VDD"])
    # A study (environment OFFSET_STUDY, by hand only, never in sign-off) prints its figures
    # under study_ names, so no row can read them:
    #   cp_only   mismatch only in idl_tdc_cp and idl_bias: the integrator's share
    #   no_cp     mismatch everywhere but idl_tdc_cp and idl_bias: the timing path's share
    # (the studies vcm_held and servo of docs/runs/offset.md replaced parts of the first design's
    # vcm divider, which the design no longer has)
    study = os.environ.get("OFFSET_STUDY", "")
    if study not in ("", "cp_only", "no_cp"):
        raise Stop(f"unknown OFFSET_STUDY {study!r}")
    pre = f"study_{study}_" if study else ""
    forced = forced_tdc()
    fpath = os.path.join(sdir, "idl_tdc_forced.sp")
    with open(fpath, "w") as fh:
        fh.write(forced)
    lib = subckts(ntext)
    for c in CELLS:
        if c not in lib:
            raise Stop(f"cell {c} is not in $SIGNOFF_NETLIST")
    lib.update(subckts(forced))
    devs = []
    devices(lib, "idl_bias", ["xbias"], {}, devs)
    devices(lib, "idl_tdc_forced", ["xtdc"], {}, devs)
    if study in ("cp_only", "no_cp"):
        cp = lambda n: n.startswith(("n.xbias.", "n.xtdc.xcp."))
        devs = [d + (cp(d[0]) == (study == "cp_only"),) for d in devs]
    else:
        devs = [d + (True,) for d in devs]
    cfg = {"corner": os.environ["SIGNOFF_CORNER"], "dir": sdir, "header": header,
           "netlist": netlist, "forced": fpath, "vdd": vdd, "tmax": TMAX}
    with open(os.path.join(sdir, "offset_devices.csv"), "w") as fh:
        fh.write("device,nfin,l_m,sigma_v\n")
        for n, nfin, l, _ in devs:
            fh.write(f"{n},{nfin:g},{l:g},{SIGMA_A / np.sqrt(nfin * l / 20e-9):.5f}\n")
    # 1. the nominal operating point, for the main run's .nodeset
    run(cfg, "offset_op", deck(cfg, devs, None))
    nodeset = raw_point(os.path.join(sdir, "op0.raw"))
    if len(nodeset) < 100:
        raise Stop(f"op0.raw: only {len(nodeset)} node voltages read")
    # 2. every case in one process
    cases = [("nom_m", 0, -DE, NWIN), ("nom_0", 0, 0.0, NWIN_REPEAT), ("nom_p", 0, DE, NWIN)] + \
            [(f"s{k:02d}", k, 0.0, NWIN) for k in range(1, SEEDS + 1)]
    text = deck(cfg, devs, cases, nodeset)
    sys.stderr.write(f"offset: {len(devs)} devices, {len(cases)} cases, one ngspice process\n")
    log = run(cfg, "offset_deck", text)
    retries = re.findall(r"(?m)^retry_(\S+)\s+(\S+)", log)
    for name, tm in retries:
        sys.stderr.write(f"offset: case {name} stopped short and was run again at a {tm} step\n")
    res = {}
    for name, k, e, nwin in cases:
        got = re.findall(rf"(?m)^reached_end_{name}\s+(\S+)", log)
        if not got or float(got[-1]) < tstop_of(nwin) * (1 - 1e-6):
            raise Stop(f"case {name} did not reach {tstop_of(nwin):.4e} s (see offset_deck.log)")
        res[name] = measure(cfg, name, nwin)
    ps = 1e12
    nm, n0, npl = res["nom_m"], res["nom_0"], res["nom_p"]
    slope_meas = (npl["mean"] - nm["mean"]) / (npl["e"] - nm["e"])
    if slope_meas <= 0:
        raise Stop(f"the mean charge falls with e (measured slope {slope_meas:.3e} V/s)")
    # The gate's pulses are longer than the edge differences by a part that adds to both states
    # (idl_tdc_cp: each switch's drain charge joins the pulse), so (Q0 - Q1) / (dd0 - dd1)
    # overstates the slope; each seed's slope is divided by the nominal circuit's ratio of that
    # slope to the measured one.
    ratio = n0["slope"] / slope_meas
    for o in res.values():
        o["offset"] = o["e"] - o["mean"] / (o["slope"] / ratio)
    offs = np.array([res[f"s{k:02d}"]["offset"] for k in range(1, SEEDS + 1)])
    vcms = np.array([res[f"s{k:02d}"]["vcm"] for k in range(1, SEEDS + 1)])
    # Which devices carry the offset: each device's draws over the seeds (in sigmas) against the
    # seeds' offsets, a straight-line slope (ps per sigma) and its correlation. A diagnosis for the
    # log only: with 30 seeds and 230 devices a correlation of about 0.5 arises by chance, so only
    # the devices far above that, and the same at every corner, mean anything.
    z = np.array([draws(devs, k) for k in range(1, SEEDS + 1)])
    sig = np.array([SIGMA_A / np.sqrt(nfin * l / 20e-9) for _, nfin, l, _ in devs])
    z = z / sig
    sens = []
    for i, (n, _, _, on) in enumerate(devs):
        if on and np.std(z[:, i]) > 0:
            r = float(np.corrcoef(z[:, i], offs)[0, 1])
            b = float(np.polyfit(z[:, i], offs, 1)[0])
            sens.append((abs(r), r, b, n))
    for _, r, b, n in sorted(sens, reverse=True)[:8]:
        sys.stderr.write(f"offset: sensitivity {n}: {b * ps:+.2f} ps per sigma, r = {r:+.2f}\n")
    for name in res:
        o = res[name]
        sys.stderr.write(f"offset: {name}: e {o['e']*ps:+.2f} ps, Q1 {o['dv1']*CINT*1e15:+.4f} fC, "
                         f"Q0 {o['dv0']*CINT*1e15:+.4f} fC, tau {o['tau']*ps:.2f} ps, "
                         f"offset {o['offset']*ps:+.2f} ps, "
                         + (f"repeat {o['rep']*ps:.2f} ps, " if o["rep"] is not None else "") +
                         f"vcm {o['vcm']*1e3:.0f} mV, |vint-vcm| {o['dev']*1e3:.0f} mV\n")
    mean, sigma = float(np.mean(offs)), float(np.std(offs, ddof=1))
    print(f"{pre}offset_3sigma_ps = {(abs(mean) + 3 * sigma) * ps:.3f}")
    print(f"{pre}offset_mean_ps = {mean * ps:.3f}")
    print(f"{pre}offset_sigma_ps = {sigma * ps:.3f}")
    print(f"{pre}offset_nominal_ps = {n0['offset'] * ps:.3f}")
    print(f"{pre}slope_ratio = {ratio:.4f}")
    print(f"{pre}tau_ps = {n0['tau'] * ps:.2f}")
    print(f"{pre}repeat_max_ps = {max(o['rep'] for o in res.values() if o['rep'] is not None) * ps:.3f}")
    print(f"{pre}vint_dev_max_mv = {max(o['dev'] for o in res.values()) * 1e3:.1f}")
    print(f"{pre}vcm_nominal_mv = {n0['vcm'] * 1e3:.1f}")
    print(f"{pre}vcm_sigma_mv = {float(np.std(vcms, ddof=1)) * 1e3:.1f}")
    for k in range(1, SEEDS + 1):
        print(f"{pre}offset_s{k:02d}_ps = {offs[k - 1] * ps:.3f}")
    print(f"retries = {len(retries)}")
    print(f"cpu_seconds = {cpu_seconds():.0f}")


if __name__ == "__main__":
    try:
        main()
    except Stop as exc:
        sys.stderr.write("offset: " + str(exc) + "\n")
        sys.exit(1)
