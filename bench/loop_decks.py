"""The loop bench's decks and their runner (the loop bench in model/idl_model.py is their one entry).

Two decks, each built from the corner's header and netlist (signoff's $SIGNOFF_HEADER and
$SIGNOFF_NETLIST):
    settle_deck   the settling run's deck: bias, DAC, PFD, pump and TDC as transistors, the ring,
                  its buffer and the divider as one behavioural block (model/beh/idl_vcodiv_beh.sp)
                  fitted at the corner, the logic in d_cosim; with the loop open, with the code
                  held, or closed;
    pll_deck      the whole analog IP on transistors (analog/idl_pll.sp), the logic in d_cosim;
                  with the loop open, or closed.
Runners:
    run           one deck in ngspice's batch mode to its end time;
    run_blocks    one deck in ngspice's pipe mode, paused at each of a list of times so that the
                  caller can judge what has run and stop, or let it go on.
Both fail (raise Stop) unless ngspice reached the time it was asked for: ASAP7 runs can stop with
exit code 0.

Time step (InuDriftLock tool notes, the time step on ASAP7): trap with chgtol at node scale, a
tenth of a 0.15 fF net's charge at VDD (1e-17 C), so that the step shrinks by itself at each
edge, and a largest step of 10 ps where nothing switches. The transistor ring's deck keeps
ngspice's default chgtol and a 2 ps largest step (PLL_MAX_STEP).
"""

import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
FREF = 250e6
T = 1 / FREF

# Largest step where nothing switches (tool notes: 10 to 20 ps). 10 ps: at 20 ps, once the
# start was set (the TDC gate's latches, the DAC's start code), the settling decks' first 200 ps
# stopped with "timestep too small" in some decks and not others, and small changes (rshunt)
# moved the failure from one deck to another; at 10 ps four decks (tt open and held, ss and ff
# held) ran through their first 2.5 ns, in 29 to 50 s of CPU as at 20 ps (by hand,
# doc/notes/loop-dac-start.md); the tool notes found the whole settling run's cost the same at 10 ps.
MAX_STEP = 10e-12
CHGTOL = 1e-17             # C: a tenth of 0.15 fF x 0.7 V
STEPS_PER_RING_CYCLE = 50  # trap, 50 steps a ring cycle for frequency (tool notes)
# The transistor ring's deck: every ring edge is a switching edge, so chgtol at node scale only
# shrinks the step all the time (at tt, 3.5 cycles at a 4 ps largest step had not ended after 308 s
# of CPU); ngspice's default chgtol and a 2 ps largest step, as the tuning bench (a 4 ps step put
# the first divided edge 4 ps, 0.14%, off the 2 ps run's: doc/notes/loop-time-step.md).
PLL_MAX_STEP = 2e-12
# At ff (0.735 V, 0 C) the transistor deck with trap stopped with "timestep too small" 22.9 ns
# into the closed-loop run (CI run of 8ac3925), as the divider's decks did at ff, 0 C
# (doc/notes/div-channels-ff-timestep.md); gear of order 2 there, for both of the ff transistor
# runs (open loop and closed), so the behavioural ring is fitted to the same numerics it is
# compared with (doc/notes/loop-ff-trans-timestep.md). A larger step was tried on the open-loop
# deck (by hand, doc/runs/loop-tt.md, the transistor deck's time step): at tt 3 and 4 ps took
# 192 and 170 s of CPU for 3.5 cycles with the divided period 0.8 and 2.0 ps long (0.02% and
# 0.05%, 2 and 5 codes), and 5 ps stopped at 29 ps; at ff 4 ps stopped at 22 ps (trap) and
# 3.4 ns (gear). So 2 ps stays. At tt with every wire load doubled the closed-loop run with trap
# stopped the same way, at 32.4 and 28.4 ns (make wire2 at 3fb5fb3 and 42d0b10), and ran to its
# end with gear of order 2 (doc/notes/loop-tt-trans-timestep.md), so tt takes gear too.
PLL_METHOD = {"tt": "gear maxord=2", "ff": "gear maxord=2"}
# The reference's two kit inverters delay its edge by about 25 ps at tt (the settling runs' first
# cycles, by hand); the behavioural div has the same two inverters, so this only centres the
# first edges; each run measures e itself.
REF_DRIVER = 25e-12

