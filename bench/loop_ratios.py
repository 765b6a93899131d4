#!/usr/bin/env python3
"""The loop's transistor deck at every ratio (`make channels`, its second step `make loop-ratios`).

Design review of the first loop, L9, second half: the loop bench's transistor deck starts and runs
at every ratio N = 16 to 24 at every corner. For each corner of the sign-off configuration (tt, ss,
ff: process, supply, temperature, rscale, cscale, cwire from its [[corner]] rows) and each N it
  1. writes the corner's header (its models, .temp and parameters, nratio = N) and the loop
     bench's netlist (the loop bench's cells from the configuration: analog/ leaves and the kit's
     cells, as bench/channels.py takes the kit's), since it runs by hand, outside sign-off;
  2. finds the band and code for N x fref (fref 250 MHz, the loop bench's) with the loop bench's
     tuning fit at the corner (model/idl_model.py fit_corner: three batched tuning runs of the
     ring, bias, DAC and buffer); a ratio whose N x fref no band spans fails here;
  3. writes the whole transistor idl_pll's deck with the loop open (bench/loop_decks.py pll_deck,
     as the loop bench's trans_open, but 5.5 reference cycles: pen and the logic's reset held low, the
     divider's p[3:0] = N - 16, vr set at the tuning fit's vr in the operating point) and runs it
     to its end (bench/loop_decks.py run: a run counts only when ngspice reached its end time);
  4. checks: the operating point was found ("Initial Transient Solution" in the log), the run
     reached its end, every div period from the third div rise on (the first two periods are the
     divider's start: its cells but the last start in whatever state the operating point finds,
     doc/notes/loop-trans-div-start.md and loop-ratios-div-start.md) is N ring cycles as the divider receives them (idl_buf's odiv,
     the divider's clock: each div rise placed on odiv's edge train as a fractional edge index, as
     bench/channels.py counts; within 0.25 of N), at least two such periods (5.5 reference cycles
     hold five div rises at every N), the buffer passing every ring cycle (as many rises of the
     ring's node o3 as of odiv from the third div rise to the last, within half a cycle), and N x fref inside the band's reach from where the ring runs: the ring's frequency
     over the last div period plus the tuning fit's span of the band from the fitted code down to
     code 0 and up to code 1023.
kp and Ki (static pins of the deck) are the loop bench's design at the corner's own ratio (its
recorded CI runs); with the loop open the PFD is disabled and the logic held in reset, so they set
no current into vr. Each (corner, N) runs in its own Python process (its CPU, with its ngspice
children, is its cpu_s); at most --jobs (6) at a time, one ngspice process each, one thread each.

    python3 bench/loop_ratios.py [--out build/loop_ratios] [--corners tt,ss,ff] [--ratios 16,...]
                                 [--jobs N] [--resume] [--record doc/runs/channels.md]
    --resume      skip the runs already claimed in --out (another invocation's, or done), so two
                  invocations can share the list
    --reanalyse   no runs: the finished decks' data in --out analysed again into their result files
    --record-only no runs: the section of --record from the result files in --out (--made-by names
                  the commands that made them)

Prints one line a run (PASS or FAIL and its figures), then failed_runs, not_run and cpu_seconds;
exits non-zero when any run failed or was not run.
"""
import argparse
import datetime
import json
import os
import re
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "bench"))
sys.path.insert(0, str(ROOT / "model"))
from runcost import cpu_seconds  # noqa: E402

