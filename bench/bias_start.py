#!/usr/bin/env python3
"""The bias's start after power-up (`make bias-start`): how long I0 and the DAC take to come
within one DAC step of their final value, at every corner and temperature end.

For each point it writes a copy of bench/bias_start.sp (idl_bias and idl_dac from a 100 ns ramp
of VDD and iref, `uic`, vr held at the running ring's value, code 512) in which only the lines
that deck marks `set by bias_start.py` change, runs it (one ngspice run at a time, one thread),
and reads the deck's `name = number` lines. A run passes when ngspice exited with 0, printed
`run_end`, reached its end time, printed every figure, and every current's change over its last
10 us is under a tenth of a DAC step (its final value is then a settled one). Then one check of
the largest step: the slowest point again at a quarter of it. With --vr-load every point runs
again with vr on a load like the ring's (an NMOS diode of 200 fins and 200 fF in the source's
place), so that vr rises with the current and couples into I0's gate through its gate-drain
capacitance as in the IP: a second table.

It prints each point's times and at the end the slowest time to one DAC step (`t_settle_us`,
of I0, the DAC and their sum, at any point), `failed_runs` and `cpu_seconds` (this process and
its children, user + system), and writes the record (--record, doc/runs/bias-start.md).

    python3 bench/bias_start.py [--out build/bias_start] [--record doc/runs/bias-start.md]
                                [--points tt:0,tt:105,...] [--tmax 20n] [--vr-load]
                                [--tramp 100n]
    --tramp         the ramp of VDD and iref (a slower supply's start, for a study by hand)
"""
import argparse
import datetime
import os
import re
import subprocess
import sys

from runcost import cpu_seconds

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
PDK = os.environ.get("PDK_ROOT", "/opt/pdk")
DECK = os.path.join(ROOT, "bench", "bias_start.sp")
CWIRE = 0.15e-15
TSTOP = "100u"
CODE = 512          # the band search's mid code: its first counts are made there
FREF = 250e6
# corner: process, VDD, cscale = rscale (InuDriftLock: specification, corners)
CORNERS = {"tt": ("TT", 0.70, 1.00), "ss": ("SS", 0.665, 1.15), "ff": ("FF", 0.735, 0.85)}
POINTS = [("tt", 0), ("tt", 105), ("ss", 0), ("ss", 105), ("ff", 0), ("ff", 105)]
# vr held at the running ring's value: the tuning bench's vr at the point nearest 6 GHz, CI run
# of fb5df79 (its command logs, vr_6g_v); the band search counts near N x 250 MHz
VRUN = {("tt", 0): 0.4402, ("tt", 105): 0.4413, ("ss", 0): 0.4597, ("ss", 105): 0.4620,
        ("ff", 0): 0.4225, ("ff", 105): 0.4212}
LOAD = "Nload vr vr 0 0 nmos_lvt nfin=200 l=20n\nCvr vr 0 {200f*cscale}"
NAMES = ["vr_final_v", "i0_final_ma", "dac_final_ua", "lsb_na",
         "t_i0_1lsb_us", "t_dac_1lsb_us", "t_sum_1lsb_us",
         "t_i0_10lsb_us", "t_dac_10lsb_us", "t_sum_10lsb_us",
         "t_i0_1pct_us", "t_dac_1pct_us", "t_sum_1pct_us",
         "tail_i0_lsb", "tail_dac_lsb", "tail_sum_lsb", "tend_us"]
TAIL_MAX = 0.1      # DAC steps over the last 10 us


def write_deck(path, corner, temp, tmax, load=False, tramp="100n"):
    proc, vdd, scale = CORNERS[corner]
    out = []
    with open(DECK) as fh:
        for line in fh.read().split("\n"):
            if line.startswith(".include ") and "/models/ngspice/" in line:
                line = f".include {PDK}/asap7/models/ngspice/7nm_{proc}.pm"
            elif line.startswith(".include ../analog/"):
                line = ".include " + os.path.join(ROOT, line.split()[1][3:])
            elif re.match(r"\.temp\b", line):
                line = f".temp {temp}"
            elif line.startswith(".param vdd="):
                line = f".param vdd={vdd} cwire={CWIRE} wires=1 cscale={scale} rscale={scale}"
            elif line.startswith(".param vrun="):
                line = f".param vrun={VRUN[(corner, temp)]}"
            elif line.startswith("Vr vr 0 ") and load:
                line = LOAD
            elif line.startswith(".param code="):
                line = f".param code={CODE} tramp={tramp} tstop={TSTOP} tmax={tmax}"
            out.append(line)
    with open(path, "w") as fh:
        fh.write("\n".join(out))