BLOCKS = ("bias", "dac", "pfd", "pump", "tdc")


class Stop(Exception):
    """A condition under which the bench must stop with a message and a non-zero exit."""


# --------------------------------------------------------------------------------------- runners

FAILED = re.compile(r"Timestep too small|simulation\(s\) aborted|^Error|doAnalyses: .*(fail|abort)", re.M | re.I)


# The start's numerics (doc/notes/loop-dac-start.md): with the TDC's latches, vint and the DAC's
# start set, a run can stop with "timestep too small" in its first few hundred ps, nothing
# switching, and which run stops changes with any small change of the deck (by hand: the same
# deck stopped at 69 ps with the .tran's first step 1 ps and ran to its end with 0.5 ps or 2 ps).
# So a run that stops that way before START_WINDOW is run again from the start with the next
# first step; a run counts only when it reaches its end, and each retry is printed.
START_WINDOW = 1e-9
FIRST_STEPS = ("1p", "0.5p", "2p")
TOO_SMALL = re.compile(r"Timestep too small; time = (\S+?),")


def early_stop(text):
    """The time of a "timestep too small" stop inside START_WINDOW, or None."""
    found = TOO_SMALL.search(text)
    return float(found.group(1)) if found and float(found.group(1)) < START_WINDOW else None


def with_first_step(deck_text, step):
    out, count = re.subn(r"(?m)^\.tran 1p ", f".tran {step} ", deck_text)
    if count != 1:
        raise Stop("a deck must have one `.tran 1p ...` line")
    return out


class StartStop(Exception):
    """A "timestep too small" stop inside START_WINDOW, in a run that may be retried."""

    def __init__(self, at):
        super().__init__(at)
        self.at = at


def with_retries(deck_text, name, once):
    """once(text, retry) on the deck, then, while it raises StartStop, on the deck with the next
    first step of FIRST_STEPS (each retry printed); the last try is made with retry False, so its
    early stop fails as any other. Returns what once returned."""
    for k, step in enumerate(FIRST_STEPS):
        try:
            return once(with_first_step(deck_text, step) if k else deck_text, k + 1 < len(FIRST_STEPS))
        except StartStop as stop:
            print(f"# ngspice stopped at {stop.at * 1e12:.1f} ps on {name} (timestep too small, in the start window): "
                  "run again with the next first step", flush=True)


# The operating point. Every deck here failed both of ngspice's gmin steppings (dynamic, then true)
# and converged by source stepping, and the failed steppings took most of the operating point's
# cost: the transistor deck's operating point at tt took 120 s of CPU, and 29 s with gmin stepping
# off (gminsteps=0: Newton, then source stepping at once), every node within 0.2 mV of the other
# (by hand, on the loop bench's open-loop deck). A deck whose operating point still fails that way
# is run again once with ngspice's whole sequence. Note that the TDC's comparator, which no deck
# sets, then started resolved instead of at its balance in the settling deck at ss, and the
# settling run took another path (doc/notes/op-gmin-stepping.md).
GMIN_OFF = "gminsteps=0"
OP_FAILED = re.compile(r"Transient op failed|initial timepoint|source stepping failed", re.I)


def with_gmin(deck_text):
    out, count = re.subn(rf"(?m)^(\.options .*) {GMIN_OFF}$", r"\1", deck_text)
    if count != 1:
        raise Stop(f"a deck must have one `.options ... {GMIN_OFF}` line")
    return out


def with_op_retry(deck_text, name, attempt):
    """attempt(text) on the deck, then, when its operating point failed with gmin stepping off, once
    more with it on (printed)."""
    try:
        return attempt(deck_text)
    except Stop as stop:
        if GMIN_OFF not in deck_text or not getattr(stop, "op_failed", False):
            raise
        print(f"# no operating point on {name} with gmin stepping off: run again with it on", flush=True)
        return attempt(with_gmin(deck_text))


def op_failed_stop(message, text):
    stop = Stop(message)
    stop.op_failed = bool(OP_FAILED.search(text))
    return stop


def run(deck_text, name, work, end_time):
    """One deck in batch mode in folder work; fail unless it reached end_time. Returns the log.
    A stop inside the start window is run again with the next first step (FIRST_STEPS); a deck
    with no operating point, once with gmin stepping on."""
    return with_op_retry(deck_text, name, lambda deck: with_retries(
        deck, name, lambda text, retry: run_once(text, name, work, end_time, retry)))