PDK = os.environ.get("PDK_ROOT", "/opt/pdk")
CONFIG = ROOT / "signoff" / "inudriftlock.toml"
LIMITS = ROOT / "signoff" / "inudriftlock.limits.toml"
RATIOS = list(range(16, 25))
CORNERS = ("tt", "ss", "ff")
JOBS = 6             # processes at a time (the task's share of the machine once CI has ended)
COUNT_TOL = 0.25     # a div period's fractional count of ring cycles must be within this of N
MIN_PERIODS = 2      # div periods judged (from the third div rise on), at least
START_RISES = 2      # div rises of the divider's start, not judged (the periods they open are printed)
# Reference cycles of the open deck: the loop bench's 3.5 hold three div rises at every N, and at
# tt, N = 16 the first two periods counted 15 and 16 cycles with the second rise 90 ps late (the
# divider's start), so 5.5: five rises at every N, two periods judged.
CYCLES = 5.5
# The loop bench's design at each corner's own ratio (CI run of fb5df79, doc/runs/ci.md; the
# loop bench's log): kp (pump units) and k (Ki = 2^-k). Static pins here: the loop is open.
# Written besides the loop bench's vectors: the divider's clock (idl_buf's odiv, the edges the
# divider counts, as bench/channels.py counts them) and the ring's node o3 (idl_buf's input), to
# check that the buffer passes every ring cycle (doc/notes/loop-ratios-div-start.md).
EXTRA_VECTORS = "v(xpll.odiv) v(xpll.o3)"
DESIGN = {"tt": {"kp": 2, "k": 1}, "ss": {"kp": 1, "k": 1}, "ff": {"kp": 1, "k": 2}}
SECTION = "## The loop's transistor deck at every ratio (bench/loop_ratios.py)"
# Starts of a deck whose operating point fails (gmin and source stepping both failing, as the
# tuning deck's do at a few starts; ff N = 18, doc/notes/loop-ratios-deck-op.md): vr held in
# the operating point this much above, then below the tuning fit's vr. A start only: the run
# then goes where the circuit takes it, and every check is the same.
OP_DVR = (0.002, -0.002)  # V


def corners():
    """The sign-off configuration's corners by name: process, vdd, temp and params."""
    rows = tomllib.loads(LIMITS.read_text())["corner"]
    return {row["name"]: row for row in rows}


def loop_cells():
    """The loop bench's cell list in the sign-off configuration."""
    for bench in tomllib.loads(CONFIG.read_text())["bench"]:
        if bench["name"] == "loop":
            return bench["cell"]
    raise SystemExit("loop_ratios: the configuration has no bench `loop`")


def kit_cell_text(names):
    """The kit's cells with their PM_ parasitic subcircuits, devices renamed N... (no W=), taken as
    bench/channels.py takes them; every name must be found."""
    from channels import kit_cell_text as channels_kit_text
    text = channels_kit_text(names)
    found = [c for c in names if re.search(rf"(?mi)^\.subckt\s+{re.escape(c)}\s", text)]
    if len(found) != len(names):
        raise SystemExit(f"loop_ratios: kit cells not found: {sorted(set(names) - set(found))}")
    return text


def write_corner_files(work, corner, n):
    """header.spice and cells.spice for one run; returns the SIGNOFF_* environment of the run."""
    params = corner["params"]
    process = corner["process"].upper()
    header = work / "header.spice"
    header.write_text("\n".join([
        f"* {corner['name']} (bench/loop_ratios.py, N = {n})",
        f".include {PDK}/asap7/models/ngspice/7nm_{process}.pm",
        ".option seed=1",
        f".temp {corner['temp']:g}",
        f".param vdd={corner['vdd']:g}",
        f".param rscale={params['rscale']:g}",
        f".param cscale={params['cscale']:g}",
        f".param cwire={params['cwire']:g}",
        ".param wires=1",
        f".param nratio={n}", ""]))
    cells = loop_cells()
    kit = [c for c in cells if not c.startswith("idl_")]
    parts = [f"* The cells of the loop bench (signoff/inudriftlock.toml), N = {n}"]
    for c in cells:
        if c.startswith("idl_"):
            parts.append((ROOT / "analog" / f"{c}.sp").read_text())
    parts.append(kit_cell_text(kit))
    netlist = work / "cells.spice"
    netlist.write_text("\n".join(parts))
    init = "set num_threads=1\nset ng_nomodcheck\n" f"osdi {PDK}/asap7/models/osdi/bsimcmg.osdi\n"
    for folder in (work, work / "fit"):
        folder.mkdir(exist_ok=True)
        (folder / ".spiceinit").write_text(init)
    return {"SIGNOFF_DIR": str(work), "SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(netlist),
            "SIGNOFF_CORNER": corner["name"], "SIGNOFF_PROCESS": corner["process"],
            "SIGNOFF_VDD": str(corner["vdd"]), "SIGNOFF_TEMP": str(corner["temp"]),
            "SIGNOFF_NRATIO": str(n), "SIGNOFF_CWIRE": str(params["cwire"]),
            "SIGNOFF_CSCALE": str(params["cscale"]), "SIGNOFF_RSCALE": str(params["rscale"])}


