#!/usr/bin/env python3
"""InuDriftLock: bench `reset`, the logic from reset in Icarus (command bench, no corners).

Builds tb/idl_ctrl_reset_tb.sv with the logic's sources (`make reset-bench`: iverilog -g2012)
and runs it for a fixed count of reference cycles. Prints `unknown_bits` (output bits of
idl_ctrl that were ever x or z after reset) and `cpu_seconds` (this process and its children,
user + system). Exits non-zero, printing no figure, when the build fails, the run crashes or
does not reach its end, or the figure is missing.
"""
import re
from runcost import cpu_seconds
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
VVP = ROOT / "build" / "reset" / "idl_ctrl_reset_tb.vvp"
END = "reset test: end reached"




def fail(msg):
    print(f"reset bench: FAILED: {msg}", flush=True)
    sys.exit(1)


def main():
    b = subprocess.run(["make", "-C", str(ROOT), "reset-bench"], capture_output=True, text=True)
    if b.returncode != 0 or not VVP.exists():
        sys.stdout.write(b.stdout[-3000:] + b.stderr[-3000:])
        fail("the build (make reset-bench) failed")
    r = subprocess.run(["vvp", "-n", str(VVP)], capture_output=True, text=True, cwd=ROOT)
    out = r.stdout
    n = None
    for line in out.splitlines():
        m = re.fullmatch(r"unknown_bits = (\d+)", line.strip())
        if m:
            n = int(m.group(1))
        else:
            print(line)
    if r.returncode != 0:
        sys.stdout.write(r.stderr[-3000:])
        fail(f"vvp exited with code {r.returncode}")
    if END not in out:
        fail("the run did not reach its end")
    if n is None:
        fail("no figure unknown_bits in the run's output")
    print(f"unknown_bits = {n}")
    print(f"cpu_seconds = {cpu_seconds():.1f}", flush=True)


if __name__ == "__main__":
    main()
