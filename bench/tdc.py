#!/usr/bin/env python3
"""Bench `tdc`: the delta-sigma TDC (analog/idl_tdc.sp and its leaves) in the loop's surroundings,
its transfer (bit density against the edge difference e = t(div) - t(ref) at the pins) over
+-2 tau: gain, zero and saturation, beside the PFD's zero measured on the same edges.

Surroundings, as in the loop's decks (the loop bench's common lines): the bias is idl_bias fed
iref = 10 uA through a bench PMOS mirror, its I0 into vr held at 0.45 V (the ring's node near
5 GHz; the ring is not in this bench); ref is a source with 20 ps edges through 200 ohm and two kit
inverters on the drivers' supply; ref and div each load the TDC and the PFD (idl_pfd, pen high),
whose up and dnb drive the pump's input stages (a 5-fin inverter each, as in idl_pump); bit loads
a wire. div comes from the transistor divider (analog/idl_divider.sp) at N = 16 and 24, clocked
at N x 250 MHz (4 and 6 GHz) by a source with 20 ps edges through 200 ohm and the output buffer's
last two stages (plain inverters of 4 + 5 and 4 + 4 fins, as idl_buf's divider tap: full-swing
edges; the buffer's AC-coupled input stays out, as it forces a 2 ps step, and kit cells there cost
time: the note on the TDC's convergence).

Method. One ngspice run at each N walks e through a schedule, one reference cycle a point (ref's
edges are placed from a short calibration run of the same deck, which finds div's phase; every
cycle's e must land within 5 ps of its place, else the bench fails): SWEEP_WARM cycles at e = 0, then six
points from -0.6 to +0.6 tau, then two cycles at +2 tau and three at -2 tau. In every cycle the
bench reads e at the pins, the bit the muxes used (the select latch, sampled 1 ns before ref's
edge, all clocks low), the step of vint over the cycle (the integrator's charge) and tau at the
gate's inputs (c2a - c1a less e, either bit). A first-order delta-sigma loop's density at a fixed
e is fixed by its two charges per cycle, q0(e) with bit 0 and q1(e) with bit 1:
d(e) = q0 / (q0 - q1), since the integrator's level stays bounded and the charges must balance
over a long count. q0 and q1 are straight lines in e inside +-tau; they are fitted over the cycles
with |e| <= 0.75 tau, and the density, its zero (d = 1/2) and its gain (dd/de at the zero)
follow. A count of bits would need hundreds of cycles a point for a 2 ps zero (one count of 16
cycles is 5 ps of e); the charges give it from a dozen. The PFD's zero is the e where its up and
dn pulses (at the pump's inputs) are equally wide, fitted over the same cycles. Saturation: at
+2 tau every cycle moves vint up, whichever bit it used (both charges positive: density 1), and
the segment ends on bit 1; at -2 tau the mirror (density 0).

Prints (ps and V; N = 16, 24 in the per-N names):
  gain_per_ps       the gain of the N farther from 1/(2 tau)      tau_ps  tau at the gate, mean
  gain_err_pct      that gain against 1/(2 tau), per cent          zero_ps the TDC's zero less the
  gainN_per_ps, zeroN_ps, tdc_zeroN_ps, pfd_zeroN_ps, tauN_ps         PFD's, the larger magnitude
  sat_ok            1 when both N saturate as above
  vcm_op_v, vint_op_v, xn_op_v, dn_sat_margin_v  the operating point (an `op` analysis, nothing
                    forced; the DN sink's drain and its Vds - Vdsat there)
  vcm_v, vint_v     their means over the cycles inside +-0.6 tau (sampled 1 ns before ref)
  vint_dev_mv       the largest |vint - vcm| there
  xn_v              the DN sink's drain between pulses, lowest over those cycles
  xn_dip_v          its lowest point inside a cycle: the DN side's vcm switch opens one stage
                    before its vint switch closes, and the sink pulls its drain down meanwhile
                    (the charge goes into vint when the switch closes; idl_tdc_cp)
  c1_ok, c1_wrong   case C1 of the second review of the plan: e held three cycles at each of
                    -1.9, -1.0, -0.3, +0.3, +1.0, +1.9 ns (div from a source, as fit()); every
                    cycle must move vint the way of e's sign (up for e > 0) unless vint is within
                    0.1 V of that rail (c1_wrong counts the cycles that did not); the bits used
                    go to the log
  zero_dD_ps, zero_shift_dD_ps, gain_dD_pct  case C2: fit() at 40% and 60% ref duty (D = 40, 60):
                    the TDC's zero less the PFD's, its shift and the gain's against 50% (zero_d50_ps,
                    gain_d50_per_ps)
  cpu_seconds       this bench and its children, user + system
The cycle table goes to $SIGNOFF_DIR/tdc_N.csv.

fit(header, netlist, work, tau=None) is the cheap form for the loop and model benches: the same
deck with div from a source (through 200 ohm and two kit inverters, high for the real divider's 8
input cycles at the header's nratio) and one run of ten cycles (one at e = 0, then e at -0.6, -0.2,
+0.2 and +0.6 tau, each twice), chgtol at node scale and a 50 ps largest step, run again at 10 ps
after a "timestep too small" (FIT_OPTIONS, FIT_STEPS: 73 to 105 s of CPU in the runs of
doc/runs/tdc.md, against 171 s for the six points twice at chgtol 1e-16 and a 5 ps step). It
returns tau_s, gain_per_s and zero_s (the TDC's zero, e at the pins), pfd_zero_s, tau_est_s and
step_s (the largest step of the run that ended).
"""
import csv
import os
import re
import measure
import plot_caption
from runcost import cpu_seconds
import subprocess
import sys
from pathlib import Path

