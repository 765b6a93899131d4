#!/usr/bin/env python3
"""Draws the project's plots from named runs, each with a caption line naming the run, its commit,
the corner and whether the figure is the model's or the schematic's (make plots, make tdc, make
lock, make jitter-budget)."""
import argparse
import datetime
import hashlib
import json
import re
import subprocess
import sys
import textwrap
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CORNER_ORDER = ("tt", "ss", "ff")
RECORD_BEGIN = "<!-- make tdc: written by bench/run_plots.py from the runs it names -->"
RECORD_END = "<!-- /make tdc -->"


class Failed(Exception):
    pass


def git(root, *args):
    done = subprocess.run(["git", "--no-optional-locks", "-C", str(root), *args], capture_output=True, text=True)
    if done.returncode:
        raise Failed(f"git {' '.join(args)} in {root}: {done.stderr.strip() or 'failed'}")
    return done.stdout


# ---- the run and its commit

def project_root(folders):
    """The checkout that made the runs, from sign-off's command lines (cd ROOT && ...)."""
    roots = set()
    for folder in folders:
        # a whole run's faults/ holds the runs of planted copies, made elsewhere
        for cmd in (c for c in Path(folder).rglob("command.log.cmd")
                    if c.relative_to(folder).parts[0] != "faults"):
            found = re.match(r"cd (\S+) && ", cmd.read_text())
            if not found:
                raise Failed(f"{cmd}: no project root in the command line")
            roots.add(found.group(1))
    if len(roots) != 1:
        raise Failed(f"{', '.join(map(str, folders))}: {len(roots)} project roots in the runs' command lines "
                     f"({', '.join(sorted(roots)) or 'none'})")
    return Path(roots.pop())


def started(folder):
    """A run's start: sign-off's marker in its output folder, written first."""
    marker = Path(folder) / ".signoff"
    if not marker.is_file():
        raise Failed(f"{folder} is not a sign-off output folder (no .signoff)")
    return marker.stat().st_mtime


def check_inputs(root, commit, folder):
    """A whole run's report.json lists the hash of every cell it read; each must match the commit."""
    report = Path(folder) / "report.json"
    if not report.is_file():
        return
    inputs = json.loads(report.read_text()).get("inputs") or {}
    if not inputs:
        raise Failed(f"{report} lists no inputs")
    for path, digest in inputs.items():
        blob = subprocess.run(["git", "-C", str(root), "show", f"{commit}:{path}"], capture_output=True)
        if blob.returncode or hashlib.sha256(blob.stdout).hexdigest() != digest:
            raise Failed(f"{path} at {commit} is not the file that {report} read")


def run_commit(folders, given=None, allow_dirty=False):
    """The commit the runs were made from: COMMIT as given, or the checkout's HEAD when its tree is
    clean and HEAD is older than every run. With allow_dirty (plots kept in build/ only) the caption
    says so instead of failing. Returns (commit text, start of the first run)."""
    root = project_root(folders)
    start = min(started(folder) for folder in folders)
    if given:
        commit = git(root, "rev-parse", "--verify", "--short", f"{given}^{{commit}}").strip()
    else:
        commit = git(root, "rev-parse", "--short", "HEAD").strip()
        if int(git(root, "log", "-1", "--format=%ct", "HEAD")) > start:
            if allow_dirty:
                return f"not known (HEAD, {commit}, was committed after the run started)", start
            raise Failed(f"{root}: HEAD ({commit}) was committed after the run started, so the run's commit "
                         "is not known; give it as COMMIT=...")
    for folder in folders:
        check_inputs(root, commit, folder)
    text = commit
    if not given and git(root, "status", "--porcelain"):
        if not allow_dirty:
            raise Failed(f"{root} has uncommitted changes, so the run's commit is not known; commit them "
                         "and run again, or give COMMIT=...")
        text = f"{commit} with uncommitted changes"
    return text, start


def reached_end(folder):
    """Every bench prints cpu_seconds last: a log without it is a run that stopped."""
    log = Path(folder) / "command.log"
    if not log.is_file():
        raise Failed(f"{log} is missing")
    lines = [line for line in log.read_text().splitlines() if line.strip() and not line.startswith("#")]
    if not lines or not lines[-1].startswith("cpu_seconds = "):
        raise Failed(f"{log}: the bench did not reach its end (no closing cpu_seconds)")
    return log


