#!/usr/bin/env python3
"""InuDriftLock's model script, a command bench of the sign-off configuration.

    python3 model/idl_model.py loop

Bench `loop` (InuDriftLock: architecture and budgets, Model; the specification, The acceptance
check): at the corner that sign-off names through its SIGNOFF_* variables it
  1. fits what the run needs from block simulations at that corner: the ring's band and code nearest
     N*fref, its gain Kc, its load on vr and the DAC's step (the tuning bench's measure), the
     pump's charge per cycle through the PFD (its slope and its charge at e = 0, Q0; bench/pump_fit.py)
     and the TDC's gain and zero (bench/tdc.py fit; the loop's tau is 1/(2 gain));
  2. sizes the loop from the measured gains (design review R8; Ki = 2^-k for zeta >= 1);
  3. fits the settling run's behavioural ring and divider to the transistor idl_pll's own
     open-loop run at the fitted code (its frequency, vr and div's high time), and checks the
     behavioural block against it at that code (at most 3 codes apart);
  4. predicts the state to start from: the preset code from the transistor ring's frequency, less
     Q0/(T*Ilsb), refined with pen high and the code held (a type-I loop: its e and de per cycle
     give the code's error through the loop's equations); the TDC's integrator at its
     comparator's reference vcm, the TDC's timing latches cleared and the DAC at the start code
     in the operating point (bench/loop_decks.py);
  5. runs the settling run from there with a stated phase error, in blocks of cycles, until the
     tail of 16 cycles has settled (drift at most 1 ps) or a stated count is reached;
  6. runs ten reference cycles on transistors alone (the whole idl_pll) from the settled code,
     after two cycles with the loop open (the band bank's off plates set at their running level in
     the operating point; the last cycle measures the ring's frequency at that code), its divider started in the stated state (DIV_RESET) that the open-loop
     run started in, and div placed a small error late, and checks the right count of divided edges and a correction of the right
     sign;
  7. prints the figures: locked (1 only when both runs pass and the settling run's tail is settled,
     its codes inside [16, 1007] and its TDC bit density within 1/2 +- 1/16), static_error_ps,
     delta_ps, spur_dbc (the settling run's), power_mw (the transistor run's), cpu_seconds;
  8. compares the model with both runs (the `agree` row): the behavioural loop
     (model/idl_loopmodel.py phase_step) from each run's own start (its band and start code; the
     run's first measured e; the ring at the frequency that the run's ring had with the loop open,
     at the fitted code for the settling run and at its start code for the transistor run; the
     same design and Q0), e each cycle against the run's over the settling run's first 32
     cycles and the transistor run's ten; each largest
     difference as a percentage of its initial error goes to the log, and agree_pct, the larger of
     the two, is printed only when both ran. A comparison that can't run fails the bench (at its
     end, after the transistor run). The e of both, each cycle, go to agree.csv
     (model/plot_agree.py draws them).
The decks and their runner are in bench/loop_decks.py. The loop on transistors alone takes far
longer than 30 minutes a corner in ngspice, so the specification's two-run form serves; each
figure names its run. The logic (the integral filter) runs in both runs as a d_cosim block built
from rtl/ by `make cosim`. No code is ever clamped: a preset or code outside the DAC's range stops
the bench with a message.

Benches model, ramp, ramp10 and monitor are not built yet (signoff/pending).
"""

import os
import re
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "bench"))

import idl_equations as eq  # noqa: E402
import loop_decks as decks  # noqa: E402
import measure  # noqa: E402
from measure import high_time, interp, mean_over, read_table, rising  # noqa: E402
from loop_decks import Stop  # noqa: E402
from runcost import cpu_seconds  # noqa: E402

FREF = eq.FREF
T = eq.T
NEEDED = ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER", "SIGNOFF_PROCESS", "SIGNOFF_VDD",
          "SIGNOFF_TEMP", "SIGNOFF_NRATIO", "SIGNOFF_CWIRE", "SIGNOFF_CSCALE", "SIGNOFF_RSCALE"]
COSIM_LIB = ROOT / "build" / "cosim" / "idl_integral_cosim.so"

# Run lengths, all as counts.
SETTLE_FIRST = 32          # reference cycles of the settling run's first block
SETTLE_BLOCK = 16          # cycles a further block, while the tail has not settled
SETTLE_MAX = 96            # the settling run's most cycles: unsettled then, it is not met
TAIL = 16                  # the last cycles, over which lock is judged and the figures are taken
DRIFT_MAX = 1e-12          # s: settled when e's drift across the tail is at most this
E0_SETTLE = 10e-12         # stated initial phase error of the settling run: div 10 ps late
E0_TRANS = 20e-12          # the transistor run's small starting error: div 20 ps late
TRANS_CYCLES = 10          # reference cycles of the transistor run after the PFD is enabled
# Reference cycles with the loop open before the PFD and the logic start; the last one measures the
# ring's frequency for the model. The band bank's off plates are set at their running level in the
# operating point (bench/loop_decks.py, RING_PLATES), so they no longer slow the ring. Left as the
# operating point found them, they slowed it by 130 ppm from the second cycle to the seventh at ss,
# and the PFD waited for 7 cycles (doc/notes/loop-trans-ring-start.md). Note that the ring still
# speeds up through its first two cycles (within the second, by about 370 ppm at tt and 750 ppm at
# ss, loop bench of commit af8f09d), as in the open-loop run, whose plates are not set.
PRE_CYCLES = 2
OPEN_CYCLES = 1.5          # reference cycles of the behavioural deck's open-loop runs (the last one measured)
TRANS_OPEN_CYCLES = 3.5    # reference cycles of the transistor deck's open-loop runs
HELD_CYCLES = 5            # reference cycles of the type-I run (pen high, code held): three estimates (7 before the
                           # decks' start was mended; since, each cycle's estimate within 0.15 codes of the others)
