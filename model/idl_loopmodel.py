"""InuDriftLock's loop model: bench `model` (python3 model/idl_model.py model) and the model's phase
step for the loop bench (InuDriftLock: architecture and budgets, sections Loop and Model).

At the corner that sign-off names through its SIGNOFF_* variables, bench `model`
  1. fits the ring's two laws (model/idl_vco.va) at 0 and 105 C from the tuning bench's own
     transistor runs (bench/tune.py `measure`: idl_ring fed by idl_bias and idl_dac, loaded by
     idl_buf and the divider's first cell) at five points a temperature: bands 0 and 31 at codes 0
     and 1023, band 15 at code 0;
         vr = v1*(I/iref)^beta,   f = (I/iref)^alpha(band) / r(band)
     with r(band) quadratic through bands 0, 15 and 31 and alpha linear in band; I0 (the ring's
     current at code 0) and the DAC's step from the same runs;
  2. fits the pump (bench/pump_fit.py) and the TDC (bench/tdc.py fit) at both temperatures: the
     pump's DC current at each kp, its charge slope through the PFD near e = 0 and its charge per
     cycle there (Q0); the TDC's gain, zero and tau with the loop's bias, drivers and loads
     (printed as tdc_gain_per_ps, tdc_gain_err_pct against 1/(2 tau), tdc_zero_ps, tdc_zero_pfd_ps
     against the PFD's zero on the same edges, tdc_tau_ps); the loop takes tau = 1/(2 gain) and
     the zero;
  3. designs each channel N = 16..24 as the logic would set it: the band nearest N*fref at mid
     code (the band search), the code that reaches fv in it, Kc = alpha*f/I there; kp and Ki = 2^-k
     chosen once a channel for both temperatures (kp: bp nearest its target; k: the largest Ki with
     zeta >= 1 at both ends, design review R8), and prints bp, zeta, bandwidth and peaking from the
     loop's equations as log lines;
  4. runs the behavioural loop (model/idl_loop.cir: the phase-domain ring and divider in OpenVAF,
     the PFD, pump, TDC and DAC as fitted behavioural elements, the integral filter in d_cosim) at
     every channel and both temperature ends with two reference phase steps of +-tau/2, reads the
     divided clock's response from its edges, fits the loop's equations (bp, bi) to both responses
     (least squares), and prints `bw_mhz` and `peaking_db` of that fitted transfer for each (the
     rows' figures); the transfer read directly from the responses' spectrum (noisier: the TDC's
     and the code's quantisation) goes to the log beside it and to transfer.csv;
  5. at the slow corner, prints the jitter estimate of model/idl_budget.py when that file is in
     the tree (`jitter_ps`) and writes its phase noise by source (phase_noise.csv, which `make
     plots` draws); and `cpu_seconds`.

phase_step(corner, fit, design, e0, cycles) runs the same behavioural loop from the loop bench's
fit and design (one band's laws, linearised at its fitted point) and returns e per cycle.
"""

import cmath
import importlib.util
import math
import re
import subprocess
import time
from pathlib import Path

import idl_equations as eq
import measure  # bench/measure.py
from runcost import cpu_seconds  # bench/runcost.py (bench/ is on the path: model/idl_model.py)

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "model" / "idl_loop.cir"
VA = ROOT / "model" / "idl_vco.va"
OSDI = ROOT / "build" / "osdi" / "idl_vco.osdi"
COSIM_LIB = ROOT / "build" / "cosim" / "idl_integral_cosim.so"
FREF, T = eq.FREF, eq.T

TEMPS = (0.0, 105.0)           # the temperature ends, C
# Band 15's point sits at code 0, beside bands 0 and 31: the tuning bench runs one code a run (and a
# short first run a code for vr), so two codes make three runs a temperature where three codes made
# four, with the first run a third shorter (band 15 at code 512 until commit 2191eb4; the comparison
# is in doc/runs/model.md, section Cost).
FIT_POINTS = ((0, 0), (0, 1023), (31, 0), (31, 1023), (15, 0))
IREF = 1e-3                    # A: the current that the ring's laws are written about
CHANNELS = range(16, 25)
# The phase-step runs, all as counts of reference cycles.
STEP1, STEP2, CYCLES = 80, 290, 500    # +astep at STEP1, back at STEP2, end
WINDOW = 200                           # cycles of each response read from its step on
PRE = 10                               # cycles before each step inside its window
TMAX = 20e-12                          # largest time step of the behavioural runs
MISFIT = 0.05                          # the loop's equations fitted to a run's responses: rms misfit / astep
SPREAD = 8                             # codes: the integral code's spread over the 60 cycles before the steps


class ModelStop(Exception):
    pass


def say(message):
    """A log line; never in the form 'name = number', which sign-off takes as a figure."""
    print(f"# {message}", flush=True)


def figure(name, value):
    print(f"{name} = {value:.6g}", flush=True)




# --------------------------------------------------------------------------------------- fits

