import math
from bisect import bisect_left, bisect_right
from pathlib import Path

import numpy as np


class MeasureError(RuntimeError):
    """An input that can't be measured: no figure is given for it."""


def _finite(values, what):
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise MeasureError(f"{what}: not a set of numbers") from None
    if array.size and not np.all(np.isfinite(array)):
        raise MeasureError(f"{what}: a value is not finite")
    return array


# ---- TABLES

def read_table(path, needed=()):
    """ngspice's wrdata with one scale and vector names: {name: list of floats}. A name that
    appears twice keeps its first column (both hold the same vector)."""
    try:
        lines = Path(path).read_text().split("\n")
    except OSError as error:
        raise MeasureError(f"can't read {path}: {error}") from None
    names = lines[0].split()
    if not names:
        raise MeasureError(f"{path}: no header of vector names")
    if missing := [name for name in needed if name not in names]:
        raise MeasureError(f"{path}: no column {', '.join(missing)}")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        if not line.strip():
            continue
        try:
            row = [float(x) for x in line.split()]
        except ValueError:
            raise MeasureError(f"{path}, line {number}: not a row of numbers") from None
        if len(row) != len(names):
            raise MeasureError(f"{path}, line {number}: {len(row)} values for {len(names)} names")
        rows.append(row)
    if len(rows) < 2:
        raise MeasureError(f"{path}: {len(rows)} rows, too few for a waveform")
    _finite(rows, str(path))
    out = {}
    for k, name in enumerate(names):
        out.setdefault(name, [row[k] for row in rows])
    return out


# ---- EDGES

def crossings_at(t, v, level, rising=True):
    """Where v crosses level, as the index of the point before each crossing and its time by
    linear interpolation. v counts as high from level up, so rising and falling crossings
    alternate."""
    t = _finite(t, "time")
    v = _finite(v, "waveform")
    if t.ndim != 1 or t.shape != v.shape:
        raise MeasureError(f"time has {t.size} points and the waveform {v.size}")
    if t.size > 1 and np.any(np.diff(t) < 0):
        raise MeasureError("time runs backwards")
    if not math.isfinite(level):
        raise MeasureError(f"level {level} is not finite")
    high = v >= level
    index = np.nonzero((~high[:-1] & high[1:]) if rising else (high[:-1] & ~high[1:]))[0]
    a, b = v[index], v[index + 1]
    return index, t[index] + (level - a) * (t[index + 1] - t[index]) / (b - a)


def crossings(t, v, level, rising=True):
    return crossings_at(t, v, level, rising)[1]


def rising(t, v, level):
    return crossings(t, v, level, True).tolist()


def falling(t, v, level):
    return crossings(t, v, level, False).tolist()


def interp(t, v, x):
    lo, hi = 0, len(t) - 1
    while hi - lo > 1:
        mid = (lo + hi) // 2
        if t[mid] <= x:
            lo = mid
        else:
            hi = mid
    if t[hi] == t[lo]:
        return v[lo]
    return v[lo] + (v[hi] - v[lo]) * (x - t[lo]) / (t[hi] - t[lo])


def high_time(t, v, level, start, stop):
    """Time that v spends at or above level between start and stop."""
    total = 0.0
    for k in range(1, len(t)):
        a, b = max(t[k - 1], start), min(t[k], stop)
        if b <= a:
            continue
        va, vb = v[k - 1], v[k]
        if va >= level and vb >= level:
            total += b - a
        elif (va >= level) != (vb >= level):
            cross = t[k - 1] + (level - va) * (t[k] - t[k - 1]) / (vb - va)
            total += (min(cross, b) - a) if va >= level else (b - max(cross, a))
    return total


def mean_over(t, v, start, stop):
    """Time average of v between start and stop (trapezoids)."""
    if not stop > start:
        raise MeasureError(f"an empty window from {start} to {stop}")
    total = 0.0
    for k in range(1, len(t)):
        a, b = max(t[k - 1], start), min(t[k], stop)
        if b > a:
            total += (b - a) * 0.5 * (interp(t, v, a) + interp(t, v, b))
    return total / (stop - start)


# ---- PAIRS

def pair_errors(refs, divs, period):
    """e = t(div) - t(ref) at each reference edge, from the one div edge within half a period of
    it; None where there is none or more than one (a slip or a missing edge)."""
    _finite(refs, "ref edges")
    _finite(divs, "div edges")
    if any(b < a for a, b in zip(divs, divs[1:])):
        raise MeasureError("div edges out of order")
    errors = []
    for r in refs:
        # candidates from a window wider than the test below, which alone decides
        lo, hi = bisect_left(divs, r - period), bisect_right(divs, r + period)
        near = [d for d in divs[lo:hi] if abs(d - r) < period / 2]
        errors.append(near[0] - r if len(near) == 1 else None)
    return errors


# ---- TAIL