def run_once(deck_text, name, work, end_time, retry):
    work = Path(work)
    (work / f"{name}.sp").write_text(deck_text)
    log = work / f"{name}.log"
    with open(log, "w") as handle:
        done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=work, stdout=handle, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    stop = early_stop(text)
    if retry and stop is not None:
        raise StartStop(stop)
    if done.returncode != 0:
        raise op_failed_stop(f"ngspice exited {done.returncode} on {name}; see {log}", text)
    if FAILED.search(text):
        raise op_failed_stop(f"ngspice stopped early on {name}; see {log}", text)
    reached = re.findall(r"(?m)^reached_end\s*=\s*(\S+)", text)
    if not reached or float(reached[-1]) < end_time * (1 - 1e-6):
        raise op_failed_stop(f"ngspice did not reach the end time {end_time:g} s on {name}; see {log}", text)
    return text


def run_blocks(deck_text, name, work, ends, vectors, judge):
    """One deck (no control block) in ngspice's pipe mode: the transient pauses at each time in
    ends, writes vectors to NAME.dat and calls judge(end); the run stops when judge returns True
    or after the last end. Fails unless each block reached its end. Returns the last end run.
    A stop inside the start window (first block only) is run again with the next first step; a
    deck with no operating point, once with gmin stepping on."""
    return with_op_retry(deck_text, name, lambda deck: with_retries(
        deck, name, lambda text, retry: run_blocks_once(text, name, work, ends, vectors, judge, retry)))


def run_blocks_once(deck_text, name, work, ends, vectors, judge, retry):
    work = Path(work)
    (work / f"{name}.sp").write_text(deck_text)
    log = open(work / f"{name}.log", "w")
    proc = subprocess.Popen(["ngspice", "-p"], cwd=work, stdin=subprocess.PIPE, stdout=subprocess.PIPE,
                            stderr=subprocess.STDOUT, text=True, bufsize=1)
    marks = [0]

    def command(*lines):
        marks[0] += 1
        mark = f"IDL_MARK_{marks[0]}"
        for line in (*lines, f"echo {mark}"):
            proc.stdin.write(line + "\n")
        proc.stdin.flush()
        out = []
        while True:
            line = proc.stdout.readline()
            if not line:
                raise Stop(f"ngspice ended before the block's end on {name}; see {log.name}")
            log.write(line)
            if line.strip() == mark:
                return "".join(out)
            out.append(line)

    try:
        command("set num_threads=1", "set wr_singlescale", "set wr_vecnames", f"source {name}.sp")
        for k, end in enumerate(ends):
            text = command("delete all", f"stop when time > {end:.6e}", "run" if k == 0 else "resume",
                           "let reached_end = time[length(time) - 1]", "print reached_end",
                           f"wrdata {name}.dat {vectors}")
            stop = early_stop(text)
            if retry and k == 0 and stop is not None:
                raise StartStop(stop)
            if FAILED.search(text):
                raise op_failed_stop(f"ngspice stopped early on {name} before {end:g} s; see {log.name}", text)
            reached = re.findall(r"(?m)reached_end\s*=\s*(\S+)", text)
            if not reached or float(reached[-1]) < end * (1 - 1e-6):
                raise op_failed_stop(f"ngspice did not reach {end:g} s on {name}; see {log.name}", text)
            if judge(end) or k == len(ends) - 1:
                return end
    finally:
        try:
            proc.stdin.write("quit\n")
            proc.stdin.close()
        except (BrokenPipeError, ValueError):
            pass
        for line in proc.stdout:
            log.write(line)
        proc.wait()
        log.close()


# --------------------------------------------------------------------------------------- pieces

def bits(value, count):
    return [(value >> k) & 1 for k in range(count)]