def utc(seconds):
    return datetime.datetime.fromtimestamp(seconds, datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")


def caption(run, commit, start, what):
    return f"Run: {run}, commit {commit}, started {utc(start)}. {what}."


def draw(script, *args, text):
    subprocess.run([sys.executable, str(ROOT / script), *map(str, args), "--caption", text], check=True)


# ---- the plots of one sign-off run

def plots_ci(run, out, given):
    run, out = Path(run), Path(out)
    if not (run / "report.json").is_file():
        raise Failed(f"{run} holds no report.json: not a finished signoff run")
    name = json.loads((run / "report.json").read_text())["name"]
    commit, start = run_commit([run], given)
    spec = run / "spec"
    plots = (
        ("bench/plot_tune.py", spec / "tune" / "tt_temp_0", "tune.csv", "tuning.png",
         "Tuning bench, corner tt at 0 C, schematic"),
        ("model/plot_lock.py", spec / "loop" / "tt", None, "lock_tt.png",
         "Loop bench's settling run, corner tt, schematic with the ring and divider behavioural"),
        ("model/plot_agree.py", spec / "loop" / "tt", None, "agree_tt.png",
         "Loop bench, corner tt, the model against the schematic runs"),
        ("model/plot_transfer.py", spec / "model" / "tt", "transfer.csv", "model_transfer_tt.png",
         "Model bench, corner tt, model (the behavioural loop and the loop's equations)"),
        ("model/idl_budget.py", spec / "model" / "ss", "phase_noise.csv", "phase_noise_ss.png",
         "Model bench, corner ss, an estimate from schematic sensitivities and device noise"),
    )
    for _, folder, _, _, _ in plots:
        reached_end(folder)
    out.mkdir(parents=True, exist_ok=True)
    for script, folder, source, image, what in plots:
        text = caption(f"signoff run signoff/{name}.toml", commit, start, what)
        args = ("plot",) if script == "model/idl_budget.py" else ()
        draw(script, *args, folder / source if source else folder, out / image, text=text)
        print(f"plots: {out / image} from {folder}")


# ---- the loop bench of make lock, the jitter budget of make jitter-budget

ONE_RUN = ("lock", "budget", "ramp")   # the plots of one bench's run: make lock, jitter-budget, ramp-plot


def plot_one(kind, run, out, given, allow_dirty):
    run = Path(run)
    bench, script, source, what = {
        "lock": ("loop", "model/plot_lock.py", None,
                 "Loop bench's settling run, corner {corner}, schematic with the ring and divider behavioural"),
        "budget": ("jitter_budget", "model/idl_budget.py", "phase_noise.csv",
                   "Jitter budget bench, corner {corner}, an estimate from schematic sensitivities and device noise"),
        "ramp": ("ramp", "model/plot_ramp.py", "ramp.csv",
                 "Ramp bench, corner {corner}, the model with the logic in d_cosim, fitted to the schematic's runs"),
    }[kind]
    config = "signoff/inudriftlock.toml" if kind == "lock" else "bench/sweeps.toml"
    folders = sorted((run / "spec" / bench).glob("*"))
    if len(folders) != 1:
        raise Failed(f"{run}: {len(folders)} corners of bench {bench}, one expected")
    folder = folders[0]
    reached_end(folder)
    commit, start = run_commit([run], given, allow_dirty)
    text = caption(f"signoff sim {config} {bench} --corner {folder.name}", commit, start,
                   what.format(corner=folder.name))
    args = ("plot",) if kind == "budget" else ()
    draw(script, *args, folder / source if source else folder, out, text=text)
    print(f"plots: {out} from {folder}")


# ---- the TDC's plot and record (make tdc)

def tdc_runs(run):
    runs = {}
    for folder in Path(run).glob("*/spec/tdc/*"):
        runs[folder.name] = folder
    if not runs:
        raise Failed(f"{run} holds no run of bench tdc (make tdc)")
    order = sorted(runs, key=lambda c: (CORNER_ORDER.index(c) if c in CORNER_ORDER else len(CORNER_ORDER), c))
    return [runs[c] for c in order]


def figures(log):
    values = {}
    for line in log.read_text().splitlines():
        found = re.match(r"(\w+) = (\S+)$", line)
        if found:
            values[found.group(1)] = found.group(2)
    return values


def record_block(folders, commit, start, plot):
    corners = [f.name for f in folders]
    values = {f.name: figures(reached_end(f)) for f in folders}
    names = list(values[corners[0]])
    for corner in corners[1:]:
        names += [n for n in values[corner] if n not in names]
    lines = [RECORD_BEGIN, "## The bench at every corner (make tdc)", "",
             f"Runs of `make tdc` at commit {commit}, the first started {utc(start)}, one corner at a time:", ""]
    for f in folders:
        lines.append(f"    signoff sim bench/sweeps.toml tdc --corner {f.name} --out {f.parents[2]}")
    lines += ["", textwrap.fill("Schematic. The figures as the bench printed them (its header defines each); "
                                f"ps, V, mV, /ps. Plot: {plot}, from the same runs (left, vint's step per cycle "
                                "against e, measured; right, the density that the fitted charges give).", 100), "",
              "| figure | " + " | ".join(corners) + " |",
              "|---|" + "---|" * len(corners)]
    for name in names:
        lines.append(f"| {name} | " + " | ".join(values[c].get(name, "") for c in corners) + " |")
    lines.append(RECORD_END)
    return "\n".join(lines) + "\n"


def write_record(path, block):
    """The block goes after the record's opening paragraph, or in place of the one there."""
    path = Path(path)
    text = path.read_text()
    if RECORD_BEGIN in text:
        head, rest = text.split(RECORD_BEGIN, 1)
        if RECORD_END not in rest:
            raise Failed(f"{path}: the block of make tdc has no end marker")
        text = head + block + rest.split(RECORD_END + "\n", 1)[1]
    else:
        at = text.index("\n## ")
        text = text[:at + 1] + block + "\n" + text[at + 1:]
    path.write_text(text)


def plot_tdc(run, plot, record, given):
    folders = tdc_runs(run)
    for folder in folders:
        reached_end(folder)
    commit, start = run_commit([f.parents[2] for f in folders], given)
    corners = ", ".join(f.name for f in folders)
    text = caption(f"signoff sim bench/sweeps.toml tdc (make tdc), corners {corners}", commit, start,
                   "TDC bench with the real divider at N = 16 and 24, schematic")
    subprocess.run([sys.executable, str(ROOT / "bench" / "tdc.py"), "plot", str(plot), *map(str, folders),
                    "--caption", text], check=True)
    print(f"plots: {plot} from {', '.join(map(str, folders))}")
    if record:
        write_record(record, record_block(folders, commit, start, plot))
        print(f"plots: {record}, section make tdc")


def main(argv):
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    sub = ap.add_subparsers(dest="kind", required=True)
    ci = sub.add_parser("ci", help="the five plots of a finished signoff run")
    ci.add_argument("run")
    ci.add_argument("out")
    for kind in ONE_RUN:
        one = sub.add_parser(kind, help=f"the plot of make {dict(budget='jitter-budget').get(kind, kind)}'s run")
        one.add_argument("run")
        one.add_argument("out")
        one.add_argument("--allow-dirty", action="store_true",
                         help="name uncommitted changes in the caption instead of failing")
    tdc = sub.add_parser("tdc", help="the TDC's plot and its record's section from make tdc's runs")
    tdc.add_argument("run")
    tdc.add_argument("plot")
    tdc.add_argument("record", nargs="?")
    clean = sub.add_parser("clean", help="fail unless the checkout has no uncommitted changes")
    clean.add_argument("root")
    for parser in (ci, tdc, *[sub.choices[k] for k in ONE_RUN]):
        parser.add_argument("--commit", help="the runs' commit, when the checkout that made them has moved")
    args = ap.parse_args(argv)
    try:
        if args.kind == "ci":
            plots_ci(args.run, args.out, args.commit)
        elif args.kind in ONE_RUN:
            plot_one(args.kind, args.run, args.out, args.commit, args.allow_dirty)
        elif args.kind == "tdc":
            plot_tdc(args.run, args.plot, args.record, args.commit)
        elif git(args.root, "status", "--porcelain"):
            raise Failed(f"{Path(args.root).resolve()} has uncommitted changes; the plots name the commit, so "
                         "commit them first")
    except (Failed, subprocess.CalledProcessError) as error:
        print(f"run_plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