CODE_LO, CODE_HI = 16, 1007    # the tail's codes must stay inside these (the DAC's ends, 16 codes in)
DENSITY_TOL = 1 / 16       # the tail's TDC bit density must be within 1/2 of this
BEH_TRANS_MAX = 3          # codes: the behavioural and transistor rings at one code, at most apart
# codes: the i0 fit goes on (up to three open-loop runs) while the two rings differ by more than
# this; the rest moves the transistor run's start code (at ss a fit left at 2.76 codes started the
# transistor run about 3 codes slow, and its e grew: loop bench, commit 8cf7263)
BEH_FIT_TARGET = 1
# The behavioural ring's capacitance on vr. It sets only how fast vr follows a current step; the
# charge of each pump pulse reaches the ring's phase whatever it is. An estimate from the ring's
# inverters (about 0.3 fF a fin of source-side capacitance on 1,890 fins), not a fit.
CVR = 500e-15
AGREE_CYCLES = 32          # cycles of the settling run over which the model is compared (the `agree` row)
# The model's first e must be its e0 within AGREE_START_TOL plus AGREE_START_SHARE of e0, else the
# comparison does not run. The share: the first UP (or DN) pulse's own charge reaches the ring
# through vr before div's first edge, moving that edge by a part that grows as e0 squared (2.0%
# at 29.5 ps in the by-hand test on a tt run, doc/runs/loop-tt.md, section Model against the runs).
AGREE_START_TOL = 0.5e-12
AGREE_START_SHARE = 0.05


def say(message):
    """Information for the log: never in the form 'name = number', which sign-off takes as a figure."""
    print(f"# {message}", flush=True)


def figure(name, value):
    print(f"{name} = {value:.6g}", flush=True)




def in_dac(code, what):
    """A code for the DAC, or a Stop: no code is ever clamped."""
    if not 0 <= code <= 1023:
        raise Stop(f"{what}: code {code} is outside the DAC's range 0 to 1023")
    return code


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


# --------------------------------------------------------------------------------------- fits

def fit_corner(corner):
    """The band and code nearest fv, Kc, the ring's load on vr and the DAC's LSB, each from
    simulations of the ring, bias, DAC and buffer at this corner (the tuning bench's measure), in
    three rounds, each one batched call of the tuning bench."""
    import tune  # the tuning bench's functions (bench/tune.py)
    work = corner.dir / "fit"
    work.mkdir(exist_ok=True)

    def measure_all(points):
        # one batched call (the tuning bench's measure_many): a run for each code and its bands,
        # after one short run that finds vr at those codes, fewer runs than a call a point
        found = tune.measure_many(str(corner.header), str(corner.netlist), str(work), points)
        return dict(zip(points, found))

    # round 1: the two end bands at mid code; 1/f is close to linear in the band's capacitance
    # (the ring's node about 240 fF + 9 fF a band step)
    first = measure_all([(0, 512), (31, 512)])
    y0, y1 = 1 / first[(0, 512)][0], 1 / first[(31, 512)][0]
    target = 1 / corner.fv
    if not y0 <= target <= y1:
        raise Stop(f"{corner.fv / 1e9:.3f} GHz is outside the bands' mid-code span "
                   f"{1 / y1 / 1e9:.3f} to {1 / y0 / 1e9:.3f} GHz at this corner")
    band = round(31 * (target - y0) / (y1 - y0))
    # round 2: the band's two ends in code
    second = measure_all([(band, 0), (band, 1023)])
    f0, f1 = second[(band, 0)][0], second[(band, 1023)][0]
    if not f0 <= corner.fv <= f1:
        say(f"band {band} spans {f0 / 1e9:.4f} to {f1 / 1e9:.4f} GHz, not {corner.fv / 1e9:.4f} GHz; trying its neighbour")
        band = band + 1 if corner.fv < f0 else band - 1
        if not 0 <= band <= 31:
            raise Stop(f"no band spans {corner.fv / 1e9:.4f} GHz at this corner")
        second = measure_all([(band, 0), (band, 1023)])
        f0, f1 = second[(band, 0)][0], second[(band, 1023)][0]
        if not f0 <= corner.fv <= f1:
            raise Stop(f"neither band {band} nor its neighbour spans {corner.fv / 1e9:.4f} GHz")
    code = in_dac(round(1023 * (corner.fv - f0) / (f1 - f0)), "the fitted code")
    # round 3: the gain about the code, from two codes 64 apart around it (the span kept inside
    # the DAC: these are the fit's measuring points, not codes of the loop)
    lo = min(max(code - 32, 0), 1023 - 64)
    hi = lo + 64
    third = measure_all([(band, lo), (band, hi)])
    (f_lo, i_lo, vr_lo), (f_hi, i_hi, vr_hi) = third[(band, lo)], third[(band, hi)]
    ilsb = (i_hi - i_lo) / (hi - lo)
    kc = (f_hi - f_lo) / (i_hi - i_lo)
    code = in_dac(round(lo + (corner.fv - f_lo) / (kc * ilsb)), "the fitted code")
    share = (code - lo) / (hi - lo)
    return {"band": band, "code": code,
            "f": f_lo + share * (f_hi - f_lo),      # Hz at the code, tuning deck (interpolated)
            "i": i_lo + share * (i_hi - i_lo),      # A: the ring's current there
            "vr": vr_lo + share * (vr_hi - vr_lo),  # V: vr there
            "kc": kc,                               # Hz/A: the ring's gain at its band and code
            "rr": (vr_hi - vr_lo) / (i_hi - i_lo),  # ohm: the ring's load on vr, dvr/dI
            "ilsb": ilsb,                           # A: the DAC's step at this code
            "f_code0": f0, "f_code1023": f1}        # Hz: the band's two ends (round 2)


