#!/usr/bin/env python3
"""Every row's figure with the wire loads as estimated (1x) and doubled (2x), side by side with its
margin to the specification's limit, from two sign-off runs (make wire2): doc/runs/wire2.md."""
import argparse
import csv
import datetime
import json
import re
import sys
import tomllib
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import run_plots  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
NUMBER = re.compile(r"[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?")


class Failed(Exception):
    pass


# ---- limits

def config_tables(config):
    """The parsed TOML of the configuration and of every file it includes, each once."""
    seen, todo = set(), [Path(config)]
    while todo:
        path = todo.pop()
        if path in seen:
            continue
        seen.add(path)
        if not path.is_file():
            raise Failed(f"{path}: no such configuration")
        data = tomllib.loads(path.read_text())
        includes = data.get("include", [])
        todo += [ROOT / p for p in ([includes] if isinstance(includes, str) else includes)]
        yield data


def limits(config):
    """{row: {min, max, stretch, unit}} of every [[spec]] and [[goal]] the configuration and its
    includes hold."""
    found = {}
    for data in config_tables(config):
        for spec in data.get("spec", []):
            found[spec["name"]] = {"min": spec.get("min"), "max": spec.get("max"),
                                   "stretch": bool(spec.get("stretch")), "unit": spec.get("unit", "")}
        for goal in data.get("goal", []):
            found[goal["figure"]] = {"min": goal.get("min"), "max": goal.get("max"), "stretch": False,
                                     "unit": "", "goal": True}
    if not found:
        raise Failed(f"{config}: no [[spec]] row")
    return found


def limit_text(bound):
    parts = []
    if bound["min"] is not None:
        parts.append(f">= {bound['min']:g}")
    if bound["max"] is not None:
        parts.append(f"<= {bound['max']:g}")
    return ", ".join(parts)


def margin(value, bound):
    """Distance to the nearer limit, positive when met."""
    sides = []
    if bound["min"] is not None:
        sides.append(value - bound["min"])
    if bound["max"] is not None:
        sides.append(bound["max"] - value)
    if not sides:
        raise Failed("a row with neither min nor max")
    return min(sides)


def worst(values, bound):
    """(value, margin) of the value nearest its limit, or furthest past it."""
    if not values:
        raise Failed("no value to judge")
    return min(((v, margin(v, bound)) for v in values), key=lambda pair: pair[1])


# ---- one run's figures

def read_values(run):
    """{(row, where): [values]} from a run's spec/values.csv, and {goal: value} from its report."""
    path = Path(run) / "spec" / "values.csv"
    if not path.is_file():
        raise Failed(f"{path} is missing")
    rows = {}
    with open(path, newline="") as fh:
        reader = csv.reader(fh)
        head = next(reader, None)
        if head is None or head[:3] != ["row", "where", "value"]:
            raise Failed(f"{path}: no header row,where,value")
        for line in reader:
            if len(line) < 3 or not NUMBER.fullmatch(line[2].strip()):
                raise Failed(f"{path}: unparsed line {','.join(line)!r}")
            rows.setdefault((line[0], line[1]), []).append(float(line[2]))
    if not rows:
        raise Failed(f"{path} holds no figure")
    report = Path(run) / "report.json"
    if not report.is_file():
        raise Failed(f"{report} is missing")
    goals = json.loads(report.read_text()).get("checks", {}).get("goals", {}).get("figures", {})
    for name, entry in goals.items():
        rows[(name, "goal")] = [float(entry["value"])]
    return rows


def inputs(run):
    """The cell files a run read, with their hashes."""
    found = json.loads((Path(run) / "report.json").read_text()).get("inputs") or {}
    if not found:
        raise Failed(f"{run}/report.json lists no inputs")
    return found


def inputs_line(one, two):
    """Whether the files that both runs read are the same, and which only one of them read."""
    both = sorted(set(one) & set(two))
    changed = [p for p in both if one[p] != two[p]]
    text = (f"Of the {len(both)} files both runs read (the hashes in their reports), "
            + (f"{len(changed)} differ: {', '.join(changed)}." if changed else "none differs."))
    for tag, mine, other in (("1x", one, two), ("2x", two, one)):
        only = sorted(set(mine) - set(other))
        if only:
            text += f" Only the {tag} run read {', '.join(only)}."
    return text


def cpu_seconds(run):
    """Summed cpu_seconds of the run's bench logs, and how many logs printed none."""
    total, missing = 0.0, 0
    for log in Path(run).rglob("command.log"):
        found = re.findall(r"(?m)^cpu_seconds\s*=\s*(\S+)\s*$", log.read_text(errors="replace"))
        if found:
            total += float(found[-1])
        else:
            missing += 1
    return total, missing


# ---- the comparison

def compare(one, two, bounds):
    """One line a row and place: both figures and margins, and the margin's change."""
    lines = []
    for key in list(one) + [k for k in two if k not in one]:
        row, where = key
        if row not in bounds:
            raise Failed(f"row {row} has no limit in the configuration")
        bound = bounds[row]
        entry = {"row": row, "where": where, "bound": bound}
        for tag, run in (("1x", one), ("2x", two)):
            if key in run:
                entry[tag] = worst(run[key], bound)
        lines.append(entry)
    return lines


def largest_loss(lines):
    """The line whose margin fell most as a share of its 1x margin, among binding rows met at 1x."""
    best = None
    for entry in lines:
        if entry["bound"]["stretch"] or "1x" not in entry or "2x" not in entry or entry["1x"][1] <= 0:
            continue
        share = (entry["1x"][1] - entry["2x"][1]) / entry["1x"][1]
        if best is None or share > best[0]:
            best = (share, entry)
    return best