def run_one(out, corner, temp, tmax, tag=None, load=False, tramp="100n"):
    tag = tag or f"{corner}_{temp}C" + ("_load" if load else "")
    work = os.path.join(out, tag)
    os.makedirs(work, exist_ok=True)
    with open(os.path.join(work, ".spiceinit"), "w") as fh:
        fh.write("set num_threads=1\nset ng_nomodcheck\n"
                 f"osdi {PDK}/asap7/models/osdi/bsimcmg.osdi\n")
    write_deck(os.path.join(work, "deck.sp"), corner, temp, tmax, load, tramp)
    with open(os.path.join(work, "ngspice.log"), "w") as log:
        p = subprocess.Popen(["ngspice", "-b", "deck.sp"], cwd=work, stdout=log,
                             stderr=subprocess.STDOUT)
        _, status, ru = os.wait4(p.pid, 0)
        rc = os.waitstatus_to_exitcode(status)
    res = {"corner": corner, "temp": temp, "tag": tag, "load": load, "tmax": tmax, "rc": rc, "fails": [],
           "cpu": ru.ru_utime + ru.ru_stime, "fig": {}}
    text = open(os.path.join(work, "ngspice.log")).read()
    if rc != 0:
        res["fails"].append(f"ngspice exit status {rc}")
    if not re.search(r"^run_end\s*$", text, re.M):
        res["fails"].append("no run_end (the run did not reach its end)")
    for name in NAMES:
        m = re.search(rf"^{name} = (\S+)\s*$", text, re.M)
        try:
            res["fig"][name] = float(m.group(1))
        except (AttributeError, ValueError):
            res["fails"].append(f"no figure {name}")
    f = res["fig"]
    if "tend_us" in f and abs(f["tend_us"] - float(TSTOP[:-1])) > 1e-6:
        res["fails"].append(f"the run ended at {f['tend_us']} us, not {TSTOP}")
    for k in ("tail_i0_lsb", "tail_dac_lsb", "tail_sum_lsb"):
        if k in f and not f[k] < TAIL_MAX:
            res["fails"].append(f"{k} = {f[k]:.3g}: not settled at the run's end")
    return res


T1 = ("t_i0_1lsb_us", "t_dac_1lsb_us", "t_sum_1lsb_us")


def slowest(runs):
    """The slowest time to one DAC step of I0, the DAC or their sum over runs, and its run."""
    r = max(runs, key=lambda r: max(r["fig"][k] for k in T1))
    return max(r["fig"][k] for k in T1), r


