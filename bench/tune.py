#!/usr/bin/env python3
"""Tuning bench `tune`: the ring (idl_ring) fed by the bias mirror (idl_bias) and the integral DAC
(idl_dac), loaded by the output buffer (idl_buf) and, once it exists, the divider's first cell.

Sweeps all 32 bands at DAC codes 0 and 1023 at the corner that sign-off sets and prints:
fmin_ghz, fmax_ghz, overlap_pct, kc_bNN_mhz_per_ua (df/dI between the two codes, each band),
vr_6g_v, vdd_minus_vr_6g_v (band and code nearest 6 GHz), source_margin_v (least Vds - Vdsat of the
bias's I0 source and the DAC's unit sources over the sweep), clk_duty_pct (clk_out at the band
nearest 5 GHz) and tune_seconds. The sweep's table goes to $SIGNOFF_DIR/tune.csv.

Other benches import it:
    measure(header, netlist, work, band, code)      -> (f_hz, ring_current_a, vr_v)
    nearest(header, netlist, work, f_target_hz)     -> (band, code, f_hz)
"""
import csv
import os
import re
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor

NBANDS = 32
CODES = (0, 1023)
SETTLE_CYCLES = 12   # ring cycles left to settle (vr, the buffer's self-bias) before measuring
COUNT_CYCLES = 16    # ring cycles measured
STEPS_PER_CYCLE = 50 # max time step: a ring cycle at the band's fastest expected frequency / 50
MAX_STEP = 2e-12     # largest time step
JOBS = 1             # ngspice runs at a time, one thread each: sign-off runs the six temperature points and three loop runs side by side

ENV = ("SIGNOFF_CORNER", "SIGNOFF_PROCESS", "SIGNOFF_VDD", "SIGNOFF_TEMP", "SIGNOFF_CWIRE",
       "SIGNOFF_CSCALE", "SIGNOFF_RSCALE", "SIGNOFF_NRATIO", "SIGNOFF_DIR", "SIGNOFF_HEADER",
       "SIGNOFF_NETLIST")


def _has(netlist, cell):
    with open(netlist) as fh:
        return re.search(r"^\s*\.subckt\s+" + re.escape(cell) + r"\b", fh.read(),
                         re.M | re.I) is not None


def _vdd_of(header):
    """VDD from the corner's header (.param vdd=...), else from SIGNOFF_VDD."""
    with open(header) as fh:
        m = re.search(r"\bvdd\s*=\s*([0-9.eE+-]+)", fh.read())
    if m:
        return float(m.group(1))
    return float(os.environ["SIGNOFF_VDD"])


def _f_range(band):
    """Expected frequency bounds of a band over every corner and code, from the ring's design
    (node about 240 fF + 9 fF x band, 7.5 GHz at band 0 at tt): the stop time is a count of
    cycles at the low bound, the max step a share of a cycle at the high bound."""
    f_tt = 7.5e9 * 240.0 / (240.0 + 9.0 * band)
    return 0.6 * f_tt, 1.4 * f_tt