import numpy as np

T = 4e-9                 # reference period
ROOT = Path(__file__).resolve().parent.parent
KIT_INV = "INVx2_ASAP7_75t_R"
VR = 0.45                # the ring's supply node, held, for the bias's I0 (about 1.9 mA)
EDGE = 20e-12            # source edges
MAX_STEP = 10e-12        # largest time step (20 ps stopped at the kit inverter's input, tdc-convergence note);
                         # chgtol near a tenth of a small node's charge (tooling notes)
OPTIONS = ".options method=gear maxord=2 chgtol=1e-16 rshunt=1e10"
# fit(): chgtol at node scale (a tenth of 0.15 fF x VDD, the tool notes on the time step), so the
# step shrinks at each edge by itself and the largest step can grow between the edges; at 1e-16
# this deck stopped ("timestep too small", the convergence note, item 7)
FIT_OPTIONS = ".options method=gear maxord=2 chgtol=1e-17 rshunt=1e10"
# largest steps, in turn: a run that stops with "timestep too small" is run again at the next (at
# ss, 0 C the 50 ps run stopped as the comparator fired in the first cycle, and 10 ps ran; at tt
# 20 and 50 ps gave the same transfer to 0.03%: doc/notes/tdc-fit-ff.md)
FIT_STEPS = (50e-12, 10e-12)
SAMPLE = 1e-9            # vint and sel are read this long before each ref edge (all clocks low)
FIT_SPAN = 0.75          # q0, q1 fitted over |e| <= FIT_SPAN tau
INSIDE = (-0.6, -0.36, -0.12, 0.12, 0.36, 0.6)   # e / tau, the points inside tau
FIT_INSIDE = (-0.6, -0.2, 0.2, 0.6)              # fit()'s points, each twice (four a bit, about)
WARM = 1                 # cycles at e = 0 before the points (not used in the fits)
# The divider runs' sweep starts vint 15 to 47 mV off vcm (seen at the corners' crossings), and
# one pass of the points then held too few cycles of one bit to fit its charge. Six cycles at
# e = 0 bring the integrator into its limit cycle first (steps of about 17 mV a cycle).
SWEEP_WARM = 6
CK_START = 0.0          # the divider's clock starts here (a quiet first ns let the step grow while
                         # the comparator regenerated from its start: "timestep too small")
CELLS = ("idl_tdc_delay", "idl_mux2", "idl_tdc_gate", "idl_tdc_cp", "idl_strongarm", "idl_bias",
         "idl_pfd", KIT_INV)
DIV_CELLS = ("idl_div23_tspc", "idl_div23")


class Failed(RuntimeError):
    pass




def header_param(header, name):
    found = re.findall(rf"(?mi)^\.param\s+{name}\s*=\s*(\S+)", Path(header).read_text())
    if not found:
        raise Failed(f"{header} sets no {name}")
    return float(found[-1])


def check_cells(netlist, cells):
    text = Path(netlist).read_text()
    for cell in cells:
        if not re.search(rf"(?mi)^\s*\.subckt\s+{re.escape(cell)}\b", text):
            raise Failed(f"cell {cell} is not in {netlist}")


def ngspice(work, name, text, end=None):
    """Run one deck in work; fail on an error, an early stop or a missing end time."""
    work = Path(work)
    work.mkdir(parents=True, exist_ok=True)
    (work / f"{name}.sp").write_text(text)
    done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=work, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (work / f"{name}.log").write_text(log)
    if done.returncode != 0 or re.search(r"Timestep too small|simulation\(s\) aborted|^Error", log, re.M | re.I):
        raise Failed(f"ngspice failed on {name}; see {work / name}.log")
    if end is not None:
        reached = re.findall(r"(?m)^reached_end\s*=\s*(\S+)", log)
        if not reached or float(reached[-1]) < end * (1 - 1e-6):
            raise Failed(f"ngspice did not reach {end:g} s on {name}; see {work / name}.log")
    return log


def value(log, name):
    found = re.findall(rf"(?m)^{re.escape(name)}\s*=\s*(\S+)", log)
    if not found:
        raise Failed(f"no value of {name} in the log")
    return float(found[-1])


def read_table(path):
    lines = Path(path).read_text().split("\n")
    names = lines[0].split()
    data = np.array([list(map(float, line.split())) for line in lines[1:] if line.strip()])
    return {name: data[:, k] for k, name in enumerate(names)}


def pwl(vdd, rises, high):
    """A clock source: a rising edge at each time in rises, high for `high`, 20 ps edges."""
    pts = [(0.0, 0.0)]
    for t in rises:
        pts += [(t, 0.0), (t + EDGE, vdd), (t + high, vdd), (t + high + EDGE, 0.0)]
    return "PWL(" + " ".join(f"{t:.6e} {v:.4g}" for t, v in pts) + ")"


