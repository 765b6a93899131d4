#!/usr/bin/env python3
"""InuDriftLock bench pfd_pump: the phase-frequency detector and the proportional pump.

A command bench (sign-off conventions): it includes $SIGNOFF_HEADER and $SIGNOFF_NETLIST, which
must hold idl_pfd, idl_pump, idl_bias and the kit cell INVx2_ASAP7_75t_R (converted), writes only in
$SIGNOFF_DIR, prints each figure as `name = number` and exits non-zero when a run fails or does
not reach its end time.

Two ngspice runs:
  dc   the pump alone, its logic inputs driven by kit inverters: UP and DN current at each kp
       with vr forced from 0.40 to 0.55 V (the meter on vr is the measurement, no load).
  tran ref and div from 20 ps ramps through two kit inverters each (real edges) at 250 MHz into
       the PFD and the pump (kp = 10). vr is held by a stand-in for the ring's supply node:
       100 ohm to 0.30 V with 200 fF, fed I0 by the bias block (vr near 0.48 V).
       div's edge moves by e each second cycle over -50..+50 ps; the pump's net charge is the
       integral of its vr current over the second cycle of each pair. Then two cycles at
       e = +50 ps with pen low (the PFD must hold in reset: no charge).
Gate biases come from the bias block (idl_bias), its iref fed 10 uA from VDD through a bench PMOS
mirror (as the tuning and match benches feed it). The pump takes nu from its instance in
analog/idl_pll.sp.
Its base ring current I0 (about 1.8 mA) flows into vr as in the loop, so the stand-in for the
ring is 100 ohm (its small-signal resistance) to 0.30 V: a ring that draws 2 mA at 0.50 V.
"""
import os
import re
from runcost import cpu_seconds
import subprocess
import sys

NEEDED = ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_CORNER"]
missing = [v for v in NEEDED if not os.environ.get(v)]
if missing:
    sys.stderr.write("pfd_pump: missing environment variable(s) %s; run through signoff sim, "
                     "or set them by hand. Nothing was written.\n" % ", ".join(missing))
    sys.exit(2)

RUN = os.environ["SIGNOFF_DIR"]
HEADER = os.environ["SIGNOFF_HEADER"]
NETLIST = os.environ["SIGNOFF_NETLIST"]
VDD = float(os.environ["SIGNOFF_VDD"])
T = 4e-9                  # reference period, 250 MHz
T0 = 1e-9                 # first reference edge at the sources
TR = 20e-12               # source ramps
VRING = 0.30              # the ring stand-in's Thevenin level (2 mA at 0.50 V through 100 ohm)
E_LIST = [-50, -40, -30, -20, -10, -5, -3, -2, -1, 0, 1, 2, 3, 5, 10, 20, 30, 40, 50]  # ps
KP = ["00", "01", "10", "11"]
VR_SWEEP = (0.40, 0.55, 0.025)

# the pump's nu as idl_pll instantiates it
_pll = open(os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "analog", "idl_pll.sp")).read()
_inst = re.search(r"(?im)^X\S*\s.*\bidl_pump\b(.*)$", _pll)
_nu = re.search(r"\bnu\s*=\s*(\S+)", _inst.group(1)) if _inst else None
if not _nu:
    sys.stderr.write("pfd_pump: no idl_pump instance with nu in analog/idl_pll.sp\n")
    sys.exit(2)
NU = _nu.group(1)

COMMON = """* pfd_pump bench: common part
.include {header}
.include {netlist}
Vdd VDD 0 {{vdd}}
* gate biases from the bias block; iref = 10 uA sourced from VDD through a bench PMOS mirror
Iset pbr 0 10u
Nbr1 pbr pbr VDD VDD pmos_lvt nfin=4 l=40n
Nbr2 iref pbr VDD VDD pmos_lvt nfin=4 l=40n
Cw_pbr pbr 0 {{cwire*cscale*wires}}
Cw_iref iref 0 {{cwire*cscale*wires}}
Xbias VDD 0 iref vr vbp vbn idl_bias
"""