def _deck(header, netlist, band, code, vdd, tstop, tmax, loads, settle):
    """One ngspice deck: bias + DAC + ring + buffer at one band and one code."""
    bits = []
    # Band and DAC bits come from kit inverters (full-swing CMOS levels, real edges and
    # impedance); each inverter's input is the complement of the bit.
    for i in range(5):
        v = 0.0 if (band >> i) & 1 else vdd
        bits.append(f"Vbi{i} bi{i} 0 {v}\nXbi{i} 0 VDD bi{i} b{i} INVx1_ASAP7_75t_R")
    for i in range(10):
        v = 0.0 if (code >> i) & 1 else vdd
        bits.append(f"Vdi{i} di{i} 0 {v}\nXdi{i} 0 VDD di{i} d{i} INVx1_ASAP7_75t_R")
    if loads["buf"]:
        out = ("Xbuf VDD 0 o3 clk_out odiv idl_buf\n"
               "Xck 0 VDD clk_out ck_root BUFx12f_ASAP7_75t_R\n"
               "Cck clk_out 0 {5f*cscale}\n"
               "Cck_root ck_root 0 {5f*cscale}\n")
        if loads["div"]:
            out += ("Xdv VDD 0 odiv 0 0 dv_mod dv_o idl_div23_tspc\n"
                    "Cdv_o dv_o 0 {1f*cscale}\nCdv_mod dv_mod 0 {1f*cscale}\n")
        else:
            out += "Codiv odiv 0 {1f*cscale}\n"
    else:
        out = "Co3 o3 0 {1f*cscale}\n"
    meas_duty = ""
    if loads["buf"]:
        half = vdd / 2
        k = settle
        meas_duty = (f"meas tran ck_r1 when v(clk_out)={half:.4f} rise={k}\n"
                     f"meas tran ck_r2 when v(clk_out)={half:.4f} rise={k + 1}\n"
                     f"meas tran ck_f1 when v(clk_out)={half:.4f} fall={k}\n"
                     f"meas tran ck_f2 when v(clk_out)={half:.4f} fall={k + 1}\n")
    nl = "\n"
    return f"""* tune: band {band}, code {code}
.include {header}
.include {netlist}
Vdd VDD 0 {vdd}
* iref: 10 uA sourced from VDD through a bench PMOS mirror (a real source impedance)
Iset pbr 0 10u
Nbr1 pbr pbr VDD VDD pmos_lvt nfin=4 l=40n
Nbr2 iref pbr VDD VDD pmos_lvt nfin=4 l=40n
Xbias VDD 0 iref vr_s vbp vbn idl_bias
Xdac VDD 0 vbp vr_s d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 idl_dac
* ammeter: the ring current, bias I0 plus DAC
Vir vr_s vr 0
Xring vr 0 b0 b1 b2 b3 b4 o1 o2 o3 idl_ring
{nl.join(bits)}
{out}
* start the ring from a defined state: o1 held low in the operating point, then released
.ic v(o1)=0
* 100 pS from every node to ground (70 pA at most): lets the operating point converge through the
* buffer's self-biased high-gain chain; far below any device's current here
.options rshunt=1e10
.tran {tmax:.4g} {tstop:.6g} 0 {tmax:.4g}
.control
set num_threads=1
run
meas tran ta when v(o1)={0.4 * vdd:.4f} rise={settle}
meas tran tb when v(o1)={0.4 * vdd:.4f} rise={settle + COUNT_CYCLES}
meas tran iring avg i(Vir) from=$&ta to=$&tb
meas tran vravg avg v(vr) from=$&ta to=$&tb
meas tran vrmax max v(vr) from=$&ta to=$&tb
meas tran vsmin9 min v(xdac.s9) from=$&ta to=$&tb
meas tran vsmin0 min v(xdac.s0) from=$&ta to=$&tb
let tlast = time[length(time) - 1]
print tlast
{meas_duty}print @n.xbias.np0[vdssat] @n.xdac.nu9[vdssat] @n.xdac.nu0[vdssat]
.endc
.end
"""


def _parse(text, name):
    if re.search(r"^\s*meas\s+\S+\s+" + re.escape(name) + r"\s.*failed", text, re.M | re.I):
        return None
    m = re.search(r"^\s*" + re.escape(name) + r"\s*=\s*([-+0-9.eE]+)", text, re.M | re.I)
    return float(m.group(1)) if m else None


