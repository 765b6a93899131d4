#!/usr/bin/env python3
"""Mismatch bench `match`: how far the currents that set range and loop gain, the pump's UP less DN
and the TDC comparator's input offset spread under threshold mismatch ("InuDriftLock: architecture
and budgets", section Budgets; design review of the second loop, M1 to M4).

Mismatch: every BSIM-CMG device of the blocks under test (idl_bias, idl_dac, idl_pump and
idl_strongarm, as they stand in $SIGNOFF_NETLIST) gets a threshold offset `delvtrand` drawn from a
normal law with sigma = 27 mV / sqrt(nfin * L / 20 nm), one draw per device instance, seed k from
numpy's default_rng(SEED0 + k), k = 1 to 30, over one list of all four blocks' devices. Case nom is
the circuit without mismatch. The bench's own drivers (the iref mirror, the inverters, the code and
kp sources) get none. The device list with each sigma goes to match_devices.csv.

Currents (operating points only): iref is 10 uA sourced from VDD through a bench PMOS mirror (as
the tuning and offset benches feed it). The bias block's vr, the DAC's vr and the pump's vr each go
to their own voltage source at the ring's vr near 5 GHz (VR below), which is that block's ammeter.
The ring's vr follows its current rather than its band, so one voltage serves every band: tt
0.432 V (the transistor loop run at N = 20, 5 GHz, doc/runs/loop-tt.md), ss 0.450 V and ff 0.416 V
(the model bench's ring laws at code 512 at the corner's temperature, doc/runs/model.md). The pump
runs at kp = 10 with its instance's parameters in analog/idl_pll.sp (nu = 4 today). Its up and
dnb inputs are driven by inverters built from idl_pfd's own output devices (those whose drain is
the port up, or dnb), each fed through 1 kohm, so the pump's first stage sees the PFD's drive and
load. The PFD
itself is not in the deck: a DC figure of UP less DN needs both switches held on, which the PFD's
reset never allows, and its mismatch moves the pulses' timing, not these currents. The states:
the DAC at codes 0, 1023 and each side of every major transition (2^k - 1 and 2^k, k = 1 to 9)
with the pump idle (up low, dnb high, as between pulses), then at code 0 the pump with UP on (Ip)
and with both switches on (UP less DN). I0 is the bias block's current at code 0. Codes come from
DC sources through 1 kohm. Each state is a circuit of its own in one ngspice process, with its own
nominal operating point (a first run) as .nodeset, and every case sets the draws in each circuit
and runs its operating point there.

Comparator (a second ngspice process, every case): idl_strongarm with inp and inn loaded as vint
and vcm in the TDC (30 fF behind 10 Mohm, 500 fF behind 5 kohm), inn at VDD/2, its clock through
200 ohm into an inverter of the TDC timing gate's two-fin clock driver, 20 ps edges, q loaded by
1 fF. Each trial is one evaluation from its own operating point (clock low, the SR latch at q = 0):
the clock rises at T_CLK and q - qb is read at the stop time, T_READ later. A case bisects inp - inn
over +-RANGE in TRIALS trials in the .control block, which leaves a bracket of 2 RANGE / 2^TRIALS
(0.25 mV); the offset is its middle (within 0.125 mV), positive when inp must exceed inn.

Prints (name = number; the seeds' figures go to match_seeds.csv):
  i0_nominal_ma, i0_3sigma_pct (3 x the seeds' sample sigma over the nominal, in %),
  i0_mean_shift_pct; ip_nominal_ua, ip_3sigma_pct, ip_mean_shift_pct (the pump's UP current,
  with the bias's mismatch); dac_span_nominal_ua, dac_lsb_nominal_na, dac_span_3sigma_pct,
  dac_span_mean_shift_pct (code 1023 less code 0); dac_dnl_nominal_worst_lsb;
  dac_dnl_3sigma_lsb (the largest over the major transitions of |mean| + 3 sigma of the DNL, LSB
  the seed's own span / 1023), dac_dnl_worst_lsb, dac_backward_steps (seed-transitions with a
  step below zero), dac_worst_seed and its DNL at each transition (dac_worst_dnl_kK_lsb); updn_3sigma_pct (|mean| + 3 sigma of UP
  less DN with both on, in % of the seed's Ip), updn_nominal_pct, updn_mean_pct;
  cmp_offset_3sigma_mv (|mean| + 3 sigma), cmp_offset_mean_mv, cmp_offset_sigma_mv,
  cmp_offset_nominal_mv, cmp_unresolved (trials whose q - qb was under VDD/2 at the read);
  retries (trials run again at a smaller step), cases_stopped_short and cpu_seconds. A case that
  stops short or whose operating point fails stops the bench with a non-zero exit.
"""
import math
import os
import re
import subprocess
import sys