def header_at(corner, temp):
    """The corner's header with its temperature replaced (the fits' own .temp line)."""
    text = corner.header.read_text()
    text, count = re.subn(r"(?m)^\.temp\s.*$", f".temp {temp:g}", text)
    if count != 1:
        raise ModelStop(f"the header {corner.header} must hold one .temp line")
    path = corner.dir / f"header_t{temp:g}.spice"
    path.write_text(text)
    return path


def fit_ring(corner, temp, header):
    """The ring's laws at one temperature from five tuning runs; returns the law's parameters,
    I0 and the DAC's step, and the points."""
    import tune
    work = corner.dir / f"fit_t{temp:g}"
    # one batched tuning run for the five points (the tuning bench's measure_many: a run per code
    # for its bands), far cheaper than five single runs
    try:
        found = tune.measure_many(str(header), str(corner.netlist), str(work), list(FIT_POINTS))
    except RuntimeError as error:
        raise ModelStop(f"tuning run at {temp:g} C: {error}") from None
    pts = dict(zip(FIT_POINTS, found))
    return laws(temp, pts)


def laws(temp, pts):
    """The ring's laws from the five points {(band, code): (f, I, vr)} at one temperature."""
    # vr = v1*(I/iref)^beta, least squares in logs over all five points
    xs = [math.log(i / IREF) for _, i, _ in pts.values()]
    ys = [math.log(vr) for _, _, vr in pts.values()]
    mx, my = sum(xs) / len(xs), sum(ys) / len(ys)
    beta = sum((x - mx) * (y - my) for x, y in zip(xs, ys)) / sum((x - mx) ** 2 for x in xs)
    v1 = math.exp(my - beta * mx)
    # alpha at bands 0 and 31 from their two codes
    alpha = {}
    for band in (0, 31):
        (f0, i0, _), (f1, i1, _) = pts[(band, 0)], pts[(band, 1023)]
        alpha[band] = math.log(f1 / f0) / math.log(i1 / i0)
    al0, al1 = alpha[0], (alpha[31] - alpha[0]) / 31
    # r(band) = (I/iref)^alpha / f at bands 0, 15 and 31 (bands 0 and 31 the mean of their two
    # codes), and the quadratic through them: 1/f is close to linear in the bank's capacitance,
    # and r2 takes what is not (at tt, 0 C, a line through bands 0 and 31 alone missed band 15 by
    # 1.0% in f, doc/runs/model.md)
    r = {}
    for band in (0, 15, 31):
        codes = [c for b, c in FIT_POINTS if b == band]
        r[band] = sum((pts[(band, c)][1] / IREF) ** (al0 + al1 * band) / pts[(band, c)][0] for c in codes) / len(codes)
    r0 = r[0]
    a, b = (r[15] - r0) / 15, (r[31] - r0) / 31
    r2 = (b - a) / (31 - 15)
    r1 = a - r2 * 15
    i0 = sum(pts[(band, 0)][1] for band in (0, 31)) / 2
    ilsb = sum((pts[(band, 1023)][1] - pts[(band, 0)][1]) / 1023 for band in (0, 31)) / 2
    law = {"r0": r0, "r1": r1, "r2": r2, "al0": al0, "al1": al1, "v1": v1, "beta": beta}
    worst_f, worst_v = 0.0, 0.0
    for (band, code), (f, i, vr) in pts.items():
        worst_f = max(worst_f, abs(freq(law, band, i) / f - 1))
        worst_v = max(worst_v, abs(v1 * (i / IREF) ** beta / vr - 1))
    say(f"ring at {temp:g} C: " + "; ".join(f"b{b} c{c}: {f / 1e9:.4f} GHz {i * 1e3:.4f} mA {vr:.4f} V"
                                            for (b, c), (f, i, vr) in pts.items()))
    say(f"ring's laws at {temp:g} C: v1 {v1:.4f} V beta {beta:.4f}; alpha {alpha[0]:.4f} (band 0) "
        f"{alpha[31]:.4f} (band 31); r {r0:.4e} {r1:.4e} {r2:.4e} s; I0 {i0 * 1e3:.4f} mA DAC step "
        f"{ilsb * 1e9:.1f} nA; largest misfit at the points: f {worst_f * 100:.3f}%, vr {worst_v * 100:.3f}%")
    return {"law": law, "i0": i0, "ilsb": ilsb, "points": pts}


def freq(law, band, current):
    return (current / IREF) ** (law["al0"] + law["al1"] * band) / (law["r0"] + law["r1"] * band + law["r2"] * band ** 2)