def cosim_lines(cosim_lib, init_code, k, vdd):
    """The integral filter (rtl/idl_integral.sv) as a d_cosim block, its inputs through
    adc_bridges and its outputs through an inversion, dac_bridges and one kit inverter each, so
    the DAC sees real edges. sat goes to the net lsat (printed by no deck)."""
    init = bits(init_code, 10)
    kk = bits(k, 3)
    lines = [
        "* ---- the integral filter (rtl/idl_integral.sv) in d_cosim, clocked by div",
        ".model ladc adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)",
        ".model ldac dac_bridge(out_low=0 out_high={vdd} t_rise=10p t_fall=10p)",
        ".model lconst d_pullup(load=0)",
        ".model lzero d_pulldown(load=0)",
        f".model lint d_cosim(simulation=\"{cosim_lib}\" delay=1p)",
        "Aadc_in [div tdc_bit rstn_a] [ddiv dbit drstn] ladc",
        "Aone lone lconst",
        "Azero lzero_n lzero",
    ]
    inputs = [("lone" if init[9 - j] else "lzero_n") for j in range(10)]
    inputs += [("lone" if kk[2 - j] else "lzero_n") for j in range(3)]
    inputs += ["dbit", "drstn", "ddiv"]
    outputs = ["lsat"] + [f"ld{9 - j}" for j in range(10)]
    lines.append(f"Aint [{' '.join(inputs)}] [{' '.join(outputs)}] lint")
    lines += [f"Ainv_out{j} ld{j} ldn{j} linv" for j in range(10)]
    lines.append(".model linv d_inverter(rise_delay=1p fall_delay=1p)")
    # The DAC at the start code from the operating point on. The bridges' outputs follow the
    # digital nodes' states in the operating point, before the block's first evaluation, so the
    # operating point had code 0 and the code arrived about 12 ps later: vr stepped up by the code's
    # current times the ring's load (7.3 mV at ss, code 480), the step reached I0's gate vb0
    # through its source's gate-drain capacitance (+78 uV), and vb0 relaxed through its 100 kohm
    # filter for hundreds of ns, speeding the ring up by about 15 codes over the run
    # (doc/notes/loop-dac-start.md). So a start signal, high in the operating point and low from
    # 40 ps, forces each bridge's input to the start code's value (an AND for a 1, an OR for a 0);
    # the block holds that value itself by 3 ps. Tried first and dropped: an .ic on the bit nodes
    # (the bridges pull them back at 0+: two runs stopped at 44 and 60 ps) and a behavioural
    # source between bridge and driver (runs stopped near 160 ps; timestep too small).
    lines += [
        f"Vdstart dstarta 0 pwl(0 {vdd:g} 30p {vdd:g} 40p 0)",
        "Adstart [dstarta] [dstart] ladc",
        "Adstartn dstart dstartn linv",
        ".model land d_and(rise_delay=1p fall_delay=1p)",
        ".model lor d_or(rise_delay=1p fall_delay=1p)",
    ]
    lines += [f"Adst{j} [ldn{j} {'dstartn' if init[j] else 'dstart'}] lds{j} {'land' if init[j] else 'lor'}"
              for j in range(10)]
    lines.append(f"Adac_out [{' '.join(f'lds{j}' for j in range(10))}] [{' '.join(f'dn{j}' for j in range(10))}] ldac")
    for j in range(10):
        lines.append(f"Xdi{j} VSS vddl dn{j} d{j} INVx2_ASAP7_75t_R")
        lines.append(f"Cw_dn{j} dn{j} VSS {{cwire*cscale*wires}}")
    return lines


def common_lines(ref_delay, pen_at, rst_at):
    """Supplies, the reference with real edges, iref, pen (rises at pen_at) and the logic's rst_n
    (rises at rst_at). A time past the run's end holds the signal low throughout."""
    return [
        "VDD VDD 0 {vdd}",
        "VDDL vddl 0 {vdd}          $ the logic's and the bench's drivers, kept off the IP's supply",
        "VSS VSS 0 0",
        f"Vref refs 0 pulse(0 {{vdd}} {ref_delay:.6e} 20p 20p {T / 2 - 20e-12:.6e} {T:.6e})",
        "Rref refs refr 200        $ the reference's source impedance",
        "Xrefa VSS vddl refr refn INVx2_ASAP7_75t_R",
        "Xrefb VSS vddl refn ref INVx2_ASAP7_75t_R",
        "Cw_refn refn VSS {cwire*cscale*wires}",
        "* iref: 10 uA through a bench PMOS mirror from VDD (a real source impedance), as in the tuning bench",
        "Iset pbr 0 10u",
        "Nbr1 pbr pbr VDD VDD pmos_lvt nfin=4 l=40n",
        "Nbr2 iref pbr VDD VDD pmos_lvt nfin=4 l=40n",
        f"Vpen pens 0 pwl(0 0 {pen_at:.6e} 0 {pen_at + 20e-12:.6e} {{vdd}})",
        "Rpen pens pen 1k",
        f"Vrst rstn_s 0 pwl(0 0 {rst_at:.6e} 0 {rst_at + 20e-12:.6e} {{vdd}})",
        "Rrst rstn_s rstn_a 1k",
    ]