# --------------------------------------------------------------------------------------- runs

def settle_data(corner, name):
    data = read_table(corner.dir / f"{name}.dat")
    return data, data["time"], corner.vdd / 2


def errors_of(corner, name, after=0.0):
    """e at each reference edge after `after`, and those edges, from a settling deck's run."""
    data, t, half = settle_data(corner, name)
    refs = [x for x in rising(t, data["v(ref)"], half) if x > after]
    divs = rising(t, data["v(div)"], half)
    return measure.pair_errors(refs, divs, T), refs, data


def open_offset(corner, name):
    """f - fv (Hz) of the behavioural ring over the last reference cycle of an open-loop run, its
    mean vr there, and the TDC's vcm at the end."""
    data, t, _ = settle_data(corner, name)
    end = t[-1]
    ph = data["v(xvco.ph)"]
    return ((interp(t, ph, end) - interp(t, ph, end - T)) / T, mean_over(t, data["v(vr)"], end - T, end),
            data["v(xtdc.vcm)"][-1])


def trans_open(corner, band, code, design, name, vr0):
    """The transistor idl_pll with the loop open at band and code (vr0: vr at the operating point):
    div's rising edges, the ring's frequency over the last divided cycle, vr's mean and div's high
    time there. The run fails unless its divider started in the stated state (DIV_RESET) that the
    closed run sets too."""
    decks.check_div_state()
    deck, end = decks.pll_deck(corner, band, code, design, T / 2, TRANS_OPEN_CYCLES, name, 2 * TRANS_OPEN_CYCLES * T,
                               COSIM_LIB, vr0, div_state="reset", vectors=" ".join([decks.PLL_VECTORS] + [f"v({n})" for n in decks.DIV_STATE
                                                                          if f"v({n})" not in decks.PLL_VECTORS.split()]))
    decks.run(deck, name, corner.dir, end)
    data = read_table(corner.dir / f"{name}.dat")
    t, half = data["time"], corner.vdd / 2
    if t[0] != 0.0:
        raise Stop(f"the open-loop run {name} has no point at time 0 for the divider's state")
    # the divider's state at time 0: each node at a rail (a node left between would resolve either
    # way from one deck to the next) and the stated nodes at their stated levels; the closed run
    # sets the same stated state, so its divider starts as this run's did
    div_state = {n: data[f"v({n})"][0] for n in decks.DIV_STATE}
    if between := {n: round(v, 3) for n, v in div_state.items() if 0.1 * corner.vdd < v < 0.9 * corner.vdd}:
        raise Stop(f"the open-loop run {name} started with divider nodes between the rails: {between}")
    if wrong := [n for n, level in decks.DIV_RESET.items() if (div_state[n] > corner.vdd / 2) != bool(level)]:
        raise Stop(f"the open-loop run {name} did not start the divider in its stated state: {wrong}")
    divs = rising(t, data["v(div)"], half)
    if len(divs) < 3:
        raise Stop(f"the transistor ring and divider gave fewer than three divided edges with the loop open ({name})")
    a, b = divs[-2], divs[-1]
    return {"divs": divs, "f": corner.nratio / (b - a), "vr": mean_over(t, data["v(xpll.vr)"], a, b),
            "high": high_time(t, data["v(div)"], half, a, b) / (b - a)}


def tail_bits(data, refs, half):
    """The TDC's bit a quarter cycle after each ref edge: the bit of the cycle before, which holds
    from about 0.7 T after one ref edge to 0.5 T after the next (the comparator decides after
    div's high time; seen in the settling run at tt)."""
    t = data["time"]
    return [int(interp(t, data["v(tdc_bit)"], r + T / 4) > half) for r in refs]


def judge_settle(corner, design):
    errors, refs, data = errors_of(corner, "settle", T)
    t, half = data["time"], corner.vdd / 2
    # the code a quarter cycle after each ref edge: div clocks the logic a few ps from ref, so the
    # DAC's bits switch near ref's edge (a code read there was once 8 codes off)
    codes = [sum((interp(t, data[f"v(d{j})"], r + T / 4) > half) << j for j in range(10)) for r in refs]
    bits = tail_bits(data, refs, half)
    out = measure.settle_figures(errors, codes, bits, design["tau"], TAIL, DRIFT_MAX, DENSITY_TOL, CODE_LO, CODE_HI)
    out.update({"e": errors, "refs": refs, "points": len(t), "cycles": len(refs), "codes": codes, "bits": bits})
    start, stop = refs[-TAIL], refs[-1]
    up = high_time(t, data["v(up)"], half, start, stop)
    dn = high_time(t, data["v(dn)"], half, start, stop)
    out["delta_ps"] = (up - dn) / (TAIL - 1) * 1e12
    # reference spur: the behavioural ring's phase modulation at fref over the tail
    out["spur_dbc"] = measure.spur_dbc(t, data["v(xvco.ph)"], start, stop, FREF, TAIL - 1)
    return out


