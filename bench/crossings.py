#!/usr/bin/env python3
"""The corners' crossings (`make crossings`): each block's shortest bench once at the crossings
that the specification's ranges allow, outside CI, and the record doc/runs/crossings.md.

    python3 bench/crossings.py run [--out build/crossings] [--jobs 3] [--only BENCH,...]
    python3 bench/crossings.py table [--out build/crossings] [--record doc/runs/crossings.md]

`run` starts one `signoff sim` a bench and case, each in its own folder under --out, at most --jobs
at a time (every bench runs one ngspice process at a time), and keeps each one's command, exit code
and output in runs.json. `table` reads every run's folder: the header must hold the case's
conditions, the bench must have ended on its own (no failed run, no time-out), and every figure
that the table names must be printed once as `name = number`. Any of these missing is a failure of
that run, listed in the record. It exits non-zero when a run failed or a figure misses its limit.
"""
import argparse
import datetime
import fcntl
import json
import os
import re
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor, as_completed

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SWEEPS = "bench/sweeps.toml"

# CASES
# name: (corner, conditions set on top of it, words for the record). temp is given in every case,
# so that the tuning bench (whose rows sweep 0 and 105 C) runs the one point.
CASES = {
    "slow_cold": ("ss", {"temp": 0}, "ss at 0 C (0.665 V, rscale = cscale = 1.15 as the ss corner)"),
    "fast_hot_low": ("ff", {"temp": 105, "vdd": 0.665}, "ff at 105 C and 0.665 V (rscale = cscale = 0.85 as the ff corner)"),
    "ss_passives_low": ("ss", {"temp": 105, "rscale": 0.85, "cscale": 0.85}, "ss (0.665 V, 105 C) with rscale = cscale = 0.85"),
    "ff_passives_high": ("ff", {"temp": 0, "rscale": 1.15, "cscale": 1.15}, "ff (0.735 V, 0 C) with rscale = cscale = 1.15"),
}
# the sign-off corners themselves, for a bench mended at a crossing (`run --cases tt,ss,ff`); not
# for bench tune, whose rows run two temperatures at each corner
CORNERS = {
    "tt": ("tt", {}, "the sign-off corner tt (0.70 V, 25 C)"),
    "ss": ("ss", {}, "the sign-off corner ss (0.665 V, 105 C, rscale = cscale = 1.15)"),
    "ff": ("ff", {}, "the sign-off corner ff (0.735 V, 0 C, rscale = cscale = 0.85)"),
}
CORNER_VALUES = {
    "tt": {"model": "TT", "vdd": 0.70, "temp": 25, "rscale": 1.0, "cscale": 1.0},
    "ss": {"model": "SS", "vdd": 0.665, "temp": 105, "rscale": 1.15, "cscale": 1.15},
    "ff": {"model": "FF", "vdd": 0.735, "temp": 0, "rscale": 0.85, "cscale": 0.85},
}