def fit_blocks(corner, headers, vr, temps=TEMPS):
    """At both temperatures: the pump's DC current at each kp, its charge slope through the PFD
    near e = 0 and its charge per cycle there (Q0), both at kp = 1 and taken to the other kp by
    the DC current; and the TDC's transfer (bench/tdc.py fit: the TDC with the loop's bias, ref and
    div drivers and loads, its bit density against e over +-0.6 tau from the charge per cycle of
    each bit): its gain (the density's slope at its zero), its zero (e at the pins where the
    density is 1/2) and its delay tau at the gate. The loop takes the gain as its tau,
    1/(2 gain), the tau of E[2b - 1] = e/tau (model/idl_equations.py), and the zero as the
    behavioural TDC's."""
    import loop_decks
    import pump_fit
    import tdc
    nu = loop_decks.pump_nu()
    out = {}
    for temp in temps:
        work = corner.dir / f"fit_t{temp:g}" / "blocks"
        try:
            dc = pump_fit.pump_currents(headers[temp], corner.netlist, work, vr[temp], nu)
            tau_path = pump_fit.tdc_tau(headers[temp], corner.netlist, work)
            # the charge slope near e = 0 and Q0 (the mean charge at +-4 ps less the idle
            # charge, with I0 on the node: the pump's own fit, bench/pump_fit.py)
            slope, q0, _ = pump_fit.pump_charge(headers[temp], corner.netlist, work, vr[temp], nu, 1)
            t0 = cpu_seconds()
            fit = tdc.fit(str(headers[temp]), str(corner.netlist), work / "tdc", tau_path)
            tdc_cpu = cpu_seconds() - t0
        except (RuntimeError, OSError) as error:
            raise ModelStop(f"pump or TDC fit at {temp:g} C: {error}") from None
        gain, tau = fit["gain_per_s"], fit["tau_s"]
        out[temp] = {"dc": dc, "tau": 1 / (2 * gain), "tau_delay": tau, "gain": gain, "zero": fit["zero_s"],
                     "pfd_zero": fit["pfd_zero_s"], "ips": [slope * current / dc[1] for current in dc],
                     "q0_kp1": q0}
        say(f"pump at {temp:g} C (vr {vr[temp]:.4f} V): DC {', '.join(f'{c * 1e6:.1f}' for c in dc)} uA "
            f"(kp 0..3); charge slope {slope * 1e6:.1f} uA at kp 1 ({slope / dc[1]:.3f} x DC); "
            f"Q0 {out[temp]['q0_kp1'] * 1e15:.3f} fC at kp 1")
        say(f"TDC at {temp:g} C: gain {gain * 1e-12:.5f} /ps against 1/(2 tau) {0.5e-12 / tau:.5f} /ps "
            f"({(2 * gain * tau - 1) * 100:+.1f}%), tau {tau * 1e12:.2f} ps at the gate (the delay path's "
            f"estimate {tau_path * 1e12:.2f} ps), zero {fit['zero_s'] * 1e12:+.2f} ps against the PFD's "
            f"{fit['pfd_zero_s'] * 1e12:+.2f} ps ({(fit['zero_s'] - fit['pfd_zero_s']) * 1e12:+.2f} ps); "
            f"the loop's tau 1/(2 gain) {0.5 / gain * 1e12:.2f} ps; {tdc_cpu:.0f} s of CPU, largest step "
            f"{fit['step_s'] * 1e12:.0f} ps")
        figure("tdc_gain_per_ps", gain * 1e-12)
        figure("tdc_gain_err_pct", (2 * gain * tau - 1) * 100)
        figure("tdc_tau_ps", tau * 1e12)
        figure("tdc_zero_ps", fit["zero_s"] * 1e12)
        figure("tdc_zero_pfd_ps", (fit["zero_s"] - fit["pfd_zero_s"]) * 1e12)
        figure("tdc_fit_cpu_seconds", tdc_cpu)
    return out


# --------------------------------------------------------------------------------------- design

def operating_point(ring, fv):
    """The band search's choice at mid code, the code that reaches fv there, and Kc."""
    law, i0, ilsb = ring["law"], ring["i0"], ring["ilsb"]
    mid = i0 + 512 * ilsb
    band = min(range(32), key=lambda b: abs(freq(law, b, mid) - fv))
    al = law["al0"] + law["al1"] * band
    r = law["r0"] + law["r1"] * band + law["r2"] * band ** 2
    current = IREF * (fv * r) ** (1 / al)
    code = (current - i0) / ilsb
    kc = al * fv / current
    vr = law["v1"] * (current / IREF) ** law["beta"]
    return {"band": band, "code_exact": code, "i": current, "kc": kc, "vr": vr, "alpha": al}


