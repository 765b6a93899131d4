#!/usr/bin/env python3
"""InuDriftLock's model script, a command bench of the sign-off configuration.

    python3 model/idl_model.py loop

Bench `loop` (InuDriftLock: architecture and budgets, Model; the specification, The acceptance
check): at the corner that sign-off names through its SIGNOFF_* variables it
  1. fits what the run needs from block simulations at that corner: the ring's band and code nearest
     N*fref, its gain Kc and its load on vr (the tuning bench's functions), the pump's current at
     each kp, the DAC's LSB and the TDC's delay tau;
  2. sizes the loop from the measured Kc (Ip by kp, design review R8; Ki = 2^-k for zeta >= 1);
  3. runs the settling run: every block as transistors but the ring, its buffer and the divider,
     which are behavioural and fitted at the corner, from the fitted band and code with a stated
     initial phase error, for a fixed count of reference cycles;
  4. runs ten reference cycles on transistors alone (the whole idl_pll), started in lock with a
     small phase error, and checks the right count of divided edges and a correction of the right
     sign;
  5. prints the figures: locked (1 only when both runs pass), static_error_ps, delta_ps, spur_dbc,
     power_mw, loop_seconds, and the fitted and measured quantities behind them.
The loop as a whole on transistors takes far longer than 30 minutes a corner in ngspice (the ring
needs about 4 ps steps over the thousands of ring cycles that settling takes), so the
specification's two-run form serves; each figure names its run. The logic (the integral filter)
runs in both runs as a d_cosim block built from rtl/ by `make cosim`.

Benches model, ramp, ramp10 and monitor are not built yet (signoff/pending).
"""

import math
import os
import re
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "bench"))

import idl_equations as eq  # noqa: E402

FREF = eq.FREF
T = eq.T
NEEDED = ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER", "SIGNOFF_PROCESS", "SIGNOFF_VDD",
          "SIGNOFF_TEMP", "SIGNOFF_NRATIO", "SIGNOFF_CWIRE", "SIGNOFF_CSCALE", "SIGNOFF_RSCALE"]
COSIM_LIB = ROOT / "build" / "cosim" / "idl_integral_cosim.so"

# Run lengths, all as counts.
SETTLE_CYCLES = 64         # reference cycles of the settling run
TAIL = 16                  # the last cycles, over which lock is judged and the figures are taken
E0_SETTLE = 10e-12         # stated initial phase error of the settling run: div 10 ps late
E0_TRANS = 20e-12          # the transistor run's small starting error: div 20 ps late
TRANS_CYCLES = 10          # reference cycles of the transistor run after the PFD is enabled
PRE_CYCLES = 2             # reference cycles before that, for the ring and divider to start
OPEN_CYCLES = 2            # reference cycles of the open-loop run that refines the preset code
STEPS_PER_RING_CYCLE = 50  # trap, 50 steps a ring cycle (tooling notes)
# The behavioural ring's capacitance on vr. It sets only how fast vr follows a current step; the
# charge of each pump pulse reaches the ring's phase whatever it is. An estimate from the ring's
# inverters (about 0.3 fF a fin of source-side capacitance on 1,890 fins), not a fit.
CVR = 500e-15
# The largest time step. With ASAP7's BSIM-CMG in ngspice a step of 4 ps or more that lands on a
# fast edge stops the run ("timestep too small" on a stacked node of idl_pfd or of a kit
# inverter); 2 ps and less ran (the loop bench's note on its time step, in the notes on design failures).
MAX_STEP = 2e-12
# The reference's two kit inverters delay its edge by about 25 ps at tt (the settling runs' first
# cycles, by hand); it only places the stated initial error, which each run measures itself.
REF_DRIVER = 25e-12
FIT_JOBS = 4               # ngspice runs side by side in the fits, one thread each


class Stop(Exception):
    """A condition under which the bench must stop with a message and a non-zero exit."""


def say(message):
    """Information for the log: never in the form 'name = number', which sign-off takes as a figure."""
    print(f"# {message}", flush=True)


def figure(name, value):
    print(f"{name} = {value:.6g}", flush=True)


# --------------------------------------------------------------------------------------- corner

