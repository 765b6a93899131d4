#!/usr/bin/env python3
"""TDC bench `tdc`: the delta-sigma TDC (analog/idl_tdc.sp and its leaves) fed by the divider's own
divided clock, the bit density against the edge difference e = t(div) - t(ref).

div comes from the transistor divider (analog/idl_divider.sp) at N = 16 and N = 24, clocked through
the output buffer (idl_buf, its odiv tap) from a ring-like clock (4 GHz for N = 16, 6 GHz for N = 24:
a pulse of VSS to 0.5 V, the ring node's swing, with 20 ps edges through 1 kohm into 4 fF). ref is a 250 MHz pulse through
1 kohm into a kit inverter. e is set by ref's delay and measured at the TDC's pins. For each point
the bench runs a fixed count of reference cycles, samples `bit` at each rising edge of div (as the
logic does) and takes the density of ones over COUNT cycles after WARM cycles.

Points: e over +-2 tau (NEAR), over the whole reference cycle (WHOLE, including the plan's second
review's case 1: div 333 ps early and high for less than that, so it falls before ref rises), at
ref duty 50%; and at 40% and 60% duty at a few points (case 2). Prints:
  gain16_per_ps, zero16_ps, gain24_per_ps, zero24_ps   slope of the density near 0 (|e| <= FIT_PS)
                                                       and the e where the fitted density is 1/2
  tdc_gain_per_ps, tdc_zero_ps                         the N whose gain is farther from 1/(2 tau),
                                                       and the zero of larger magnitude
  tau16_ps, tau24_ps                                   tau as seen at the gate (c1a, c2a edges)
  vint_swing_mv                                        largest |vint - vcm| over the points inside tau
  whole_wrong                                          points of the whole-cycle and duty sweeps
                                                       with |e| > 1.5 tau whose density has the
                                                       wrong sign (case 1 and case 2: 0 expected)
  duty_zero_shift_ps                                   largest shift of the fitted zero at 40% or
                                                       60% duty from the 50% zero (case 2)
  tdc_seconds                                          this bench's run time
The density table goes to $SIGNOFF_DIR/tdc.csv. Bias: until the bias block is in this bench's cell
list, vbp and vbn come from a PMOS and an NMOS diode of 2 fins (l = 20n) each fed 10 uA through a
resistor (5 uA a fin, as the bias block's unit device).
"""
import csv
import os
import re
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor, as_completed

import numpy as np

T = 4e-9               # reference period
WARM = 4               # reference cycles dropped at the start (divider, buffer bias, first pulse)
COUNT = 16             # reference cycles counted for each density (a density step of 1/16)
JOBS = 2               # ngspice processes at once, one thread each
TMAX = "2p"            # max time step: 1p and 5p gave the same pulse widths within 0.05 ps in the
                       # gate's runs, but the buffer's AC-coupled input stops the run at 5p
FIT_PS = 30.0          # the gain and zero are fitted over |e| <= FIT_PS (inside tau)
PER_DECK = 5           # TDCs on one divider (the PLL's own load on div is one TDC, the PFD and the logic's flops)
# Points (e target in ps, ref duty) for each N, PER_DECK to a deck. NEAR: +-2 tau; WHOLE: the
# rest of the reference cycle, -333 ps being case 1; DUTY: case 2 at 40% and 60% ref duty.
NEAR = [(e, 0.5) for e in (-60, -30, -10, 10, 30, 60)]
WHOLE = [(-1500, 0.5), (-333, 0.5)]
DUTY = [(0, 0.4), (0, 0.6)]
FCLK = {16: 4e9, 24: 6e9}
PBITS = {16: (0, 0, 0, 0), 24: (0, 0, 0, 1)}
KIT_INV = "INVx2_ASAP7_75t_R"
ENV = ("SIGNOFF_CORNER", "SIGNOFF_PROCESS", "SIGNOFF_VDD", "SIGNOFF_TEMP",
       "SIGNOFF_CWIRE", "SIGNOFF_CSCALE", "SIGNOFF_RSCALE", "SIGNOFF_NRATIO", "SIGNOFF_DIR",
       "SIGNOFF_HEADER", "SIGNOFF_NETLIST")
ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CELLS = ("idl_tdc_delay", "idl_mux2", "idl_tdc_gate", "idl_tdc_cp", "idl_strongarm",
         "idl_div23_tspc", "idl_div23", "idl_buf")