import numpy as np

import measure
import offset
from runcost import cpu_seconds

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SEEDS = 30
SEED0 = 20261221    # seed k draws from numpy's default_rng(SEED0 + k)
SIGMA_A = 27e-3     # V: sigma = SIGMA_A / sqrt(nfin * L / 20 nm)
IREF = 10e-6
VR = {"tt": 0.432, "ss": 0.450, "ff": 0.416}
BITS = 10
FULL = 2 ** BITS - 1
MAJOR = range(1, BITS)
CODES = sorted({0, FULL} | {c for k in MAJOR for c in (2 ** k - 1, 2 ** k)})
T_CLK = 100e-12     # the comparator's clock edge at its source
T_READ = 400e-12    # decision read this long after it
RANGE = 0.128       # V: the bisection's span, inp - inn
TRIALS = 10
CMP_TMAX = "2p"
CMP_RETRY = ("0.5p",)
CELLS = ("idl_bias", "idl_dac", "idl_pfd", "idl_pump", "idl_strongarm")
ENV = ("SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST")


class Stop(Exception):
    pass


# ---------------------------------------------------------------- STATISTICS

def _nominal(nominal):
    if not (math.isfinite(nominal) and nominal > 0):
        raise Stop(f"a nominal of {nominal} gives no percentage")
    return nominal


def spread_pct(values, nominal):
    """3 x the sample sigma of values, in % of nominal."""
    return 300.0 * measure.three_sigma(values)[1] / _nominal(nominal)


def mean_shift_pct(values, nominal):
    return 100.0 * (measure.three_sigma(values)[0] / _nominal(nominal) - 1.0)


def abs_mean_3sigma(values):
    return measure.three_sigma(values)[2]


def dac_steps(current):
    """Span, LSB and {k: DNL in LSB} at the major transitions from {code: current}."""
    needed = sorted({0, FULL} | {c for k in MAJOR for c in (2 ** k - 1, 2 ** k)})
    if missing := [c for c in needed if c not in current]:
        raise Stop(f"the DAC's current is missing at codes {missing}")
    if not all(math.isfinite(current[c]) for c in needed):
        raise Stop("the DAC's current is not finite at every code")
    span = current[FULL] - current[0]
    if span <= 0:
        raise Stop(f"the DAC's span is {span * 1e6:.3f} uA")
    lsb = span / FULL
    dnl = {k: (current[2 ** k] - current[2 ** k - 1]) / lsb - 1.0 for k in MAJOR}
    return span, lsb, dnl


def worst_dnl(dnl):
    """DNL (LSB) a seed a row and a major transition a column: the worst transition's |mean| +
    3 sigma over the seeds, the largest |DNL|, and the row of the seed that holds it."""
    dnl = np.asarray(dnl, dtype=float)
    if dnl.ndim != 2 or dnl.shape[0] < 2 or dnl.shape[1] < 1:
        raise Stop(f"a DNL table of shape {dnl.shape}: at least two seeds and one transition are needed")
    return (max(abs_mean_3sigma(dnl[:, j]) for j in range(dnl.shape[1])), float(np.max(np.abs(dnl))),
            int(np.argmax(np.max(np.abs(dnl), axis=1))))