class Corner:
    def __init__(self, env):
        missing = [name for name in NEEDED if not env.get(name)]
        if missing:
            raise Stop(f"missing variable(s) {', '.join(missing)}: run this bench through "
                       "`signoff sim signoff/inudriftlock.toml loop --corner tt` (or set them all)")
        self.name = env["SIGNOFF_CORNER"]
        self.process = env["SIGNOFF_PROCESS"].lower()
        if self.process not in ("tt", "ss", "ff"):
            raise Stop(f"corner {self.name}: process {self.process!r} is not one of tt, ss, ff")
        try:
            self.vdd = float(env["SIGNOFF_VDD"])
            self.temp = float(env["SIGNOFF_TEMP"])
            self.nratio = int(float(env["SIGNOFF_NRATIO"]))
            self.cwire = float(env["SIGNOFF_CWIRE"])
            self.cscale = float(env["SIGNOFF_CSCALE"])
            self.rscale = float(env["SIGNOFF_RSCALE"])
        except ValueError as error:
            raise Stop(f"corner {self.name}: can't read a number: {error}") from None
        if not (0.5 < self.vdd < 1.0 and -60 <= self.temp <= 150 and 16 <= self.nratio <= 24):
            raise Stop(f"corner {self.name}: vdd {self.vdd}, temp {self.temp} or nratio {self.nratio} is out of range")
        self.header = Path(env["SIGNOFF_HEADER"])
        self.netlist = Path(env["SIGNOFF_NETLIST"])
        self.dir = Path(env["SIGNOFF_DIR"])
        for path in (self.header, self.netlist):
            if not path.is_file():
                raise Stop(f"corner {self.name}: can't read {path}")
        if not self.dir.is_dir():
            raise Stop(f"corner {self.name}: the run folder {self.dir} does not exist")
        header = self.header.read_text()
        if f"7nm_{self.process.upper()}" not in header or not re.search(r"(?m)^\.temp\s", header):
            raise Stop(f"corner {self.name}: the header does not load the {self.process} models and a temperature")
        self.fv = self.nratio * FREF


# --------------------------------------------------------------------------------------- ngspice

def ngspice(deck_text, name, corner, end_time):
    """Run one deck in the run folder; fail unless it reached end_time. Returns the log text."""
    deck = corner.dir / f"{name}.sp"
    log = corner.dir / f"{name}.log"
    deck.write_text(deck_text)
    with open(log, "w") as handle:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=corner.dir, stdout=handle, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    if done.returncode != 0:
        raise Stop(f"ngspice exited {done.returncode} on {name}; see {log}")
    if re.search(r"Timestep too small|simulation\(s\) aborted|^Error", text, re.M):
        raise Stop(f"ngspice stopped early on {name}; see {log}")
    reached = re.findall(r"(?m)^reached_end\s*=\s*(\S+)", text)
    if not reached or float(reached[-1]) < end_time * (1 - 1e-6):
        raise Stop(f"ngspice did not reach the end time {end_time:g} s on {name}; see {log}")
    return text


def read_table(path):
    """wrdata with one scale: a header of names, then rows of numbers."""
    lines = path.read_text().split("\n")
    names = lines[0].split()
    rows = [list(map(float, line.split())) for line in lines[1:] if line.strip()]
    return {name: [row[k] for row in rows] for k, name in enumerate(names)}


def rising(t, v, level):
    """Times at which v rises through level, by linear interpolation."""
    out = []
    for k in range(1, len(t)):
        if v[k - 1] < level <= v[k]:
            out.append(t[k - 1] + (level - v[k - 1]) * (t[k] - t[k - 1]) / (v[k] - v[k - 1]))
    return out


def falling(t, v, level):
    return rising(t, [-x for x in v], -level)


def high_time(t, v, level, start, stop):
    """Time that v spends above level between start and stop."""
    total = 0.0
    for k in range(1, len(t)):
        a, b = max(t[k - 1], start), min(t[k], stop)
        if b <= a:
            continue
        va, vb = v[k - 1], v[k]
        if va >= level and vb >= level:
            total += b - a
        elif (va >= level) != (vb >= level):
            cross = t[k - 1] + (level - va) * (t[k] - t[k - 1]) / (vb - va)
            total += (min(cross, b) - a) if va >= level else (b - max(cross, a))
    return total


def interp(t, v, x):
    lo, hi = 0, len(t) - 1
    while hi - lo > 1:
        mid = (lo + hi) // 2
        if t[mid] <= x:
            lo = mid
        else:
            hi = mid
    if t[hi] == t[lo]:
        return v[lo]
    return v[lo] + (v[hi] - v[lo]) * (x - t[lo]) / (t[hi] - t[lo])


def pair_errors(ref_edges, div_edges):
    """e[n] = t(div) - t(ref) for each reference edge, with the div edge nearest it; None on a slip."""
    errors = []
    for r in ref_edges:
        near = [d for d in div_edges if abs(d - r) < T / 2]
        errors.append(near[0] - r if len(near) == 1 else None)
    return errors


# --------------------------------------------------------------------------------------- decks

def bits(value, count):
    return [(value >> k) & 1 for k in range(count)]