def judge_tail(errors, bits, tail, drift_max, density_tol):
    """Whether the last `tail` cycles have settled: e's drift (the mean of the last four less the
    mean of the first four) at most drift_max, and the TDC's bit density within 1/2 +- density_tol.
    Returns (settled, mean, drift, density), NaN figures when the tail is short or holds a slip."""
    last = errors[-tail:]
    if len(last) < tail or any(e is None for e in last):
        return False, float("nan"), float("nan"), float("nan")
    mean = sum(last) / tail
    drift = (sum(last[-4:]) - sum(last[:4])) / 4
    density = sum(bits[-tail:]) / tail
    return abs(drift) <= drift_max and abs(density - 0.5) <= density_tol + 1e-9, mean, drift, density


def settle_figures(errors, codes, bits, tau, tail, drift_max, density_tol, code_lo, code_hi):
    """The settling run's verdict from its e, code and TDC bit at each reference edge: settled,
    bounded (no slip in its second half, every tail e inside tau), the tail's codes inside
    [code_lo, code_hi], its bit density, locked (all four), and the tail's figures."""
    if not len(errors) == len(codes) == len(bits) or not codes:
        raise MeasureError(f"{len(errors)} errors, {len(codes)} codes and {len(bits)} bits: no tail to judge")
    settled, mean, drift, _ = judge_tail(errors, bits, tail, drift_max, density_tol)
    last = errors[-tail:]
    slips = sum(e is None for e in errors[len(errors) // 2:])
    good = [e for e in last if e is not None]
    tail_codes = codes[-tail:]
    out = {"settled": int(settled), "code_min": min(tail_codes), "code_max": max(tail_codes)}
    out["code_end_distance"] = min(out["code_min"], 1023 - out["code_max"])
    out["density"] = sum(bits[-tail:]) / tail
    out["codes_inside"] = int(code_lo <= out["code_min"] and out["code_max"] <= code_hi)
    out["density_ok"] = int(abs(out["density"] - 0.5) <= density_tol + 1e-9)
    out["bounded"] = int(slips == 0 and len(good) == tail and max(abs(e) for e in good) < tau)
    out["locked"] = int(out["bounded"] and settled and out["codes_inside"] and out["density_ok"])
    out["static_error_ps"] = abs(mean) * 1e12
    out["mean_ps"] = mean * 1e12
    out["tail_drift_ps"] = drift * 1e12
    # settle time: the first cycle after which |e - mean| stays within 5 ps
    within = [e is not None and abs(e - mean) < 5e-12 for e in errors]
    out["settle_cycles"] = next((n for n in range(len(within)) if all(within[n:])), len(within))
    out["final_code"] = round(sum(tail_codes) / tail)
    return out


# ---- SPUR

def spur_dbc(t, phase, start, stop, fref, periods, samples=64):
    """The reference spur (dBc, one sideband) from the ring's phase in cycles over `periods`
    reference periods from start to stop: the phase's line through its ends taken out, its
    amplitude at fref by a DFT of `samples` points a period, half of it in radians."""
    if not (start < stop and t[0] <= start and stop <= t[-1]):
        raise MeasureError(f"the window {start} to {stop} is not inside the run")
    count = samples * periods
    times = [start + (stop - start) * s / count for s in range(count)]
    values = _finite([interp(t, phase, x) for x in times], "phase").tolist()
    n = len(values)
    slope = (values[-1] - values[0]) / (times[-1] - times[0])
    values = [v - slope * (x - times[0]) for v, x in zip(values, times)]
    re_ = sum(v * math.cos(2 * math.pi * fref * (x - start)) for v, x in zip(values, times)) * 2 / n
    im_ = sum(v * math.sin(2 * math.pi * fref * (x - start)) for v, x in zip(values, times)) * 2 / n
    amplitude_rad = 2 * math.pi * math.hypot(re_, im_)
    return 20 * math.log10(max(amplitude_rad / 2, 1e-12))


# ---- AGREEMENT

def agree_pct(model_e, run_e, initial=None):
    """The largest difference of e over the cycles given (two lists of one length), in per cent
    of the initial error (the compared run's first e if None)."""
    if not run_e or len(model_e) != len(run_e):
        raise MeasureError(f"agree: {len(model_e)} model cycles against {len(run_e)} of the compared run")
    if any(a is None for a in model_e) or any(b is None for b in run_e):
        raise MeasureError("agree: a cycle slip in the model or the compared run; e is not comparable")
    _finite(list(model_e) + list(run_e), "agree: e")
    start = run_e[0] if initial is None else initial
    if start == 0 or not math.isfinite(start):
        raise MeasureError(f"agree: an initial error of {start} gives no percentage")
    return 100 * max(abs(a - b) for a, b in zip(model_e, run_e)) / abs(start)


# ---- STATISTICS

def three_sigma(values):
    """Mean, sample sigma and |mean| + 3 sigma of a set of at least two values."""
    values = _finite(values, "statistics")
    if values.ndim != 1 or values.size < 2:
        raise MeasureError(f"statistics of {values.size} values: at least two are needed")
    mean, sigma = float(np.mean(values)), float(np.std(values, ddof=1))
    return mean, sigma, abs(mean) + 3 * sigma