def design_channel(n, rings, blocks):
    """kp, Ki and the operating point of channel n at each temperature of rings (the model bench:
    both temperature ends). A temperature where the band search's band can't reach fv inside the
    codes [16, 1007] is returned as {"unreachable": reason} and takes no part in choosing kp and Ki."""
    fv = n * FREF
    target = 0.135 if n >= 22 else 0.15     # as the loop bench: bp 0.12 to 0.15 for N >= 22
    temps = list(rings)
    ops = {temp: operating_point(rings[temp], fv) for temp in temps}
    out, live = {}, []
    for t in temps:
        q0_kp1 = blocks[t]["q0_kp1"]
        # the preset moves by Q0 at the chosen kp; the range check uses kp = 1's (within a code)
        code = round(ops[t]["code_exact"] - q0_kp1 * FREF / rings[t]["ilsb"])
        if not 16 <= code <= 1007:
            out[t] = {"unreachable": f"band {ops[t]['band']} (the band search's choice at code 512) needs code "
                                     f"{code} for {fv / 1e9:.2f} GHz, outside [16, 1007]"}
        else:
            live.append(t)
    if not live:
        return out
    kp = min(range(4), key=lambda kp: max(abs(eq.bp(ops[t]["kc"], blocks[t]["ips"][kp], fv) - target) for t in live))
    k = None
    for kk in range(0, 7):
        if all(eq.zeta(eq.bp(ops[t]["kc"], blocks[t]["ips"][kp], fv),
                       eq.bi(eq.g(ops[t]["kc"], rings[t]["ilsb"], fv), 2.0 ** -kk, blocks[t]["tau"])) >= 1 for t in live):
            k = kk
            break
    if k is None:
        raise ModelStop(f"N = {n}: no Ki = 2^-k (k = 0..6) gives zeta >= 1 at both temperature ends")
    for t in live:
        op, ring, blk = ops[t], rings[t], blocks[t]
        ip = blk["ips"][kp]
        q0 = blk["q0_kp1"] * blk["dc"][kp] / blk["dc"][1]
        code0 = round(op["code_exact"] - q0 * FREF / ring["ilsb"])
        if not 16 <= code0 <= 1007:
            out[t] = {"unreachable": f"band {op['band']} needs code {code0} at kp {kp}, outside [16, 1007]"}
            continue
        bp = eq.bp(op["kc"], ip, fv)
        g_s = eq.g(op["kc"], ring["ilsb"], fv)
        bi = eq.bi(g_s, 2.0 ** -k, blk["tau"])
        bw, peak = eq.bandwidth_peaking(bp, bi)
        out[t] = dict(op, n=n, fv=fv, temp=t, kp=kp, k=k, ip=ip, q0=q0, code0=code0, bp=bp, g=g_s, bi=bi,
                      tau=blk["tau"], zero=blk["zero"], i0=ring["i0"], ilsb=ring["ilsb"], zeta=eq.zeta(bp, bi), bw_eq=bw, peak_eq=peak)
    return out


# --------------------------------------------------------------------------------------- runs

def check_vco():
    if not OSDI.is_file() or OSDI.stat().st_mtime < VA.stat().st_mtime:
        raise ModelStop(f"{OSDI} is missing or older than {VA}: run `make vco`")


def check_built():
    if not COSIM_LIB.is_file():
        raise ModelStop(f"the integral filter's d_cosim library {COSIM_LIB} is missing: run `make cosim`")
    check_vco()


def law_params(rings):
    """The ring's laws at both temperature ends as the deck's .param values."""
    a, b = rings[TEMPS[0]]["law"], rings[TEMPS[1]]["law"]
    out = {"ta": TEMPS[0], "tb": TEMPS[1], "iref": IREF}
    for key in ("r0", "r1", "r2", "al0", "al1", "v1", "beta"):
        out[key + "a"], out[key + "b"] = a[key], b[key]
    return out


def run_deck(workdir, name, params):
    """Writes the loop deck with its .param lines set and runs it; fails unless it reached its end."""
    text = DECK.read_text()
    for key, value in params.items():
        text, count = re.subn(rf"(?m)^\.param {key} = .*$", f".param {key} = {value:.10g}", text)
        if count != 1:
            raise ModelStop(f"the loop deck has no single `.param {key} = ...` line")
    text = text.replace('"build/cosim/', f'"{ROOT}/build/cosim/').replace(" build/osdi/", f" {ROOT}/build/osdi/")
    text = text.replace("wrdata loop.dat", f"wrdata {name}.dat")
    workdir.mkdir(parents=True, exist_ok=True)
    (workdir / f"{name}.cir").write_text(text)
    run_ngspice(workdir, name, params["ncyc"] * T)
    edges = read_edges(workdir / f"{name}.dat", params["vdd"])
    (workdir / f"{name}.dat").unlink()     # a waveform: read once, not kept
    return edges


def run_ngspice(workdir, name, end):
    """Runs NAME.cir in workdir; fails unless ngspice ended cleanly and printed a reached_end of
    at least `end` seconds (ASAP7 runs can stop early with exit code 0)."""
    with open(workdir / f"{name}.log", "w") as log:
        done = subprocess.run(["ngspice", "-b", f"{name}.cir"], cwd=workdir, stdout=log, stderr=subprocess.STDOUT)
    log = (workdir / f"{name}.log").read_text(errors="replace")
    if done.returncode != 0 or re.search(r"Timestep too small|simulation\(s\) aborted|^Error|failed to load", log, re.M):
        raise ModelStop(f"ngspice failed on {workdir / name}.cir; see its log")
    reached = re.findall(r"(?m)^reached_end\s*=\s*(\S+)", log)
    if not reached or float(reached[-1]) < end * (1 - 1e-6):
        raise ModelStop(f"ngspice did not reach {end:g} s on {workdir / name}.cir")