def cosim_lines(corner, init_code, k):
    """The integral filter as a d_cosim block, its inputs through adc_bridges and its outputs
    through an inversion, dac_bridges and one kit inverter each, so the DAC sees real edges."""
    lib = COSIM_LIB
    init = bits(init_code, 10)
    kk = bits(k, 3)
    lines = [
        "* ---- the integral filter (rtl/idl_integral.sv) in d_cosim, clocked by div",
        ".model ladc adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)",
        ".model ldac dac_bridge(out_low=0 out_high={vdd} t_rise=10p t_fall=10p)",
        ".model lconst d_pullup(load=0)",
        ".model lzero d_pulldown(load=0)",
        f".model lint d_cosim(simulation=\"{lib}\" delay=1p)",
        "Aadc_in [div tdc_bit rstn_a] [ddiv dbit drstn] ladc",
        "Aone lone lconst",
        "Azero lzero_n lzero",
    ]
    inputs = [("lone" if init[9 - j] else "lzero_n") for j in range(10)]
    inputs += [("lone" if kk[2 - j] else "lzero_n") for j in range(3)]
    inputs += ["dbit", "drstn", "ddiv"]
    outputs = ["lsat"] + [f"ld{9 - j}" for j in range(10)]
    lines.append(f"Aint [{' '.join(inputs)}] [{' '.join(outputs)}] lint")
    # each bit inverted in the digital domain, then one kit inverter restores it with a real edge
    lines += [f"Ainv_out{j} ld{j} ldn{j} linv" for j in range(10)]
    lines.append(".model linv d_inverter(rise_delay=1p fall_delay=1p)")
    lines.append(f"Adac_out [{' '.join(f'ldn{j}' for j in range(10))}] [{' '.join(f'dn{j}' for j in range(10))}] ldac")
    for j in range(10):
        lines.append(f"Xdi{j} VSS vddl dn{j} d{j} INVx2_ASAP7_75t_R")
        lines.append(f"Cw_dn{j} dn{j} VSS {{cwire*cscale}}")
    return lines


def common_lines(corner, ref_delay, pen_at):
    """Supplies, the reference with real edges, iref, pen, rst_n and kp."""
    return [
        "VDD VDD 0 {vdd}",
        "VDDL vddl 0 {vdd}          $ the logic's and the bench's drivers, kept off the IP's supply",
        "VSS VSS 0 0",
        f"Vref refs 0 pulse(0 {{vdd}} {ref_delay:.6e} 20p 20p {T / 2 - 20e-12:.6e} {T:.6e})",
        "Rref refs refr 200        $ the reference's source impedance",
        "Xrefa VSS vddl refr refn INVx2_ASAP7_75t_R",
        "Xrefb VSS vddl refn ref INVx2_ASAP7_75t_R",
        "Cw_refn refn VSS {cwire*cscale}",
        "* iref: 10 uA through a bench PMOS mirror from VDD (a real source impedance), as in the tuning bench",
        "Iset pbr 0 10u",
        "Nbr1 pbr pbr VDD VDD pmos_lvt nfin=4 l=40n",
        "Nbr2 iref pbr VDD VDD pmos_lvt nfin=4 l=40n",
        f"Vpen pens 0 pwl(0 0 {pen_at:.6e} 0 {pen_at + 20e-12:.6e} {{vdd}})",
        "Rpen pens pen 1k",
        f"Vrst rstn_a 0 pwl(0 0 {pen_at:.6e} 0 {pen_at + 20e-12:.6e} {{vdd}})",
    ]


def tran_lines(end, tmax, name, vectors):
    """The transient (trap, one thread), the last time point printed as reached_end, and the
    vectors written to NAME.dat with one time column."""
    return [f".tran 1p {end:.6e} 0 {tmax:.6e}", ".options method=trap", ".control", "set num_threads=1",
            "set wr_singlescale", "set wr_vecnames", "run", "let reached_end = time[length(time) - 1]",
            "print reached_end", f"wrdata {name}.dat {vectors}", ".endc", ".end"]


def static_lines(name, value):
    """A static control pin held at a rail through 1 kohm (a real source impedance)."""
    return [f"R{name} {name} {'VDD' if value else 'VSS'} 1k"]


BLOCKS = ("bias", "dac", "pfd", "pump", "tdc")


def pump_nu():
    """The pump's unit as idl_pll instantiates it (the parent is the one place it is written)."""
    found = re.findall(r"(?m)^Xpump\b.*\bidl_pump\s+nu\s*=\s*(\d+)", (ROOT / "analog" / "idl_pll.sp").read_text())
    if len(found) != 1:
        raise Stop("analog/idl_pll.sp must instantiate idl_pump once with its nu")
    return int(found[0])