def fmt(value):
    return f"{value:.4g}"


def status(entry):
    if "2x" not in entry:
        return "not measured at 2x"
    met = entry["2x"][1] >= 0
    word = "met" if met else "missed"
    return word + (" (stretch)" if entry["bound"]["stretch"] else "")


def table(lines):
    out = ["| row | where | limit | 1x | margin 1x | 2x | margin 2x | change | at 2x |",
           "|---|---|---|---|---|---|---|---|---|"]
    for e in lines:
        cells = [e["row"], e["where"], limit_text(e["bound"]) + (f" {e['bound']['unit']}" if e["bound"]["unit"] else "")]
        for tag in ("1x", "2x"):
            cells += [fmt(e[tag][0]), fmt(e[tag][1])] if tag in e else ["", ""]
        cells.append(fmt(e["2x"][1] - e["1x"][1]) if "1x" in e and "2x" in e else "")
        cells.append(status(e))
        out.append("| " + " | ".join(cells) + " |")
    return out


# ---- the record

def run_line(run, commit, start):
    cpu, missing = cpu_seconds(run)
    text = f"{run}, commit {commit}, started {run_plots.utc(start)}, {cpu:,.0f} s of bench CPU"
    return text + (f" ({missing} bench logs printed no cpu_seconds)" if missing else "")


def record(one_run, two_run, bounds, commits):
    one, two = read_values(one_run), read_values(two_run)
    lines = compare(one, two, bounds)
    missed = [e for e in lines if "2x" in e and e["2x"][1] < 0 and not e["bound"]["stretch"]]
    lost = [e for e in lines if "2x" not in e]
    best = largest_loss(lines)
    out = ["# Doubled wire loads", "",
           "Every local net of every block and of every deck a bench writes carries twice the corner's",
           "wire load in the variant wires = 2x of the sign-off configuration. We run every bench at every",
           "corner in it and set each row's figure beside the figure of a run with the wire loads as",
           "estimated. The margin is the distance to the nearer limit, positive when met, and where a row",
           "has several figures at one place (bandwidth and peaking at every channel and temperature end)",
           "the one nearest its limit is shown. Figures come from the schematic or the model as the row",
           "says (the specification's rows).", "",
           "## Runs", "",
           f"- 1x: {run_line(one_run, *commits[0])}.",
           f"- 2x: {run_line(two_run, *commits[1])}, `make wire2` "
           "(`signoff run signoff/inudriftlock.toml -D wires=2x --only spec,goals`).",
           f"- Written by bench/wire2.py on {datetime.datetime.now(datetime.timezone.utc):%Y-%m-%d %H:%M UTC}.", "",
           "## Summary", ""]
    if missed:
        out += ["- Missed at 2x: " + ", ".join(
            f"{e['row']} at {e['where']} ({fmt(e['2x'][0])}, margin {fmt(e['2x'][1])}"
            + (", missed at 1x too)" if "1x" in e and e["1x"][1] < 0 else ")") for e in missed) + "."]
    else:
        out += ["- Every binding row measured at 2x is met."]
    if lost:
        out += ["- Not measured at 2x: " + ", ".join(f"{e['row']} at {e['where']}" for e in lost) + "."]
    if best:
        share, e = best
        out += [f"- Largest margin loss: {e['row']} at {e['where']}, margin {fmt(e['1x'][1])} at 1x and "
                f"{fmt(e['2x'][1])} at 2x ({share * 100:.0f}% of it)."]
    out += ["- " + inputs_line(inputs(one_run), inputs(two_run))]
    out += ["", "## Every row", ""] + table(lines)
    return "\n".join(out) + "\n", missed, lost


BEGIN = "<!-- make wire2: written by bench/wire2.py from the runs it names -->"
END = "<!-- /make wire2 -->"


def replace_block(path, begin, end, block, create=False):
    """block (from its begin marker to its end marker) in place of the page's own; the rest of the
    page is kept. A page without exactly one pair of markers fails, unless it is missing and
    create is set."""
    path = Path(path)
    if create and not path.is_file():
        path.write_text(block)
        return
    page = path.read_text()
    if page.count(begin) != 1 or page.count(end) != 1:
        raise Failed(f"{path}: needs one pair of the markers {begin}")
    head, rest = page.split(begin, 1)
    path.write_text(head + block + rest.split(end + "\n", 1)[1])


def write_record(path, text):
    """The record's generated part goes between its markers; notes outside them are kept."""
    replace_block(path, BEGIN, END, f"{BEGIN}\n{text}{END}\n", create=True)


def main(argv):
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("one", help="a whole sign-off run with the wire loads as estimated")
    ap.add_argument("two", help="the run with -D wires=2x")
    ap.add_argument("--record", help="write the record here, else print it")
    ap.add_argument("--commit-one", help="the 1x run's commit, when its checkout has moved")
    ap.add_argument("--commit-two", help="the 2x run's commit, when its checkout has moved")
    ap.add_argument("--config", default=str(ROOT / "signoff" / "inudriftlock.toml"))
    args = ap.parse_args(argv)
    try:
        bounds = limits(args.config)
        commits = [run_plots.run_commit([args.one], args.commit_one),
                   run_plots.run_commit([args.two], args.commit_two)]
        text, missed, lost = record(args.one, args.two, bounds, commits)
        if args.record:
            write_record(args.record, text)
    except (Failed, run_plots.Failed, OSError, KeyError, ValueError) as err:
        print(f"wire2: FAILED: {err}")
        return 1
    if args.record:
        print(f"wire2: {args.record}")
    else:
        sys.stdout.write(text)
    print(f"wire2: {len(missed)} binding rows missed at 2x, {len(lost)} not measured at 2x")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