def read_edges(path, vdd):
    """ref's and div's rising edges, and the code and sat at each ref edge, from wrdata's table."""
    half = vdd / 2
    data = measure.read_table(path, ("time", "v(ref)", "v(div)", "v(code)", "v(sata)"))
    t = data["time"]
    at, refs = measure.crossings_at(t, data["v(ref)"], half)
    codes = [round(data["v(code)"][k]) for k in at]
    sats = [data["v(sata)"][k] > half for k in at]
    return {"refs": refs.tolist(), "divs": measure.rising(t, data["v(div)"], half), "codes": codes, "sats": sats}


def errors(edges):
    return measure.pair_errors(edges["refs"], edges["divs"], T)


def transfer(edges, astep, freqs):
    """The closed loop's phase transfer from the two steps: H = sum dy e^-jwn / sum dx e^-jwn over
    each step's window (x: ref's deviation, y: div's), the mean of the two."""
    e = errors(edges)
    refs = edges["refs"]
    if any(x is None for x in e):
        raise ModelStop("a cycle slip in a phase-step run")
    x = [r - (n + 0.5) * T for n, r in enumerate(refs)]
    y = [xi + ei for xi, ei in zip(x, e)]
    hs, residue = [], []
    for step, sign in ((STEP1, 1), (STEP2, -1)):
        lo, hi = step - PRE, step + WINDOW
        if hi >= len(y):
            raise ModelStop("the run is shorter than its phase-step windows")
        dx = [x[n] - x[n - 1] for n in range(lo, hi)]
        dy = [y[n] - y[n - 1] for n in range(lo, hi)]
        base_y = sum(y[lo - 20:lo]) / 20
        tail_y = sum(y[hi - 40:hi]) / 40
        residue.append(abs((tail_y - base_y) / (sign * astep) - 1))
        row = []
        for f in freqs:
            w = 2 * math.pi * f * T
            num = sum(d * cmath.exp(-1j * w * (n - step)) for n, d in zip(range(lo, hi), dy))
            den = sum(d * cmath.exp(-1j * w * (n - step)) for n, d in zip(range(lo, hi), dx))
            row.append(num / den)
        hs.append(row)
    h = [(a + b) / 2 for a, b in zip(*hs)]
    return h, max(residue), e, x, y


def step_model(bp_, bi_, x, y, lo, hi):
    """The loop's equations driven by the measured reference phase x over cycles lo..hi, from the
    measured y[lo] in steady state: y[n+1] = y[n] - bp*e[n] - s[n], s[n+1] = s[n] + bi*e[n],
    e = y - x. Its transfer Y/X is eq.closed_loop's L/(1 + L)."""
    ym, e0 = [y[lo]], y[lo] - x[lo]
    s = -bp_ * e0
    for n in range(lo, hi - 1):
        e = ym[-1] - x[n]
        ym.append(ym[-1] - bp_ * e - s)
        s += bi_ * e
    return ym


def fit_loop(x, y, windows, start):
    """bp and bi of the loop's equations that best fit the simulated responses (least squares over
    both windows), by a Nelder-Mead search in log(bp), log(bi) from start; returns bp, bi and the
    rms misfit (s)."""
    def cost(p):
        bp_, bi_ = math.exp(p[0]), math.exp(p[1])
        if not (0 < bp_ < 1.5 and 0 < bi_ < 1):
            return float("inf")
        total, count = 0.0, 0
        for lo, hi in windows:
            for a, b in zip(step_model(bp_, bi_, x, y, lo, hi), y[lo:hi]):
                total += (a - b) ** 2
                count += 1
        return total / count
    simplex = [[math.log(start[0]), math.log(start[1])]]
    simplex += [[simplex[0][0] + 0.2, simplex[0][1]], [simplex[0][0], simplex[0][1] + 0.4]]
    values = [cost(p) for p in simplex]
    for _ in range(200):
        order = sorted(range(3), key=lambda k: values[k])
        simplex, values = [simplex[k] for k in order], [values[k] for k in order]
        if abs(simplex[2][0] - simplex[0][0]) + abs(simplex[2][1] - simplex[0][1]) < 1e-5:
            break
        centre = [(simplex[0][j] + simplex[1][j]) / 2 for j in range(2)]
        reflect = [centre[j] + (centre[j] - simplex[2][j]) for j in range(2)]
        fr = cost(reflect)
        if fr < values[0]:
            expand = [centre[j] + 2 * (centre[j] - simplex[2][j]) for j in range(2)]
            fe = cost(expand)
            simplex[2], values[2] = (expand, fe) if fe < fr else (reflect, fr)
        elif fr < values[1]:
            simplex[2], values[2] = reflect, fr
        else:
            contract = [centre[j] + 0.5 * (simplex[2][j] - centre[j]) for j in range(2)]
            fc = cost(contract)
            if fc < values[2]:
                simplex[2], values[2] = contract, fc
            else:
                for k in (1, 2):
                    simplex[k] = [simplex[0][j] + 0.5 * (simplex[k][j] - simplex[0][j]) for j in range(2)]
                    values[k] = cost(simplex[k])
    best = min(range(3), key=lambda k: values[k])
    return math.exp(simplex[best][0]), math.exp(simplex[best][1]), math.sqrt(values[best])