def settle_deck(corner, fit, design, behavioural=(), open_cycles=0):
    """The settling run: the ring, buffer and divider behavioural, every other block transistors,
    except those named in behavioural (for the record of swaps, by hand only). With open_cycles,
    the same deck with the loop open (pen low, the logic in reset) for that many cycles: the
    ring's frequency in the deck's own surroundings, from which the preset code is refined."""
    phi0 = E0_SETTLE * FREF + 0.5   # div rises half a cycle after t = 0, plus e0
    ref_delay = T / 2 - REF_DRIVER    # ref at the PFD about T/2 after t = 0
    end = (open_cycles or SETTLE_CYCLES + 1) * T
    name = "open" if open_cycles else "settle"
    pen_at = 2 * end if open_cycles else 0.3 * T
    beh = {name: f"{name}_beh" if name in behavioural else name for name in BLOCKS}
    params = {"bias": f" i0={fit['i0']:.6e}", "dac": f" ilsb={fit['ilsb']:.6e}",
              "pump": f" ip={fit['ip']:.6e}", "pfd": "", "tdc": f" tau={design['tau']:.6e}"}
    extra = lambda name: params[name] if name in behavioural else ""
    lines = [
        f"* InuDriftLock loop bench, settling run, corner {corner.name}",
        f'.include "{corner.header}"',
        f'.include "{corner.netlist}"',
        *([f'.include "{ROOT}/analog/idl_tdc.sp"'] if "tdc" not in behavioural else []),
        f'.include "{ROOT}/model/beh/idl_vcodiv_beh.sp"',
        *[f'.include "{ROOT}/model/beh/idl_{name}_beh.sp"' for name in BLOCKS if name in behavioural],
        *common_lines(corner, ref_delay, pen_at),
        f"Xbias VDD VSS iref vr vbp vbn idl_{beh['bias']}{extra('bias')}",
        f"Xdac VDD VSS vbp vr d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 idl_{beh['dac']}{extra('dac')}",
        f"Xpfd VDD VSS ref div pen up dn upb dnb idl_{beh['pfd']}",
        f"Xpump VDD VSS up dnb vbp vbn kp0 kp1 vr idl_{beh['pump']}{extra('pump') or f' nu={pump_nu()}'}",
        f"Xtdc VDD VSS ref div vbp vbn tdc_bit idl_{beh['tdc']}{extra('tdc')}",
        (f"Xvco VDD VSS vr div idl_vcodiv_beh f0={fit['f']:.6e} i0={fit['i']:.6e} vr0={fit['vr']:.6e} "
         f"rr={fit['rr']:.6e} kc={fit['kc']:.6e} nn={corner.nratio} fref={FREF:.6e} phi0={phi0:.6e} cvr={fit['cvr']:.6e}"),
        *static_lines("kp0", design["kp"] & 1), *static_lines("kp1", design["kp"] >> 1 & 1),
        *[f"Cw_{n} {n} VSS {{cwire*cscale}}" for n in ("up", "dn", "upb", "dnb", "vbp", "vbn", "ref", "div")],
        *cosim_lines(corner, fit["code"], design["k"]),
        *([] if "tdc" in behavioural else
          ["* the TDC's integrator starts at its comparator's reference (mid-supply), as after a reset",
           f".ic v(xtdc.vint)={corner.vdd / 2:.4f}"]),
        *tran_lines(end, MAX_STEP, name, "v(ref) v(div) v(up) v(dn) v(vr) v(xvco.ph) v(tdc_bit) "
                    + " ".join(f"v(d{j})" for j in range(10)) + " i(VDD)"),
    ]
    return "\n".join(lines) + "\n", end


PLL_LINE = ("Xpll VDD VSS ref iref clk_out div tdc_bit pen b0 b1 b2 b3 b4 d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 "
            "p0 p1 p2 p3 kp0 kp1 idl_pll")


def pll_deck(corner, fit, design, ref_delay, cycles, name, loop_open=False):
    """The whole analog IP on transistors (idl_pll), from the fitted band and code; with
    loop_open, the same deck with pen low throughout (the start-up run)."""
    end = cycles * T
    fring = corner.fv
    lines = [
        f"* InuDriftLock loop bench, transistor run, corner {corner.name}",
        f'.include "{corner.header}"',
        f'.include "{corner.netlist}"',
        f'.include "{ROOT}/analog/idl_tdc.sp"',
        f'.include "{ROOT}/analog/idl_divider.sp"',
        f'.include "{ROOT}/analog/idl_pll.sp"',
        *common_lines(corner, ref_delay, 2 * end if loop_open else PRE_CYCLES * T),
        PLL_LINE,
        "* clk_out drives the clock tree's root: the kit's BUFx12f plus 5 fF of wire",
        "Xroot VSS VDD clk_out root BUFx12f_ASAP7_75t_R",
        "Croot root VSS 5f",
        *[line for j, v in enumerate(bits(fit["band"], 5)) for line in static_lines(f"b{j}", v)],
        *[line for j, v in enumerate(bits(corner.nratio - 16, 4)) for line in static_lines(f"p{j}", v)],
        *static_lines("kp0", design["kp"] & 1), *static_lines("kp1", design["kp"] >> 1 & 1),
        "* the ring's start: one stage node held low in the operating point, then released",
        ".ic v(xpll.o1)=0",
        f".ic v(xpll.xtdc.vint)={corner.vdd / 2:.4f}   $ the TDC's integrator at its comparator's reference",
        "* 100 pS from every node to ground (70 pA at most) lets the operating point converge through",
        "* the buffer's self-biased chain (the tuning bench's note on its operating point)",
        ".options rshunt=1e10",
        *cosim_lines(corner, fit["code"], design["k"]),
        *tran_lines(end, min(MAX_STEP, 1 / fring / STEPS_PER_RING_CYCLE), name,
                    "v(ref) v(div) v(xpll.up) v(xpll.dn) v(xpll.vr) v(tdc_bit) v(clk_out) i(VDD)"),
    ]
    return "\n".join(lines) + "\n", end


