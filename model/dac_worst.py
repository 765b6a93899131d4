#!/usr/bin/env python3
"""The loop's static error and idle tones with the worst mismatch seed's DAC step at the lock point
(InuDriftLock: architecture and budgets, Budgets, the DAC's DNL row).

    python3 model/dac_worst.py RUN_FOLDER [--record FILE]

RUN_FOLDER holds a sign-off run's bench folders (spec/match/CORNER and spec/loop/CORNER, each with
its command.log). At each corner the loop's design (bp, g, Ki, tau) comes from the loop bench's
figures and the worst seed's DNL at each major transition from the match bench's. The loop's
equations (model/idl_equations.py) run with the code's integral part into a DAC whose step at
transition 2^k - 1 to 2^k is 1 + DNL LSB, the ring needing the current halfway up that step, so
that the code dithers across it. Each case prints the tail's mean e (the static error), its peak
to peak, the code's span, and the largest tone of e's spectrum as a sideband of the output (dBc),
against the same run with an ideal step. This is the model, with the seed's measured steps.
"""

import argparse
import math
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import idl_equations as eq  # noqa: E402

CYCLES = 16384          # reference cycles a case
TAIL = 8192             # the last cycles, over which the figures are read
FRACTION_BITS = 6       # the integral filter's fraction bits
MAJOR = range(1, 10)    # transitions 2^k - 1 to 2^k
NRATIO = {"tt": 20, "ss": 24, "ff": 16}


class Stop(Exception):
    pass


def figures(path):
    """Every 'name = number' line of a bench's log; a missing log fails."""
    if not path.is_file():
        raise Stop(f"{path} is missing")
    found = {}
    for line in path.read_text(errors="replace").splitlines():
        m = re.fullmatch(r"\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+|nan|inf)\s*", line)
        if m:
            found[m.group(1)] = float(m.group(2))
    return found


def need(found, name, where):
    if name not in found or not math.isfinite(found[name]):
        raise Stop(f"{where}: no figure {name}")
    return found[name]


def dac_with_step(k, dnl):
    """DAC current in LSB against code: ideal, except the step into code 2^k, which is 1 + dnl."""
    codes = np.arange(1024, dtype=float)
    return codes + dnl * (codes >= 2 ** k)


def run_loop(bp, g, ki, tau, dac, target, code0, cycles=CYCLES):
    """The loop's equations with a first-order delta-sigma bit and a code quantised to the filter's
    fraction; the DAC read at the code's integral part. Returns (e, integral codes)."""
    e, code, acc = 0.0, float(code0), 0.0
    quantum = 2.0 ** -FRACTION_BITS
    errors, codes = np.empty(cycles), np.empty(cycles, dtype=int)
    for n in range(cycles):
        whole = int(math.floor(code))
        if not 0 <= whole <= 1023:
            raise Stop(f"the code left the DAC's range at cycle {n} ({code:.2f})")
        x = max(-1.0, min(1.0, e / tau))
        acc += x
        bit = 1 if acc > 0 else 0
        acc -= 2 * bit - 1
        e = e - bp * e - g * (dac[whole] - target)
        code = round((code + ki * (2 * bit - 1)) / quantum) * quantum
        errors[n], codes[n] = e, whole
    return errors, codes


def largest_tone(errors, fv):
    """The largest line of e's spectrum (Hann window, DC and the bin beside it left out): its
    frequency (Hz) and its level as a sideband of the output, 20 log10(2 pi fv A / 2) dBc."""
    n = len(errors)
    window = np.hanning(n)
    spectrum = np.abs(np.fft.rfft((errors - errors.mean()) * window)) * 2 / window.sum()
    spectrum[:2] = 0.0
    i = int(np.argmax(spectrum))
    amplitude = spectrum[i] / (2 if 2 * i == n else 1)    # the Nyquist bin has no mirror
    level = 20 * math.log10(max(math.pi * fv * amplitude, 1e-12))
    return i * eq.FREF / n, level


def case(design, dac, target, code0, fv):
    errors, codes = run_loop(design["bp"], design["g"], design["ki"], design["tau"], dac, target, code0)
    tail, tail_codes = errors[-TAIL:], codes[-TAIL:]
    freq, level = largest_tone(tail, fv)
    return {"mean_ps": tail.mean() * 1e12, "pp_ps": np.ptp(tail) * 1e12,
            "codes": (int(tail_codes.min()), int(tail_codes.max())), "tone_hz": freq, "tone_dbc": level}


def design_of(loop, where):
    fv = NRATIO[where] * eq.FREF
    kc = need(loop, "kc_mhz_per_ua", where) * 1e12
    ilsb = need(loop, "dac_lsb_na", where) * 1e-9
    return {"bp": need(loop, "bp", where), "g": eq.g(kc, ilsb, fv), "ki": 2.0 ** need(loop, "ki_log2", where),
            "tau": need(loop, "tau_ps", where) * 1e-12, "fv": fv}


def corner_rows(folder, corner):
    loop = figures(folder / "spec" / "loop" / corner / "command.log")
    match = figures(folder / "spec" / "match" / corner / "command.log")
    design = design_of(loop, corner)
    seed = int(need(match, "dac_worst_seed", corner))
    rows = []
    for k in MAJOR:
        dnl = need(match, f"dac_worst_dnl_k{k}_lsb", corner)
        target = 2 ** k - 1 + (1 + dnl) / 2
        ideal = case(design, dac_with_step(k, 0.0), 2 ** k - 0.5, 2 ** k, design["fv"])
        worst = case(design, dac_with_step(k, dnl), target, 2 ** k, design["fv"])
        rows.append((corner, seed, k, dnl, ideal, worst))
    return design, rows


def table(rows):
    lines = ["| corner | seed | transition | DNL (LSB) | static error, ideal / seed (ps) | e peak to peak, "
             "ideal / seed (ps) | codes (seed) | largest tone, ideal / seed |",
             "|---|---|---|---|---|---|---|---|"]
    for corner, seed, k, dnl, ideal, worst in rows:
        lines.append(f"| {corner} | {seed} | {2 ** k - 1} to {2 ** k} | {dnl:+.2f} | {ideal['mean_ps']:+.2f} / "
                     f"{worst['mean_ps']:+.2f} | {ideal['pp_ps']:.2f} / {worst['pp_ps']:.2f} | "
                     f"{worst['codes'][0]} to {worst['codes'][1]} | {ideal['tone_dbc']:.1f} dBc at "
                     f"{ideal['tone_hz'] / 1e6:.2f} MHz / {worst['tone_dbc']:.1f} dBc at {worst['tone_hz'] / 1e6:.2f} MHz |")
    return "\n".join(lines)


def main(argv):
    parser = argparse.ArgumentParser()
    parser.add_argument("folder", type=Path)
    parser.add_argument("--corners", default="tt,ss,ff")
    args = parser.parse_args(argv)
    rows = []
    for corner in args.corners.split(","):
        design, found = corner_rows(args.folder, corner)
        print(f"# {corner}: bp {design['bp']:.4f}, g {design['g'] * 1e12:.4f} ps, Ki {design['ki']:g}, "
              f"tau {design['tau'] * 1e12:.2f} ps (loop bench's figures)")
        rows += found
    print(table(rows))
    worst = max(rows, key=lambda r: abs(r[5]["mean_ps"]))
    print(f"worst_static_error_ps = {abs(worst[5]['mean_ps']):.3f}")
    print(f"worst_tone_dbc = {max(r[5]['tone_dbc'] for r in rows):.2f}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except Stop as stop:
        sys.stderr.write(f"dac_worst: {stop}\n")
        sys.exit(1)