def edge_index(edges, t):
    """t placed on an edge train: edges before it plus the fraction of the current period."""
    import bisect
    j = bisect.bisect_left(edges, t)
    if j < 1 or j >= len(edges):
        return None
    return j - 1 + (t - edges[j - 1]) / (edges[j] - edges[j - 1])


def analyse(res, work, vdd, n, fit):
    """The checks on a finished deck's log and data (the fit's figures in fit); fills res."""
    import idl_model as model
    import loop_decks as decks
    pll_name = "pll_open"
    corner_vdd = vdd
    res["end"] = 1
    log = (work / f"{pll_name}.log").read_text(errors="replace")
    res["op"] = 1 if "Initial Transient Solution" in log else 0
    if not res["op"]:
        res["fails"].append("no operating point ('Initial Transient Solution' not in the log)")
    data = model.read_table(work / f"{pll_name}.dat")
    t, half = data["time"], corner_vdd / 2
    divs = model.rising(t, data["v(div)"], half)
    if len(divs) < 2:
        raise decks.Stop(f"{len(divs)} div rises in the run")
    odiv = model.rising(t, data["v(xpll.odiv)"], half)
    o3 = data["v(xpll.o3)"]
    tail = [v for x, v in zip(t, o3) if x > t[-1] / 2]
    ring = model.rising(t, o3, 0.5 * (min(tail) + max(tail)))  # o3 swings from VSS to vr
    clk = model.rising(t, data["v(clk_out)"], half)

    def counts_on(edges):
        out = []
        for a, b in zip(divs[:-1], divs[1:]):
            ia, ib = edge_index(edges, a), edge_index(edges, b)
            out.append(None if ia is None or ib is None else round(ib - ia, 3))
        return out

    counts = counts_on(odiv)
    res["counts"], res["counts_o3"], res["counts_clk"] = counts, counts_on(ring), counts_on(clk)
    judged = counts[START_RISES:]
    if len(judged) < MIN_PERIODS:
        res["fails"].append(f"{len(judged)} div periods from the third div rise (< {MIN_PERIODS})")
    if any(c is None or abs(c - n) > COUNT_TOL for c in judged):
        res["fails"].append(f"odiv cycles a div period from the third div rise {judged} (N = {n})")
    # the buffer passes every ring cycle: as many odiv rises as o3 rises from the third div rise
    # to the last (each train's fractional index; its delay may move by less than a cycle). At tt
    # (N = 18, 20, 21) the first div rise came before odiv's second edge, so it has no index there.
    first = divs[START_RISES] if len(divs) > START_RISES + 1 else divs[0]  # the judged rises' span
    span_o3 = edge_index(ring, divs[-1]) - edge_index(ring, first)
    span_odiv = edge_index(odiv, divs[-1]) - edge_index(odiv, first)
    res["span_o3_minus_odiv"] = round(span_o3 - span_odiv, 3)
    if abs(span_o3 - span_odiv) >= 0.5:
        res["fails"].append(f"o3 and odiv cycles from the third div rise to the last differ by "
                            f"{span_o3 - span_odiv:+.3f}")
    a, b = divs[-2], divs[-1]
    trans = {"f": n / (b - a), "high": model.high_time(t, data["v(div)"], half, a, b) / (b - a)}
    res["f_ring"] = trans["f"]
    res["high_cycles"] = trans["high"] * n
    lo = trans["f"] + fit["f_code0"] - fit["f"]
    hi = trans["f"] + fit["f_code1023"] - fit["f"]
    res["reach_lo"], res["reach_hi"] = lo, hi
    if not lo <= n * decks.FREF <= hi:
        res["fails"].append(f"N x fref {n * decks.FREF / 1e9:.4f} GHz outside the band's reach "
                            f"{lo / 1e9:.4f} to {hi / 1e9:.4f} GHz from the ring's {trans['f'] / 1e9:.4f} GHz")