def tau_estimate(header, netlist, work):
    """tau (s) for the schedule: the delay path (mux, delay, mux less one mux, loaded as in
    idl_tdc) as the loop bench's fit measures it (bench/pump_fit.py, tdc_tau; a short run)."""
    import pump_fit
    try:
        return pump_fit.tdc_tau(header, netlist, work)
    except RuntimeError as error:
        raise Failed(str(error)) from None


def deck(header, netlist, name, ref_rises, end, div_rises=None, n=None, ck_delay=0.0, op_only=False,
         max_step=MAX_STEP, options=OPTIONS, ref_high=T / 2):
    """The TDC in the loop's surroundings. div from a source (div_rises) or from the divider at n."""
    vdd = header_param(header, "vdd")
    lines = [f"* tdc bench: {name}", f'.include "{header}"', f'.include "{netlist}"',
             f'.include "{ROOT}/analog/idl_tdc.sp"']
    if n is not None:
        lines.append(f'.include "{ROOT}/analog/idl_divider.sp"')
    lines += [
        "VDD VDD 0 {vdd}",
        "VDDL vddl 0 {vdd}          $ the bench's drivers, kept off the IP's supply",
        "VSS VSS 0 0",
        f"Vref refs 0 {pwl(vdd, ref_rises, ref_high)}",
        "Rref refs refr 200        $ the reference's source impedance",
        f"Xrefa VSS vddl refr refn {KIT_INV}",
        f"Xrefb VSS vddl refn ref {KIT_INV}",
        "* iref: 10 uA through a bench PMOS mirror from VDD, as in the loop's decks",
        "Iset pbr 0 10u",
        "Nbr1 pbr pbr VDD VDD pmos_lvt nfin=4 l=40n",
        "Nbr2 iref pbr VDD VDD pmos_lvt nfin=4 l=40n",
        "Xbias VDD VSS iref vr vbp vbn idl_bias",
        f"Vvr vr 0 {VR}               $ the ring's supply node (the ring is not in this bench)",
        "Xt VDD VSS ref div vbp vbn bit idl_tdc",
        "Xpfd VDD VSS ref div pen up dn upb dnb idl_pfd",
        "Rpen pen VDD 1k",
        "* the pump's input stages on up and dnb (idl_pump: a 5-fin inverter on each)",
        "Nlup upl up VDD VDD pmos_lvt nfin=5 l=20n",
        "Nlun upl up VSS VSS nmos_lvt nfin=5 l=20n",
        "Nldp dnl dnb VDD VDD pmos_lvt nfin=5 l=20n",
        "Nldn dnl dnb VSS VSS nmos_lvt nfin=5 l=20n",
    ]
    if n is None:
        # Nothing moves before the first edges, so the step grows to its largest while the
        # comparator regenerates from its start; at ss that stopped runs ("timestep too small").
        # A source that drives nothing but a resistor sets a breakpoint every 2 ps for 1 ns.
        brk = " ".join(f"{k * 2e-12:.3e} {1e-6 * (k % 2):.0e}" for k in range(501))
        lines += [f"Vbrk brk 0 PWL({brk})", "Rbrk brk 0 1k"]
        lines += [f"Vdiv divs 0 {pwl(vdd, div_rises, 8 * T / header_param(header, 'nratio'))}",
                  "Rdiv divs divr 200",
                  f"Xdiva VSS vddl divr divn {KIT_INV}",
                  f"Xdivb VSS vddl divn div {KIT_INV}",
                  "Cw_divr divr VSS {cwire*cscale*wires}", "Cw_divn divn VSS {cwire*cscale*wires}"]
    else:
        fck = n / T
        lines += [f"Vck cks 0 PULSE(0 {vdd:.4g} {ck_delay:.6e} {EDGE:.0e} {EDGE:.0e} "
                  f"{0.5 / fck - EDGE:.6e} {1 / fck:.6e})",
                  "Rck cks ckr 200",
                  "* the output buffer's last two stages into the divider tap (idl_buf: 4 + 5 fins, then 4 + 4)",
                  "Nckn1 ckn ckr VSS VSS nmos_lvt nfin=4 l=20n",
                  "Nckp1 ckn ckr VDD VDD pmos_lvt nfin=5 l=20n",
                  "Nckn2 ck ckn VSS VSS nmos_lvt nfin=4 l=20n",
                  "Nckp2 ck ckn VDD VDD pmos_lvt nfin=4 l=20n",
                  "Cw_ckr ckr VSS {cwire*cscale*wires}", "Cw_ckn ckn VSS {cwire*cscale*wires}",
                  "Cw_ck ck VSS {cwire*cscale*wires}",
                  "Xdiv VDD VSS ck p0 p1 p2 p3 div idl_divider",
                  "* The last cell's slave latch and div start low, as in the loop's decks. With the bias",
                  "* sized for matching, the tt deck found no operating point without them (every",
                  "* stepping failed at the gate's reset devices).",
                  ".ic v(xdiv.x3.q)=0 v(div)=0"]
        lines += [f"Rp{j} p{j} {'VDD' if (n - 16) >> j & 1 else 'VSS'} 1k" for j in range(4)]
    lines += [f"Cw_{x} {x} VSS {{cwire*cscale*wires}}" for x in
              ("refr", "refn", "ref", "div", "vbp", "vbn", "up", "dn", "upb", "dnb", "upl", "dnl", "bit")]
    vecs = ("v(ref) v(div) v(bit) v(xt.sel) v(xt.vint) v(xt.vcm) v(xt.c1a) v(xt.c2a) v(up) v(dn) "
            "v(xt.xcp.xn)")
    lines += [
        "* The latches start decided: at the operating point ngspice leaves the gate's two output",
        "* latches and the comparator at their metastable points (both clocks low, the comparator",
        "* evaluating vint against vcm 1 mV apart); a gate latch that resolves high holds a pulse into",
        "* vint until the other clock's first edge, and the comparator regenerating from balance",
        "* stopped runs at a 10 ps step. So the gate starts as after its reset, and vint 15 mV under",
        "* VDD/2 (its own level is vcm less 1 mV, vcm 2 to 10 mV under VDD/2), so the comparator's",
        "* inputs start apart. (Setting the comparator's outputs instead left the divider's deck",
        "* without an operating point.)",
        f".ic v(xt.xgate.q1)=0 v(xt.xgate.q2)=0 v(xt.vint)={vdd / 2 - 0.015:.4f}",
        options,
        f".tran 1p {end:.6e} 0 {max_step:.0e}",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
    ]
    if op_only:
        lines += ["op", "print v(xt.vcm) v(xt.vint) v(xt.xcp.xn) v(vbp) v(vbn)", "print @n.xt.xcp.nnsrc[vdssat]"]
    else:
        lines += ["run", "let reached_end = time[length(time) - 1]", "print reached_end",
                  f"wrdata {name}.dat {vecs}"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


crossings = measure.crossings


def nearest(edges, t):
    return edges[np.argmin(np.abs(edges - t))] if len(edges) else np.nan


def op_values(log):
    """The operating point's lines: vcm, vint, the DN sink's drain, and its Vds - Vdsat."""
    out = {}
    for key, pat in (("vcm", r"v\(xt\.vcm\)"), ("vint", r"v\(xt\.vint\)"), ("xn", r"v\(xt\.xcp\.xn\)"),
                     ("vbp", r"v\(vbp\)"), ("vbn", r"v\(vbn\)"),
                     ("vdsat", r"@n\.xt\.xcp\.nnsrc\[vdssat\]")):
        m = re.search(rf"(?m)^{pat}\s*=\s*(\S+)", log)
        if not m:
            raise Failed(f"the operating point's {key} is missing from the log")
        out[key] = float(m.group(1))
    return out


def cycles(data, vdd, nref):
    """Per reference cycle: e, the bit the muxes used, the step of vint, tau at the gate, the PFD's
    pulse widths, vint, vcm and the DN sink's drain."""
    t = data["time"]
    half = vdd / 2
    tr = crossings(t, data["v(ref)"], half)
    td = crossings(t, data["v(div)"], half)
    c1 = crossings(t, data["v(xt.c1a)"], half)
    c2 = crossings(t, data["v(xt.c2a)"], half)
    ur, uf = crossings(t, data["v(up)"], half), crossings(t, data["v(up)"], half, False)
    dr, df = crossings(t, data["v(dn)"], half), crossings(t, data["v(dn)"], half, False)
    if len(tr) < nref:
        raise Failed(f"{len(tr)} ref edges, {nref} expected")
    at = lambda name, x: float(np.interp(x, t, data[name]))
    rows = []
    for k in range(nref - 1):
        r = tr[k]
        d = nearest(td, r)
        e = d - r
        s0, s1 = r - SAMPLE, tr[k + 1] - SAMPLE
        sel = int(at("v(xt.sel)", s0) > half)
        dv = at("v(xt.vint)", s1) - at("v(xt.vint)", s0)
        dd = nearest(c2, r) - nearest(c1, r)
        tau = dd - e if sel == 0 else e - dd
        u0 = nearest(ur, r)
        w_up = uf[uf > u0][0] - u0 if np.any(uf > u0) else np.nan
        d0 = nearest(dr, d)
        w_dn = df[df > d0][0] - d0 if np.any(df > d0) else np.nan
        win = (t >= s0) & (t <= s1)
        rows.append({"e": e, "bit": sel, "dv": dv, "tau": tau, "w_up": w_up, "w_dn": w_dn,
                     "vint": at("v(xt.vint)", s0), "vcm": at("v(xt.vcm)", s0),
                     "xn_min": float(np.min(data["v(xt.xcp.xn)"][win])), "xn": at("v(xt.xcp.xn)", s0),
                     "bit_at_div": int(at("v(bit)", d - 2e-12) > half)})
    return rows


def transfer(rows, tau_est):
    """q0(e), q1(e) fitted inside +-FIT_SPAN tau; the density's zero and gain; the PFD's zero."""
    # a cycle with no e (a clock edge not found) must stop the fit, not drop out of the span
    if not all(np.isfinite(r["e"]) for r in rows):
        raise Failed("a cycle has no finite e: a clock's edge is missing")
    inside = [r for r in rows if abs(r["e"]) <= FIT_SPAN * tau_est]
    if not all(np.isfinite([r["dv"], r["tau"]]).all() for r in inside):
        raise Failed("a cycle inside the span has no finite charge or tau")
    b0 = [(r["e"], r["dv"]) for r in inside if r["bit"] == 0]
    b1 = [(r["e"], r["dv"]) for r in inside if r["bit"] == 1]
    if len(b0) < 2 or len(b1) < 2 or np.ptp([x for x, _ in b0]) < 0.3 * tau_est \
            or np.ptp([x for x, _ in b1]) < 0.3 * tau_est:
        raise Failed(f"too few cycles of each bit inside tau to fit the charges ({len(b0)} with 0, {len(b1)} with 1)")
    s0, a0 = np.polyfit(*zip(*b0), 1)
    s1, a1 = np.polyfit(*zip(*b1), 1)
    if not (a0 > 0 and a1 < 0 and s0 > 0 and s1 > 0):
        raise Failed(f"the charges do not have the delta-sigma form: q0 = {a0:.3g} + {s0:.3g} e, "
                     f"q1 = {a1:.3g} + {s1:.3g} e")
    zero = -(a0 + a1) / (s0 + s1)
    dens = lambda e: (a0 + s0 * e) / ((a0 + s0 * e) - (a1 + s1 * e))
    h = 1e-12
    gain = (dens(zero + h) - dens(zero - h)) / (2 * h)
    pf = [(r["e"], r["w_up"] - r["w_dn"]) for r in inside if np.isfinite(r["w_up"] - r["w_dn"])]
    if len(pf) < 3:
        raise Failed("too few PFD pulses inside tau")
    ps, pa = np.polyfit(*zip(*pf), 1)
    taus = [r["tau"] for r in inside]
    return {"zero": zero, "gain": gain, "pfd_zero": -pa / ps, "tau": float(np.mean(taus)),
            "q": (a0, s0, a1, s1), "dens": dens}


def schedule(tau, warm=WARM, per=1, tail=True, inside=INSIDE):
    es = [0.0] * warm + [x * tau for x in inside for _ in range(per)]
    if tail:
        es += [2 * tau] * 2 + [-2 * tau] * 3
    return es


def run_divider(header, netlist, work, n, tau):
    """The calibration run and the schedule's run at one N; returns the cycle rows."""
    vdd = header_param(header, "vdd")
    # calibration: the same deck, ref at a fixed phase: div's first edge and ref's latency. The
    # schedule pairs a ref edge with div's first edge (an edge of either clock without its
    # partner is a pulse into vint that lasts until the other's edge: a rail-to-rail excursion
    # before the schedule starts; div's first edge comes at least one clock cycle in).
    cal_src = [T / 2 + k * T for k in range(2)]
    end = 1.5 * T
    ngspice(work, f"cal{n}", deck(header, netlist, f"cal{n}", cal_src, end, n=n, ck_delay=CK_START), end)
    data = read_table(Path(work) / f"cal{n}.dat")
    td = crossings(data["time"], data["v(div)"], vdd / 2)
    tr = crossings(data["time"], data["v(ref)"], vdd / 2)
    td = td[td > CK_START]
    if len(td) < 1 or len(tr) < 1:
        raise Failed(f"cal{n}: {len(td)} div edges and {len(tr)} ref edges in 1.5 cycles")
    latency = tr[0] - cal_src[0]
    first = td[0]        # the sweep checks every cycle's e against its target: a divider that
                         # counts wrong or a phase that moved fails there
    es = schedule(tau, warm=SWEEP_WARM)
    # cycle k: div rises at first + k T; one more ref edge closes the last cycle
    src = [first + k * T - e - latency for k, e in enumerate(es + [0.0])]
    if src[0] < 0.1e-9:
        raise Failed(f"sweep{n}: div's first edge at {first * 1e12:.0f} ps leaves no room for ref's")
    end = src[-1] + latency + 0.3e-9
    name = f"sweep{n}"
    ngspice(work, name, deck(header, netlist, name, src, end, n=n, ck_delay=CK_START), end)
    data = read_table(Path(work) / f"{name}.dat")
    rows = cycles(data, vdd, len(es) + 1)
    (Path(work) / f"{name}.dat").unlink()
    (Path(work) / f"cal{n}.dat").unlink()
    for r, target in zip(rows, es):
        r["target"] = target
        if abs(r["e"] - target) > 5e-12:
            raise Failed(f"sweep{n}: e {r['e'] * 1e12:.1f} ps where {target * 1e12:.1f} ps was placed "
                         "(div's phase differs from the calibration run's)")
    return rows, first


def fit(header, netlist, work, tau=None, duty=0.5):
    """The TDC at the corner, cheaply (div from a source): dict(tau_s, gain_per_s, zero_s,
    pfd_zero_s, tau_est_s): tau_s the delay at the gate's inputs (mean over the cycles), gain_per_s the
    density's slope at its zero, zero_s the e at the pins where the density is 1/2, pfd_zero_s the
    PFD's zero on the same edges, tau_est_s the delay path's estimate that placed the points (tau if
    given: pump_fit.tdc_tau's figure, which the caller may have measured already)."""
    check_cells(netlist, CELLS)
    vdd = header_param(header, "vdd")
    if tau is None:
        tau = tau_estimate(header, netlist, work)
    es = schedule(tau, per=2, tail=False, inside=FIT_INSIDE)
    div_src = [(k + 1) * T for k in range(len(es) + 1)]
    ref_src = [d - e for d, e in zip(div_src, es + [0.0])]
    end = div_src[-1] + 0.3e-9
    name = "fit" if duty == 0.5 else f"fit_d{round(duty * 100)}"
    step = fit_run(header, netlist, work, name, ref_src, end, div_src, ref_high=duty * T)
    data = read_table(Path(work) / f"{name}.dat")
    rows = cycles(data, vdd, len(es) + 1)
    (Path(work) / f"{name}.dat").unlink()
    tr = transfer(rows[WARM:], tau)
    return {"tau_s": tr["tau"], "gain_per_s": tr["gain"], "zero_s": tr["zero"], "pfd_zero_s": tr["pfd_zero"],
            "tau_est_s": tau, "step_s": step}


def fit_run(header, netlist, work, name, ref_src, end, div_src, ref_high=T / 2):
    """fit()'s deck at FIT_STEPS in turn, the next only after a "timestep too small"; returns the
    largest step of the run that reached its end."""
    for step in FIT_STEPS:
        try:
            ngspice(work, name, deck(header, netlist, name, ref_src, end, div_rises=div_src, max_step=step,
                                     options=FIT_OPTIONS, ref_high=ref_high), end)
            return step
        except Failed:
            log = (Path(work) / f"{name}.log").read_text()
            if step == FIT_STEPS[-1] or not re.search(r"Timestep too small", log, re.I):
                raise
            (Path(work) / f"{name}.log").rename(Path(work) / f"{name}_{step * 1e12:.0f}ps.log")
            print(f"tdc: {name} stopped at a {step * 1e12:.0f} ps largest step (timestep too small); "
                  "run again at the next", file=sys.stderr)


# Case C1 of the second review of the plan: e over the whole reference cycle, each held for
# WHOLE_CYCLES cycles, in order (a jump of e shortens ref's period by as much: from -1 to +1 ns it
# would leave ref's 2 ns high time no room); -1.9 ns is div falling before ref rises at N >= 18.
WHOLE = (-1.9e-9, -1.0e-9, -0.3e-9, 0.3e-9, 1.0e-9, 1.9e-9)
WHOLE_CYCLES = 3
RAIL = 0.1               # V: vint this close to a rail may not move further that way


def whole_cycle(header, netlist, work):
    """C1: e over the whole reference cycle (div from a source, as fit()). Outside +-tau every
    cycle's charge must have the sign of e whichever bit the muxes use (div late, e > 0: vint up,
    so the bits turn to 1 and ask for a faster ring), whatever the two clocks' overlap, unless vint
    already sits at that rail.
    Returns one row a cycle (target, e, bit used, step of vint, vint at the cycle's start)."""
    check_cells(netlist, CELLS)
    vdd = header_param(header, "vdd")
    es = [0.0] * WARM + [e for e in WHOLE for _ in range(WHOLE_CYCLES)]
    div_src = [(k + 1) * T for k in range(len(es) + 1)]
    ref_src = [d - e for d, e in zip(div_src, es + [0.0])]
    end = div_src[-1] + 0.3e-9
    fit_run(header, netlist, work, "whole", ref_src, end, div_src)
    data = read_table(Path(work) / "whole.dat")
    t = data["time"]
    half = vdd / 2
    tr, td = crossings(t, data["v(ref)"], half), crossings(t, data["v(div)"], half)
    lat = tr[0] - ref_src[0]                              # the drivers' latency to the pins
    at = lambda name, x: float(np.interp(x, t, data[name]))
    starts = []
    for k, e in enumerate(es + [0.0]):
        r, d = nearest(tr, ref_src[k] + lat), nearest(td, div_src[k] + lat)
        if abs(d - r - e) > 5e-12:
            raise Failed(f"whole: e {(d - r) * 1e12:.1f} ps where {e * 1e12:.1f} ps was placed")
        starts.append((d - r, min(r, d) - 5e-12))  # the select as the earlier edge enters the muxes
    rows = []
    for k, e in enumerate(es):
        (ek, s0), (_, s1) = starts[k], starts[k + 1]
        rows.append({"target": e, "e": ek, "bit": int(at("v(xt.sel)", s0) > half),
                     "dv": at("v(xt.vint)", s1) - at("v(xt.vint)", s0), "vint": at("v(xt.vint)", s0)})
    (Path(work) / "whole.dat").unlink()
    return rows[WARM:], vdd


def main():
    need = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR")
    if [k for k in need if not os.environ.get(k)]:
        sys.stderr.write("tdc: not run under sign-off: missing " + ", ".join(need) + "\n")
        sys.exit(2)
    header, netlist, work = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], Path(os.environ["SIGNOFF_DIR"])
    check_cells(netlist, CELLS + DIV_CELLS)
    tau = tau_estimate(header, netlist, work)
    print(f"tdc: tau estimate {tau * 1e12:.2f} ps", file=sys.stderr)
    # the operating point (div from a source: the divider does not bear on it)
    op = op_values(ngspice(work, "op", deck(header, netlist, "op", [T], T, div_rises=[T], op_only=True)))
    res = {}
    for n in (16, 24):
        rows, phase = run_divider(header, netlist, work, n, tau)
        print(f"tdc: N={n} done, {cpu_seconds():.0f} s of CPU so far", file=sys.stderr)
        with open(work / f"tdc_{n}.csv", "w", newline="") as fh:
            w = csv.writer(fh)
            w.writerow(["cycle", "e_target_ps", "e_ps", "bit_used", "bit_at_div", "dvint_mv", "tau_ps",
                        "pfd_up_ps", "pfd_dn_ps", "vint_v", "vcm_v", "xn_v", "xn_dip_v"])
            for k, r in enumerate(rows):
                w.writerow([k, f"{r['target'] * 1e12:.1f}", f"{r['e'] * 1e12:.2f}", r["bit"], r["bit_at_div"],
                            f"{r['dv'] * 1e3:.2f}", f"{r['tau'] * 1e12:.2f}", f"{r['w_up'] * 1e12:.2f}",
                            f"{r['w_dn'] * 1e12:.2f}", f"{r['vint']:.4f}", f"{r['vcm']:.4f}", f"{r['xn']:.4f}",
                            f"{r['xn_min']:.4f}"])
        body = rows[SWEEP_WARM:]
        tr = transfer(body, tau)
        inside = [r for r in body if abs(r["target"]) <= 0.61 * tau]
        # saturation: at +2 tau every cycle moves vint up, whichever bit it used (so both charges
        # are positive and the density is 1), and the segment ends on bit 1; at -2 tau the mirror
        sat_p = [r for r in body if r["target"] > 1.9 * tau]
        sat_m = [r for r in body if r["target"] < -1.9 * tau]
        sat = int(all(r["dv"] > 0 for r in sat_p) and sat_p[-1]["bit_at_div"] == 1 and
                  all(r["dv"] < 0 for r in sat_m) and sat_m[-1]["bit_at_div"] == 0)
        # counted densities of each point (coarse) beside the charge-balance density
        for x in INSIDE:
            pts = [r for r in inside if abs(r["target"] - x * tau) < 1e-13]
            e = np.mean([r["e"] for r in pts])
            print(f"tdc: N={n} e {e * 1e12:+7.2f} ps: counted {np.mean([r['bit'] for r in pts]):.2f} "
                  f"({len(pts)} cycles), charge balance {tr['dens'](e):.3f}", file=sys.stderr)
        res[n] = dict(tr, sat=sat,
                      vcm=float(np.mean([r["vcm"] for r in inside])),
                      vint=float(np.mean([r["vint"] for r in inside])),
                      dev=max(abs(r["vint"] - r["vcm"]) for r in inside),
                      xn=min(r["xn"] for r in inside), dip=min(r["xn_min"] for r in inside), phase=phase)
    for n in (16, 24):
        r = res[n]
        print(f"gain{n}_per_ps = {r['gain'] * 1e-12:.5f}")
        print(f"zero{n}_ps = {(r['zero'] - r['pfd_zero']) * 1e12:.2f}")
        print(f"tdc_zero{n}_ps = {r['zero'] * 1e12:.2f}")
        print(f"pfd_zero{n}_ps = {r['pfd_zero'] * 1e12:.2f}")
        print(f"tau{n}_ps = {r['tau'] * 1e12:.2f}")
    err = {n: res[n]["gain"] * 2 * res[n]["tau"] - 1 for n in (16, 24)}
    worst = max((16, 24), key=lambda n: abs(err[n]))
    zworst = max((16, 24), key=lambda n: abs(res[n]["zero"] - res[n]["pfd_zero"]))
    print(f"gain_per_ps = {res[worst]['gain'] * 1e-12:.5f}")
    print(f"gain_err_pct = {err[worst] * 100:.1f}")
    print(f"zero_ps = {(res[zworst]['zero'] - res[zworst]['pfd_zero']) * 1e12:.2f}")
    print(f"tau_ps = {np.mean([res[n]['tau'] for n in (16, 24)]) * 1e12:.2f}")
    print(f"sat_ok = {min(res[n]['sat'] for n in (16, 24))}")
    print(f"vcm_op_v = {op['vcm']:.4f}")
    print(f"vint_op_v = {op['vint']:.4f}")
    print(f"xn_op_v = {op['xn']:.4f}")
    print(f"dn_sat_margin_v = {op['xn'] - op['vdsat']:.4f}")
    print(f"vcm_v = {np.mean([res[n]['vcm'] for n in (16, 24)]):.4f}")
    print(f"vint_v = {np.mean([res[n]['vint'] for n in (16, 24)]):.4f}")
    print(f"vint_dev_mv = {max(res[n]['dev'] for n in (16, 24)) * 1e3:.1f}")
    print(f"xn_v = {min(res[n]['xn'] for n in (16, 24)):.4f}")
    print(f"xn_dip_v = {min(res[n]['dip'] for n in (16, 24)):.4f}")
    cases(header, netlist, work / "cases", tau)
    print(f"cpu_seconds = {cpu_seconds():.0f}")