def inv(name, a, y, supply="VDD"):
    """A kit inverter: a real source impedance and real edges for every logic input."""
    return "X%s 0 %s %s %s INVx2_ASAP7_75t_R\n" % (name, supply, a, y)


def run_deck(name, text):
    deck = os.path.join(RUN, name + ".sp")
    log = os.path.join(RUN, name + ".log")
    with open(deck, "w") as f:
        f.write(text)
    with open(log, "w") as f:
        rc = subprocess.call(["ngspice", "-b", deck], stdout=f, stderr=subprocess.STDOUT, cwd=RUN)
    return rc, open(log, errors="replace").read()


def meas(log, name):
    m = re.search(r"^\s*%s\s*=\s*([-+0-9.eE]+)" % re.escape(name), log, re.M | re.I)
    return float(m.group(1)) if m else None


failed = []

# ---------------------------------------------------------------- dc: Ip, mismatch against vr
v0, v1, dv = VR_SWEEP
npts = int(round((v1 - v0) / dv)) + 1
dc = COMMON.format(header=HEADER, netlist=NETLIST)
dc += """Vupin upin 0 0
Vdnin dnin 0 0
Vk0in k0in 0 0
Vk1in k1in 0 0
""" + inv("iup", "upin", "up") + inv("idn", "dnin", "dnb") + inv("ik0", "k0in", "kp0") + \
    inv("ik1", "k1in", "kp1") + """* vr forced: the bias block's I0 goes into it too, so the pump has its own meter Vr on vrp
Vvr vr 0 0.5
Vr vrp vr 0
""" + "Xp VDD 0 up dnb vbp vbn kp0 kp1 vrp idl_pump nu=%s\n" % NU + """.control
set wr_singlescale
set wr_vecnames
"""
for kp in KP:
    # kp bits arrive through an inverter: drive its input low for a 1
    dc += "alter Vk0in %g\nalter Vk1in %g\n" % (0 if kp[1] == "1" else VDD, 0 if kp[0] == "1" else VDD)
    # UP: up = 1 (input 0), dnb = 1 (input 0); DN: up = 0, dnb = 0
    for side, upin, dnin in (("up", 0, 0), ("dn", VDD, VDD)):
        dc += "alter Vupin %g\nalter Vdnin %g\n" % (upin, dnin)
        dc += "dc Vvr %g %g %g\nwrdata dc_%s_%s.txt i(Vr)\n" % (v0, v1 + dv / 2, dv, side, kp)
dc += "echo dc_done = 1\n.endc\n.end\n"
rc, log = run_deck("dc", dc)
ip = {}
for kp in KP:
    for side in ("up", "dn"):
        path = os.path.join(RUN, "dc_%s_%s.txt" % (side, kp))
        rows = []
        if os.path.exists(path):
            for line in open(path):
                p = line.split()
                try:
                    rows.append((float(p[0]), float(p[1])))
                except (ValueError, IndexError):
                    pass
        if len(rows) != npts:
            failed.append("dc %s kp=%s" % (side, kp))
            continue
        ip[(side, kp)] = [(v, abs(i)) for v, i in rows]
if rc != 0 or meas(log, "dc_done") is None:
    failed.append("dc run")

# ---------------------------------------------------------------- tran: charge against e
cycles = [0.0, 0.0]                      # two settling cycles at e = 0
mcyc = {}                                # e -> measured cycle index
for e in E_LIST:
    cycles += [e, e]
    mcyc[e] = len(cycles) - 1
cycles += [50.0, 50.0]                   # pen low, e = +50 ps
pen_cycle = len(cycles) - 1
ncyc = len(cycles)
tstop = T0 + (ncyc - 1) * T + 2.6e-9

pwl = ["0 0"]
for k, e in enumerate(cycles):
    t = T0 + k * T + e * 1e-12
    pwl += ["%.6e 0" % t, "%.6e %g" % (t + TR, VDD), "%.6e %g" % (t + TR + 1e-9, VDD),
            "%.6e 0" % (t + 2 * TR + 1e-9)]
