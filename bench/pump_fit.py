"""Block fits that the loop bench needs at its corner, each from a short simulation of the block:
the proportional pump's current at each kp (idl_pump biased by idl_bias) and the TDC's delay tau
(idl_tdc_delay between two idl_mux2, against one idl_mux2 alone, as the TDC's two paths are).

Functions take the corner's header and netlist files (signoff's $SIGNOFF_HEADER and
$SIGNOFF_NETLIST) and a work folder, and raise RuntimeError when a run fails or stops early.
"""

import re
import subprocess
from pathlib import Path

# The charge runs' largest step: trap with chgtol at node scale shrinks the step at each edge by
# itself (InuDriftLock tool notes, the time step on ASAP7); between edges nothing switches.
PUMP_STEP = 10e-12


def _run(work, name, text, end=None):
    work = Path(work)
    work.mkdir(parents=True, exist_ok=True)
    (work / f"{name}.sp").write_text(text)
    done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=work, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (work / f"{name}.log").write_text(log)
    if done.returncode != 0 or re.search(r"Timestep too small|simulation\(s\) aborted|^Error", log, re.M):
        raise RuntimeError(f"ngspice failed on {name}; see {work / name}.log")
    if end is not None:
        reached = re.findall(r"(?m)^reached_end\s*=\s*(\S+)", log)
        if not reached or float(reached[-1]) < end * (1 - 1e-6):
            raise RuntimeError(f"ngspice did not reach {end:g} s on {name}; see {work / name}.log")
    return log


def _value(log, name):
    found = re.findall(rf"(?m)^{name}\s*=\s*(\S+)", log)
    if not found:
        raise RuntimeError(f"no value of {name} in the log")
    return float(found[-1])


def _pump_lines(header, netlist, vr, nu, kp, out):
    """Models, cells, the supply, idl_bias at iref = 10 uA (its I0 into a source at vr) and the pump
    at kp and nu with its output on node out."""
    k0, k1 = ("vdd" if kp & 1 else "0"), ("vdd" if kp & 2 else "0")
    return f""".include "{header}"
.include "{netlist}"
VDD VDD 0 {{vdd}}
Iiref VDD iref 10u
Xbias VDD 0 iref vrb vbp vbn idl_bias
Vrb vrb 0 {vr}
Vk0 kp0 0 {{{k0}}}
Vk1 kp1 0 {{{k1}}}
Xpump VDD 0 up dnb vbp vbn kp0 kp1 {out} idl_pump nu={nu}"""


def pump_currents(header, netlist, work, vr, nu):
    """Ip (A) for kp = 0..3: the mean of the UP current (UP on) and the DN current (DN on), with vr
    held at the ring's fitted voltage and the gate biases from idl_bias at iref = 10 uA."""
    out = []
    for kp in range(4):
        text = f"""* pump current at kp = {kp}
{_pump_lines(header, netlist, vr, nu, kp, "vr")}
Vvr vr 0 {vr}
Vup up 0 {{vdd}}
Vdnb dnb 0 {{vdd}}
.control
set num_threads=1
op
let iup = -i(Vvr)
print iup
alter Vup dc=0
alter Vdnb dc=0
op
let idn = i(Vvr)
print idn
.endc
.end
"""
        log = _run(work, f"pump_kp{kp}", text)
        out.append(0.5 * (abs(_value(log, "iup")) + abs(_value(log, "idn"))))
    return out


def _vdd(header):
    found = re.findall(r"(?mi)^\.param\s+vdd\s*=\s*(\S+)", Path(header).read_text())
    if not found:
        raise RuntimeError(f"{header} sets no vdd")
    return float(found[-1])


def tdc_tau(header, netlist, work):
    """tau (s): rising edge through mux, delay and mux, less the edge through one mux, each mux
    output loaded by a mux input and the delay by three, as in idl_tdc."""
    end = 2e-9
    half = _vdd(header) / 2
    text = f"""* tau of the TDC's delay path
.include "{header}"
.include "{netlist}"
VDD VDD 0 {{vdd}}
Vin ins 0 pulse(0 {{vdd}} 200p 15p 15p 800p 2n)
Rin ins in 200
Xm1 VDD 0 in 0 0 m1 idl_mux2
Xd VDD 0 m1 d idl_tdc_delay
Xm2 VDD 0 d 0 0 out idl_mux2
Xm3 VDD 0 in 0 0 out2 idl_mux2
Xl1 VDD 0 out 0 0 l1 idl_mux2
Xl2 VDD 0 out2 0 0 l2 idl_mux2
* the delay's other loads in idl_tdc: the second channel's mux and the select window's OR
Xl3 VDD 0 d 0 0 l3 idl_mux2
Xl4 VDD 0 d 0 0 l4 idl_mux2
.tran 0.2p {end} 0 1p
.control
set num_threads=1
run
let reached_end = time[length(time) - 1]
print reached_end
meas tran tdelayed trig v(in) val={half} rise=1 targ v(out) val={half} rise=1
meas tran tdirect trig v(in) val={half} rise=1 targ v(out2) val={half} rise=1
let tau = tdelayed - tdirect
print tau
.endc
.end
"""
    log = _run(work, "tau", text, end)
    return _value(log, "tau")