def offset_of(bracket):
    """The comparator's offset: the middle of the bisection's last bracket (lo, hi)."""
    lo, hi = bracket
    if not lo < hi:
        raise Stop(f"bracket {lo}, {hi} is empty")
    if min(hi - (-RANGE), RANGE - lo) < 1e-3:
        raise Stop(f"the offset lies at the edge of +-{RANGE * 1e3:.0f} mV (bracket {lo}, {hi})")
    return 0.5 * (lo + hi)


# ---------------------------------------------------------------- NETLIST

def instance_params(path, cell):
    """Parameters (k=v) of the instance of cell in the parent file at path."""
    for s in offset.subckts(open(path).read()).get("idl_pll", ([], {}, []))[2]:
        w = s.split()
        pos = [x for x in w[1:] if "=" not in x]
        if w[0].lower().startswith("x") and pos and pos[-1] == cell:
            return {k: offset.spice_number(v) for k, v in (x.split("=", 1) for x in w[1:] if "=" in x)}
    raise Stop(f"{path}: no instance of {cell} in idl_pll")


def output_stage(lib, cell, port, name):
    """A bench inverter (ports VSS VDD a y) of the devices of cell whose drain is port."""
    _, defaults, body = lib[cell]
    lines = [f".subckt {name} VSS VDD a y"]
    for s in body:
        w = s.split()
        if w[0][0] in "nN" and len(w) > 5 and w[1] == port:
            if w[3] not in ("VDD", "VSS"):
                raise Stop(f"{cell}: {w[0]} drives {port} from {w[3]}, not a rail")
            kv = [x for x in w[5:] if "=" in x]
            vals = " ".join(f"{k}={offset.evaluate(v, defaults):g}" for k, v in (x.split("=", 1) for x in kv))
            lines.append(f"{w[0]} y a {w[3]} {w[4]} {w[5]} {vals}")
    if len(lines) != 3:
        raise Stop(f"{cell}: {len(lines) - 1} devices drive {port}, not an inverter's two")
    return "\n".join(lines + [f".ends {name}"])


def sigma_of(nfin, length):
    return SIGMA_A / np.sqrt(nfin * length / 20e-9)


def draws(devs, k):
    """delvtrand (V) of every device for seed k (0: the nominal circuit)."""
    if k == 0:
        return np.zeros(len(devs))
    rng = np.random.default_rng(SEED0 + k)
    return rng.standard_normal(len(devs)) * np.array([sigma_of(n, l) for _, n, l in devs])


# ---------------------------------------------------------------- DECKS

def nodeset_lines(nodeset):
    items = [f"v({n})={v:.6g}" for n, v in nodeset]
    return [("* the nominal operating point as a guess\n.nodeset " if i == 0 else "+ ")
            + " ".join(items[i:i + 6]) for i in range(0, len(items), 6)]


def states():
    """The currents' states: (name, code, up on, dn on)."""
    return ([(f"code{c}", c, 0, 0) for c in CODES]
            + [("up", 0, 1, 0), ("both", 0, 1, 1)])