tpen = T0 + (pen_cycle - 1) * T - 2e-9
tr = COMMON.format(header=HEADER, netlist=NETLIST)
tr += """Vddp VDDP 0 {{vdd}}
Vrefs refs 0 PULSE(0 {{vdd}} {t0} {tr} {tr} {w} {per})
Vdivs divs 0 PWL({pwl})
Vpens pens 0 PWL(0 {{vdd}} {tp} {{vdd}} {tp2} 0)
Vk0s k0s 0 0
Vk1s k1s 0 {{vdd}}
""".format(t0=T0, tr=TR, w=T / 2 - TR, per=T, pwl=" ".join(pwl), tp=tpen, tp2=tpen + TR)
tr += inv("r1", "refs", "refa") + inv("r2", "refa", "ref") + inv("d1", "divs", "diva") + \
    inv("d2", "diva", "div") + inv("p1", "pens", "pena") + inv("p2", "pena", "pen") + \
    inv("k0", "k0s", "kp0") + inv("k1", "k1s", "kp1")
tr += """Xpfd VDDP 0 ref div pen up dn upb dnb idl_pfd
* upb and dn have no load in the loop but their wire
Cupb upb 0 {{0.5f*cscale}}
Cdn dn 0 {{0.5f*cscale}}
Xpump VDDP 0 up dnb vbp vbn kp0 kp1 vrp idl_pump nu={nu}
* meter: the pump's current into vr
Vmeas vrp vr 0
* stand-in for the ring's supply node
Rring vr vring {{100*rscale}}
Vring vring 0 {vring}
Cring vr 0 {{200f*cscale}}
Cw_ref ref 0 {{cwire*cscale*wires}}
Cw_div div 0 {{cwire*cscale*wires}}
Cw_pen pen 0 {{cwire*cscale*wires}}
.tran 0.5p {tstop} 0 1p
""".format(vring=VRING, tstop=tstop, nu=NU)
for e, k in mcyc.items():
    a, b = T0 + k * T - 1.5e-9, T0 + k * T + 2.5e-9
    tag = ("m%d" % -e) if e < 0 else ("p%d" % e)
    tr += ".meas tran q_%s integ i(Vmeas) from=%.6e to=%.6e\n" % (tag, a, b)
a, b = T0 + pen_cycle * T - 1.5e-9, T0 + pen_cycle * T + 2.5e-9
tr += ".meas tran q_pen integ i(Vmeas) from=%.6e to=%.6e\n" % (a, b)
k = mcyc[0]
a, b = T0 + k * T - 1.5e-9, T0 + k * T + 2.5e-9
half = VDD / 2
tr += """.meas tran t_upr when v(up)={h} rise=1 from={a:.6e} to={b:.6e}
.meas tran t_upf when v(up)={h} fall=1 from={a:.6e} to={b:.6e}
.meas tran t_dnr when v(dn)={h} rise=1 from={a:.6e} to={b:.6e}
.meas tran t_dnf when v(dn)={h} fall=1 from={a:.6e} to={b:.6e}
.meas tran t_dnbf when v(dnb)={h} fall=1 from={a:.6e} to={b:.6e}
.meas tran t_refr when v(ref)={h} rise=1 from={a:.6e} to={b:.6e}
.meas tran i_vddp avg i(Vddp) from={a:.6e} to={b:.6e}
.meas tran up_max max v(up) from={a:.6e} to={b:.6e}
.meas tran dnb_min min v(dnb) from={a:.6e} to={b:.6e}
.meas tran v_end find v(vr) at={te:.6e}
.end
""".format(h=half, a=a, b=b, te=tstop - 1e-12)
rc, log = run_deck("tran", tr)
if rc != 0 or meas(log, "v_end") is None:
    failed.append("tran run did not reach its end time %.4g s" % tstop)

q = {}
for e in E_LIST:
    tag = ("m%d" % -e) if e < 0 else ("p%d" % e)
    v = meas(log, "q_" + tag)
    if v is None:
        failed.append("q at e = %g ps" % e)
    else:
        q[e] = v