def bw_peak(freqs, h):
    """-3 dB bandwidth (the first fall through 1/sqrt(2), interpolated in log f) and peaking (dB)."""
    gains = [20 * math.log10(abs(v)) for v in h]
    level = -10 * math.log10(2)
    bw = None
    for k in range(1, len(freqs)):
        if gains[k] < level <= gains[k - 1]:
            s = (level - gains[k - 1]) / (gains[k] - gains[k - 1])
            bw = freqs[k - 1] * (freqs[k] / freqs[k - 1]) ** s
            break
    return bw, max(gains)


FREQS = [1e5 * (FREF / 2 / 1e5) ** (k / 320) for k in range(321)]   # 0.1 MHz to fref/2, 2.2% apart


def loop_params(corner, law, d, astep, cycles=CYCLES, e0=0.0, steps=(STEP1, STEP2)):
    p = dict(law)
    p.update({"vdd": corner.vdd, "fref": FREF, "nn": d["n"], "band": d["band"], "tempc": d["temp"],
              "code0": d["code0"], "k": d["k"], "ip": d["ip"], "q0": d["q0"], "i0": d["i0"], "ilsb": d["ilsb"],
              "tau": d["tau"], "zero": d.get("zero", 0.0), "e0": e0, "astep": astep, "tstep1": steps[0] * T,
              "tstep2": steps[1] * T, "ncyc": cycles, "tmax": TMAX, "duty": 8 / d["n"]})
    return p


def simulate_channel(corner, law, d):
    """Both phase steps at one channel and temperature: returns bw (Hz), peaking (dB) and checks."""
    astep = 0.5 * d["tau"]
    name = f"n{d['n']}_t{d['temp']:g}"
    edges = run_deck(corner.dir / "loop", name, loop_params(corner, law, d, astep))
    h, residue, e, x, y = transfer(edges, astep, FREQS)
    windows = [(STEP1 - PRE, STEP1 + WINDOW), (STEP2 - PRE, STEP2 + WINDOW)]
    bp_f, bi_f, misfit = fit_loop(x, y, windows, (d["bp"], d["bi"]))
    codes = edges["codes"]
    tail = codes[STEP1 - 60:STEP1]
    return {"h": h, "residue": residue, "codes": codes, "e": e, "sat": any(edges["sats"][STEP1 - 60:]),
            "bp_fit": bp_f, "bi_fit": bi_f, "misfit": misfit / astep,
            "code_lo": min(codes[STEP1 - 60:]), "code_hi": max(codes[STEP1 - 60:]),
            "code_pre": sum(tail) / len(tail)}


# --------------------------------------------------------------------------------------- bench

def jitter_hook(corner, rings, blocks):
    """model/idl_budget.py's estimate at the corner's own channel and temperature, when it exists."""
    path = ROOT / "model" / "idl_budget.py"
    if not path.is_file():
        say("jitter: model/idl_budget.py is not in this tree; jitter_ps is not printed (the hook is "
            "idl_loopmodel.jitter_hook, calling estimate(corner, params))")
        return
    spec = importlib.util.spec_from_file_location("idl_budget", path)
    budget = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(budget)
    # the laws and fits at the corner's temperature, linear between the two ends
    w = (corner.temp - TEMPS[0]) / (TEMPS[1] - TEMPS[0])
    mix = lambda a, b: a + w * (b - a)
    ring = {"law": {key: mix(rings[TEMPS[0]]["law"][key], rings[TEMPS[1]]["law"][key]) for key in rings[TEMPS[0]]["law"]},
            "i0": mix(rings[TEMPS[0]]["i0"], rings[TEMPS[1]]["i0"]),
            "ilsb": mix(rings[TEMPS[0]]["ilsb"], rings[TEMPS[1]]["ilsb"])}
    blk = {"ips": [mix(a, b) for a, b in zip(blocks[TEMPS[0]]["ips"], blocks[TEMPS[1]]["ips"])],
           "tau": mix(blocks[TEMPS[0]]["tau"], blocks[TEMPS[1]]["tau"])}
    designs = design_channel(corner.nratio, rings, blocks)
    design = next((designs[t] for t in TEMPS if "unreachable" not in designs[t]), None)
    if design is None:
        say(f"jitter: N = {corner.nratio} is reachable at neither temperature end; jitter_ps is not printed")
        return
    op = operating_point(ring, corner.fv)
    ip = blk["ips"][design["kp"]]
    bp = eq.bp(op["kc"], ip, corner.fv)
    params = {"fv": corner.fv, "nratio": corner.nratio, "kc": op["kc"], "ip": ip, "ilsb": ring["ilsb"],
              "tau": blk["tau"], "ki": 2.0 ** -design["k"], "k": design["k"], "kp": design["kp"], "bp": bp, "band": op["band"],
              "code": round(op["code_exact"]), "i_ring": op["i"], "vr": op["vr"], "temp": corner.temp}
    result = budget.estimate(corner, params)
    for name, value in sorted(result.get("by_source", {}).items()):
        say(f"jitter from {name}: {value:.4f} ps (estimate)")
    c = result["checks"]
    say(f"jitter: channel N = {corner.nratio} at {corner.temp:g} C, band {params['band']} code {params['code']} "
        f"kp {params['kp']} Ki 2^-{params['k']} bp {bp:.4f}; ring in the ISF run {c['f_ring_hz'] / 1e9:.4f} GHz; "
        f"k_vr {c['h_vr_over_2pi_kc']:.3f} Kc; {c['jitter_ps_with_kc']:.3f} ps had Kc been taken; largest kick "
        f"error {c['kick_stderr_max'] * 1e-15:.5f} rad/fC against h_o1 rms {c['h_o1_rms'] * 1e-15:.4f} rad/fC")
    # the phase noise by source, for make plots
    budget.write_csv(corner.dir / "phase_noise.csv", result)
    (corner.dir / "phase_noise.title").write_text(
        "InuDriftLock: phase noise at clk_out by source, an estimate from schematic sensitivities and device "
        f"noise\ncorner {corner.name}, N = {corner.nratio}: {result['jitter_ps']:.2f} ps rms from 10 kHz to "
        f"100 MHz (signoff sim ... model --corner {corner.name})")
    figure("jitter_ps", result["jitter_ps"])