def judge_trans(corner, name):
    data = read_table(corner.dir / f"{name}.dat")
    t, half = data["time"], corner.vdd / 2
    pen_at = PRE_CYCLES * T
    refs = [x for x in rising(t, data["v(ref)"], half) if x > pen_at]
    divs = [x for x in rising(t, data["v(div)"], half) if x > pen_at - T / 2]
    errors = measure.pair_errors(refs, divs, T)
    out = {"refs": refs, "errors": errors, "divs": divs, "points": len(t)}
    # the ring with the loop open over the last two cycles before pen: its frequency (from clk_out's
    # rising edges, a whole number of ring cycles) and vr's mean in the last one
    clk = rising(t, data["v(clk_out)"], half)
    for key, (a, b) in (("f_pre", (pen_at - T, pen_at)), ("f_pre_before", (pen_at - 2 * T, pen_at - T))):
        inside = [x for x in clk if a <= x <= b]
        if len(inside) < 2:
            raise Stop(f"the transistor run {name} has no ring edges between {a:g} and {b:g} s")
        out[key] = (len(inside) - 1) / (inside[-1] - inside[0])
    out["vr_pre"] = mean_over(t, data["v(xpll.vr)"], pen_at - T, pen_at)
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


# --------------------------------------------------------------------------------------- bench loop

KP_FACTORS = (0.7, 0.85, 1.0, 1.2)   # the pump's kp steps (idl_pump), for the behavioural pump only


def behavioural_blocks():
    """IDL_BEH names blocks run behavioural in the settling run, for the record of swaps (by hand).
    Unset in sign-off runs."""
    word = os.environ.get("IDL_BEH", "").strip()
    if not word:
        return ()
    names = tuple(part.strip() for part in word.split(",") if part.strip())
    if unknown := [name for name in names if name not in decks.BLOCKS]:
        raise Stop(f"IDL_BEH names unknown blocks {unknown}; blocks: {', '.join(decks.BLOCKS)}")
    return names


def loop(corner):
    try:
        run_loop(corner)
    finally:
        figure("cpu_seconds", cpu_seconds())


def run_loop(corner):
    run = LoopRun(corner)
    run.fits()
    run.design_loop()
    run.fit_behavioural()
    run.preset()
    run.settle()
    run.compare_settle()
    if run.behavioural:
        say(f"behavioural blocks {', '.join(run.behavioural)}: a closure run by hand; no transistor run, no 'locked'")
        figure("behavioural_blocks", len(run.behavioural))
        return
    run.transistors()
    run.compare_transistors()