def static_lines(name, value):
    """A static control pin held at a rail through 1 kohm (a real source impedance)."""
    return [f"R{name} {name} {'VDD' if value else 'VSS'} 1k"]


def tran_lines(end, tmax, name=None, vectors=None, chgtol=CHGTOL, method="trap"):
    """The transient (trap unless method says otherwise; chgtol None keeps ngspice's default); with
    name, a batch control block that prints the last time point as reached_end and writes vectors
    to NAME.dat with one time column."""
    lines = [f".tran 1p {end:.6e} 0 {tmax:.6e}",
             f".options method={method}" + (f" chgtol={chgtol:g}" if chgtol else "") + f" {GMIN_OFF}"]
    if name:
        lines += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "run",
                  "let reached_end = time[length(time) - 1]", "print reached_end",
                  f"wrdata {name}.dat {vectors}", ".endc"]
    return lines + [".end"]


def pump_nu():
    """The pump's unit as idl_pll instantiates it (the parent is the one place it is written)."""
    found = re.findall(r"(?m)^Xpump\b.*\bidl_pump\s+nu\s*=\s*(\d+)", (ROOT / "analog" / "idl_pll.sp").read_text())
    if len(found) != 1:
        raise Stop("analog/idl_pll.sp must instantiate idl_pump once with its nu")
    return int(found[0])


# --------------------------------------------------------------------------------------- decks

SETTLE_VECTORS = ("v(ref) v(div) v(up) v(dn) v(vr) v(xvco.ph) v(tdc_bit) v(xtdc.vint) v(xtdc.vcm) "
                  + " ".join(f"v(d{j})" for j in range(10)) + " i(VDD) v(xbias.vb0)")


def comparator_ic(path):
    """The TDC's comparator decided (bit 0) in the operating point. vint starts at vcm, and where
    the comparator's clock is high there (the settling deck at ss) the operating point left it at
    its metastable balance or resolved, depending on the stepping that converged, and the settling
    run took another path each way (doc/notes/op-gmin-stepping.md). o2 is set low, and o1 and the
    output latch follow (the ss settling deck so set ran its first 1.5 ns with gmin stepping on)."""
    return ["* the TDC's comparator decided (bit 0) in the operating point", f".ic v({path}.o2)=0"]