def state_circuit(cfg, state, nodeset=None):
    """One state of the currents as a whole deck (title to .end)."""
    vdd, vr, pump = cfg["vdd"], cfg["vr"], cfg["pump_text"]
    name, code, up, dn = state
    bits = "\n".join(f"Vd{i} d{i}s 0 dc {vdd * ((code >> i) & 1)}\nRd{i} d{i}s d{i} {{1k*rscale}}\n"
                     f"Cw_d{i} d{i} VSS {{cwire*cscale*wires}}" for i in range(BITS))
    return f"""* match state {name}
.include {cfg['header']}
.include {cfg['netlist']}
{cfg['drivers']}
VDD VDD 0 {vdd}
VSS VSS 0 0
* iref: 10 uA sourced from VDD through a bench PMOS mirror
Iset pbr 0 {IREF:g}
Nbr1 pbr pbr VDD VDD pmos_lvt nfin=4 l=40n
Nbr2 iref pbr VDD VDD pmos_lvt nfin=4 l=40n
* each block's vr held at the ring's vr near 5 GHz by its own source, which is its ammeter
Vvr_b vr_b 0 {vr}
Vvr_d vr_d 0 {vr}
Vvr_p vr_p 0 {vr}
Xbias VDD VSS iref vr_b vbp vbn idl_bias
Xdac VDD VSS vbp vr_d d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 idl_dac
Xpump VDD VSS up dnb vbp vbn kp0 kp1 vr_p idl_pump {pump}
* the pump's inputs from copies of the PFD's output stages
Vupin upins 0 dc {vdd * (1 - up)}
Rupin upins upin {{1k*rscale}}
Xdrvu VSS VDD upin up match_drive_up
Vdnin dnins 0 dc {vdd * dn}
Rdnin dnins dnin {{1k*rscale}}
Xdrvd VSS VDD dnin dnb match_drive_dnb
* kp = 10
Vkp0 kp0s 0 dc 0
Rkp0 kp0s kp0 {{1k*rscale}}
Vkp1 kp1s 0 dc {vdd}
Rkp1 kp1s kp1 {{1k*rscale}}
{bits}
Cw_pbr pbr VSS {{cwire*cscale*wires}}
Cw_iref iref VSS {{cwire*cscale*wires}}
Cw_vbp vbp VSS {{cwire*cscale*wires}}
Cw_vbn vbn VSS {{cwire*cscale*wires}}
Cw_upin upin VSS {{cwire*cscale*wires}}
Cw_up up VSS {{cwire*cscale*wires}}
Cw_dnin dnin VSS {{cwire*cscale*wires}}
Cw_dnb dnb VSS {{cwire*cscale*wires}}
Cw_kp0 kp0 VSS {{cwire*cscale*wires}}
Cw_kp1 kp1 VSS {{cwire*cscale*wires}}
""" + "\n".join(nodeset_lines(nodeset or [])) + "\n.end\n"


def currents_decks(cfg, devs, part, cases, nodesets=None):
    """{file name: text}, the first the main deck. Every state is a circuit of its own, with its
    own nominal operating point as .nodeset: from one state's guess, Newton's method at another
    state fell back to gmin stepping (about 800 iterations where an inverter of the DAC or of the
    pump's drivers had flipped), and from its own it takes about 7, mismatch included. Without
    cases, each state's nominal operating point goes to op0_STATE.raw."""
    st = states()
    tag = "op0" if cases is None else "currents"
    texts = {f"match_{tag}_{name}.sp": state_circuit(cfg, s, nodesets[name] if nodesets else None)
             for s, name in ((s, s[0]) for s in st)}
    names = list(texts)
    # ngspice numbers the circuits newest first: the main deck's (state 0) is the last
    number = {s[0]: len(st) - j for j, s in enumerate(st)}
    lines = [".control", "set num_threads=1", "set numdgt=12"] + [f"source {n}" for n in names[1:]]
    if cases is None:
        for name, _, _, _ in st:
            lines += [f"setcirc {number[name]}", "op", "set filetype=ascii",
                      f"write op0_{name}.raw", "destroy all"]
    else:
        meters = "i(vvr_b) i(vvr_d) i(vvr_p)"
        for case, k in cases:
            values = draws(devs, k)[part]
            lines.append(f"echo case {case}")
            # a failed op leaves no plot behind it, so its print fails rather than repeating
            # the last one
            for name, _, _, _ in st:
                lines += [f"echo point {case} {name}", f"setcirc {number[name]}"]
                lines += [f"alter @{n}[delvtrand] = {v:.6e}" for (n, _, _), v in zip(devs[part], values)]
                lines += ["op", f"print {meters}", "destroy all"]
    main = texts[names[0]].replace("\n.end\n", "\n" + "\n".join(lines + ["quit", ".endc"]) + "\n.end\n")
    texts[names[0]] = main
    return texts