def _charge_lines(header, netlist, vr, nu, kp):
    """idl_bias at iref = 10 uA with its I0 on the measured node vrp, and the pump at kp and nu
    into the same node, as in idl_pll: each pulse's kick on vbp reaches I0 and is measured with
    the pump's own charge. vrp is held at vr through the ammeter Vmeas."""
    k0, k1 = ("vdd" if kp & 1 else "0"), ("vdd" if kp & 2 else "0")
    return f""".include "{header}"
.include "{netlist}"
VDD VDD 0 {{vdd}}
Iiref VDD iref 10u
Xbias VDD 0 iref vrp vbp vbn idl_bias
Vk0 kp0 0 {{{k0}}}
Vk1 kp1 0 {{{k1}}}
Xpump VDD 0 up dnb vbp vbn kp0 kp1 vrp idl_pump nu={nu}
Vmeas vrp vr 0
Vvr vr 0 {vr}"""


def pump_charge(header, netlist, work, vr, nu, kp=1):
    """The pump's charge per reference cycle through the PFD at one kp, with idl_bias's I0 on the
    same node (InuDriftLock: design review of the first loop, L5). Returns (slope, q0):
      slope (A)  the small-signal gain: the charge into vr at e = +4 ps less that at e = -4 ps,
                 over 8 ps;
      q0 (C)     the charge that the proportional path leaves in vr each cycle at e = 0: the mean
                 of the charges at +-4 ps less the idle charge (I0 and the pump's leakage with the
                 PFD held in reset, an operating point of the same circuit, times the cycle).
    ref and div come through two kit inverters each; vr is held at the ring's fitted voltage. The
    charge near e = 0 differs from the DC current (the pump's switched nodes share charge with vr),
    so the loop's bp is sized from this slope, and the preset code moves by q0/(T*Ilsb)."""
    period, cycles, e_ps = 4e-9, 4, 4.0
    end = cycles * period
    common = _charge_lines(header, netlist, vr, nu, kp)

    def one(e):
        name = f"charge_kp{kp}_{'p' if e > 0 else 'm'}"
        text = f"""* pump charge per cycle at kp = {kp}, e = {e} ps, I0 on the node
{common}
Vref refs 0 pulse(0 {{vdd}} 1n 20p 20p 1.98n 4n)
Vdiv divs 0 pulse(0 {{vdd}} {1e-9 + e * 1e-12:.6e} 20p 20p 1.98n 4n)
Rrs refs refr 200
Rds divs divr 200
Xr1 0 VDD refr refn INVx2_ASAP7_75t_R
Xr2 0 VDD refn ref INVx2_ASAP7_75t_R
Xd1 0 VDD divr divn INVx2_ASAP7_75t_R
Xd2 0 VDD divn div INVx2_ASAP7_75t_R
Xpfd VDD 0 ref div VDD up dn upb dnb idl_pfd
.tran 1p {end:.6e} 0 {PUMP_STEP:g}
.options method=trap chgtol=1e-17
.meas tran q integ i(Vmeas) from={end - period:.6e} to={end - 1e-12:.6e}
.control
set num_threads=1
run
let reached_end = time[length(time) - 1]
print reached_end
.endc
.end
"""
        log = _run(work, name, text, end)
        return _value(log, "q")

    def idle():
        # the same circuit and window with pen low (the PFD held in reset): I0 and the pump's
        # leakage alone, integrated as the pulsed runs are, so the solver's error cancels
        text = f"""* pump and I0 idle (PFD held in reset), kp = {kp}
{common}
Vref refs 0 pulse(0 {{vdd}} 1n 20p 20p 1.98n 4n)
Rrs refs refr 200
Xr1 0 VDD refr refn INVx2_ASAP7_75t_R
Xr2 0 VDD refn ref INVx2_ASAP7_75t_R
Xpfd VDD 0 ref ref 0 up dn upb dnb idl_pfd
.tran 1p {end:.6e} 0 {PUMP_STEP:g}
.options method=trap chgtol=1e-17
.meas tran q integ i(Vmeas) from={end - period:.6e} to={end - 1e-12:.6e}
.control
set num_threads=1
run
let reached_end = time[length(time) - 1]
print reached_end
.endc
.end
"""
        return _value(_run(work, f"charge_kp{kp}_idle", text, end), "q")

    q_plus, q_minus = one(e_ps), one(-e_ps)   # one run at a time: the loop bench's share of cores
    q_idle = idle()
    # i(Vmeas) is positive from vrp into vr: charge delivered into the ring's node
    slope = (q_plus - q_minus) / (2 * e_ps * 1e-12)
    q0 = 0.5 * (q_plus + q_minus) - q_idle
    return slope, q0, q_idle / (period - 1e-12)