def fail(msg):
    sys.stderr.write("tdc: " + msg + "\n")
    sys.exit(1)


def has_subckt(text, cell):
    return re.search(r"^\s*\.subckt\s+" + re.escape(cell) + r"\b", text, re.M | re.I) is not None


def kit_cell(name, out):
    """Copy one kit standard cell (and its parasitic subcircuits) into `out`, devices renamed N..."""
    path = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "asap7", "netlist",
                        "asap7sc7p5t_28_R.sp")
    subs, cur = {}, None
    with open(path) as fh:
        for line in fh.read().split("\n"):
            m = re.match(r"\.subckt\s+(\S+)", line, re.I)
            if m:
                cur = m.group(1)
                subs[cur] = [line]
                continue
            if cur:
                subs[cur].append(line)
                if re.match(r"\.ends", line, re.I):
                    cur = None
    need, seen, body = [name], set(), []
    while need:
        n = need.pop()
        if n in seen:
            continue
        seen.add(n)
        for line in subs[n]:
            if line.startswith(("x", "+")):
                need += [w for w in line.split() if w.startswith("PM_") and w in subs]
            if re.match(r"M\S+\s", line):
                line = "N" + re.sub(r"\sW=\S+", "", line)
            body.append(line)
    with open(out, "w") as fh:
        fh.write("\n".join(body) + "\n")


def deck(cfg, n, refs, tstop, out):
    """One run: ring-like clock -> idl_buf -> idl_divider (N) -> div, which drives PER_DECK TDCs,
    each with its own ref (delay, duty) through its own kit inverter."""
    vdd = cfg["vdd"]
    p = PBITS[n]
    lines = [f"* tdc bench: N = {n}, refs " + ", ".join(f"{d*1e12:.1f} ps/{u:.2f}" for d, u in refs),
             f".include {cfg['header']}", f".include {cfg['netlist']}"]
    if cfg["kit"]:
        lines.append(f".include {cfg['kit']}")
    lines += [f".include {ROOT}/analog/idl_divider.sp", f".include {ROOT}/analog/idl_tdc.sp",
              # the supply ramps up in 200 ps and the run starts from zero (uic): the divider and
              # the TDCs together have no operating point that ngspice finds (at N = 24)
              "Vdd VDD 0 PWL(0 0 200p {vdd})",
              # ring-like clock: the ring node swings VSS to about 0.5 V with 20 ps edges, through
              # 1 kohm into 4 fF (the ring stage's output resistance and its node)
              f"Vck cks 0 PULSE(0 0.5 0 20p 20p {0.5/FCLK[n]-20e-12:.6e} {1/FCLK[n]:.6e})",
              "Rck cks ckin 1k",
              "Cckin ckin 0 {4f*cscale}",
              "Xbuf VDD 0 ckin clk_out odiv idl_buf",
              "Cclk clk_out 0 {7f*cscale}",   # BUFx12f's input and 5 fF of wire, as in the PLL
              ]
    for i, b in enumerate(p):
        lines.append(f"Rp{i} {'VDD' if b else '0'} p{i} 1k")
    lines += ["Xdiv VDD 0 odiv p0 p1 p2 p3 div idl_divider",
              # bias: diodes of 2 fins at 10 uA each, fed through resistors (5 uA a fin)
              f"Rbp vbp 0 {cfg['rbp']:.6g}",
              "Nbp vbp vbp VDD VDD pmos_lvt nfin=2 l=20n",
              f"Rbn VDD vbn {cfg['rbn']:.6g}",
              "Nbn vbn vbn 0 0 nmos_lvt nfin=2 l=20n"]
    ics, sv = [], ["v(div)"]
    for k, (dly, duty) in enumerate(refs):
        # ref: an inverted pulse through 1 kohm into a kit inverter (real edges)
        lines += [f"Vref{k} refs{k} 0 PULSE({vdd} 0 {dly:.6e} 15p 15p {duty*T-15e-12:.6e} {T:g})",
                  f"Rref{k} refs{k} refr{k} 1k",
                  f"Xiref{k} 0 VDD refr{k} ref{k} {KIT_INV}",
                  f"Xt{k} VDD 0 ref{k} div vbp vbn bit{k} idl_tdc",
                  f"Cbit{k} bit{k} 0 {{1f*cscale}}"]   # the logic's input flop and its wire
        # start with the integrator and vcm at mid-supply
        ics += [f"v(xt{k}.vint)={vdd/2}", f"v(xt{k}.vcm)={vdd/2}"]
        sv += [f"v(ref{k})", f"v(bit{k})", f"v(xt{k}.c1a)", f"v(xt{k}.c2a)", f"v(xt{k}.vint)",
               f"v(xt{k}.vcm)"]
    lines += [".ic " + " ".join(ics),
              f".tran 1p {tstop:.6e} 0 {TMAX} uic",
              ".control", "save " + " ".join(sv), "run",
              f"wrdata {out}.dat " + " ".join(sv), ".endc", ".end"]
    with open(out + ".sp", "w") as fh:
        fh.write("\n".join(lines) + "\n")