def head(cfg, title, extra, nodeset):
    lines = [f"* {title}", f".include {cfg['header']}", f".include {cfg['netlist']}", extra]
    lines += nodeset_lines(nodeset or [])
    return lines + [".control", "set num_threads=1"]


def comparator_circuit(cfg):
    vdd = cfg["vdd"]
    return f""".subckt match_clkinv VSS VDD a y
Nn y a VSS VSS nmos_lvt nfin=2 l=20n
Np y a VDD VDD pmos_lvt nfin=2 l=20n
.ends match_clkinv
VDD VDD 0 {vdd}
VDDL vddl 0 {vdd}
VSS VSS 0 0
* clock: inverted at the source, one edge at T_CLK
Vclk clks 0 pulse({vdd} 0 {T_CLK:.4e} 20p 20p 1n 2n)
Rclk clks clkr {{200*rscale}}
Xclk VSS vddl clkr clk match_clkinv
* inputs loaded as vint (Cint behind 10 Mohm) and vcm (500 fF behind the sink's 5 kohm)
Vinp inps 0 dc {vdd / 2}
Rinp inps inp {{10meg*rscale}}
Cinp inp VSS {{30f*cscale}}
Vinn inns 0 dc {vdd / 2}
Rinn inns inn {{5k*rscale}}
Cinn inn VSS {{500f*cscale}}
Xsa VDD VSS clk inp inn q qb idl_strongarm
Cq q VSS {{1f*cscale}}
Cw_clkr clkr VSS {{cwire*cscale*wires}}
Cw_clk clk VSS {{cwire*cscale*wires}}
Cw_qb qb VSS {{cwire*cscale*wires}}
* the SR latch starts at q = 0, not metastable in the operating point
.ic v(q)=0 v(qb)={vdd}"""


def comparator_deck(cfg, devs, part, cases, nodeset=None):
    """Every case's bisection, or (cases None) the nominal operating point to op0_cmp.raw."""
    vdd = cfg["vdd"]
    tstop = T_CLK + T_READ
    lines = head(cfg, f"match bench, comparator, corner {cfg['corner']}", comparator_circuit(cfg), nodeset)
    if cases is None:
        return "\n".join(lines + ["op", "set filetype=ascii", "write op0_cmp.raw",
                                  "quit", ".endc", ".end"]) + "\n"
    for name, k in cases:
        lines.append(f"echo case {name}")
        lines += [f"alter @{n}[delvtrand] = {v:.6e}" for (n, _, _), v in zip(devs[part], draws(devs, k)[part])]
        lines += [f"set lo = {-RANGE}", f"set hi = {RANGE}", f"repeat {TRIALS}",
                  "let mid = ($lo + $hi) / 2", 'set midv = "$&mid"',
                  f"let vin = {vdd / 2} + mid", "alter @vinp[dc] = vin",
                  f"tran 1p {tstop:.4e} 0 {CMP_TMAX}",
                  "let reached = time[length(time) - 1]"]
        # a trial that stops short is run again at a smaller largest step, and logged
        for tm in CMP_RETRY:
            lines += [f"if reached < {tstop * (1 - 1e-6):.6e}", f"echo retry {name} {tm}",
                      "destroy all", f"tran 1p {tstop:.4e} 0 {tm}",
                      "let reached = time[length(time) - 1]", "end"]
        lines += ["let dq = v(q) - v(qb)", "let decision = dq[length(dq) - 1]",
                  f'echo trial {name} $midv $&decision $&reached',
                  "if decision > 0", 'set hi = "$midv"', "else", 'set lo = "$midv"', "end",
                  "destroy all", "end", f"echo bracket {name} $lo $hi"]
    return "\n".join(lines + ["quit", ".endc", ".end"]) + "\n"


# ---------------------------------------------------------------- RUNS