def bench(corner):
    started = cpu_seconds()
    check_built()
    headers = {temp: header_at(corner, temp) for temp in TEMPS}
    t0 = cpu_seconds()
    rings = {temp: fit_ring(corner, temp, headers[temp]) for temp in TEMPS}
    vr = {temp: rings[temp]["law"]["v1"] * ((rings[temp]["i0"] + 512 * rings[temp]["ilsb"]) / IREF) ** rings[temp]["law"]["beta"]
          for temp in TEMPS}
    blocks = fit_blocks(corner, headers, vr)
    say(f"fits: {cpu_seconds() - t0:.0f} s of CPU")
    say("TDC in the behavioural loop: its fitted gain (as tau = 1/(2 gain), the delay of the deck's TDC) and "
        "its fitted zero, each at its temperature end")
    law = law_params(rings)
    designs = {n: design_channel(n, rings, blocks) for n in CHANNELS}
    unreachable = []
    for n in CHANNELS:
        for temp in TEMPS:
            d = designs[n][temp]
            if "unreachable" in d:
                unreachable.append(f"N = {n} at {temp:g} C: {d['unreachable']}")
                say(f"N {n} at {temp:g} C: not reachable: {d['unreachable']}; no bandwidth or peaking for it")
                continue
            say(f"N {n} at {temp:g} C (equations): band {d['band']} code {d['code0']} Kc {d['kc'] / 1e12:.4f} MHz/uA "
                f"alpha {d['alpha']:.3f} kp {d['kp']} Ip {d['ip'] * 1e6:.1f} uA bp {d['bp']:.4f} g {d['g'] * 1e12:.4f} ps "
                f"Ki 2^-{d['k']} tau {d['tau'] * 1e12:.2f} ps zeta {d['zeta']:.3f} bandwidth {d['bw_eq'] / 1e6:.2f} MHz "
                f"peaking {d['peak_eq']:.2f} dB")
    t0 = cpu_seconds()
    results = {}
    for n in CHANNELS:
        for temp in TEMPS:
            d = designs[n][temp]
            if "unreachable" in d:
                continue
            r = simulate_channel(corner, law, d)
            bw_dtft, peak_dtft = bw_peak(FREQS, r["h"])
            bw, peak = eq.bandwidth_peaking(r["bp_fit"], r["bi_fit"])
            if r["misfit"] > MISFIT:
                raise ModelStop(f"N = {n} at {temp:g} C: the loop's equations fit the simulated steps only to "
                                f"{r['misfit'] * 100:.1f}% rms of the step (at most {MISFIT * 100:.0f}%)")
            if r["sat"] or r["code_lo"] < 16 or r["code_hi"] > 1007 or r["code_hi"] - r["code_lo"] > SPREAD:
                raise ModelStop(f"N = {n} at {temp:g} C: the integral code was not settled inside [16, 1007] before "
                                f"the steps ({r['code_lo']} to {r['code_hi']})")
            results[(n, temp)] = (bw, peak, r)
            say(f"N {n} at {temp:g} C (behavioural loop, steps of +-{0.5 * d['tau'] * 1e12:.1f} ps): fitted bp "
                f"{r['bp_fit']:.4f} bi {r['bi_fit']:.5f} (equations {d['bp']:.4f}, {d['bi']:.5f}), rms misfit "
                f"{r['misfit'] * 100:.2f}% of the step: bandwidth {bw / 1e6:.2f} MHz peaking {peak:.2f} dB; read "
                f"directly from the responses' spectrum {'none' if bw_dtft is None else f'{bw_dtft / 1e6:.2f}'} MHz, "
                f"{peak_dtft:.2f} dB; equations {d['bw_eq'] / 1e6:.2f} MHz, {d['peak_eq']:.2f} dB; code "
                f"{r['code_lo']} to {r['code_hi']} before the first step (preset {d['code0']}); each response "
                f"within {r['residue'] * 100:.2f}% of its step at its window's end")
            figure("bw_mhz", bw / 1e6)
            figure("peaking_db", peak)
    say(f"behavioural runs: {cpu_seconds() - t0:.0f} s of CPU for {len(results)} runs")
    write_transfer_csv(corner, results, designs)
    # The jitter rows are at the slow corner alone (the specification states jitter there); the
    # estimate costs about two minutes of CPU, so it runs where a row reads it.
    if corner.process == "ss":
        jitter_hook(corner, rings, blocks)
    else:
        say(f"jitter: not estimated at {corner.name} (the jitter rows read the slow corner only)")
    figure("cpu_seconds", cpu_seconds() - started)
    if unreachable:
        raise ModelStop("channels the ring can't reach at this corner, so the bench fails: " + "; ".join(unreachable))