# BENCHES
# bench: (blocks judged, the figures of the table). A figure is
# (name, kind, bound, unit, source): kind "max" or "min" holds it to bound, "show" prints it.
# Every bench runs through one configuration, CROSS_CONFIG from the environment (the Makefile's
# variable), by default bench/sweeps.toml, which includes the sign-off configuration.
BENCHES = {
    "tune": ("idl_ring with its band bank, idl_bias, idl_dac, idl_buf", [
        ("fmin_ghz", "max", 4.0, "GHz", "row fmin"),
        ("fmax_ghz", "min", 6.0, "GHz", "row fmax"),
        ("overlap_pct", "min", 15, "%", "row band_overlap"),
        ("fmin_ghz", "max", 3.8, "GHz", "plan: range 3.8 to 6.3 GHz"),
        ("fmax_ghz", "min", 6.3, "GHz", "plan: range 3.8 to 6.3 GHz"),
        ("overlap_pct", "min", 25, "%", "plan: overlap"),
        ("vdd_minus_vr_6g_v", "min", 0.15, "V", "plan: VDD - vr at 6 GHz"),
        ("vdd_minus_vr_min_v", "show", None, "V", "least VDD - vr over the sweep"),
        ("source_margin_v", "min", 0.0, "V", "plan: I0 and DAC sources in saturation"),
        ("clk_duty_min_pct", "min", 45, "%", "plan: clk_out duty 45 to 55%"),
        ("clk_duty_max_pct", "max", 55, "%", "plan: clk_out duty 45 to 55%"),
        ("vbp_shift_codes", "show", None, "codes", "pump and TDC on the bias (review L2)"),
        ("cpu_seconds", "show", None, "s", "bench CPU"),
    ]),
    "tdc": ("idl_tdc_delay, idl_mux2, idl_tdc_gate, idl_tdc_cp, idl_strongarm (the PFD's zero beside)", [
        ("tau_ps", "min", 30.0, "ps", "plan: tau 40 ps +-25%"),
        ("tau_ps", "max", 50.0, "ps", "plan: tau 40 ps +-25%"),
        ("gain_err_pct", "absmax", 25, "%", "review R1: gain within 25% of 1/(2 tau)"),
        ("zero_ps", "absmax", 2.0, "ps", "TDC zero less PFD zero within 2 ps"),
        ("sat_ok", "min", 1, "", "saturation at +-2 tau"),
        ("c1_wrong", "max", 0, "", "review C1: cycles against e's sign"),
        ("vint_dev_mv", "max", 150, "mV", "plan: integrator swing"),
        ("dn_sat_margin_v", "min", 0.0, "V", "TDC pump's DN sink in saturation"),
        ("cpu_seconds", "show", None, "s", "bench CPU"),
    ]),
    "channels": ("idl_div23_tspc, idl_div23 (the divider, fed by idl_buf's odiv)", [
        ("failed_runs", "max", 0, "", "counts right at the corner's N and N = 23"),
        ("cpu_seconds", "show", None, "s", "bench CPU"),
    ]),
    "match": ("idl_bias, idl_dac, idl_pump, idl_strongarm (nominal and 30 seeds)", [
        ("i0_nominal_ma", "show", None, "mA", "I0, nominal"),
        ("i0_3sigma_pct", "max", 10, "%", "row match_i0"),
        ("ip_nominal_ua", "show", None, "uA", "Ip at kp = 10, nominal"),
        ("ip_3sigma_pct", "max", 10, "%", "row match_ip"),
        ("updn_nominal_pct", "absmax", 5, "% of Ip", "plan: UP less DN"),
        ("updn_3sigma_pct", "max", 5, "% of Ip", "row match_updn"),
        ("dac_lsb_nominal_na", "show", None, "nA", "DAC LSB, nominal"),
        ("dac_dnl_nominal_worst_lsb", "show", None, "LSB", "DAC DNL, nominal worst"),
        ("dac_dnl_3sigma_lsb", "max", 4, "LSB", "row match_dnl"),
        ("cmp_offset_nominal_mv", "show", None, "mV", "comparator offset, nominal"),
        ("cmp_offset_3sigma_mv", "show", None, "mV", "comparator offset, |mean| + 3 sigma"),
        ("cmp_unresolved", "max", 0, "", "plan: decides 5 mV within 100 ps"),
        ("cpu_seconds", "show", None, "s", "bench CPU"),
    ]),
    "pfd_pump": ("idl_pfd, idl_pump (with idl_bias)", [
        ("reset_pulse_ps", "max", 20, "ps", "plan: PFD reset pulse"),
        ("gain_ratio_near_zero", "min", 1.0, "", "plan: no dead zone (slope near e = 0 over the wide slope)"),
        ("q_pen_low_fc", "show", None, "fC", "charge with pen low, e = +50 ps"),
        ("updn_mismatch_pct", "max", 5, "%", "plan: UP/DN mismatch, DC, vr 0.40 to 0.55 V"),
        ("ip_kp10_ua", "show", None, "uA", "Ip at kp = 10, vr = 0.50 V"),
        ("pfd_zero_ps", "show", None, "ps", "the PFD and pump's zero"),
        ("q_e0_fc", "show", None, "fC", "charge at e = 0"),
    ]),
}
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def config():
    return os.environ.get("CROSS_CONFIG", SWEEPS)


def case_of(name):
    return CASES.get(name) or CORNERS[name]


def command(bench, case):
    corner, at, _ = case_of(case)
    words = ["signoff", "sim", config(), bench, "--corner", corner]
    for name, value in at.items():
        words += ["--at", f"{name}={value:g}"]
    return words


# ---------------------------------------------------------------- RUN