def crossings(t, x, th, rising=True):
    if rising:
        i = np.where((x[:-1] < th) & (x[1:] >= th))[0]
    else:
        i = np.where((x[:-1] >= th) & (x[1:] < th))[0]
    return t[i] + (th - x[i]) / (x[i + 1] - x[i]) * (t[i + 1] - t[i])


def run(cfg, tag, n, refs, ncyc):
    """Simulate one deck; return the waveforms of each TDC (or raise on a failed run)."""
    out = os.path.join(cfg["dir"], tag)
    tstop = ncyc * T
    deck(cfg, n, refs, tstop, out)
    with open(out + ".log", "w") as log:
        rc = subprocess.run(["ngspice", "-b", out + ".sp"], stdout=log, stderr=subprocess.STDOUT,
                            cwd=cfg["dir"]).returncode
    if rc != 0 or not os.path.exists(out + ".dat"):
        raise RuntimeError(f"{tag}: ngspice exit {rc} or no output (see {out}.log)")
    d = np.loadtxt(out + ".dat")
    os.remove(out + ".dat")
    t = d[:, 0]
    if t[-1] < tstop * (1 - 1e-6):
        raise RuntimeError(f"{tag}: stopped at {t[-1]:.4e} s before {tstop:.4e} s")
    half = cfg["vdd"] / 2
    div = d[:, 1]
    td = crossings(t, div, half)
    res = []
    for k in range(len(refs)):
        v = {name: d[:, 2 * (1 + 6 * k + j) + 1] for j, name in
             enumerate(("ref", "bit", "c1a", "c2a", "vint", "vcm"))}
        v["div"] = div
        res.append({"t": t, "v": v, "tr": crossings(t, v["ref"], half), "td": td,
                    "out": f"{out}[{k}]"})
    return res


def density(cfg, res):
    t, v, tr, td = res["t"], res["v"], res["tr"], res["td"]
    half = cfg["vdd"] / 2
    if len(td) < WARM + COUNT + 1 or len(tr) < 2:
        raise RuntimeError(f"{res['out']}: {len(td)} div edges, {len(tr)} ref edges")
    use = td[WARM + 1: WARM + 1 + COUNT]
    bits = np.array([np.interp(x - 2e-12, t, v["bit"]) > half for x in use], int)
    es = []
    for x in use:
        k = np.argmin(np.abs(tr - x))
        es.append(x - tr[k])
    es = np.array(es)
    # tau at the gate: c2a - c1a is e + tau with bit 0 and e - tau with bit 1
    c1 = crossings(t, v["c1a"], half)
    c2 = crossings(t, v["c2a"], half)
    dd = []
    for x in use:
        k1 = np.argmin(np.abs(c1 - x))
        k2 = np.argmin(np.abs(c2 - x))
        dd.append(c2[k2] - c1[k1])
    dd = np.array(dd)
    e = float(np.mean(es))
    tau = np.nan
    if np.any(dd > e) and np.any(dd < e):
        tau = 0.5 * (np.mean(dd[dd > e]) - np.mean(dd[dd < e]))
    win = (t >= use[0]) & (t <= use[-1])
    vint = v["vint"][win]
    vcm = v["vcm"][win]
    return {"e_ps": e * 1e12, "e_spread_ps": float(np.ptp(es)) * 1e12, "density": bits.mean(),
            "bits": "".join(map(str, bits)), "tau_ps": tau * 1e12,
            "vint_dev_mv": float(np.max(np.abs(vint - vcm))) * 1e3}