def write_transfer_csv(corner, results, designs):
    """The simulated transfers and the equations' |T|, for the plot (model/plot_transfer.py)."""
    rows = ["n,temp_c,f_hz,sim_gain_db,sim_phase_deg,fit_gain_db,eq_gain_db"]
    for (n, temp), (_, _, r) in sorted(results.items()):
        d = designs[n][temp]
        for f, h in zip(FREQS, r["h"]):
            rows.append(f"{n},{temp:g},{f:.6e},{20 * math.log10(abs(h)):.4f},{math.degrees(cmath.phase(h)):.3f},"
                        f"{20 * math.log10(eq.closed_loop(r['bp_fit'], r['bi_fit'], f)):.4f},"
                        f"{20 * math.log10(eq.closed_loop(d['bp'], d['bi'], f)):.4f}")
    (corner.dir / "transfer.csv").write_text("\n".join(rows) + "\n")


# --------------------------------------------------------------------------------------- agree

def phase_step(corner, fit, design, e0, cycles, code0=None, q0=0.0, name="step"):
    """The behavioural loop from a loop bench run's start, with div e0 late at its first compared
    edge, for `cycles` reference cycles; returns e (s) per cycle from that edge on, None on a slip.
    fit: band, code, and at that code the ring's f, i, vr, with kc, rr and ilsb (the loop bench's
    fit, its f the frequency of the ring that the compared run holds); design: kp, k, tau, bp.
    code0: the logic's start code (the fit's code if None); q0: the pump's charge per cycle at
    e = 0 (C), a steady current q0*fref into vr as in the bench's pump. The ring's laws are
    linearised at the fitted point: alpha = Kc*I/f, beta = rr*I/vr, one band. The pump's slope is
    bp*fv/Kc (bp's definition). The logic leaves reset before the first compared edge, as in both
    of the loop bench's runs (the deck's own reset at one cycle is moved to half of the edge's
    time)."""
    check_built()
    fv = corner.fv
    alpha = fit["kc"] * fit["i"] / fit["f"]
    beta = fit["rr"] * fit["i"] / fit["vr"]
    law = {"ta": TEMPS[0], "tb": TEMPS[1], "iref": fit["i"]}
    for end in ("a", "b"):
        law.update({f"r0{end}": 1 / fit["f"], f"r1{end}": 0.0, f"r2{end}": 0.0, f"al0{end}": alpha, f"al1{end}": 0.0,
                    f"v1{end}": fit["vr"], f"beta{end}": beta})
    i0 = fit["i"] - fit["code"] * fit["ilsb"]
    start = fit["code"] if code0 is None else code0
    if not 0 <= start <= 1023:
        raise ModelStop(f"phase step: start code {start} is outside the DAC's range 0 to 1023")
    d = {"n": corner.nratio, "band": fit["band"], "temp": corner.temp, "code0": start, "k": design["k"],
         "ip": design["bp"] * fv / fit["kc"], "q0": q0, "i0": i0, "ilsb": fit["ilsb"], "tau": design["tau"],
         "zero": design.get("zero", 0.0)}
    # The deck places div e0 late for a ring at fv; its ring starts at its own frequency at the
    # start code (the fitted point moved by the DAC's steps and Q0's steady current), so over the
    # T/2 before the first compared edge div drifts by (T/2)(fv - f_start)/fv: at ss, 92 codes from
    # the fitted point, 4.2 MHz slow and 1.4 ps (doc/notes/agree-start-drift.md). The placement
    # takes it out, so that the first compared edge is e0 as the run's.
    f_start = fit["f"] + fit["kc"] * (fit["ilsb"] * (start - fit["code"]) + q0 * FREF)
    drift = 0.5 * T * (fv - f_start) / fv
    params = loop_params(corner, law, d, 0.0, cycles=cycles + 1, e0=e0 - drift, steps=(cycles + 2, cycles + 3))
    # the deck's first compared edge is at T/2; its logic's reset ends at tper (one cycle): at T/4
    # here, so that the first div edge clocks the integral filter, as in the loop bench's decks
    params["tper"] = T / 4
    e = errors(run_deck(corner.dir / "agree", name, params))
    if len(e) < cycles:
        raise ModelStop(f"phase step {name}: {len(e)} reference edges, fewer than {cycles}")
    return e[:cycles]