def settle_deck(corner, beh, design, code, end, mode, e0=0.0, vint0=None, cosim_lib=None, behavioural=()):
    """The settling run's deck to time end, from DAC code `code`.
    beh: the behavioural ring and divider's fit (f0, vr0, i0, rr, kc, high); design: kp, k, tau
    (and i0, ilsb, ip for blocks made behavioural by hand). mode:
        "open"    pen low, the logic in reset (code held): the ring's frequency in its surroundings;
        "held"    pen high from 0.3 T, the logic in reset (code held): the type-I loop;
        "closed"  pen high and the logic running from 0.3 T: the settling run.
    e0: div's first rising edge this much after ref's at the detector. vint0: the TDC
    integrator's start (its comparator's reference vcm, as after a reset); None for mid-supply.
    behavioural: blocks made behavioural, for the record of swaps (by hand only)."""
    # ref's source edge at T/2 - REF_DRIVER; div's behavioural edge e0 later, through the same drivers
    ref_delay = T / 2 - REF_DRIVER
    phi0 = (ref_delay + e0) * FREF
    pen_at = 0.3 * T if mode in ("held", "closed") else 2 * end
    rst_at = 0.3 * T if mode == "closed" else 2 * end
    kinds = {name: f"{name}_beh" if name in behavioural else name for name in BLOCKS}
    params = {"bias": f" i0={design.get('i0', 0):.6e}", "dac": f" ilsb={design.get('ilsb', 0):.6e}",
              "pump": f" ip={design.get('ip', 0):.6e}", "pfd": "", "tdc": f" tau={design['tau']:.6e}"}
    extra = lambda name: params[name] if name in behavioural else ""
    vint = corner.vdd / 2 if vint0 is None else vint0
    lines = [
        f"* InuDriftLock loop bench, settling run's deck ({mode}), corner {corner.name}",
        f'.include "{corner.header}"',
        f'.include "{corner.netlist}"',
        *([f'.include "{ROOT}/analog/idl_tdc.sp"'] if "tdc" not in behavioural else []),
        f'.include "{ROOT}/model/beh/idl_vcodiv_beh.sp"',
        *[f'.include "{ROOT}/model/beh/idl_{name}_beh.sp"' for name in BLOCKS if name in behavioural],
        *common_lines(ref_delay, pen_at, rst_at),
        f"Xbias VDD VSS iref vr vbp vbn idl_{kinds['bias']}{extra('bias')}",
        f"Xdac VDD VSS vbp vr d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 idl_{kinds['dac']}{extra('dac')}",
        f"Xpfd VDD VSS ref div pen up dn upb dnb idl_{kinds['pfd']}",
        f"Xpump VDD VSS up dnb vbp vbn kp0 kp1 vr idl_{kinds['pump']}{extra('pump') or f' nu={pump_nu()}'}",
        f"Xtdc VDD VSS ref div vbp vbn tdc_bit idl_{kinds['tdc']}{extra('tdc')}",
        (f"Xvco VDD VSS vr div idl_vcodiv_beh f0={beh['f0']:.9e} i0={beh['i0']:.9e} vr0={beh['vr0']:.9e} "
         f"rr={beh['rr']:.6e} kc={beh['kc']:.6e} nn={corner.nratio} fref={FREF:.6e} phi0={phi0:.9e} "
         f"high={beh['high']:.6e} cvr={beh['cvr']:.6e}"),
        *static_lines("kp0", design["kp"] & 1), *static_lines("kp1", design["kp"] >> 1 & 1),
        *[f"Cw_{n} {n} VSS {{cwire*cscale*wires}}" for n in ("up", "dn", "upb", "dnb", "vbp", "vbn", "ref", "div", "vr", "tdc_bit")],
        *cosim_lines(cosim_lib, code, design["k"], corner.vdd),
        *([] if "tdc" in behavioural else
          ["* the TDC starts as after a reset: its integrator at the comparator's reference, and the",
           "* timing generator's two output latches cleared (left to the operating point, they sit at",
           "* their metastable point and one resolves high at once, holding a pump source on vint): each",
           "* latch is set through its other side qb (high), and q (low) follows in the solution (an .ic",
           "* on q, with or without qb, stopped runs between 60 and 180 ps: timestep too small)",
           f".ic v(xtdc.vint)={vint:.5f}",
           f".ic v(xtdc.xgate.q1b)={corner.vdd:g} v(xtdc.xgate.q2b)={corner.vdd:g}",
           *comparator_ic("xtdc.xsa")]),
    ]
    return lines


def settle_batch(corner, beh, design, code, cycles, mode, name, **options):
    """The settling run's deck in batch form, `cycles` reference cycles. Returns (text, end)."""
    end = cycles * T
    lines = settle_deck(corner, beh, design, code, end, mode, **options)
    return "\n".join(lines + tran_lines(end, MAX_STEP, name, SETTLE_VECTORS)) + "\n", end


def settle_pipe(corner, beh, design, code, cycles, **options):
    """The closed settling run's deck for run_blocks, to at most `cycles` reference cycles."""
    end = cycles * T
    lines = settle_deck(corner, beh, design, code, end, "closed", **options)
    return "\n".join(lines + tran_lines(end, MAX_STEP)) + "\n", end


PLL_LINE = ("Xpll VDD VSS ref iref clk_out div tdc_bit pen b0 b1 b2 b3 b4 d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 "
            "p0 p1 p2 p3 kp0 kp1 idl_pll")