def one(name, n, out):
    """One run (in its own process): the fit, the deck, the checks; writes result.json."""
    import idl_model as model
    import loop_decks as decks
    corner_row = corners()[name]
    work = Path(out) / f"{name}_n{n}"
    work.mkdir(parents=True, exist_ok=True)
    res = {"corner": name, "n": n, "fails": [], "op": 0, "end": 0}
    try:
        env = write_corner_files(work, corner_row, n)
        corner = model.Corner(env)
        try:
            fit = model.fit_corner(corner)
        except (decks.Stop, RuntimeError) as error:
            raise decks.Stop(f"the tuning fit: {error}") from None
        res.update({k: fit[k] for k in ("band", "code", "f", "vr", "f_code0", "f_code1023")})
        pll_name = "pll_open"
        for stale in (f"{pll_name}.dat", f"{pll_name}.log"):
            (work / stale).unlink(missing_ok=True)
        # the loop bench's open-loop transistor deck (model/idl_model.py trans_open), writing also
        # the divider's clock odiv and the ring's node o3 (that drives idl_buf)
        deck, end = decks.pll_deck(corner, fit["band"], fit["code"], DESIGN[name], model.T / 2,
                                   CYCLES, pll_name, 2 * CYCLES * model.T,
                                   model.COSIM_LIB, fit["vr"])
        wr = f"wrdata {pll_name}.dat {decks.PLL_VECTORS}"
        if deck.count(wr) != 1:
            raise decks.Stop("the transistor deck's wrdata line is not the loop bench's")
        deck = deck.replace(wr, wr + " " + EXTRA_VECTORS)
        res["op_retries"] = 0
        for k, dvr in enumerate((0.0,) + OP_DVR):
            if k:  # the same deck, vr held dvr from the fit's in the operating point
                deck, end = decks.pll_deck(corner, fit["band"], fit["code"], DESIGN[name], model.T / 2,
                                           CYCLES, pll_name, 2 * CYCLES * model.T,
                                           model.COSIM_LIB, fit["vr"] + dvr)
                deck = deck.replace(wr, wr + " " + EXTRA_VECTORS)
                print(f"# no operating point on {pll_name}: started again with vr {dvr * 1e3:+.0f} mV "
                      f"(the failed log kept as {pll_name}_op{k - 1}.log)", flush=True)
                res["op_retries"] = k
            try:
                decks.run(deck, pll_name, work, end)
                break
            except decks.Stop:
                log = work / f"{pll_name}.log"
                text = log.read_text(errors="replace") if log.is_file() else ""
                if k == len(OP_DVR) or "Transient op failed" not in text:
                    raise
                os.replace(log, work / f"{pll_name}_op{k}.log")
        analyse(res, work, corner.vdd, n, fit)
    except decks.Stop as error:
        res["fails"].append(str(error))
    except Exception as error:  # a check that can't run fails
        res["fails"].append(f"{type(error).__name__}: {error}")
    (work / "result.json").write_text(json.dumps(res))
    return res


def line(res):
    tag = f"{res['corner']} N={res['n']}"
    if "band" in res:
        tag += f" band {res['band']} code {res['code']}"
    if "f_ring" in res:
        fv = res["n"] * 250e6
        tag += (f" f {res['f_ring'] / 1e9:.4f} GHz ({(res['f_ring'] - fv) / 1e6:+.1f} MHz off N x fref; reach "
                f"{(res['reach_lo'] - fv) / 1e6:+.1f} to {(res['reach_hi'] - fv) / 1e6:+.1f} MHz) "
                f"odiv cycles a div period {res['counts']} (o3 {res['counts_o3']}, clk_out {res['counts_clk']}; "
                f"o3 - odiv from the third div rise {res['span_o3_minus_odiv']:+.3f}) div high {res['high_cycles']:.2f} cycles")
    tag += f" op {res.get('op', 0)} end {res.get('end', 0)}"
    if res.get("op_retries"):
        tag += f" (operating point at start {res['op_retries'] + 1})"
    if "cpu" in res:
        tag += f" cpu_s {res['cpu']:.0f}"
    return ("FAIL " if res["fails"] else "PASS ") + tag + ("" if not res["fails"] else "; " + "; ".join(res["fails"]))