def run(args):
    jobs = [(b, c) for b in BENCHES for c in args.cases if not args.only or b in args.only]
    os.makedirs(args.out, exist_ok=True)
    index = os.path.join(args.out, "runs.json")
    done = json.load(open(index)) if os.path.exists(index) else {}
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                            text=True, check=True).stdout.strip()
    if subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                      capture_output=True, text=True, check=True).stdout.strip():
        commit += " with uncommitted changes"

    # a run made again keeps the earlier one's outcome in its entry, since its folder is emptied
    earlier = {}
    for bench, case in jobs:
        key = f"{bench}_{case}"
        if key in done:
            values, fails, old = check_run(args, bench, case, done)
            kept = {k: v for k, v in old.items() if k != "earlier"}
            shown = {name: values[name] for name, *_ in BENCHES[bench][1] if name in values}
            earlier[key] = old.get("earlier", []) + [dict(kept, failures=fails, values=shown)]

    def one(job):
        bench, case = job
        folder = os.path.join(args.out, f"{bench}_{case}")
        words = command(bench, case) + ["--out", folder]
        start = time.time()
        with open(folder + ".log", "w") as log:
            child = subprocess.Popen(words, cwd=ROOT, stdout=log, stderr=subprocess.STDOUT)
            # wait4's usage holds the child and every process under it that was waited for
            _, status, usage = os.wait4(child.pid, 0)
        rc = os.waitstatus_to_exitcode(status)
        cpu = usage.ru_utime + usage.ru_stime
        print(f"crossings: {bench} {case}: exit {rc}, {time.time() - start:.0f} s, {cpu:.0f} s of CPU", flush=True)
        return f"{bench}_{case}", {"command": " ".join(words), "exit": rc, "commit": commit,
                                   "start": datetime.datetime.fromtimestamp(start, datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC"),
                                   "wall_s": round(time.time() - start), "cpu_s": round(cpu)}

    # the dearest benches first, so the pool ends close together
    order = {"tdc": 0, "pfd_pump": 1, "channels": 2, "tune": 3, "match": 4}
    jobs.sort(key=lambda j: (j[0] not in args.first, order.get(j[0], 9)))
    with ThreadPoolExecutor(args.jobs) as pool:
        for future in as_completed([pool.submit(one, job) for job in jobs]):
            key, entry = future.result()
            # two runs of this script may share the index: each entry is merged in under a lock
            with open(index + ".lock", "w") as lock:
                fcntl.flock(lock, fcntl.LOCK_EX)
                current = json.load(open(index)) if os.path.exists(index) else {}
                current[key] = dict(entry, earlier=earlier[key]) if key in earlier else entry
                with open(index + ".new", "w") as fh:
                    json.dump(current, fh, indent=1)
                os.replace(index + ".new", index)
    return 0


# ---------------------------------------------------------------- TABLE

def header_values(path):
    """Process, temperature and parameters that a run's header.spice set."""
    text = open(path).read()
    found = {}
    model = re.search(r"(?im)^\.include\s+\S*7nm_(\w+)\.pm", text)
    temp = re.search(rf"(?im)^\.temp\s+({NUMBER})\s*$", text)
    if model:
        found["model"] = model.group(1).upper()
    if temp:
        found["temp"] = float(temp.group(1))
    for name, value in re.findall(rf"(?im)^\.param\s+(\w+)\s*=\s*({NUMBER})\s*$", text):
        found[name.lower()] = float(value)
    return found


def figures(path):
    """Every `name = number` line of a command.log; a line of that form whose value is not a
    number, or a name printed twice with two values, is an error."""
    values, errors = {}, []
    for line in open(path, errors="replace"):
        match = re.match(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S.*?)\s*$", line)
        if not match:
            continue
        name, word = match.groups()
        if not re.fullmatch(NUMBER, word):
            errors.append(f"unparsed line '{line.strip()}'")
            continue
        if name in values and values[name] != float(word):
            errors.append(f"{name} printed twice ({values[name]:g}, {word})")
        values[name] = float(word)
    return values, errors


def holds(kind, bound, value):
    if kind == "max":
        return value <= bound
    if kind == "min":
        return value >= bound
    if kind == "absmax":
        return abs(value) <= bound
    return True


def limit_words(kind, bound, unit):
    unit = f" {unit}" if unit else ""
    if kind == "show":
        return f"(shown){unit}"
    return {"max": f"at most {bound:g}{unit}", "min": f"at least {bound:g}{unit}",
            "absmax": f"within +-{bound:g}{unit}"}[kind]


def check_run(args, bench, case, index):
    """(values, failures) of one run: its header, its end and its figures."""
    key = f"{bench}_{case}"
    fails = []
    entry = index.get(key)
    if entry is None:
        return {}, ["not run (no entry in runs.json)"], None
    folder = os.path.join(args.out, key)
    headers = sorted(__import__("glob").glob(os.path.join(folder, "spec", bench, "*", "header.spice")))
    if len(headers) != 1:
        return {}, [f"{len(headers)} run folders under {folder}/spec/{bench}, not one"], entry
    corner, at, _ = case_of(case)
    want = dict(CORNER_VALUES[corner], **at)
    got = header_values(headers[0])
    for name, value in want.items():
        if name not in got:
            fails.append(f"header.spice sets no {name}")
        elif (got[name] != value) if name == "model" else abs(got[name] - value) > 1e-9:
            fails.append(f"header.spice has {name} = {got[name]}, the case {value}")
    # the bench's end: signoff prints the run's figures after its label, or in their place the
    # fault (a non-zero exit, a time-out, no figure)
    label = open(headers[0]).readline().lstrip("* ").strip()
    output = open(os.path.join(args.out, key + ".log"), errors="replace").read()
    summary = re.findall(rf"(?m)^{re.escape(bench)} {re.escape(label)}: (.*)$", output)
    if len(summary) != 1:
        fails.append(f"signoff printed {len(summary)} summaries of run '{bench} {label}', not one")
    elif not re.fullmatch(r"\w+=\S+( \w+=\S+)*( and \d+ more)?", summary[0]):
        fails.append(f"the bench stopped: {summary[0][:300]}")
    log = os.path.join(os.path.dirname(headers[0]), "command.log")
    if not os.path.exists(log):
        return {}, fails + ["no command.log"], entry
    values, errors = figures(log)
    fails += errors
    absent = list(dict.fromkeys(name for name, *_ in BENCHES[bench][1] if name not in values))
    if absent:
        fails.append(f"no figure {', '.join(absent)}")
    if entry["exit"] != 0 and not fails and all(
            holds(kind, bound, values[name]) for name, kind, bound, _, _ in BENCHES[bench][1]):
        # signoff sim exits 1 for a missed row as well; a row missed is in the table
        rows = re.findall(r"(?m)^row (\w+), (\w[^:]*):", output)
        if not any(status != "met" and not status.startswith("met") for _, status in rows):
            fails.append(f"signoff sim exited {entry['exit']} with no row missed")
    return values, fails, entry


def table(args):
    index_path = os.path.join(args.out, "runs.json")
    if not os.path.exists(index_path):
        sys.exit(f"crossings: no {index_path}: run `python3 bench/crossings.py run` first")
    index = json.load(open(index_path))
    # a sign-off corner's column is shown for a bench that was run there
    shown = list(CASES) + [c for c in CORNERS if any(f"{b}_{c}" in index for b in BENCHES)]
    results = {(b, c): check_run(args, b, c, index) for b in BENCHES for c in CASES}
    results |= {(b, c): check_run(args, b, c, index) for b in BENCHES for c in CORNERS if f"{b}_{c}" in index}
    broken = [(b, c, f) for (b, c), (_, fails, _) in results.items() for f in fails]
    missed = []
    lines = []
    for bench, (blocks, rows) in BENCHES.items():
        columns = [c for c in shown if (bench, c) in results]
        lines += ["", f"### {bench}: {blocks}", "",
                  "| figure | limit | from | " + " | ".join(columns) + " |",
                  "|---|---|---|" + "---|" * len(columns)]
        for name, kind, bound, unit, source in rows:
            cells = []
            for case in columns:
                values, fails, _ = results[(bench, case)]
                if name not in values:
                    cells.append("not measured")
                    continue
                ok = holds(kind, bound, values[name])
                cells.append(f"{values[name]:.4g}" + ("" if kind == "show" else " met" if ok else " **missed**"))
                if not ok:
                    missed.append((bench, case, name, values[name], limit_words(kind, bound, unit), source))
            lines.append(f"| {name} | {limit_words(kind, bound, unit)} | {source} | " + " | ".join(cells) + " |")
    runs = ["| run | command | commit | start | exit | CPU (s) | failures |",
            "|---|---|---|---|---|---|---|"]
    cpu_last = cpu_all = 0

    def row(key, entry, fails):
        words = "; ".join(fails) or "none"
        return (f"| {key} | `{entry['command'].split(' --out ')[0]}` | {entry['commit']} | {entry['start']} | "
                f"{entry['exit']} | {entry['cpu_s']} | {words[:240]} |")

    for (bench, case), (_, fails, entry) in results.items():
        key = f"{bench}_{case}"
        if entry is None:
            runs.append(f"| {key} | `{' '.join(command(bench, case))}` | | | | | not run |")
            continue
        cpu_last += entry["cpu_s"] if case in CASES else 0
        cpu_all += entry["cpu_s"] + sum(old["cpu_s"] for old in entry.get("earlier", []))
        runs.append(row(key, entry, fails))
        for old in entry.get("earlier", []):
            runs.append(row(key + " (earlier)", old, old["failures"]))
    summary = [f"- {b} at {c}: {n} = {v:.4g}, limit {w} ({s})" for b, c, n, v, w, s in missed]
    summary += [f"- {b} at {c}: {f}" for b, c, f in broken]
    record = RECORD.format(
        cases="\n".join(f"| {name} | {case_of(name)[2]} |" for name in shown),
        figures="\n".join(lines).strip("\n"), runs="\n".join(runs), cpu=cpu_last, cpu_all=cpu_all,
        summary="\n".join(summary) or "- none", index=os.path.relpath(index_path, ROOT))
    text = record
    if args.record:
        # the hand-written reading at the record's end is kept
        if os.path.exists(args.record):
            old = open(args.record).read()
            if READING in old:
                text = text.rstrip("\n") + "\n\n" + old[old.index(READING):]
        with open(args.record, "w") as fh:
            fh.write(text)
    print(text)
    return 1 if broken or missed else 0


READING = "## Reading"
RECORD = """# Run: the corners' crossings

Each block's shortest bench is run once, outside CI, where the specification's ranges cross
beyond the three sign-off corners (tt 0.70 V 25 C, ss 0.665 V 105 C with rscale = cscale = 1.15,
ff 0.735 V 0 C with 0.85). The figures are from the schematic (transistors, nothing analog is
drawn on ASAP7), made by `make crossings`, which runs `python3 bench/crossings.py run` and then
`python3 bench/crossings.py table`. Each run is one `signoff sim` of one bench at one case, its
command, commit and start in the table of runs below. Every run's header.spice is checked against
its case, and a run that stops, leaves no log or misses a figure is listed as a failure.

## Cases

| case | conditions |
|---|---|
{cases}

## Benches

Each block is judged by the shortest bench that already holds it to its limit or budget:

- tune: the ring with its band bank, the bias, the DAC and the buffer, loaded by the divider's
  first cell (fmin, fmax, overlap, VDD - vr, the sources' margin, clk_out's duty, the pump's and
  TDC's pull on vbp). Its rows sweep 0 and 105 C, so each case gives its temperature and the
  bench runs that one point.
- tdc: the TDC's leaves in the loop's surroundings with the transistor divider (tau, gain, zero
  against the PFD's, saturation, case C1, the integrator's swing). The model bench's cheaper
  fit() does not judge tau at the gate or saturation.
- channels (`--signoff`): the divider at the corner's own N and N = 23, driven through idl_buf's
  odiv (7 GHz at ss as well).
- match: the bias, DAC, pump and comparator, nominal and over 30 fixed seeds of threshold
  mismatch (the four matching rows and their nominal figures).
- pfd_pump (bench/crossings.toml): the PFD and the pump through the PFD (reset pulse, dead zone,
  pen, UP/DN mismatch at DC over vr 0.40 to 0.55 V); the pump at nu as idl_pll instantiates it.

The loop and model benches are not block benches and are not run at the crossings (about
1,400 s and 420 s of CPU a point).

## Figures

Limits are the specification's rows ("row") or the plan's budgets ("plan", InuDriftLock:
architecture and budgets, sections Analog blocks and Budgets).

{figures}

## Misses and failures

{summary}

## Runs

{runs}

Each run's folder is build/crossings/RUN (the command's --out). A run made again lists its
earlier outcome below it. CPU (each `signoff sim` with every process under it, user + system):
{cpu} s for the last run of each bench at the four crossings (what one `make crossings` costs),
{cpu_all} s with the sign-off corners' runs and the earlier runs. The runs' index is {index}.
"""


def main():
    parser = argparse.ArgumentParser(description="the corners' crossings")
    parser.add_argument("step", choices=("run", "table"))
    parser.add_argument("--out", default=os.path.join(ROOT, "build", "crossings"))
    parser.add_argument("--jobs", type=int, default=3)
    parser.add_argument("--only", type=lambda text: text.split(","), default=None)
    parser.add_argument("--cases", type=lambda text: text.split(","), default=list(CASES))
    parser.add_argument("--first", type=lambda text: text.split(","), default=[],
                        help="these benches ahead of the dearest")
    parser.add_argument("--record", default=None)
    args = parser.parse_args()
    if args.only and (unknown := [b for b in args.only if b not in BENCHES]):
        sys.exit(f"crossings: no bench {', '.join(unknown)}")
    if unknown := [c for c in args.cases if c not in CASES and c not in CORNERS]:
        sys.exit(f"crossings: no case {', '.join(unknown)}")
    sys.exit(run(args) if args.step == "run" else table(args))


if __name__ == "__main__":
    main()