def table(results):
    L = ["| corner | temp | vr final (V) | I0 (mA) | DAC (uA) | step (nA) | I0: 1 step | DAC: 1 step | "
         "sum: 1 step | sum: 10 steps | sum: 1% | tail, sum (steps) | CPU (s) | result |",
         "|---|---|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for r in results:
        f = r["fig"]

        def g(k, fmt="{:.2f}"):
            return fmt.format(f[k]) if k in f else "-"
        L.append(f"| {r['corner']} | {r['temp']} | {g('vr_final_v', '{:.4f}')} | "
                 f"{g('i0_final_ma', '{:.4f}')} | {g('dac_final_ua', '{:.1f}')} | {g('lsb_na', '{:.1f}')} | "
                 f"{g('t_i0_1lsb_us')} | {g('t_dac_1lsb_us')} | {g('t_sum_1lsb_us')} | "
                 f"{g('t_sum_10lsb_us')} | {g('t_sum_1pct_us')} | {g('tail_sum_lsb', '{:.1e}')} | "
                 f"{r['cpu']:.1f} | {'FAIL: ' + '; '.join(r['fails']) if r['fails'] else 'pass'} |")
    ok = [r for r in results if not r["fails"]]
    if ok:
        tw, r = slowest(ok)
        L += ["", f"Slowest: {r['corner']}, {r['temp']} C, {tw:.2f} us to within one DAC step "
              f"({tw * 1e-6 * FREF:.0f} reference cycles at 250 MHz)."]
    return L + [""]


def record(path, cmd, results, loads, chk, cpu, tmax, tramp):
    """The run record. A section of an earlier record headed `## By hand` (runs of other
    benches written in by hand) is kept, at the end."""
    date = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    commit = subprocess.run(["git", "-C", ROOT, "rev-parse", "--short", "HEAD"],
                            capture_output=True, text=True).stdout.strip() or "unknown"
    dirty = subprocess.run(["git", "-C", ROOT, "status", "--porcelain", "--untracked-files=no"],
                           capture_output=True, text=True).stdout.strip()
    kept = ""
    if os.path.exists(path):
        old = open(path).read()
        if "\n## By hand" in old:
            kept = old[old.index("\n## By hand") + 1:]
    L = ["# InuDriftLock: the bias's start after power-up", "",
         "Generated by bench/bias_start.py (`make bias-start`) down to the section \"By hand\"; the",
         "text is the generator's, the figures are the run's. Schematic (idl_bias and idl_dac,",
         "transistors, no extraction).", "",
         "## Command", "", f"    {cmd}", "",
         f"Commit {commit}{' (with uncommitted changes)' if dirty else ''}. Date: {date}. "
         f"ngspice 45, one thread, one run at a time; trap, largest step {tmax}, {TSTOP} a run. "
         f"CPU: {cpu:.0f} s (this process and its children, user + system).", "",
         "Each run: VDD and iref (10 uA through the tuning bench's PMOS mirror) rise from 0 in "
         f"{tramp.replace('n', ' ns').replace('u', ' us')}, every node at 0 (`uic`); the DAC at code 512, the band search's mid code. One "
         "DAC step is the DAC's final current over 512. A time is counted from the ramp's start "
         "to the last entry of the current into the band around its final value (one step, ten "
         "steps, 1%). Pass: ngspice exit 0, `run_end`, the end time reached, every figure "
         f"printed, each current's change over the last 10 us under {TAIL_MAX} of a step.", "",
         "## vr held at the running ring's value (us from the ramp's start)", "",
         "vr from a source that rises with VDD to the tuning bench's vr nearest 6 GHz (CI run of "
         "fb5df79): " + ", ".join(f"{c} {t} C {v} V" for (c, t), v in VRUN.items()) + ".", ""]
    L += table(results)
    if loads:
        L += ["## vr on a load like the ring's (us from the ramp's start)", "",
              "In the source's place an NMOS diode of 200 fins (l = 20 nm) and 200 fF: vr rises "
              "with the current as the ring's does and couples into I0's gate through Np0's "
              "gate-drain capacitance.", ""]
        L += table(loads)
    L += ["## Largest step check", ""]
    if chk:
        a, b = chk
        if a["fails"] or b["fails"]:
            L.append(f"FAIL: {'; '.join(a['fails'] + b['fails'])}")
        else:
            d = max(abs(a["fig"][k] - b["fig"][k]) for k in T1)
            L.append(f"{a['tag']} again at a largest step of {b['tmax']}: the times to one step "
                     f"moved by at most {d:.3f} us (sum {a['fig']['t_sum_1lsb_us']:.3f} against "
                     f"{b['fig']['t_sum_1lsb_us']:.3f} us); CPU {b['cpu']:.1f} s.")
    else:
        L.append("Not run.")
    L += ["", "## Failures", ""]
    fails = [r for r in results + loads + list(chk or []) if r["fails"]]
    L += [f"- {r['tag']}: {'; '.join(r['fails'])}" for r in fails] or ["None."]
    with open(path, "w") as fh:
        fh.write("\n".join(L) + "\n" + ("\n" + kept if kept else ""))


def main():
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--out", default=os.path.join(ROOT, "build", "bias_start"))
    ap.add_argument("--record", default=None)
    ap.add_argument("--points", default=",".join(f"{c}:{t}" for c, t in POINTS))
    ap.add_argument("--tmax", default="20n")
    ap.add_argument("--tramp", default="100n", help="the ramp of VDD and iref")
    ap.add_argument("--vr-load", action="store_true",
                    help="every point again with vr on a load like the ring's")
    args = ap.parse_args()
    points = [(p.split(":")[0], int(p.split(":")[1])) for p in args.points.split(",")]
    for p in points:
        if p not in VRUN:
            sys.exit(f"bias_start: no running vr for {p}")
    os.makedirs(args.out, exist_ok=True)
    cmd = "python3 bench/bias_start.py " + " ".join(sys.argv[1:])
    results, loads = [], []
    for load in ([False, True] if args.vr_load else [False]):
        for c, t in points:
            r = run_one(args.out, c, t, args.tmax, load=load, tramp=args.tramp)
            (loads if load else results).append(r)
            f = r["fig"]
            for k in T1 + ("t_sum_10lsb_us", "t_sum_1pct_us", "i0_final_ma", "lsb_na", "vr_final_v"):
                if k in f:
                    print(f"{k}_{r['tag']} = {f[k]:.4g}")
            for msg in r["fails"]:
                print(f"bias_start: {r['tag']}: {msg}", file=sys.stderr)
            sys.stdout.flush()
    ok = [r for r in results + loads if not r["fails"]]
    chk = None
    if ok:
        _, slow = slowest(ok)
        q = f"{float(args.tmax[:-1]) / 4:g}{args.tmax[-1]}"
        chk = (slow, run_one(args.out, slow["corner"], slow["temp"], q,
                             tag=f"{slow['tag']}_step{q}", load=slow["load"], tramp=args.tramp))
        for msg in chk[1]["fails"]:
            print(f"bias_start: step check: {msg}", file=sys.stderr)
    nfail = sum(1 for r in results + loads if r["fails"]) + (1 if chk and chk[1]["fails"] else 0)
    for name, runs in (("t_settle_us", results), ("t_settle_load_us", loads)):
        if runs and all(not r["fails"] for r in runs):
            print(f"{name} = {slowest(runs)[0]:.3f}")
    cpu = cpu_seconds()
    if args.record:
        record(args.record, cmd, results, loads, chk, cpu, args.tmax, args.tramp)
    print(f"failed_runs = {nfail}")
    print(f"cpu_seconds = {cpu:.1f}")
    sys.exit(1 if nfail else 0)


if __name__ == "__main__":
    main()