class LoopRun:
    """The loop bench's runs at one corner, in order; each step keeps what the later ones need."""

    def __init__(self, corner):
        self.corner = corner
        self.started = time.monotonic()
        self.behavioural = behavioural_blocks()
        if not COSIM_LIB.is_file():
            raise Stop(f"the integral filter's d_cosim library {COSIM_LIB} is missing: run `make cosim`")
        self.work = corner.dir / "fit"
        self.work.mkdir(exist_ok=True)

    # ---- 1. fits at the corner
    def fits(self):
        corner, work = self.corner, self.work
        fit = self.fit = fit_corner(corner)
        import pump_fit  # bench/pump_fit.py: the pump's currents and charge, tau
        nu = decks.pump_nu()
        try:
            dc = pump_fit.pump_currents(corner.header, corner.netlist, work, fit["vr"], nu)
            # the loop takes the pump's small-signal gain through the PFD (charge per cycle near e = 0),
            # measured at kp = 1 and scaled to the other kp by their DC currents
            slope, q0, i_idle = pump_fit.pump_charge(corner.header, corner.netlist, work, fit["vr"], nu, 1)
            # the TDC's transfer with the loop's bias, drivers and loads (bench/tdc.py fit): the loop
            # takes its gain as tau = 1/(2 gain) and its zero (design review of the first loop, L6)
            import tdc
            tdc_fit = tdc.fit(str(corner.header), str(corner.netlist), work / "tdc",
                              pump_fit.tdc_tau(corner.header, corner.netlist, work))
            tau, tdc_zero = 0.5 / tdc_fit["gain_per_s"], tdc_fit["zero_s"]
        except RuntimeError as error:
            raise Stop(str(error)) from None
        say(f"TDC at {corner.name}: gain {tdc_fit['gain_per_s'] * 1e-12:.5f} /ps against 1/(2 tau) "
            f"{0.5e-12 / tdc_fit['tau_s']:.5f} /ps, tau {tdc_fit['tau_s'] * 1e12:.2f} ps at the gate, zero "
            f"{tdc_zero * 1e12:+.2f} ps against the PFD's {tdc_fit['pfd_zero_s'] * 1e12:+.2f} ps; the loop's tau "
            f"1/(2 gain) {tau * 1e12:.2f} ps")
        figure("tdc_gain_per_ps", tdc_fit["gain_per_s"] * 1e-12)
        figure("tdc_tau_ps", tdc_fit["tau_s"] * 1e12)
        figure("tdc_zero_ps", tdc_zero * 1e12)
        figure("tdc_zero_pfd_ps", (tdc_zero - tdc_fit["pfd_zero_s"]) * 1e12)
        ips = [slope * current / dc[1] for current in dc]
        target_bp = 0.135 if corner.nratio >= 22 else 0.15
        kp = min(range(4), key=lambda k: abs(eq.bp(fit["kc"], ips[k], corner.fv) - target_bp))
        if kp != 1:
            try:
                slope_kp, q0, i_idle = pump_fit.pump_charge(corner.header, corner.netlist, work, fit["vr"], nu, kp)
            except RuntimeError as error:
                raise Stop(str(error)) from None
            ips[kp] = slope_kp
        say(f"fit at {corner.name}: band {fit['band']} code {fit['code']} f {fit['f'] / 1e9:.4f} GHz "
            f"I {fit['i'] * 1e3:.4f} mA vr {fit['vr']:.4f} V Kc {fit['kc'] / 1e12:.4f} MHz/uA "
            f"DAC LSB {fit['ilsb'] * 1e9:.1f} nA (tuning deck)")
        figure("ip_dc_ua", dc[1] * 1e6)
        figure("ip_slope_ua", slope * 1e6)
        self.q0, self.tau, self.tdc_zero, self.ips, self.kp = q0, tau, tdc_zero, ips, kp

    # ---- 2. the loop's design from the measured gains
    def design_loop(self):
        corner, fit, kp, tau = self.corner, self.fit, self.kp, self.tau
        bp = eq.bp(fit["kc"], self.ips[kp], corner.fv)
        g_s = eq.g(fit["kc"], fit["ilsb"], corner.fv)
        k, ki = eq.ki_for_damping(bp, g_s, tau)
        bi = eq.bi(g_s, ki, tau)
        self.design = {"kp": kp, "k": k, "tau": tau, "zero": self.tdc_zero, "bp": bp,
                       "i0": fit["i"] - fit["code"] * fit["ilsb"], "ilsb": fit["ilsb"], "ip": self.ips[kp] / KP_FACTORS[kp]}
        bw, peak = eq.bandwidth_peaking(bp, bi)
        self.step = fit["kc"] * fit["ilsb"]                            # Hz per code
        self.q0_codes = self.q0 / (T * fit["ilsb"])
        say(f"design: kp {kp} Ip {self.ips[kp] * 1e6:.1f} uA bp {bp:.4f} tau {tau * 1e12:.1f} ps g {g_s * 1e12:.4f} ps "
            f"Ki 2^-{k} zeta {eq.zeta(bp, bi):.3f} bandwidth {bw / 1e6:.2f} MHz peaking {peak:.2f} dB (equations); "
            f"pump Q0 {self.q0 * 1e15:.2f} fC a cycle at e = 0 ({self.q0_codes:+.1f} codes)")
        figure("q0_fc", self.q0 * 1e15)
        figure("q0_codes", self.q0_codes)
        self.bp, self.g_s, self.k = bp, g_s, k

    # ---- 3. the behavioural ring and divider, fitted to the transistor idl_pll's open-loop run
    def fit_behavioural(self):
        corner, fit, design, step = self.corner, self.fit, self.design, self.step
        if self.behavioural:
            trans = {"f": fit["f"], "vr": fit["vr"], "high": 8 / corner.nratio}
            say("behavioural blocks by hand: the behavioural ring is fitted to the tuning deck, not to idl_pll")
        else:
            trans = trans_open(corner, fit["band"], fit["code"], design, "pll_fit", fit["vr"])
        say(f"transistor idl_pll, loop open, code {fit['code']}: {(trans['f'] - corner.fv) / 1e6:+.3f} MHz off fv, "
            f"vr {trans['vr']:.5f} V, div high {trans['high'] * corner.nratio:.2f} input cycles")
        figure("trans_open_offset_mhz", (trans["f"] - corner.fv) / 1e6)
        figure("div_high_cycles", trans["high"] * corner.nratio)
        beh = {"f0": trans["f"], "vr0": trans["vr"], "i0": fit["i"], "rr": fit["rr"], "kc": fit["kc"],
               "high": trans["high"], "cvr": CVR}
        # i0: the current that the deck's own sources deliver where the ring runs at the transistor
        # ring's frequency. The first open-loop run of the behavioural deck starts from the tuning
        # deck's current; the second moves i0 by the frequency error over Kc; a third, only when the
        # two still differ by more than BEH_FIT_TARGET codes, takes the secant of the first two (the
        # sources' output conductance takes a few per cent of each move).
        tried = []
        for attempt in range(1, 4):
            if attempt == 2:
                beh["i0"] = tried[-1][0] + tried[-1][1] / beh["kc"]   # f = f0 + kc*(I - i0), I set by the sources: f falls as i0 rises
            elif attempt == 3:
                (i_a, d_a), (i_b, d_b) = tried[-2], tried[-1]
                beh["i0"] = i_b - d_b * (i_b - i_a) / (d_b - d_a)
            name = f"open{attempt}"
            deck, end = decks.settle_batch(corner, beh, design, fit["code"], OPEN_CYCLES, "open", name,
                                           cosim_lib=COSIM_LIB, behavioural=self.behavioural)
            decks.run(deck, name, corner.dir, end)
            offset_b, vr_b, vcm = open_offset(corner, name)
            tried.append((beh["i0"], offset_b + corner.fv - trans["f"]))
            say(f"behavioural ring, run {attempt}, i0 {beh['i0'] * 1e3:.5f} mA: {offset_b / 1e6:+.3f} MHz off fv, "
                f"vr {vr_b:.5f} V")
            if abs(tried[-1][1]) / step <= BEH_FIT_TARGET:
                break
        beh_trans = tried[-1][1] / step
        say(f"behavioural ring at code {fit['code']}: {offset_b / 1e6:+.3f} MHz off fv, vr {vr_b:.5f} V; "
            f"{beh_trans:+.2f} codes from the transistor ring; the TDC's vcm {vcm:.4f} V")
        figure("beh_trans_codes", beh_trans)
        figure("vcm_v", vcm)
        if abs(beh_trans) > BEH_TRANS_MAX:
            raise Stop(f"the behavioural and transistor rings differ by {beh_trans:+.2f} codes at code {fit['code']} "
                       f"(at most {BEH_TRANS_MAX})")
        # Where the deck's div edge falls: the decks place div for a ring at fv through REF_DRIVER, an
        # estimate of the drivers' delay; the open-loop run (placed at e = 0, its ring offset_b from fv)
        # measures the rest at its first edge. A run from code c then starts at e0 when placed at
        # e0 - place - (T/2)(fv - f(c))/fv, its ring's drift over the T/2 before that edge taken out
        # (doc/notes/agree-start-drift.md).
        open_e = errors_of(corner, name)[0]
        if not open_e or open_e[0] is None:
            raise Stop(f"the open-loop run {name} has no divided edge at its first reference edge")
        self.place = open_e[0] + 0.5 * T * offset_b / corner.fv
        say(f"the decks' div placement: the open-loop run's first e {open_e[0] * 1e12:+.2f} ps, "
            f"{self.place * 1e12:+.2f} ps beyond the placement")
        figure("place_ps", self.place * 1e12)
        self.trans, self.beh, self.beh_trans = trans, beh, beh_trans
        self.offset_b, self.vr_b, self.vcm = offset_b, vr_b, vcm

    def placed(self, e0, code):
        return e0 - self.place - 0.5 * T * (-self.offset_b - self.step * (code - self.fit["code"])) / self.corner.fv

    # ---- 4. the predicted start: the preset, then the type-I run with the code held
    def preset(self):
        corner, fit, step = self.corner, self.fit, self.step
        preset = in_dac(round(fit["code"] + (corner.fv - self.trans["f"]) / step - self.q0_codes), "the preset")
        deck, end = decks.settle_batch(corner, self.beh, self.design, preset, HELD_CYCLES, "held", "held",
                                       e0=self.placed(0.0, preset), cosim_lib=COSIM_LIB, behavioural=self.behavioural,
                                       vint0=self.vcm)
        decks.run(deck, "held", corner.dir, end)
        errors, _, _ = errors_of(corner, "held")
        if len(errors) < HELD_CYCLES or any(e is None for e in errors):
            raise Stop(f"the type-I run (code {preset} held) slipped or gave too few edges: e {errors}")
        # e[n+1] = e[n] - bp e[n] - g c  (the loop's equations with the code c codes off): c from each cycle
        shifts = [(errors[n + 1] - errors[n] + self.bp * errors[n]) / self.g_s for n in range(1, len(errors) - 1)]
        shift = sum(shifts) / len(shifts)
        code0 = in_dac(round(preset + shift), "the refined preset")
        say(f"type-I run at code {preset}: e {', '.join(f'{e * 1e12:.2f}' for e in errors)} ps; "
            f"code's error {-shift:+.2f} codes (each cycle {', '.join(f'{-x:+.1f}' for x in shifts)}); start code {code0}")
        figure("preset_code", preset)
        figure("held_shift_codes", shift)
        figure("start_code", code0)
        if not CODE_LO <= code0 <= CODE_HI:
            raise Stop(f"the start code {code0} is within 16 codes of the DAC's ends: the band is wrong for lock")
        self.code0 = code0

    # ---- 5. the settling run, in blocks until its tail has settled
    def settle(self):
        corner, fit = self.corner, self.fit
        deck, _ = decks.settle_pipe(corner, self.beh, self.design, self.code0, SETTLE_MAX + 1,
                                    e0=self.placed(E0_SETTLE, self.code0), vint0=self.vcm, cosim_lib=COSIM_LIB,
                                    behavioural=self.behavioural)
        ends = [(cycles + 1) * T for cycles in range(SETTLE_FIRST, SETTLE_MAX + 1, SETTLE_BLOCK)]

        def settled(end):
            errors, refs, data = errors_of(corner, "settle", T)
            done, mean, drift, density = measure.judge_tail(errors, tail_bits(data, refs, corner.vdd / 2), TAIL,
                                                            DRIFT_MAX, DENSITY_TOL)
            say(f"settling run at {end * 1e9:.0f} ns ({len(errors)} cycles): tail mean {mean * 1e12:.2f} ps, "
                f"drift {drift * 1e12:+.2f} ps, bit density {density:.4f}, {'settled' if done else 'not settled'}")
            return done

        t0, c0 = time.monotonic(), cpu_seconds()
        decks.run_blocks(deck, "settle", corner.dir, ends, decks.SETTLE_VECTORS, settled)
        time_a, cpu_a = time.monotonic() - t0, cpu_seconds() - c0
        a = self.settling = judge_settle(corner, self.design)
        say(f"settling run: {a['cycles']} cycles from e0 = {E0_SETTLE * 1e12:.0f} ps, settled {a['settled']}, "
            f"locked {a['locked']} (bounded {a['bounded']}, codes {a['code_min']} to {a['code_max']}, "
            f"bit density {a['density']:.4f}), {time_a:.0f} s")
        write_settle_csv(corner, a)
        figure("settled", a["settled"])
        figure("locked_settle", a["locked"])
        if a["settled"]:
            figure("static_error_ps", a["static_error_ps"])
        else:
            say(f"the tail did not settle within {SETTLE_MAX} cycles: static_error_ps is not printed")
            figure("static_error_unsettled_ps", a["static_error_ps"])
        figure("tail_mean_ps", a["mean_ps"])
        figure("tail_drift_ps", a["tail_drift_ps"])
        if a["locked"]:
            figure("spur_dbc", a["spur_dbc"])
        else:
            figure("spur_unlocked_dbc", a["spur_dbc"])
        figure("delta_ps", a["delta_ps"])
        figure("bit_density", a["density"])
        for name in ("code_min", "code_max", "code_end_distance", "settle_cycles"):
            figure(name, a[name])
        figure("settle_run_cycles", a["cycles"])
        figure("e0_settle_ps", E0_SETTLE * 1e12)
        figure("band", fit["band"])
        figure("code", fit["code"])
        figure("final_code", a["final_code"])
        figure("f_fit_ghz", fit["f"] / 1e9)
        figure("kc_mhz_per_ua", fit["kc"] / 1e12)
        figure("dac_lsb_na", fit["ilsb"] * 1e9)
        figure("vr_v", self.trans["vr"])
        figure("bp", self.bp)
        figure("ki_log2", -self.k)
        figure("kp", self.kp)
        figure("tau_ps", self.tau * 1e12)
        figure("settle_run_seconds", time_a)
        figure("settle_run_cpu_seconds", cpu_a)
        figure("settle_run_points", a["points"])

    # ---- 5a. the model from the settling run's start: its band, start code and first e, the
    # ring at the frequency that the settling deck's behavioural ring ran at the fitted code
    # (a comparison that can't run fails the bench, at its end: the transistor run still runs)
    def compare_settle(self):
        corner = self.corner
        self.agree_settle, self.agree_fail = None, None
        try:
            settle_e, settle_refs, _ = errors_of(corner, "settle", 0.0)
            if not settle_refs or abs(settle_refs[0] - T / 2) > T / 4:
                raise Stop("agree: the settling run's first reference edge is not at T/2, where e0 is stated")
            fit_a = dict(self.fit, f=corner.fv + self.offset_b, vr=self.vr_b)
            # from the run's own first e (at T/2), as the transistor run's comparison: the deck's div is
            # placed for a ring at fv, and its ring at the start code is not at fv, nor is the first
            # pulse's charge in the placement, so the stated e0 is not the run's start
            if settle_e[0] is None:
                raise Stop("agree: the settling run has no e at its first edge to start the model from")
            self.agree_settle = compare(corner, "settle", fit_a, self.design, self.code0, settle_e[0], settle_e,
                                        AGREE_CYCLES, self.q0, None)
            write_agree_csv(corner)
        except Stop as stop:
            self.agree_fail = str(stop)
            say(f"{self.agree_fail}; the bench goes on to the transistor run and fails at its end")

    # ---- 6. ten cycles on transistors, started in lock from the settled code with a small error
    def transistors(self):
        corner, fit, trans, a = self.corner, self.fit, self.trans, self.settling
        # the settled code, moved by what is left of the behavioural ring's fit (beh_trans codes faster
        # than the transistor ring at the fitted code: the transistor ring needs that many more)
        code2 = self.code2 = in_dac(a["final_code"] + round(self.beh_trans), "the settled code")
        say(f"transistor run's start code: settled code {a['final_code']} {round(self.beh_trans):+d} (the behavioural fit's rest)")
        # where div's edges fall at code2 with the PFD still off: the open-loop run's edges at the
        # fitted code, in time scaled by the two codes' frequencies (the ring starts alike from the
        # same held node, so its phase grows as f*t); the run measures e itself
        f2 = trans["f"] + (code2 - fit["code"]) * self.step
        divs = [d * trans["f"] / f2 for d in trans["divs"]]
        pen_at = PRE_CYCLES * T
        # past the open-loop run's end, each further edge a divided period of a ring at f2 later (the
        # run measures e itself; both runs' dividers start in the same stated state, so the count is the same)
        while divs[-1] < pen_at:
            divs.append(divs[-1] + corner.nratio / f2)
        later = [d for d in divs if d > pen_at - T / 2 + 1e-12]
        if not later:
            raise Stop("the transistor ring and divider gave no divided edge after the PFD is enabled")
        # ref is placed E0_TRANS before the first compared div edge (the first one after pen rises)
        ref_delay = (later[0] - E0_TRANS - decks.REF_DRIVER) % T
        vr2 = trans["vr"] + fit["rr"] * fit["ilsb"] * (code2 - fit["code"])   # the open-loop run's vr, moved to code2
        deck, end = decks.pll_deck(corner, fit["band"], code2, self.design, ref_delay, PRE_CYCLES + TRANS_CYCLES, "pll",
                                   pen_at, COSIM_LIB, vr2, vint0=self.vcm, div_state="reset", plates=True)
        t0, c0 = time.monotonic(), cpu_seconds()
        decks.run(deck, "pll", corner.dir, end)
        time_b, cpu_b = time.monotonic() - t0, cpu_seconds() - c0
        b = self.transistor = judge_trans(corner, "pll")
        say(f"transistor run from code {code2}: {TRANS_CYCLES} cycles, count right {b['count_right']}, "
            f"e {', '.join('slip' if e is None else f'{e * 1e12:.1f}' for e in b['errors'])} ps, "
            f"UP-DN {b['up_minus_dn_ps']:.1f} ps, {time_b:.0f} s")
        for name in ("count_right", "right_sign", "e_first_ps", "e_last_ps", "power_mw"):
            figure(name, b[name])
        figure("trans_run_seconds", time_b)
        figure("trans_run_cpu_seconds", cpu_b)
        figure("trans_run_points", b["points"])
        figure("locked", int(a["locked"] and b["count_right"] and b["right_sign"]))
        # the ring's own frequency at code2 with the loop open, and the code's distance from lock there
        # (Q0's steady current taken as the model takes it): the standing frequency error that the
        # proportional path holds with an e of its own until the integral path has moved the code
        pre_ppm = (b["f_pre"] / corner.fv - 1) * 1e6
        standing = (corner.fv - b["f_pre"]) / self.step - self.q0_codes
        say(f"transistor run, loop open before the PFD, code {code2}: the ring {pre_ppm:+.0f} ppm from N*fref over the "
            f"last open cycle ({(b['f_pre_before'] / corner.fv - 1) * 1e6:+.0f} ppm the cycle before), vr "
            f"{b['vr_pre']:.5f} V; with Q0, lock is {standing:+.2f} codes away (steps of Kc x DAC step)")
        figure("trans_open_ppm", pre_ppm)
        figure("trans_open_drift_ppm", (b["f_pre"] - b["f_pre_before"]) / corner.fv * 1e6)
        figure("trans_standing_codes", standing)

    # ---- 6a. the model from the transistor run's start: its band, code and first measured e (its
    # placement is a prediction from the open-loop run), the ring at the frequency that the run's
    # own ring had at that code in its last cycle with the loop open (doc/notes/loop-trans-ring-start.md);
    # then the `agree` row's figure, the larger of the two comparisons
    def compare_transistors(self):
        corner, fit, b, code2 = self.corner, self.fit, self.transistor, self.code2
        figure("loop_seconds", time.monotonic() - self.started)
        trans_e = b["errors"]
        if not trans_e or trans_e[0] is None:
            raise Stop("agree: the transistor run has no first e to start the model from; no agree_pct")
        # the run is the loop's answer to a small step only if it started as placed: a divider that
        # started in another state moves its first e by whole ring cycles (doc/notes/loop-trans-div-start.md)
        if abs(trans_e[0] - E0_TRANS) > E0_TRANS:
            raise Stop(f"agree: the transistor run started at e = {trans_e[0] * 1e12:.1f} ps, not near its placed "
                       f"{E0_TRANS * 1e12:.0f} ps (at most {E0_TRANS * 1e12:.0f} ps off); no agree_pct")
        fit_b = dict(fit, code=code2, f=b["f_pre"], vr=b["vr_pre"], i=fit["i"] + fit["ilsb"] * (code2 - fit["code"]))
        agree_b = compare(corner, "trans", fit_b, self.design, code2, trans_e[0], trans_e, len(trans_e), self.q0, None)
        write_agree_csv(corner)
        if self.agree_fail:
            raise Stop(f"{self.agree_fail}; no agree_pct")
        figure("agree_pct", max(self.agree_settle, agree_b))


