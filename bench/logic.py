#!/usr/bin/env python3
"""InuDriftLock: bench `logic`, the logic's self-checking bench (command bench, no corners).

Builds idl_ctrl with its C++ loop model from source (`make logic-bench`: Verilator, two compile
jobs) and runs it: every case starts from reset and runs a fixed count of reference cycles
(tb/idl_ctrl_bench.cpp says what each checks). Prints each case's line, then the figures
`failures`, `calfail_flagged` and `cpu_seconds` (this process and its children, user + system).
Exits non-zero, printing no figure, when the build fails, the run crashes or does not reach
its end, or a figure line is missing or unparsed.
"""
import re
from runcost import cpu_seconds
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BIN = ROOT / "build" / "logic" / "Vidl_ctrl"
END = "logic bench: end of cases reached"




def fail(msg):
    print(f"logic bench: FAILED: {msg}", flush=True)
    sys.exit(1)


def main():
    b = subprocess.run(["make", "-C", str(ROOT), "logic-bench"], capture_output=True, text=True)
    if b.returncode != 0 or not BIN.exists():
        sys.stdout.write(b.stdout[-3000:] + b.stderr[-3000:])
        fail("the build (make logic-bench) failed")
    r = subprocess.run([str(BIN)], capture_output=True, text=True, cwd=ROOT)
    out = r.stdout
    figures = {}
    for line in out.splitlines():
        m = re.fullmatch(r"(\w+) = (-?\d+)", line.strip())
        if m:
            figures[m.group(1)] = int(m.group(2))
        else:
            print(line)
    if r.returncode != 0:
        sys.stdout.write(r.stderr[-3000:])
        fail(f"the bench exited with code {r.returncode}")
    if END not in out:
        fail("the run did not reach its end")
    for name in ("failures", "calfail_flagged"):
        if name not in figures:
            fail(f"no figure {name} in the run's output")
    print(f"failures = {figures['failures']}")
    print(f"calfail_flagged = {figures['calfail_flagged']}")
    print(f"cpu_seconds = {cpu_seconds():.1f}", flush=True)


if __name__ == "__main__":
    main()