PLL_VECTORS = "v(ref) v(div) v(xpll.up) v(xpll.dn) v(xpll.vr) v(tdc_bit) v(clk_out) i(VDD)"
# The divider's state (analog/idl_divider.sp: cell x0 is idl_div23_tspc, x1 to x3 idl_div23): each
# flip-flop's storage nodes, both sides of every latch, and div. Both transistor decks set a stated
# state (DIV_RESET) in their operating point; the open-loop run writes these nodes, and the loop
# bench checks that its divider was in that state at time 0, the instant from which the closed
# run's ref is placed, so both runs' dividers count alike from the start
# (doc/notes/loop-trans-div-start.md). Setting all of these nodes in the closed deck (the open-loop
# run's values, each at a rail) stopped its operating point at tt (source stepping failed).
DIV_CELL_NODES = {"idl_div23_tspc": ("xq", "yq", "zq", "xm", "ym", "zm"),
                  "idl_div23": ("qa", "qab", "qs", "q", "ma", "mab", "ms", "mq")}
DIV_CELLS = {"x0": "idl_div23_tspc", "x1": "idl_div23", "x2": "idl_div23", "x3": "idl_div23"}
DIV_STATE = [f"xpll.xdiv.{cell}.{node}" for cell, kind in DIV_CELLS.items() for node in DIV_CELL_NODES[kind]] + ["div"]
# The stated start: every cell's q and m low, both latches of each flip-flop set to it (static
# cells: master qa = q, slave qs = not q; M's master ma = not m, slave ms = m), the TSPC cell's
# state nodes zq, zm low (its stage nodes follow from them and ck in the operating point). Left to
# the operating point, cells sat at their metastable point (at tt the second cell's slave at
# 0.34 V) and resolved either way from one deck to the next.
DIV_RESET = {**{f"xpll.xdiv.x0.{node}": 0 for node in ("zq", "zm")},
             **{f"xpll.xdiv.{cell}.{node}": level for cell in ("x1", "x2", "x3")
                for node, level in (("qa", 0), ("qab", 1), ("qs", 1), ("q", 0), ("ma", 1), ("mab", 0), ("ms", 0), ("mq", 1))},
             "div": 0}


def check_div_state():
    """Each state node must be a node of its cell's subcircuit and each cell an instance in
    idl_divider, as analog/ writes them (a renamed node would leave the state unset)."""
    divider = (ROOT / "analog" / "idl_divider.sp").read_text()
    for cell, kind in DIV_CELLS.items():
        if not re.search(rf"(?mi)^{cell}\s.*\b{kind}\s*$", divider):
            raise Stop(f"analog/idl_divider.sp has no cell {cell} of {kind}")
        text = (ROOT / "analog" / f"{kind}.sp").read_text()
        devices = [line.split() for line in text.splitlines() if line[:1] in "NnCc"]
        for node in DIV_CELL_NODES[kind]:
            if not any(node in fields[1:5] for fields in devices):
                raise Stop(f"analog/{kind}.sp has no node {node}")
    if not set(DIV_RESET) <= set(DIV_STATE):
        raise Stop("DIV_RESET names a node outside DIV_STATE")


# The band bank's off plates (analog/idl_ring.sp: o<n>'s capacitor of bit i has its bottom plate on
# x<n><i>). An off plate floats on its switch's leakage, so the operating point leaves it at VSS
# whatever its stage node holds. Once the ring runs, a plate settles where its low point sits near
# VSS (the off switch clamps it there), about 0.22 V at tt. The plates of o2, which sits at vr in
# the operating point, start about vr below that and creep up over tens of reference cycles: the
# ring, bias, DAC and buffer alone (tt, band 2, code 512, by hand) slowed by 300 ppm from the second
# reference cycle to the eighth. With each off plate set in the operating point at its own node's
# level the same deck held within 1 ppm from the second cycle on (doc/notes/loop-trans-ring-start.md).
RING_PLATES = {1: 0, 2: 1, 3: 0}   # stage node -> 1 where it sits at vr in the operating point (o1 held low)


def check_ring_plates():
    """Each plate named in RING_PLATES' decks must be a node of idl_ring, as analog/ writes it."""
    text = (ROOT / "analog" / "idl_ring.sp").read_text()
    for node in RING_PLATES:
        for bit in range(5):
            if not re.search(rf"(?mi)^Cb{node}{bit}\s+o{node}\s+x{node}{bit}\s", text):
                raise Stop(f"analog/idl_ring.sp has no band capacitor from o{node} to x{node}{bit}")