# --------------------------------------------------------------------------------------- fits

def fit_corner(corner):
    """The band and code nearest fv, Kc, the ring's load on vr and the DAC's LSB, each from
    simulations of the ring, bias, DAC and buffer at this corner (the tuning bench's measure), in
    three rounds of runs side by side."""
    import tune  # the tuning bench's functions (bench/tune.py)
    from concurrent.futures import ThreadPoolExecutor
    work = corner.dir / "fit"
    work.mkdir(exist_ok=True)

    def measure_all(points):
        with ThreadPoolExecutor(FIT_JOBS) as pool:
            found = list(pool.map(lambda point: tune.measure(corner.header, corner.netlist, work, *point), points))
        return dict(zip(points, found))

    # round 1: four bands at mid code; 1/f is close to linear in the band's capacitance
    guess = [0, 10, 20, 31]
    first = measure_all([(band, 512) for band in guess])
    inverse = [(band, 1 / first[(band, 512)][0]) for band in guess]
    target = 1 / corner.fv
    band = 0
    for (b0, y0), (b1, y1) in zip(inverse, inverse[1:]):
        if y0 <= target <= y1:
            band = round(b0 + (target - y0) * (b1 - b0) / (y1 - y0))
            break
    else:
        band = 0 if target < inverse[0][1] else 31
    # round 2: the band's two ends in code, and the bands beside it at mid code
    second = measure_all([(band, 0), (band, 1023)])
    f0, f1 = second[(band, 0)][0], second[(band, 1023)][0]
    if not f0 <= corner.fv <= f1:
        say(f"band {band} spans {f0 / 1e9:.4f} to {f1 / 1e9:.4f} GHz, not {corner.fv / 1e9:.4f} GHz; trying its neighbour")
        band = band + 1 if corner.fv < f0 else band - 1
        band = max(0, min(31, band))
        second = measure_all([(band, 0), (band, 1023)])
        f0, f1 = second[(band, 0)][0], second[(band, 1023)][0]
    code = max(0, min(1023, round(1023 * (corner.fv - f0) / (f1 - f0))))
    # round 3: the gain at the code, from codes 32 either side
    lo, hi = max(0, code - 32), min(1023, code + 32)
    third = measure_all([(band, lo), (band, code), (band, hi)])
    (f_lo, i_lo, vr_lo), (f_mid, i_mid, vr_mid), (f_hi, i_hi, vr_hi) = third[(band, lo)], third[(band, code)], third[(band, hi)]
    kc = (f_hi - f_lo) / (i_hi - i_lo)
    # the code nearest fv from the local gain
    measured_at = code
    code = max(0, min(1023, round(code + (corner.fv - f_mid) / kc / ((i_hi - i_lo) / (hi - lo)))))
    return {"band": band, "code": code, "code_i": measured_at, "f": f_mid, "i": i_mid, "vr": vr_mid,
            "kc": kc,                               # Hz/A: the ring's gain at its band and code
            "rr": (vr_hi - vr_lo) / (i_hi - i_lo),  # ohm: the ring's load on vr, dvr/dI
            "ilsb": (i_hi - i_lo) / (hi - lo),      # A: the DAC's step at this code
            "cvr": CVR}


# --------------------------------------------------------------------------------------- runs