def simulate(header, netlist, work, band, code, vdd=None, loads=None, steps=STEPS_PER_CYCLE,
             settle=SETTLE_CYCLES, tag=None):
    """Runs one point; returns a dict of f_hz, i_a, vr_v, margins, duty (None where absent).
    Raises RuntimeError when the run failed or did not reach its end time."""
    vdd = _vdd_of(header) if vdd is None else vdd
    if loads is None:
        loads = {"buf": _has(netlist, "idl_buf"), "div": _has(netlist, "idl_div23_tspc")}
    os.makedirs(work, exist_ok=True)
    f_lo, f_hi = _f_range(band)
    # at most 2 ps: a larger step that lands on an edge stops ASAP7 runs (the loop bench's note on
    # its time step; seen here at ff, band 20, 3.3 ps: "timestep too small" at the bias's node pd)
    tmax = float(f"{min(MAX_STEP, 1.0 / (f_hi * steps)):.4g}")
    tstop = float(f"{(settle + COUNT_CYCLES + 3) / f_lo:.6g}")  # as written in the deck
    tag = tag or f"b{band:02d}_c{code:04d}"
    deck = os.path.join(work, tag + ".sp")
    log = os.path.join(work, tag + ".log")
    with open(deck, "w") as fh:
        fh.write(_deck(header, netlist, band, code, vdd, tstop, tmax, loads, settle))
    with open(log, "w") as fh:
        rc = subprocess.run(["ngspice", "-b", deck], stdout=fh, stderr=subprocess.STDOUT,
                            cwd=work).returncode
    with open(log) as fh:
        text = fh.read()
    ta, tb, tl = _parse(text, "ta"), _parse(text, "tb"), _parse(text, "tlast")
    # the run must reach its stop time (ASAP7 runs can abort with exit code 0)
    if (rc != 0 or ta is None or tb is None or tl is None or tb <= ta
            or tl < tstop * (1 - 1e-6)):
        raise RuntimeError(f"run {tag} failed or did not reach its end; see {log}")
    res = {"band": band, "code": code, "f_hz": COUNT_CYCLES / (tb - ta),
           "i_a": -_parse(text, "iring") if _parse(text, "iring") is not None else None,
           "vr_v": _parse(text, "vravg")}
    if res["i_a"] is None or res["vr_v"] is None:
        raise RuntimeError(f"run {tag}: a measure failed; see {log}")
    # The ammeter's current flows from vr_s into the ring: i(Vir) is positive into its + node,
    # so the ring current is -i(Vir) in ngspice's sign; keep the magnitude.
    res["i_a"] = abs(res["i_a"])
    vdsat_i0 = _parse(text, "@n.xbias.np0[vdssat]")
    vdsat_u9 = _parse(text, "@n.xdac.nu9[vdssat]")
    vdsat_u0 = _parse(text, "@n.xdac.nu0[vdssat]")
    vrmax = _parse(text, "vrmax")
    vs9, vs0 = _parse(text, "vsmin9"), _parse(text, "vsmin0")
    if None in (vdsat_i0, vdsat_u9, vdsat_u0, vrmax, vs9, vs0):
        raise RuntimeError(f"run {tag}: a margin measure failed; see {log}")
    # Source margins: Vsd - Vdsat at the worst instant (vr at its ripple's top). The DAC units'
    # drains are the steering nodes s_i; with a bit steered to VSS its node is low and its margin
    # large, so only bits steered into vr bound the margin.
    res["margin_i0_v"] = (vdd - vrmax) - abs(vdsat_i0)
    res["margin_dac_v"] = min((vdd - vrmax - abs(vdsat_u9)) if code >> 9 & 1 else 1.0,
                              (vdd - vrmax - abs(vdsat_u0)) if code & 1 else 1.0,
                              vdd - max(vs9, vs0) - max(abs(vdsat_u9), abs(vdsat_u0)))
    res["duty_pct"] = None
    if loads["buf"]:
        r1, r2 = _parse(text, "ck_r1"), _parse(text, "ck_r2")
        f1, f2 = _parse(text, "ck_f1"), _parse(text, "ck_f2")
        if None not in (r1, r2, f1, f2) and r2 > r1:
            fall = f1 if r1 < f1 < r2 else f2   # the fall inside the period r1..r2
            if r1 < fall < r2:
                res["duty_pct"] = 100.0 * (fall - r1) / (r2 - r1)
    return res


def measure(header, netlist, work, band, code):
    """f (Hz), ring current (A) and vr (V) at one band and code."""
    r = simulate(header, netlist, work, band, code)
    return r["f_hz"], r["i_a"], r["vr_v"]


def nearest(header, netlist, work, f_target):
    """Band and code nearest f_target (Hz): binary search on band at mid code (f falls with
    band), then the code from the band's two ends, refined once by the secant."""
    lo, hi = 0, NBANDS - 1
    cache = {}

    def f_at(b, c):
        if (b, c) not in cache:
            cache[(b, c)] = measure(header, netlist, work, b, c)[0]
        return cache[(b, c)]

    while hi - lo > 1:
        mid = (lo + hi) // 2
        if f_at(mid, 512) > f_target:
            lo = mid
        else:
            hi = mid
    band = min((lo, hi), key=lambda b: abs(f_at(b, 512) - f_target))
    f0, f1 = f_at(band, 0), f_at(band, 1023)
    code = int(round(1023 * (f_target - f0) / (f1 - f0))) if f1 != f0 else 512
    code = max(0, min(1023, code))
    fc = f_at(band, code)
    if 0 < code < 1023:
        ref_c, ref_f = (1023, f1) if fc < f_target else (0, f0)
        if ref_f != fc:
            c2 = int(round(code + (ref_c - code) * (f_target - fc) / (ref_f - fc)))
            c2 = max(0, min(1023, c2))
            if c2 != code:
                f2 = f_at(band, c2)
                if abs(f2 - f_target) < abs(fc - f_target):
                    code, fc = c2, f2
    return band, code, fc