def plate_lines(band, vr0):
    check_ring_plates()
    return [f".ic v(xpll.xring.x{node}{bit})={high * vr0:.5f}"
            for node, high in RING_PLATES.items() for bit in range(5) if not band >> bit & 1]


def pll_deck(corner, band, code, design, ref_delay, cycles, name, pen_at, cosim_lib, vr0, vint0=None,
             div_state=None, vectors=PLL_VECTORS, plates=False):
    """The whole analog IP on transistors (idl_pll) at band and DAC code, its logic starting from
    code; pen and the logic's reset rise at pen_at (past the end: the loop open throughout); vr0
    is the running ring's vr at that code, set in the operating point. div_state: "reset" sets
    the divider's stated state (DIV_RESET) in the operating point; None sets only the last cell's
    slave latch and div low. plates: the band bank's off plates at their running level in the
    operating point (RING_PLATES). Returns (text, end)."""
    end = cycles * T
    if div_state is None:
        div_ic = [".ic v(xpll.xdiv.x3.q)=0 v(div)=0"]
    elif div_state == "reset":
        div_ic = ["* the divider's every cell from a stated state (DIV_RESET)",
                  *[f".ic v({node})={level * corner.vdd:g}" for node, level in DIV_RESET.items()]]
    else:
        raise Stop(f"pll_deck: div_state must be None or 'reset', not {div_state!r}")
    vint = corner.vdd / 2 if vint0 is None else vint0
    lines = [
        f"* InuDriftLock loop bench, transistor deck, corner {corner.name}",
        f'.include "{corner.header}"',
        f'.include "{corner.netlist}"',
        f'.include "{ROOT}/analog/idl_tdc.sp"',
        f'.include "{ROOT}/analog/idl_divider.sp"',
        f'.include "{ROOT}/analog/idl_pll.sp"',
        *common_lines(ref_delay, pen_at, pen_at),
        PLL_LINE,
        "* clk_out drives the clock tree's root: the kit's BUFx12f plus 5 fF of wire",
        "Xroot VSS VDD clk_out root BUFx12f_ASAP7_75t_R",
        "Croot root VSS {5f*cscale}",
        *[f"Cw_{n} {n} VSS {{cwire*cscale*wires}}" for n in ("ref", "div", "tdc_bit", "pen")],
        *[line for j, v in enumerate(bits(band, 5)) for line in static_lines(f"b{j}", v)],
        *[line for j, v in enumerate(bits(corner.nratio - 16, 4)) for line in static_lines(f"p{j}", v)],
        *static_lines("kp0", design["kp"] & 1), *static_lines("kp1", design["kp"] >> 1 & 1),
        "* the ring's start: one stage node held low in the operating point, then released; vr at",
        "* the running ring's value there, since the ring held still pulls vr about 60 mV low (tt) and",
        "* the step when it starts reaches I0's gate vb0 through its source's gate-drain capacitance",
        "* (+0.74 mV, relaxing through its 100 kohm filter for hundreds of ns: doc/notes/loop-dac-start.md)",
        ".ic v(xpll.o1)=0",
        f".ic v(xpll.vr)={vr0:.5f}",
        f".ic v(xpll.xtdc.vint)={vint:.5f}   $ the TDC's integrator at its comparator's reference",
        "* the TDC's timing latches cleared as after a reset, and div low (the divider's last cell's",
        "* slave latch q low): with div high at the start the gate's second channel sees no rising",
        "* edge in the first cycle and the first bits are not the loop's",
        f".ic v(xpll.xtdc.xgate.q1b)={corner.vdd:g} v(xpll.xtdc.xgate.q2b)={corner.vdd:g}",
        *comparator_ic("xpll.xtdc.xsa"),
        *div_ic,
        *(["* the band bank's off plates at their running level (RING_PLATES)", *plate_lines(band, vr0)]
          if plates else []),
        "* 100 pS from every node to ground (70 pA at most) lets the operating point converge through",
        "* the buffer's self-biased chain (the tuning bench's note on its operating point)",
        ".options rshunt=1e10",
        *cosim_lines(cosim_lib, code, design["k"], corner.vdd),
        *tran_lines(end, min(PLL_MAX_STEP, 1 / corner.fv / STEPS_PER_RING_CYCLE), name, vectors, chgtol=None,
                    method=PLL_METHOD.get(corner.process, "trap")),
    ]
    return "\n".join(lines) + "\n", end