def cases(header, netlist, work, tau):
    """C1 and C2 of the second review of the plan, div from a source (as fit()): the charge's sign
    over the whole reference cycle, and the transfer at 40% and 60% ref duty against 50%. Prints
    c1_ok, c1_wrong (cycles whose charge had the wrong sign), and for each duty D its zero and gain
    against the 50% run's: zero_dD_ps (the TDC's zero less the PFD's), zero_shift_dD_ps, gain_dD_pct."""
    c1(header, netlist, work)
    c2(header, netlist, work, tau)


def c1(header, netlist, work):
    """Case C1's figures (cases())."""
    rows, vdd = whole_cycle(header, netlist, work)
    # a cycle is wrong when its charge has the other sign (or none) while vint is not at the rail
    # that e's sign points to (within RAIL of it). The bits are printed, not judged: after a
    # segment that drove vint to one rail they keep the old sign until vint has crossed vcm again
    # (two to four cycles at 300 ps), the integrator's memory and not a charge of the wrong sign
    railed = lambda r: r["vint"] > vdd - RAIL if r["target"] > 0 else r["vint"] < RAIL
    wrong = [r for r in rows if r["dv"] * r["target"] <= 0 and not railed(r)]
    for e in WHOLE:
        seg = [r for r in rows if r["target"] == e]
        bits = "".join(str(r["bit"]) for r in seg)
        steps = ", ".join(f"{r['dv'] * 1e3:+.0f}" for r in seg)
        print(f"tdc: C1 e {e * 1e12:+6.0f} ps: bits used {bits}, vint steps {steps} mV from {seg[0]['vint']:.3f} V",
              file=sys.stderr)
    print(f"c1_wrong = {len(wrong)}")
    print(f"c1_ok = {int(not wrong)}")