def _overlap_pct(rows):
    """Least overlap of adjacent bands' spans (code 0 to 1023) as % of the narrower span."""
    worst = None
    for b in range(NBANDS - 1):
        lo_a, hi_a = rows[(b, 0)]["f_hz"], rows[(b, 1023)]["f_hz"]
        lo_b, hi_b = rows[(b + 1, 0)]["f_hz"], rows[(b + 1, 1023)]["f_hz"]
        ov = min(hi_a, hi_b) - max(lo_a, lo_b)
        pct = 100.0 * ov / min(hi_a - lo_a, hi_b - lo_b)
        worst = pct if worst is None else min(worst, pct)
    return worst


def main():
    missing = [v for v in ENV if not os.environ.get(v)]
    if missing:
        sys.stderr.write("tune: set by signoff; missing: " + " ".join(missing) + "\n")
        return 2
    t0 = time.time()
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    out = os.environ["SIGNOFF_DIR"]
    work = os.path.join(out, "runs")
    loads = {"buf": _has(netlist, "idl_buf"), "div": _has(netlist, "idl_div23_tspc")}
    for cell in ("idl_ring", "idl_bias", "idl_dac", "INVx1_ASAP7_75t_R") + (
            ("BUFx12f_ASAP7_75t_R",) if loads["buf"] else ()):
        if not _has(netlist, cell):
            sys.stderr.write(f"tune: cell {cell} is not in the bench's netlist\n")
            return 2
    points = [(b, c) for b in range(NBANDS) for c in CODES]
    try:
        with ThreadPoolExecutor(JOBS) as ex:
            res = list(ex.map(lambda p: simulate(header, netlist, work, p[0], p[1],
                                                 loads=loads), points))
    except RuntimeError as exc:
        sys.stderr.write(f"tune: {exc}\n")
        return 1
    rows = {(r["band"], r["code"]): r for r in res}
    vdd = _vdd_of(header)

    with open(os.path.join(out, "tune.csv"), "w", newline="") as fh:
        wr = csv.writer(fh)
        wr.writerow(["corner", "temp_c", "vdd_v", "band", "code", "f_ghz", "i_ring_ma", "vr_v",
                     "margin_i0_v", "margin_dac_v"])
        for (b, c), r in sorted(rows.items()):
            wr.writerow([os.environ["SIGNOFF_CORNER"], os.environ["SIGNOFF_TEMP"], vdd, b, c,
                         f"{r['f_hz'] / 1e9:.5f}", f"{r['i_a'] * 1e3:.5f}", f"{r['vr_v']:.5f}",
                         f"{r['margin_i0_v']:.5f}", f"{r['margin_dac_v']:.5f}"])

    fmin = min(rows[(b, 0)]["f_hz"] for b in range(NBANDS))
    fmax = max(rows[(b, 1023)]["f_hz"] for b in range(NBANDS))
    print(f"fmin_ghz = {fmin / 1e9:.4f}")
    print(f"fmax_ghz = {fmax / 1e9:.4f}")
    print(f"overlap_pct = {_overlap_pct(rows):.2f}")
    for b in range(NBANDS):
        r0, r1 = rows[(b, 0)], rows[(b, 1023)]
        kc = (r1["f_hz"] - r0["f_hz"]) / (r1["i_a"] - r0["i_a"])  # Hz/A
        print(f"kc_b{b:02d}_mhz_per_ua = {kc * 1e-12:.4f}")
    r6 = min(res, key=lambda r: abs(r["f_hz"] - 6e9))
    print(f"vr_6g_v = {r6['vr_v']:.4f}")
    print(f"vdd_minus_vr_6g_v = {vdd - r6['vr_v']:.4f}")
    margin = min(min(r["margin_i0_v"], r["margin_dac_v"]) for r in res)
    print(f"source_margin_v = {margin:.4f}")
    if loads["buf"]:
        # clk_out's duty: the point nearest 5 GHz again, with 200 steps a cycle (1% of duty is
        # 2 ps) and 40 cycles for the buffer's self-bias to settle
        r5 = min(res, key=lambda r: abs(r["f_hz"] - 5e9))
        try:
            r5 = simulate(header, netlist, work, r5["band"], r5["code"], loads=loads,
                          steps=200, settle=40, tag="duty")
        except RuntimeError as exc:
            sys.stderr.write(f"tune: {exc}\n")
            return 1
        if r5["duty_pct"] is None:
            sys.stderr.write("tune: clk_out duty not measured at the band nearest 5 GHz\n")
            return 1
        print(f"clk_duty_pct = {r5['duty_pct']:.2f}")
    print(f"tune_seconds = {time.time() - t0:.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