def main():
    t_start = time.time()
    missing = [k for k in ENV if not os.environ.get(k)]
    if missing:
        sys.stderr.write("tdc: not run under sign-off: missing " + ", ".join(missing) + "\n")
        sys.exit(2)
    sdir = os.environ["SIGNOFF_DIR"]
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    with open(netlist) as fh:
        ntext = fh.read()
    for c in CELLS:
        if not has_subckt(ntext, c):
            fail(f"cell {c} is not in $SIGNOFF_NETLIST")
    with open(header) as fh:
        m = re.search(r"\bvdd\s*=\s*([0-9.eE+-]+)", fh.read())
    vdd = float(m.group(1)) if m else float(os.environ["SIGNOFF_VDD"])
    cfg = {"dir": sdir, "header": header, "netlist": netlist, "vdd": vdd, "kit": None, "t0": {}}
    if not has_subckt(ntext, KIT_INV):
        cfg["kit"] = os.path.join(sdir, "kit_" + KIT_INV + ".sp")
        kit_cell(KIT_INV, cfg["kit"])
    # Bias resistors for 10 uA into each 2-fin diode at this corner (diode voltage from an op run).
    bdeck = os.path.join(sdir, "bias")
    with open(bdeck + ".sp", "w") as fh:
        fh.write(f"* tdc bench: bias diodes at 10 uA\n.include {header}\nVdd VDD 0 {{vdd}}\n"
                 "Ip vbp 0 10u\nNbp vbp vbp VDD VDD pmos_lvt nfin=2 l=20n\n"
                 "In VDD vbn 10u\nNbn vbn vbn 0 0 nmos_lvt nfin=2 l=20n\n"
                 ".control\nop\necho vbp_v $&v(vbp)\necho vbn_v $&v(vbn)\n.endc\n.end\n")
    r = subprocess.run(["ngspice", "-b", bdeck + ".sp"], capture_output=True, text=True, cwd=sdir)
    with open(bdeck + ".log", "w") as fh:
        fh.write(r.stdout + r.stderr)
    mp = re.search(r"vbp_v\s+([0-9.eE+-]+)", r.stdout)
    mn = re.search(r"vbn_v\s+([0-9.eE+-]+)", r.stdout)
    if r.returncode != 0 or not mp or not mn:
        fail("bias operating point failed (see bias.log)")
    cfg["rbp"] = float(mp.group(1)) / 10e-6
    cfg["rbn"] = (vdd - float(mn.group(1))) / 10e-6

    # Calibration: where div rises (mod T) and how long it is high, for each N.
    ncal = 4
    phase, high = {}, {}
    with ThreadPoolExecutor(max_workers=JOBS) as ex:
        futs = {n: ex.submit(run, cfg, f"cal{n}", n, [(1e-9, 0.5)], ncal) for n in (16, 24)}
        for n, f in futs.items():
            res = f.result()[0]
            td = res["td"]
            fd = crossings(res["t"], res["v"]["div"], vdd / 2, rising=False)
            if len(td) < 3:
                fail(f"cal{n}: the divider gave {len(td)} rising edges in {ncal} cycles")
            phase[n] = td[-1] % T
            fd = fd[fd > td[-2]]
            high[n] = fd[0] - td[-2]
    decks = []
    for n in (16, 24):
        pts = [(e, d, "near") for e, d in NEAR] + [(e, d, "whole") for e, d in WHOLE] + \
              [(e, d, "duty") for e, d in DUTY]
        for i in range(0, len(pts), PER_DECK):
            decks.append((n, pts[i:i + PER_DECK]))

    def one(job):
        j, (n, pts) = job
        refs = []
        for e, duty, kind in pts:
            dly = (phase[n] - e * 1e-12) % T
            refs.append((dly + T, duty))   # one cycle of margin: edges start after 4 ns
        res = run(cfg, f"deck{j:02d}_n{n}", n, refs, WARM + COUNT + 3)
        return [((n, e, duty, kind), density(cfg, r)) for (e, duty, kind), r in zip(pts, res)]

    # The table is written as each deck ends, so a run cut short still leaves its finished rows.
    rows = []
    with open(os.path.join(sdir, "tdc.csv"), "w", newline="") as fh:
        w = csv.writer(fh)
        w.writerow(["n", "kind", "ref_duty", "e_target_ps", "e_ps", "density", "tau_ps",
                    "vint_max_dev_mv", "bits"])
        with ThreadPoolExecutor(max_workers=JOBS) as ex:
            for fut in as_completed([ex.submit(one, job) for job in enumerate(decks)]):
                out = fut.result()
                rows += out
                for (n, e, duty, kind), o in out:
                    w.writerow([n, kind, duty, e, f"{o['e_ps']:.2f}", f"{o['density']:.5f}",
                                f"{o['tau_ps']:.2f}", f"{o['vint_dev_mv']:.1f}", o["bits"]])
                fh.flush()

    def fit(n):
        sel = [(o["e_ps"], o["density"]) for (nn, e, d, k), o in rows
               if nn == n and k == "near" and abs(o["e_ps"]) <= FIT_PS]
        x = np.array([a for a, b in sel])
        y = np.array([b for a, b in sel])
        g, c = np.polyfit(x, y, 1)
        return g, (0.5 - c) / g

    figs, taus = {}, {}
    for n in (16, 24):
        figs[n] = fit(n)
        tt = [o["tau_ps"] for (nn, e, d, k), o in rows if nn == n and np.isfinite(o["tau_ps"])]
        taus[n] = float(np.median(tt)) if tt else float("nan")
    tau_nom = np.nanmean([taus[16], taus[24]])
    # Case 2: the zero seen by a point inside tau at 40% or 60% duty, e - (density - 1/2)/gain,
    # against the 50% fit's zero.
    shift = 0.0
    wrong = 0
    for (n, e, d, k), o in rows:
        if k == "duty" and abs(o["e_ps"]) < tau_nom:
            z = o["e_ps"] - (o["density"] - 0.5) / figs[n][0]
            shift = max(shift, abs(z - figs[n][1]))
        # Cases 1 and 2: outside +-1.5 tau the density must saturate with the sign of e.
        if abs(o["e_ps"]) > 1.5 * tau_nom:
            want = 1.0 if o["e_ps"] > 0 else 0.0
            if abs(o["density"] - want) > 0.1:
                wrong += 1
    target = 1.0 / (2 * 40.0)
    worst = max((16, 24), key=lambda n: abs(figs[n][0] - target))
    zworst = max((16, 24), key=lambda n: abs(figs[n][1]))
    print(f"gain16_per_ps = {figs[16][0]:.5f}")
    print(f"zero16_ps = {figs[16][1]:.2f}")
    print(f"gain24_per_ps = {figs[24][0]:.5f}")
    print(f"zero24_ps = {figs[24][1]:.2f}")
    print(f"tdc_gain_per_ps = {figs[worst][0]:.5f}")
    print(f"tdc_zero_ps = {figs[zworst][1]:.2f}")
    print(f"tau16_ps = {taus[16]:.2f}")
    print(f"tau24_ps = {taus[24]:.2f}")
    print(f"div_high16_ps = {high[16]*1e12:.0f}")
    print(f"div_high24_ps = {high[24]*1e12:.0f}")
    swing = max(o["vint_dev_mv"] for (n, e, d, k), o in rows
                if k == "near" and abs(o["e_ps"]) < tau_nom)
    print(f"vint_swing_mv = {swing:.1f}")
    print(f"whole_wrong = {wrong}")
    print(f"duty_zero_shift_ps = {shift:.2f}")
    print(f"tdc_seconds = {time.time() - t_start:.0f}")


if __name__ == "__main__":
    try:
        main()
    except RuntimeError as exc:
        fail(str(exc))