def c2(header, netlist, work, tau):
    """Case C2's figures (cases())."""
    base = fit(header, netlist, work, tau)
    for duty in (0.4, 0.6):
        d = fit(header, netlist, work, tau, duty)
        tag = round(duty * 100)
        print(f"zero_d{tag}_ps = {(d['zero_s'] - d['pfd_zero_s']) * 1e12:.2f}")
        print(f"zero_shift_d{tag}_ps = {(d['zero_s'] - base['zero_s']) * 1e12:.2f}")
        print(f"gain_d{tag}_pct = {(d['gain_per_s'] / base['gain_per_s'] - 1) * 100:.1f}")
    print(f"zero_d50_ps = {(base['zero_s'] - base['pfd_zero_s']) * 1e12:.2f}")
    print(f"gain_d50_per_ps = {base['gain_per_s'] * 1e-12:.5f}")


def plot(out, dirs, caption):
    """The transfer at each corner from the bench's cycle tables: vint's step per cycle against e
    by the bit used, and the density that the fitted charges give (run: python3 bench/tdc.py plot
    OUT.png RUNDIR... --caption TEXT; each RUNDIR is a bench run's folder holding tdc_16.csv and
    tdc_24.csv; make tdc writes the caption through bench/run_plots.py)."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, (ax1, ax2) = plt.subplots(1, 2, figsize=(8, 3.2))
    for d in dirs:
        corner = Path(d).name
        for n, mark in ((16, "o"), (24, "^")):
            with open(Path(d) / f"tdc_{n}.csv") as fh:
                table = list(csv.DictReader(fh))
            # the warm cycles at e = 0 lead the table (one in runs before SWEEP_WARM)
            first = next(k for k, r in enumerate(table) if float(r["e_target_ps"]) != 0.0)
            rows = [{"e": float(r["e_ps"]) * 1e-12, "bit": int(r["bit_used"]), "dv": float(r["dvint_mv"]) * 1e-3,
                     "tau": float(r["tau_ps"]) * 1e-12, "w_up": float(r["pfd_up_ps"]),
                     "w_dn": float(r["pfd_dn_ps"])} for r in table[first:]]
            tau = float(np.mean([r["tau"] for r in rows]))
            tr = transfer(rows, tau)
            line = ax1.plot([r["e"] * 1e12 for r in rows], [r["dv"] * 1e3 for r in rows], mark, ms=3,
                            label=f"{corner} N={n}")[0]
            e = np.linspace(-2 * tau, 2 * tau, 81)
            dens = [min(1.0, max(0.0, tr["dens"](x))) if abs(x) < tau else float(x > 0) for x in e]
            ax2.plot(e * 1e12, dens, color=line.get_color(), lw=1, label=f"{corner} N={n}")
    ax1.set_xlabel("e (ps)"); ax1.set_ylabel("vint step per cycle (mV)"); ax1.grid(alpha=0.3)
    ax1.set_title("charge per cycle (both bits)", fontsize=9)
    ax2.set_xlabel("e (ps)"); ax2.set_ylabel("density of ones"); ax2.grid(alpha=0.3)
    ax2.set_title("density from the charges", fontsize=9)
    ax2.legend(fontsize=6)
    fig.suptitle("InuDriftLock TDC transfer, schematic, the real divider at N = 16 and 24", fontsize=9)
    plot_caption.add(fig, caption)
    fig.savefig(out, dpi=90)


if __name__ == "__main__":
    if len(sys.argv) > 1 and sys.argv[1] == "plot":
        ap = plot_caption.parser("the TDC bench's transfer as a plot")
        ap.add_argument("out")
        ap.add_argument("dirs", nargs="+")
        args = ap.parse_args(sys.argv[2:])
        plot(args.out, args.dirs, args.caption)
        sys.exit(0)
    try:
        main()
    except Failed as exc:
        sys.stderr.write(f"tdc: {exc}\n")
        sys.exit(1)