AGREE_ROWS = []


def compare(corner, which, fit, design, code0, e0, run_e, cycles, q0, initial):
    """The model's phase step (model/idl_loopmodel.py) from a run's start, against that run's e over
    its first `cycles` cycles: the largest difference as a percentage of the initial error (e0 as
    stated, or the run's first e if initial is None). The model runs as long as the run's e list."""
    import idl_loopmodel
    what = {"settle": "settling run", "trans": "transistor run"}[which]
    if len(run_e) < cycles:
        raise Stop(f"agree: the {what} has {len(run_e)} cycles, fewer than the {cycles} compared")
    try:
        model_e = idl_loopmodel.phase_step(corner, fit, design, e0, len(run_e), code0=code0, q0=q0, name=which)
        if model_e[0] is None or abs(model_e[0] - e0) > AGREE_START_TOL + AGREE_START_SHARE * abs(e0):
            raise idl_loopmodel.ModelStop(f"the model's first e {model_e[0]} s is not its e0 {e0 * 1e12:.2f} ps "
                                          f"within {(AGREE_START_TOL + AGREE_START_SHARE * abs(e0)) * 1e12:.2f} ps")
        pct = measure.agree_pct(model_e[:cycles], run_e[:cycles], initial)
    except (idl_loopmodel.ModelStop, measure.MeasureError) as stop:
        raise Stop(f"agree, {what}: {stop}") from None
    worst = max(range(cycles), key=lambda n: abs(model_e[n] - run_e[n]))
    say(f"agree, {what}: the model from band {fit['band']} code {code0} e0 {e0 * 1e12:+.2f} ps (ring "
        f"{(fit['f'] - corner.fv) / 1e6:+.3f} MHz off fv at code {fit['code']}, Q0 {q0 * 1e15:.2f} fC) over "
        f"{cycles} cycles: largest difference {(model_e[worst] - run_e[worst]) * 1e12:+.2f} ps at cycle {worst}, "
        f"{pct:.1f}% of the initial error {abs(run_e[0] if initial is None else initial) * 1e12:.2f} ps")
    fmt = lambda es: ", ".join("slip" if e is None else f"{e * 1e12:.2f}" for e in es)
    say(f"agree, {what}, e of the run (ps): {fmt(run_e)}")
    say(f"agree, {what}, e of the model (ps): {fmt(model_e)}")
    for n, (x, y) in enumerate(zip(run_e, model_e)):
        AGREE_ROWS.append(f"{which},{n},{'' if x is None else f'{x * 1e12:.3f}'},{'' if y is None else f'{y * 1e12:.3f}'},"
                          f"{int(n < cycles)}")
    return pct