def launch(out, name, n):
    """One run as a child process; its own CPU (with its ngspice children) from wait4."""
    work = Path(out) / f"{name}_n{n}"
    with open(work / "run.log", "w") as log:
        p = subprocess.Popen([sys.executable, __file__, "--one", f"{name}:{n}", "--out", str(out)],
                             stdout=log, stderr=subprocess.STDOUT)
        _, status, ru = os.wait4(p.pid, 0)
    res_path = work / "result.json"
    res = (json.loads(res_path.read_text()) if res_path.is_file() else
           {"corner": name, "n": n, "fails": [f"no result (exit {os.waitstatus_to_exitcode(status)}; see {work}/run.log)"]})
    res["cpu"] = ru.ru_utime + ru.ru_stime
    res["rc"] = os.waitstatus_to_exitcode(status)
    res["finished"] = datetime.datetime.now(datetime.timezone.utc).strftime("%H:%M")
    res_path.write_text(json.dumps(res))
    return res


def claim(out, name, n):
    work = Path(out) / f"{name}_n{n}"
    work.mkdir(parents=True, exist_ok=True)
    try:
        os.close(os.open(work / "claimed", os.O_CREAT | os.O_EXCL | os.O_WRONLY))
        return True
    except FileExistsError:
        return False


def commit():
    try:
        return subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                              text=True).stdout.strip()
    except OSError:
        return "unknown"


def record(path, out, names, ratios, made_by):
    """The record's section (replacing an earlier one at the end of the file) from the results."""
    rows, missing = [], []
    for name in names:
        for n in ratios:
            res_path = Path(out) / f"{name}_n{n}" / "result.json"
            held = Path(out) / f"{name}_n{n}" / "held"
            if res_path.is_file() and "cpu" in json.loads(res_path.read_text()):
                rows.append(json.loads(res_path.read_text()))
            else:
                missing.append(f"{name} N={n}" + (f" ({held.read_text().strip()})" if held.is_file() else ""))
    failed = [r for r in rows if r["fails"]]
    cpu = sum(r["cpu"] for r in rows)
    now = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    text = [SECTION, "",
            "Design review of the first loop, L9, second half. Generated by bench/loop_ratios.py from its",
            "result files; schematic figures (transistors, no extraction), the loop open.", "",
            "### Commands", ""] + [f"    {c}" for c in made_by] + [
            "", f"Commit {commit()} (bench/loop_ratios.py and the decks as there); record written {now}.",
            "ngspice 45, one thread a run, one ngspice process a run; the deck is the loop bench's transistor",
            "deck (bench/loop_decks.py pll_deck, 5.5 reference cycles, 2 ps largest step, trap at tt and ss,",
            "gear of order 2 at ff), the band and code from the loop bench's tuning fit at the corner and N.",
            "Pass: the operating point found, the run at its end, every div period from the third div rise",
            "(the first two are the divider's start; a run's counts list every period, the first two too)",
            f"N ring cycles as the divider gets them (odiv's rising edges, fractional edge index, within",
            f"{COUNT_TOL} of N), at least {MIN_PERIODS} such periods, as many o3 (ring) as odiv rises from the third",
            "div rise to the last (within half a cycle), N x 250 MHz inside the band's reach (the ring's frequency over the last",
            "div period, plus the fit's span of the band from the fitted code to codes 0 and 1023).", "",
            f"{len(rows)} runs of {len(names) * len(ratios)}, {len(failed)} failed; CPU of the runs "
            f"(each run's process with its ngspice children, user + system): {cpu:.0f} s.", "",
            "### Runs", "", "One line a run, as the script prints it (cpu_s: the run's CPU in seconds).", ""]
    text += [f"    {line(r)}" for r in rows]
    text += ["", "### Failures", ""] + ([f"- {r['corner']} N={r['n']}: {'; '.join(r['fails'])}" for r in failed]
                                      or ["None."])
    text += ["", "### Not run", ""] + ([f"- {m}" for m in missing] if missing else ["None."])
    p = Path(path)
    old = p.read_text() if p.is_file() else ""
    keep = old.split(SECTION)[0].rstrip("\n")
    p.write_text(keep + "\n\n" + "\n".join(text) + "\n")
    return failed, missing