def run(cfg, name, text):
    """Runs name.sp (text, or the first of {file: text}, which sources the others)."""
    texts = text if isinstance(text, dict) else {name + ".sp": text}
    for file, body in texts.items():
        with open(os.path.join(cfg["dir"], file), "w") as fh:
            fh.write(body)
    path = os.path.join(cfg["dir"], next(iter(texts)))
    r = subprocess.run(["ngspice", "-b", path], cwd=cfg["dir"], capture_output=True, text=True)
    log = r.stdout + r.stderr
    with open(os.path.join(cfg["dir"], name + ".log"), "w") as fh:
        fh.write(log)
    if r.returncode != 0 or re.search(r"(?mi)^\s*fatal", log):
        raise Stop(f"ngspice exit {r.returncode} or a fatal error (see {name}.log)")
    if re.search(r"(?mi)unknown parameter|no such (device|parameter)|could not find", log):
        raise Stop(f"an alter did not apply (see {name}.log)")
    return log


def node_voltages(path):
    """Node voltages of the operating point in an ASCII raw file, for .nodeset."""
    if not os.path.exists(path):
        raise Stop(f"{path} was not written (see the run's log)")
    text = open(path).read()
    if "Values:" not in text:
        raise Stop(f"{path}: no values")
    head_, values = text.split("Values:", 1)
    names = re.findall(r"(?m)^\s*\d+\s+(\S+)\s+\S+\s*$", head_.split("Variables:")[-1])
    numbers = [float(x) for x in values.split()[1:1 + len(names)]]
    out = []
    for n, v in zip(names, numbers):
        m = re.fullmatch(r"v\((.+)\)", n) or re.fullmatch(r"([^()#%]+)", n)
        if m and "#" not in n:
            out.append((m.group(1), v))
    if len(out) < 10:
        raise Stop(f"{path}: only {len(out)} node voltages")
    return out


def read_points(log):
    """{(case, state): (I0, DAC, pump) currents into vr} from the currents' log; a point counts
    only under its own circuit's title."""
    out, key, values = {}, None, {}
    for line in log.splitlines():
        m = re.match(r"^point (\S+) (\S+)\s*$", line)
        if m:
            key, values = (m.group(1), m.group(2)), {}
            continue
        if key and line.strip().startswith("* match state "):
            if line.strip().split()[-1] != key[1]:
                raise Stop(f"point {key}: run on the circuit of {line.strip()}")
            values["title"] = True
            continue
        m = re.match(r"^i\((vvr_[bdp])\)\s*=\s*(\S+)", line.strip())
        if m and key and values.get("title"):
            values[m.group(1)[-1]] = float(m.group(2))
            if len(values) == 4:
                # a source's current flows into its + node, so current into vr reads positive
                out[key] = (values["b"], values["d"], values["p"])
                key = None
    return out


def read_trials(log):
    """{case: [(trial input, decision, reached)]}, {case: (lo, hi)} from the comparator's log."""
    trials, brackets = {}, {}
    for line in log.splitlines():
        m = re.match(r"^trial (\S+) (\S+) (\S+) (\S+)\s*$", line)
        if m:
            trials.setdefault(m.group(1), []).append(tuple(float(x) for x in m.group(2, 3, 4)))
        m = re.match(r"^bracket (\S+) (\S+) (\S+)\s*$", line)
        if m:
            brackets[m.group(1)] = (float(m.group(2)), float(m.group(3)))
    return trials, brackets


# ---------------------------------------------------------------- MAIN