def write_agree_csv(corner):
    """Both comparisons' e per cycle, for the plot (model/plot_agree.py)."""
    (corner.dir / "agree.csv").write_text("\n".join(["run,cycle,e_run_ps,e_model_ps,compared"] + AGREE_ROWS) + "\n")


def write_settle_csv(corner, a):
    rows = ["cycle,e_ps,code,bit"]
    for n, (e, c, bit) in enumerate(zip(a["e"], a["codes"], a["bits"])):
        rows.append(f"{n},{'' if e is None else f'{e * 1e12:.3f}'},{c},{bit}")
    (corner.dir / "settle.csv").write_text("\n".join(rows) + "\n")


def model(corner):
    """Bench `model`: the behavioural loop (model/idl_loopmodel.py)."""
    import idl_loopmodel
    try:
        idl_loopmodel.bench(corner)
    except idl_loopmodel.ModelStop as stop:
        raise Stop(str(stop)) from None


def ramps(bench):
    """Benches `start`, `ramp` and `ramp10`: the whole logic in the model loop (model/idl_ramp.py)."""
    def run(corner):
        import idl_loopmodel
        import idl_ramp
        try:
            idl_ramp.BENCHES[bench](corner)
        except (idl_ramp.RampStop, idl_loopmodel.ModelStop) as stop:
            raise Stop(str(stop)) from None
    return run


BENCHES = {"loop": loop, "model": model, "start": ramps("start"), "ramp": ramps("ramp"), "ramp10": ramps("ramp10")}
NOT_BUILT = ("monitor",)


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
    except (Stop, measure.MeasureError) as stop:
        print(f"idl_model.py: {stop}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