def main():
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--out", default=str(ROOT / "build" / "loop_ratios"))
    ap.add_argument("--corners", default=",".join(CORNERS))
    ap.add_argument("--ratios", default=",".join(map(str, RATIOS)))
    ap.add_argument("--jobs", type=int, default=JOBS)
    ap.add_argument("--resume", action="store_true")
    ap.add_argument("--record")
    ap.add_argument("--record-only", action="store_true")
    ap.add_argument("--made-by", action="append", default=[])
    ap.add_argument("--one")
    ap.add_argument("--reanalyse", action="store_true")
    args = ap.parse_args()
    args.out = str(Path(args.out).resolve())  # the fit's and the deck's runners work in their own folders
    if args.one:
        name, n = args.one.split(":")
        res = one(name, int(n), args.out)
        print(line(res), flush=True)
        sys.exit(1 if res["fails"] else 0)
    names = args.corners.split(",")
    ratios = [int(x) for x in args.ratios.split(",")]
    known = corners()
    for name in names:
        if name not in known:
            raise SystemExit(f"loop_ratios: no corner {name} in {LIMITS}")
    if not 1 <= args.jobs <= JOBS:
        raise SystemExit(f"loop_ratios: --jobs must be 1 to {JOBS}")
    cmd = "python3 bench/loop_ratios.py " + " ".join(sys.argv[1:])
    if args.reanalyse:  # no runs: the finished decks' data analysed again into their result files
        for name in names:
            for n in ratios:
                work = Path(args.out) / f"{name}_n{n}"
                path = work / "result.json"
                if not path.is_file() or not (work / "pll_open.dat").is_file():
                    continue
                res = json.loads(path.read_text())
                if "f_code0" not in res or not res.get("end"):
                    continue
                res["fails"] = []
                try:
                    analyse(res, work, known[name]["vdd"], n, res)
                except Exception as error:  # a check that can't run fails
                    res["fails"].append(f"{type(error).__name__}: {error}")
                res["reanalysed"] = 1
                path.write_text(json.dumps(res))
                print(line(res), flush=True)
        if not args.record_only:
            sys.exit(0)
    if args.record_only:
        failed, missing = record(args.record, args.out, names, ratios, args.made_by or [cmd])
        sys.exit(1 if failed or missing else 0)
    jobs = [(name, n) for name in names for n in ratios]
    if not args.resume:
        for name, n in jobs:
            (Path(args.out) / f"{name}_n{n}" / "claimed").unlink(missing_ok=True)
            (Path(args.out) / f"{name}_n{n}" / "result.json").unlink(missing_ok=True)
    results = []

    def work(job):
        if not claim(args.out, *job):
            return None
        res = launch(args.out, *job)
        print(line(res), flush=True)
        return res

    with ThreadPoolExecutor(args.jobs) as ex:
        for res in ex.map(work, jobs):
            if res is not None:
                results.append(res)
    failed = [r for r in results if r["fails"]]
    print(f"failed_runs = {len(failed)}")
    print(f"runs = {len(results)}")
    print(f"cpu_seconds = {cpu_seconds():.0f}")
    if args.record:
        record(args.record, args.out, names, ratios, args.made_by or [cmd])
    sys.exit(1 if failed or len(results) < len(jobs) else 0)


if __name__ == "__main__":
    main()