def main():
    missing = [k for k in ENV if not os.environ.get(k)]
    if missing:
        raise Stop("not run under sign-off: missing " + ", ".join(missing))
    corner = os.environ["SIGNOFF_CORNER"]
    if corner not in VR:
        raise Stop(f"no vr stated for corner {corner}")
    sdir = os.environ["SIGNOFF_DIR"]
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    vdd = offset.vdd_of(header)
    lib = offset.subckts(open(netlist).read())
    for c in CELLS:
        if c not in lib:
            raise Stop(f"cell {c} is not in $SIGNOFF_NETLIST")
    pump = instance_params(os.path.join(ROOT, "analog", "idl_pll.sp"), "idl_pump")
    drivers = "\n".join([output_stage(lib, "idl_pfd", "up", "match_drive_up"),
                         output_stage(lib, "idl_pfd", "dnb", "match_drive_dnb")])

    # devices under test, one list, one draw each
    devs = []
    offset.devices(lib, "idl_bias", ["xbias"], {}, devs)
    offset.devices(lib, "idl_dac", ["xdac"], {}, devs)
    offset.devices(lib, "idl_pump", ["xpump"], pump, devs)
    split = len(devs)
    offset.devices(lib, "idl_strongarm", ["xsa"], {}, devs)
    with open(os.path.join(sdir, "match_devices.csv"), "w") as fh:
        fh.write("device,nfin,l_m,sigma_v\n")
        for n, nfin, length in devs:
            fh.write(f"{n},{nfin:g},{length:g},{sigma_of(nfin, length):.5f}\n")
    cfg = {"corner": corner, "dir": sdir, "header": header, "netlist": netlist, "vdd": vdd,
           "vr": VR[corner], "pump_text": " ".join(f"{k}={v:g}" for k, v in pump.items()),
           "drivers": drivers}
    cases = [("nom", 0)] + [(f"s{k:02d}", k) for k in range(1, SEEDS + 1)]
    sys.stderr.write(f"match: {split} devices in the bias, DAC and pump ({cfg['pump_text']}), "
                     f"{len(devs) - split} in the comparator, {len(cases)} cases, vr {VR[corner]} V\n")

    # currents: each state's nominal operating point, then every case
    stopped = []
    run(cfg, "match_op0", currents_decks(cfg, devs, slice(0, split), None))
    nodesets = {name: node_voltages(os.path.join(sdir, f"op0_{name}.raw")) for name, _, _, _ in states()}
    log = run(cfg, "match_currents", currents_decks(cfg, devs, slice(0, split), cases, nodesets))
    points = read_points(log)
    for name, _ in cases:
        lost = [s[0] for s in states() if (name, s[0]) not in points]
        if lost:
            stopped.append(name)
            sys.stderr.write(f"match: case {name}: no operating point at {', '.join(lost)}\n")

    # comparator: nominal operating point, then every case's bisection
    run(cfg, "match_op0_cmp", comparator_deck(cfg, devs, slice(split, None), None))
    cnodeset = [(n, v) for n, v in node_voltages(os.path.join(sdir, "op0_cmp.raw"))
                if n not in ("q", "qb")]
    clog = run(cfg, "match_cmp", comparator_deck(cfg, devs, slice(split, None), cases, cnodeset))
    trials, brackets = read_trials(clog)
    retries = len(re.findall(r"(?m)^retry ", clog))
    tstop = T_CLK + T_READ
    unresolved = 0
    for name, _ in cases:
        got = trials.get(name, [])
        short = [t for t in got if t[2] < tstop * (1 - 1e-6)]
        if len(got) != TRIALS or short or name not in brackets:
            stopped.append(f"{name} (comparator)")
            sys.stderr.write(f"match: case {name}: {len(got)} comparator trials of {TRIALS}, "
                             f"{len(short)} stopped short\n")
        unresolved += sum(1 for t in got if abs(t[1]) < vdd / 2)

    print(f"retries = {retries}")
    print(f"cases_stopped_short = {len(stopped)}")
    if stopped:
        print(f"cpu_seconds = {cpu_seconds():.0f}")
        raise Stop("cases stopped short: " + ", ".join(stopped))

    # figures
    seeds = [f"s{k:02d}" for k in range(1, SEEDS + 1)]
    i0 = {n: points[(n, "code0")][0] for n, _ in cases}
    ip = {n: points[(n, "up")][2] for n, _ in cases}
    net = {n: points[(n, "both")][2] for n, _ in cases}
    dac = {n: dac_steps({c: points[(n, f"code{c}")][1] for c in CODES}) for n, _ in cases}
    cmp_off = {n: offset_of(brackets[n]) for n, _ in cases}
    updn = {n: 100.0 * net[n] / ip[n] for n, _ in cases}
    dnl = np.array([[dac[s][2][k] for k in MAJOR] for s in seeds])
    steps = np.array([[(dac[s][2][k] + 1.0) for k in MAJOR] for s in seeds])
    dnl_3sigma, dnl_worst, worst = worst_dnl(dnl)

    with open(os.path.join(sdir, "match_seeds.csv"), "w") as fh:
        fh.write("case,i0_ma,ip_ua,updn_pct,dac_span_ua,dac_lsb_na,"
                 + ",".join(f"dnl_k{k}_lsb" for k in MAJOR) + ",cmp_offset_mv\n")
        for n, _ in cases:
            span, lsb, d = dac[n]
            fh.write(f"{n},{i0[n] * 1e3:.5f},{ip[n] * 1e6:.4f},{updn[n]:.4f},{span * 1e6:.4f},"
                     f"{lsb * 1e9:.4f}," + ",".join(f"{d[k]:.4f}" for k in MAJOR)
                     + f",{cmp_off[n] * 1e3:.4f}\n")

    seeds_of = lambda table: np.array([table[s] for s in seeds])
    span_nom, lsb_nom, dnl_nom = dac["nom"]
    print(f"i0_nominal_ma = {i0['nom'] * 1e3:.4f}")
    print(f"i0_3sigma_pct = {spread_pct(seeds_of(i0), i0['nom']):.2f}")
    print(f"i0_mean_shift_pct = {mean_shift_pct(seeds_of(i0), i0['nom']):.2f}")
    print(f"ip_nominal_ua = {ip['nom'] * 1e6:.2f}")
    print(f"ip_3sigma_pct = {spread_pct(seeds_of(ip), ip['nom']):.2f}")
    print(f"ip_mean_shift_pct = {mean_shift_pct(seeds_of(ip), ip['nom']):.2f}")
    spans = np.array([dac[s][0] for s in seeds])
    print(f"dac_span_nominal_ua = {span_nom * 1e6:.3f}")
    print(f"dac_lsb_nominal_na = {lsb_nom * 1e9:.2f}")
    print(f"dac_span_3sigma_pct = {spread_pct(spans, span_nom):.2f}")
    print(f"dac_span_mean_shift_pct = {mean_shift_pct(spans, span_nom):.2f}")
    print(f"dac_dnl_nominal_worst_lsb = {max(abs(v) for v in dnl_nom.values()):.3f}")
    print(f"dac_dnl_3sigma_lsb = {dnl_3sigma:.3f}")
    print(f"dac_dnl_worst_lsb = {dnl_worst:.3f}")
    print(f"dac_backward_steps = {int(np.sum(steps < 0))}")
    print(f"dac_worst_seed = {worst + 1}")
    for j, k in enumerate(MAJOR):
        print(f"dac_worst_dnl_k{k}_lsb = {dnl[worst, j]:.3f}")
    print(f"updn_nominal_pct = {updn['nom']:.3f}")
    print(f"updn_mean_pct = {float(np.mean(seeds_of(updn))):.3f}")
    print(f"updn_3sigma_pct = {abs_mean_3sigma(seeds_of(updn)):.2f}")
    offs = seeds_of(cmp_off) * 1e3
    print(f"cmp_offset_nominal_mv = {cmp_off['nom'] * 1e3:.3f}")
    print(f"cmp_offset_mean_mv = {float(np.mean(offs)):.3f}")
    print(f"cmp_offset_sigma_mv = {float(np.std(offs, ddof=1)):.3f}")
    print(f"cmp_offset_3sigma_mv = {abs_mean_3sigma(offs):.3f}")
    print(f"cmp_unresolved = {unresolved}")
    print(f"cpu_seconds = {cpu_seconds():.0f}")


if __name__ == "__main__":
    try:
        main()
    except (Stop, offset.Stop, measure.MeasureError) as exc:
        sys.stderr.write("match: " + str(exc) + "\n")
        sys.exit(1)