# ---------------------------------------------------------------- figures
out = []
if ip:
    vr_mid = 0.50
    for kp in KP:
        if ("up", kp) in ip and ("dn", kp) in ip:
            iu = dict(ip[("up", kp)])
            idn = dict(ip[("dn", kp)])
            key = min(iu, key=lambda v: abs(v - vr_mid))
            out.append(("ip_kp%s_ua" % kp, 0.5 * (iu[key] + idn[key]) * 1e6))
    worst = 0.0
    for kp in KP:
        if ("up", kp) in ip and ("dn", kp) in ip:
            for (v, iu), (_, idn) in zip(ip[("up", kp)], ip[("dn", kp)]):
                worst = max(worst, abs(iu - idn) / (0.5 * (iu + idn)) * 100)
    out.append(("updn_mismatch_pct", worst))
    if ("up", "10") in ip:
        cur = [i for _, i in ip[("up", "10")]]
        out.append(("ip_kp10_vr040_ua", cur[0] * 1e6))
        out.append(("ip_kp10_vr055_ua", cur[-1] * 1e6))

if len(q) == len(E_LIST):
    def fit(pts):
        n = len(pts)
        mx = sum(x for x, _ in pts) / n
        my = sum(y for _, y in pts) / n
        sxx = sum((x - mx) ** 2 for x, _ in pts)
        return sum((x - mx) * (y - my) for x, y in pts) / sxx, my
    wide = [(e * 1e-12, q[e]) for e in E_LIST if abs(e) >= 10]
    near = [(e * 1e-12, q[e]) for e in E_LIST if abs(e) <= 3]
    g_wide, _ = fit(wide)
    g_near, _ = fit(near)
    out.append(("ip_from_charge_ua", g_wide * 1e6))
    out.append(("ip_near_zero_ua", g_near * 1e6))
    out.append(("gain_ratio_near_zero", g_near / g_wide))
    out.append(("q_e0_fc", q[0] * 1e15))
    # the PFD's zero: where the net charge crosses 0 (linear between neighbours)
    zero = None
    for e1, e2 in zip(E_LIST, E_LIST[1:]):
        if q[e1] <= 0 <= q[e2] or q[e1] >= 0 >= q[e2]:
            zero = e1 + (0 - q[e1]) * (e2 - e1) / (q[e2] - q[e1]) if q[e2] != q[e1] else e1
            break
    if zero is not None:
        out.append(("pfd_zero_ps", zero))
    else:
        failed.append("no zero crossing of the charge")
    out.append(("q_em50_fc", q[-50] * 1e15))
    out.append(("q_ep50_fc", q[50] * 1e15))
    worst_lin = max(abs(q[e] - (g_wide * e * 1e-12 + q[0])) for e in E_LIST) * 1e15
    out.append(("q_linearity_err_fc", worst_lin))
v = meas(log, "q_pen")
if v is None:
    failed.append("q with pen low")
else:
    out.append(("q_pen_low_fc", v * 1e15))
t = {n: meas(log, n) for n in ("t_upr", "t_upf", "t_dnr", "t_dnf", "t_dnbf", "t_refr")}
if None in t.values():
    failed.append("reset pulse edges at e = 0")
else:
    out.append(("reset_pulse_ps", (min(t["t_upf"], t["t_dnf"]) - max(t["t_upr"], t["t_dnr"])) * 1e12))
    out.append(("up_width_e0_ps", (t["t_upf"] - t["t_upr"]) * 1e12))
    out.append(("dn_width_e0_ps", (t["t_dnf"] - t["t_dnr"]) * 1e12))
    out.append(("up_dnb_skew_ps", (t["t_upr"] - t["t_dnbf"]) * 1e12))
    out.append(("ref_to_up_ps", (t["t_upr"] - t["t_refr"]) * 1e12))
for n in ("up_max", "dnb_min"):
    v = meas(log, n)
    if v is not None:
        out.append((n + "_v", v))
v = meas(log, "i_vddp")
if v is None:
    failed.append("supply current")
else:
    out.append(("power_uw", -v * VDD * 1e6))

out.append(("cpu_seconds", cpu_seconds()))
for name, val in out:
    print("%s = %.6g" % (name, val))
if failed:
    sys.stderr.write("pfd_pump: failed: %s (logs in %s)\n" % ("; ".join(failed), RUN))
    sys.exit(1)