def judge_settle(corner, design):
    data = read_table(corner.dir / "settle.dat")
    t, half = data["time"], corner.vdd / 2
    refs = [x for x in rising(t, data["v(ref)"], half) if x > T]
    divs = rising(t, data["v(div)"], half)
    errors = pair_errors(refs, divs)
    tail = errors[-TAIL:]
    slips = sum(e is None for e in errors[len(errors) // 2:])
    good = [e for e in tail if e is not None]
    out = {"e": errors, "refs": refs, "points": len(t)}
    out["locked"] = int(slips == 0 and len(good) == TAIL and max(abs(e) for e in good) < design["tau"])
    mean = sum(good) / len(good) if good else float("nan")
    out["static_error_ps"] = abs(mean) * 1e12
    # how far e still moved across the tail (mean of its last four cycles less its first four)
    out["tail_drift_ps"] = (sum(good[-4:]) - sum(good[:4])) / 4 * 1e12 if len(good) >= 8 else float("nan")
    # settle time: the first cycle after which |e - mean| stays within 5 ps
    within = [e is not None and abs(e - mean) < 5e-12 for e in errors]
    settle = next((n for n in range(len(within)) if all(within[n:])), len(within))
    out["settle_cycles"] = settle
    start, stop = refs[-TAIL], refs[-1]
    up = high_time(t, data["v(up)"], half, start, stop)
    dn = high_time(t, data["v(dn)"], half, start, stop)
    out["delta_ps"] = (up - dn) / (TAIL - 1) * 1e12
    # reference spur: the ring's phase modulation at fref over the tail (behavioural ring phase)
    ph = data["v(xvco.ph)"]
    samples = 64
    times = [start + (stop - start) * s / (samples * (TAIL - 1)) for s in range(samples * (TAIL - 1))]
    values = [interp(t, ph, x) for x in times]
    n = len(values)
    slope = (values[-1] - values[0]) / (times[-1] - times[0])
    values = [v - slope * (x - times[0]) for v, x in zip(values, times)]
    re_ = sum(v * math.cos(2 * math.pi * FREF * (x - start)) for v, x in zip(values, times)) * 2 / n
    im_ = sum(v * math.sin(2 * math.pi * FREF * (x - start)) for v, x in zip(values, times)) * 2 / n
    amplitude_rad = 2 * math.pi * math.hypot(re_, im_)
    out["spur_dbc"] = 20 * math.log10(max(amplitude_rad / 2, 1e-12))
    codes = []
    for r in refs:
        codes.append(sum((interp(t, data[f"v(d{j})"], r) > half) << j for j in range(10)))
    out["codes"] = codes
    out["final_code"] = round(sum(codes[-TAIL:]) / TAIL)
    return out


def judge_trans(corner, name, ref_delay):
    data = read_table(corner.dir / f"{name}.dat")
    t, half = data["time"], corner.vdd / 2
    pen_at = PRE_CYCLES * T
    refs = [x for x in rising(t, data["v(ref)"], half) if x > pen_at]
    divs = [x for x in rising(t, data["v(div)"], half) if x > pen_at - T / 2]
    errors = pair_errors(refs, divs)
    out = {"refs": refs, "errors": errors, "divs": divs, "points": len(t)}
    out["count_right"] = int(len(refs) >= TRANS_CYCLES - 1 and all(e is not None for e in errors)
                             and abs(len([d for d in divs if refs[0] - T / 2 < d < refs[-1] + T / 2]) - len(refs)) == 0)
    good = [e for e in errors if e is not None]
    out["e_first_ps"] = good[0] * 1e12 if good else float("nan")
    out["e_last_ps"] = good[-1] * 1e12 if good else float("nan")
    # a correction of the right sign: with div late, the PFD's UP pulses outweigh DN and e shrinks
    first = refs[0] if refs else pen_at
    up = high_time(t, data["v(xpll.up)"], half, first, first + 3 * T)
    dn = high_time(t, data["v(xpll.dn)"], half, first, first + 3 * T)
    out["up_minus_dn_ps"] = (up - dn) * 1e12
    out["right_sign"] = int(len(good) >= 2 and abs(good[-1]) < abs(good[0]) and (good[0] > 0) == (up > dn))
    # power of the IP's supply over the last four reference cycles
    stop = t[-1]
    start = stop - 4 * T
    current = [-i for i in data["i(VDD)"]]
    energy = 0.0
    for k in range(1, len(t)):
        if t[k] > start:
            energy += 0.5 * (current[k] + current[k - 1]) * (t[k] - max(t[k - 1], start))
    out["power_mw"] = energy / (stop - start) * corner.vdd * 1e3
    return out


def first_div_edges(corner, fit, design, cycles=PRE_CYCLES + 0.5, name="pll_pre"):
    """The transistor deck with the PFD held off: where the divided clock's edges fall. The run
    that follows is the same deck, so its start is the same until pen rises."""
    deck, end = pll_deck(corner, fit, design, T / 2, cycles, name, loop_open=True)
    log = ngspice(deck, name, corner, end)
    data = read_table(corner.dir / f"{name}.dat")
    divs = rising(data["time"], data["v(div)"], corner.vdd / 2)
    return divs, log


def start_code(corner, fit, design, settled):
    """The code that the transistor run starts from: the settling run's, moved by the frequency
    of the transistor ring and divider measured in the same deck with the loop open (the
    behavioural ring of the settling run is a fit, and the closed settling loop settles a few
    codes off; docs on the preset code). Returns the fit with that code and the divided clock's
    edges of the open-loop run at it."""
    fit2 = dict(fit, code=settled)
    divs, _ = first_div_edges(corner, fit2, design, PRE_CYCLES + 1.5, "pll_open")
    if len(divs) < 3:
        raise Stop("the transistor ring and divider gave fewer than three divided edges with the loop open")
    f_ring = corner.nratio / (divs[-1] - divs[-2])
    moved = max(0, min(1023, round(settled + (corner.fv - f_ring) / (fit["kc"] * fit["ilsb"]))))
    say(f"transistor ring with the loop open at code {settled}: {(f_ring - corner.fv) / 1e6:+.3f} MHz off fv; "
        f"the transistor run starts at code {moved}")
    figure("trans_open_offset_mhz", (f_ring - corner.fv) / 1e6)
    figure("trans_code", moved)
    fit2 = dict(fit, code=moved)
    divs, _ = first_div_edges(corner, fit2, design)
    return fit2, divs


# --------------------------------------------------------------------------------------- bench loop

KP_FACTORS = (0.7, 0.85, 1.0, 1.2)   # the pump's kp steps (idl_pump), for the behavioural pump only


def nominal_fit(corner):
    """The first-cut operating point (the project's block interfaces), for the behavioural closure
    by hand before any block was fitted; never used by the sign-off run."""
    i, kc = 2e-3, 0.7 * corner.fv / 2e-3
    return {"band": 16, "code": 512, "f": corner.fv, "i": i, "vr": 0.5, "kc": kc, "rr": 100.0, "ilsb": 200e-9,
            "cvr": 100e-15}


def behavioural_blocks():
    """IDL_BEH names blocks run behavioural in the settling run, for the record of swaps (by hand);
    'all' takes every one and the nominal operating point. Unset in sign-off runs."""
    word = os.environ.get("IDL_BEH", "").strip()
    if not word:
        return ()
    names = BLOCKS if word == "all" else tuple(part.strip() for part in word.split(",") if part.strip())
    if unknown := [name for name in names if name not in BLOCKS]:
        raise Stop(f"IDL_BEH names unknown blocks {unknown}; blocks: {', '.join(BLOCKS)} or all")
    return names


def loop(corner):
    started = time.monotonic()
    behavioural = behavioural_blocks()
    if not COSIM_LIB.is_file():
        raise Stop(f"the integral filter's d_cosim library {COSIM_LIB} is missing: run `make cosim`")
    if os.environ.get("IDL_BEH", "").strip() == "all":
        fit = nominal_fit(corner)
        ips = [400e-6 * factor for factor in KP_FACTORS]
        tau = 40e-12
    else:
        fit = fit_corner(corner)
        import pump_fit  # bench/pump_fit.py: Ip by kp and tau at the corner
        nu = pump_nu()
        dc = pump_fit.pump_currents(corner.header, corner.netlist, corner.dir / "fit", fit["vr"], nu)
        # the loop takes the pump's small-signal gain through the PFD (charge per cycle near e = 0),
        # measured at kp = 1 and scaled to the other kp by their DC currents
        slope = pump_fit.pump_slope(corner.header, corner.netlist, corner.dir / "fit", fit["vr"], nu, 1)
        ips = [slope * current / dc[1] for current in dc]
        figure("ip_dc_ua", dc[1] * 1e6)
        figure("ip_slope_ua", slope * 1e6)
        tau = pump_fit.tdc_tau(corner.header, corner.netlist, corner.dir / "fit")
    say(f"fit at {corner.name}: band {fit['band']} code {fit['code']} f {fit['f'] / 1e9:.4f} GHz "
        f"I {fit['i'] * 1e3:.4f} mA vr {fit['vr']:.4f} V Kc {fit['kc'] / 1e12:.4f} MHz/uA "
        f"DAC LSB {fit['ilsb'] * 1e9:.1f} nA")
    target_bp = 0.135 if corner.nratio >= 22 else 0.15
    kp = min(range(4), key=lambda k: abs(eq.bp(fit["kc"], ips[k], corner.fv) - target_bp))
    bp = eq.bp(fit["kc"], ips[kp], corner.fv)
    g_s = eq.g(fit["kc"], fit["ilsb"], corner.fv)
    k, ki = eq.ki_for_damping(bp, g_s, tau)
    bi = eq.bi(g_s, ki, tau)
    design = {"kp": kp, "k": k, "tau": tau, "bp": bp}
    fit["i0"] = fit["i"] - fit.get("code_i", fit["code"]) * fit["ilsb"]
    fit["ip"] = ips[kp] / KP_FACTORS[kp]
    bw, peak = eq.bandwidth_peaking(bp, bi)
    say(f"design: kp {kp} Ip {ips[kp] * 1e6:.1f} uA bp {bp:.4f} tau {tau * 1e12:.1f} ps g {g_s * 1e12:.4f} ps "
        f"Ki 2^-{k} zeta {eq.zeta(bp, bi):.3f} bandwidth {bw / 1e6:.2f} MHz peaking {peak:.2f} dB (equations)")

    # run 1a: the settling deck with the loop open, for the ring's frequency in its surroundings
    deck, end = settle_deck(corner, fit, design, behavioural, OPEN_CYCLES)
    ngspice(deck, "open", corner, end)
    data = read_table(corner.dir / "open.dat")
    t, ph = data["time"], data["v(xvco.ph)"]
    offset = (interp(t, ph, end) - interp(t, ph, end - T)) / T     # f - fv, Hz
    step = fit["kc"] * fit["ilsb"]                                 # Hz per code
    preset = max(0, min(1023, round(fit["code"] - offset / step)))
    say(f"open loop: the ring is {offset / 1e6:+.3f} MHz off fv at code {fit['code']}; preset code {preset}")
    figure("open_offset_mhz", offset / 1e6)
    fit = dict(fit, code=preset)

    # run 1: settling, behavioural ring and dividers
    deck, end = settle_deck(corner, fit, design, behavioural)
    t0 = time.monotonic()
    ngspice(deck, "settle", corner, end)
    time_a = time.monotonic() - t0
    a = judge_settle(corner, design)
    say(f"settling run: {SETTLE_CYCLES} cycles from e0 = {E0_SETTLE * 1e12:.0f} ps, locked {a['locked']}, "
        f"settled after {a['settle_cycles']} cycles, {time_a:.0f} s")
    write_settle_csv(corner, a)
    figure("locked_settle", a["locked"])
    figure("static_error_ps", a["static_error_ps"])
    figure("tail_drift_ps", a["tail_drift_ps"])
    figure("delta_ps", a["delta_ps"])
    figure("spur_dbc", a["spur_dbc"])
    figure("settle_cycles", a["settle_cycles"])
    figure("settle_ns", a["settle_cycles"] * T * 1e9)
    figure("e0_settle_ps", E0_SETTLE * 1e12)
    figure("band", fit["band"])
    figure("code", fit["code"])
    figure("final_code", a["final_code"])
    figure("f_fit_ghz", fit["f"] / 1e9)
    figure("kc_mhz_per_ua", fit["kc"] / 1e12)
    figure("vr_v", fit["vr"])
    figure("bp", bp)
    figure("ki_log2", -k)
    figure("kp", kp)
    figure("tau_ps", tau * 1e12)
    figure("settle_run_seconds", time_a)
    figure("settle_run_points", a["points"])
    if behavioural:
        say(f"behavioural blocks {', '.join(behavioural)}: a closure run by hand; no transistor run, no 'locked'")
        figure("behavioural_blocks", len(behavioural))
        return

    # run 2: ten cycles on transistors, started in lock with a small error
    fit2, divs = start_code(corner, fit, design, a["final_code"])
    pen_at = PRE_CYCLES * T
    if not divs:
        raise Stop("the transistor ring and divider gave no divided edge before the PFD was enabled")
    later = [d for d in divs if d > pen_at - T / 2 + 1e-12]
    # the first compared div edge: the first one after pen rises; ref is placed E0_TRANS before it
    anchor = later[0] if later else divs[-1] + T
    ref_delay = (anchor - E0_TRANS - REF_DRIVER) % T
    deck, end = pll_deck(corner, fit2, design, ref_delay, PRE_CYCLES + TRANS_CYCLES, "pll")
    t0 = time.monotonic()
    ngspice(deck, "pll", corner, end)
    time_b = time.monotonic() - t0
    b = judge_trans(corner, "pll", ref_delay)
    say(f"transistor run: {TRANS_CYCLES} cycles, count right {b['count_right']}, e {b['e_first_ps']:.1f} -> "
        f"{b['e_last_ps']:.1f} ps, UP-DN {b['up_minus_dn_ps']:.1f} ps, {time_b:.0f} s")
    figure("count_right", b["count_right"])
    figure("right_sign", b["right_sign"])
    figure("e_first_ps", b["e_first_ps"])
    figure("e_last_ps", b["e_last_ps"])
    figure("power_mw", b["power_mw"])
    figure("trans_run_seconds", time_b)
    figure("trans_run_points", b["points"])
    figure("locked", int(a["locked"] and b["count_right"] and b["right_sign"]))
    figure("loop_seconds", time.monotonic() - started)


def write_settle_csv(corner, a):
    rows = ["cycle,e_ps,code"]
    for n, (e, c) in enumerate(zip(a["e"], a["codes"])):
        rows.append(f"{n},{'' if e is None else f'{e * 1e12:.3f}'},{c}")
    (corner.dir / "settle.csv").write_text("\n".join(rows) + "\n")


def model(corner):
    """Bench `model`: the behavioural loop (model/idl_loopmodel.py)."""
    import idl_loopmodel
    try:
        idl_loopmodel.bench(corner)
    except idl_loopmodel.ModelStop as stop:
        raise Stop(str(stop)) from None


BENCHES = {"loop": loop, "model": model}
NOT_BUILT = ("ramp", "ramp10", "monitor")


def main(argv):
    if len(argv) != 2:
        print(f"usage: {argv[0]} BENCH   (benches: {', '.join(BENCHES)})", file=sys.stderr)
        return 2
    bench = argv[1]
    if bench in NOT_BUILT:
        print(f"idl_model.py: bench {bench} is not built yet (signoff/pending)", file=sys.stderr)
        return 2
    if bench not in BENCHES:
        print(f"idl_model.py: unknown bench {bench!r}; benches: {', '.join(BENCHES)}", file=sys.stderr)
        return 2
    try:
        corner = Corner(os.environ)
        BENCHES[bench](corner)
    except Stop as stop:
        print(f"idl_model.py: {stop}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
