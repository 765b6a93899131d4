"""InuDriftLock's model runs with the whole logic: benches `start`, `ramp` and `ramp10`
(python3 model/idl_model.py start | ramp | ramp10), on model/idl_loop_ctrl.cir.

Every run is a cold start: reset, the bring-up writes over the register bus (C0, N, KI, KP and
TWAIT while stopped, then CTRL = 0b1111), the band search, acquisition and lock, all in the logic
(rtl/idl_ctrl.sv in d_cosim). The model's bias is ideal (I0 is there from t = 0), so TWAIT is
written as 256 cycles, in place of the 16,384 that silicon's bias filters need.

  start    at the corner's temperature, N = 16, 20 and 24: the chosen band and start code, the
           cycles from the start to lock, and the shares that the search recorded for the
           boundaries within reach, read back over the bus, against the fitted ring's own.
  ramp     the ring's laws fitted at 0, 35, 70 and 105 C, the pump and the TDC at 0 and 105 C;
           N at the corner's channel; from lock at 0 C the die goes to 105 C and back in 100 us
           with the hops live. Case C3 of the second review of the plan: two more runs start from
           codes near the ends of the code (band and code held by the overrides at a lock point
           inside the search's band +-2, then released), one heating from 0 to 105 C and one
           cooling from 105 to 0 C at the ramp's rate (the leg that carries the placed code to its
           end of the code); a run is made where the fitted law carries its code across a hop
           threshold, and the bench fails when its hop is missing. Prints slips, max_error_ps (the largest |e|
           at the detector over every ramp, hops included), the hops up and down, and whether lol
           or the out-of-range flag rose.
  ramp10   the same ramp in 10 us, from the search's own start (stretch rows, printed only).

e is the VCO model's phase output (model/idl_vco.va, eph) read at each ref edge: the divided
clock's edge less the reference's, unwrapped, so a slip is a step of one reference period.
"""

import math
import re
from pathlib import Path

import idl_loopmodel as lm
import measure  # bench/measure.py
from runcost import cpu_seconds  # bench/runcost.py

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "model" / "idl_loop_ctrl.cir"
CTRL_LIB = ROOT / "build" / "cosim_ctrl" / "idl_ctrl_cosim.so"
FREF, T = lm.FREF, lm.T
T_PS = T * 1e12

RAMP_TEMPS = (0.0, 35.0, 70.0, 105.0)
TCOARSE = 500e-12          # the largest step while pen is low (the search); near 20 ps while high
TWAIT = 256                # reference cycles: the model's ideal bias needs no start wait
WEXP = 13                  # the count window 2^13 = 8,192 cycles (the reset value)
RESET_CYCLES = 4
FIRST_WRITE = 80           # after the share table's 64 cycles of reset writes
# The search: 19 counts of W + 32 cycles, its arithmetic under 1,000 (rtl/idl_band_search.sv);
# the placement and each ramp start only after lock has held, checked in every run.
SEARCH_CYCLES = 19 * (2 ** WEXP + 32) + 1000
SETTLE = 8000              # cycles after the search before anything else is done
LOCKED = 1024              # cycles of lock held before a segment begins
HOLD = 3000                # cycles of constant temperature after a ramp, inside its window
PLACE = 6000               # cycles with the band held while the loop locks at a code near an end

# register addresses (doc/interfaces.md, Register map)
CTRL, N_REG, KI, KP, OVR, BAND_OVR, DAC_OVR = 0x00, 0x01, 0x02, 0x03, 0x04, 0x05, 0x06
C0, STATUS, BSEL, CSTART, TWAIT_REG = 0x08, 0x09, 0x0C, 0x0D, 0x60
Q_DN, Q_UP = 0x20, 0x40
RUN_ALL = 0b1111           # run with hop, gear and rate on
STOP_BITS = {"lol": 1, "out_of_range": 7}


class RampStop(Exception):
    pass


say, figure = lm.say, lm.figure


# --------------------------------------------------------------------------------------- bus

class Bus:
    """The register bus as a d_source file: rst_n, we, address and data, one write a cycle, each
    set at ref's falling edge (kT) and taken at the logic's ref edge ((k + 3/4) T, a quarter
    period after ref's rising edge: the deck's note on the logic's ref clock)."""

    def __init__(self):
        self.events = []       # (cycle, we, address, data)

    def write(self, cycle, address, data):
        self.events.append((cycle, 1, address, data))
        self.events.append((cycle + 1, 0, address, data))

    def point(self, cycle, address):
        """Sets the address for a read; the data is read READ_AFTER cycles later."""
        self.events.append((cycle, 0, address, 0))

    def text(self):
        cycles = [c for c, *_ in self.events]
        if len(set(cycles)) != len(cycles) or cycles != sorted(cycles):
            raise RampStop(f"the bus's events must fall on distinct cycles in order: {cycles}")
        rows = [self._row(0.0, 1, 0, 0, 0), self._row(0.25 * T, 0, 0, 0, 0), self._row((RESET_CYCLES + 1) * T, 1, 0, 0, 0)]
        if cycles and cycles[0] <= RESET_CYCLES + 1:
            raise RampStop("a bus event inside the reset")
        rows += [self._row(c * T, 1, we, a, d) for c, we, a, d in self.events]
        return "\n".join(rows) + "\n"

    @staticmethod
    def _row(t, rstn, we, address, data):
        if not (0 <= address < 256 and 0 <= data < 65536):
            raise RampStop(f"bus word out of range: address {address}, data {data}")
        bits = [rstn, we] + [(address >> j) & 1 for j in range(7, -1, -1)] + [(data >> j) & 1 for j in range(15, -1, -1)]
        return f"{t:.6e} " + " ".join(f"{b}s" for b in bits)


READ_AFTER = 6


def bring_up(bus, c0, n, k, kp):
    """C0, N, KI, KP and TWAIT while stopped, then CTRL; returns the cycle of CTRL's write."""
    cycle = FIRST_WRITE
    for address, data in ((C0, c0), (N_REG, n), (KI, 64 >> k), (KP, kp), (TWAIT_REG, TWAIT)):
        bus.write(cycle, address, data)
        cycle += 2
    bus.write(cycle, CTRL, RUN_ALL)
    return cycle


# --------------------------------------------------------------------------------------- runs

def check_built():
    """The deck's two built parts: the VCO model and the logic's d_cosim library (not the
    integral filter's, which the model bench's decks load)."""
    lm.check_vco()
    if not CTRL_LIB.is_file():
        raise RampStop(f"the logic's d_cosim library {CTRL_LIB} is missing: run `make cosim-ctrl`")


def temp_pwl(points):
    """Vtemp's PWL from [(cycle, degrees C)]."""
    return "Vtemp temp 0 pwl(" + " ".join(f"{c * T:.6e} {v:g}" for c, v in points) + ")"


def run_deck(workdir, name, params, temps, bus):
    """Writes the deck with its .param lines, temperature and bus set, runs it and returns its
    rows (one a reference cycle); fails unless it reached its end."""
    text = DECK.read_text()
    for key, value in params.items():
        text, count = re.subn(rf"(?m)^\.param {key} = .*$", f".param {key} = {value:.10g}", text)
        if count != 1:
            raise RampStop(f"the deck has no single `.param {key} = ...` line")
    text, count = re.subn(r"(?m)^Vtemp temp 0 pwl\(.*\)$", temp_pwl(temps), text)
    if count != 1:
        raise RampStop("the deck has no single Vtemp line")
    text = (text.replace('"build/cosim_ctrl/', f'"{ROOT}/build/cosim_ctrl/')
                .replace(" build/osdi/", f" {ROOT}/build/osdi/")
                .replace('input_file="regs.txt"', f'input_file="{name}.bus"')
                .replace("wrdata ctrl.dat", f"wrdata {name}.dat")
                .replace("> ctrl.evt", f"> {name}.evt"))
    workdir.mkdir(parents=True, exist_ok=True)
    (workdir / f"{name}.bus").write_text(bus.text())
    (workdir / f"{name}.cir").write_text(text)
    lm.run_ngspice(workdir, name, params["ncyc"] * T)
    rows = read_rows(workdir / f"{name}.dat", workdir / f"{name}.evt")
    (workdir / f"{name}.dat").unlink()     # a waveform: read once, not kept
    (workdir / f"{name}.evt").unlink()
    return rows


COLUMNS = ("time", "v(eph)", "v(codev)", "v(bandv)", "v(pena)", "v(temp)")
EVENTS = ("lock", "lol", "calf") + tuple(f"rd{j}" for j in range(12, -1, -1))   # the deck's eprint, in order
MID = 0.35                 # V: half the deck's vdd, the logic level of pen


def read_events(path):
    """eprint's table of the digital nodes EVENTS: [(time, {node: 0 or 1})], one row an event
    time. Fails on a missing or garbled table, and on a value that is neither 0 nor 1."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise measure.MeasureError(f"{path}: {error}") from None
    try:
        head = lines.index("Time or Step")
    except ValueError:
        raise measure.MeasureError(f"{path}: no eprint table") from None
    if tuple(lines[head + 1:head + 1 + len(EVENTS)]) != EVENTS:
        raise measure.MeasureError(f"{path}: the table's nodes are not {' '.join(EVENTS)}")
    out = []
    for line in lines[head + 1 + len(EVENTS):]:
        if line.startswith("****"):
            break
        if not line.strip():
            continue
        words = line.split()
        if len(words) != 1 + len(EVENTS) or any(w[:1] not in "01" or len(w) != 2 for w in words[1:]):
            raise measure.MeasureError(f"{path}: can't read the event row {line!r}")
        try:
            t = float(words[0])
        except ValueError:
            raise measure.MeasureError(f"{path}: can't read the event row {line!r}") from None
        if out and t < out[-1][0]:
            raise measure.MeasureError(f"{path}: event times out of order at {t:g} s")
        out.append((t, {node: int(w[0]) for node, w in zip(EVENTS, words[1:])}))
    if not out or out[0][0] != 0.0:
        raise measure.MeasureError(f"{path}: the events do not start at t = 0")
    return out


def read_rows(path, events_path):
    """The rows of one run, a reference cycle each: wrdata's analog columns at the ref edges, and
    the digital nodes' values at each row's time (the last event at or before it)."""
    data = measure.read_table(path, COLUMNS)
    events = read_events(events_path)
    sampled = {node: [] for node in EVENTS}
    j = 0
    for t in data["time"]:
        while j + 1 < len(events) and events[j + 1][0] <= t:
            j += 1
        for node in EVENTS:
            sampled[node].append(events[j][1][node])
    rd = [sum(sampled[f"rd{b}"][k] << b for b in range(13)) for k in range(len(data["time"]))]
    return {"cycle": [round(t / T - 0.5) for t in data["time"]], "e": data["v(eph)"],
            "code": data["v(codev)"], "band": data["v(bandv)"], "temp": data["v(temp)"],
            "lock": [bool(v) for v in sampled["lock"]], "lol": [bool(v) for v in sampled["lol"]],
            "cal_fail": [bool(v) for v in sampled["calf"]], "pen": [v > MID for v in data["v(pena)"]],
            "rd": rd}


# --------------------------------------------------------------------------------------- measurements

def slips(e_ps, period_ps):
    """Cycle slips in an unwrapped phase error: the number of times e moves into another period,
    floor((e + P/2)/P) changing between samples (a slip and its return count two)."""
    if period_ps <= 0:
        raise measure.MeasureError(f"period {period_ps} is not positive")
    if len(e_ps) < 2:
        raise measure.MeasureError("fewer than two samples of e")
    slots = [math.floor((e + period_ps / 2) / period_ps) for e in e_ps]
    return sum(abs(b - a) for a, b in zip(slots, slots[1:]))


def hops(bands):
    """Band hops (up: the band code rises, a slower ring; down: it falls) in a sampled band code.
    A sample caught between two bands rounds to one of them; a change of more than one band
    between samples is no hop of the logic's and fails."""
    if len(bands) < 2:
        raise measure.MeasureError("fewer than two samples of the band")
    codes = [round(b) for b in bands]
    up = down = 0
    for k, (a, b) in enumerate(zip(codes, codes[1:])):
        if abs(b - a) > 1:
            raise measure.MeasureError(f"the band moves from {a} to {b} in one cycle (sample {k})")
        up += b > a
        down += b < a
    return up, down


def first_high(flags, cycles, after):
    """The first cycle at or after `after` where the flag is high, or None."""
    for c, f in zip(cycles, flags):
        if c >= after and f:
            return c
    return None


def at_cycle(rows, key, cycle):
    try:
        return rows[key][rows["cycle"].index(cycle)]
    except ValueError:
        raise RampStop(f"no row at cycle {cycle}") from None


def window(rows, key, start, end):
    return [v for c, v in zip(rows["cycle"], rows[key]) if start <= c <= end]


# --------------------------------------------------------------------------------------- fits

def fit_rings(corner, temps):
    headers = {t: lm.header_at(corner, t) for t in temps}
    rings = {t: lm.fit_ring(corner, t, headers[t]) for t in temps}
    return headers, rings


def vr_mid(ring):
    return ring["law"]["v1"] * ((ring["i0"] + 512 * ring["ilsb"]) / lm.IREF) ** ring["law"]["beta"]


def interp(temps, values, t):
    """Piecewise linear in temperature through (temps, values), as the deck and the VCO model."""
    if t <= temps[0]:
        return values[0]
    for (ta, va), (tb, vb) in zip(zip(temps, values), zip(temps[1:], values[1:])):
        if t <= tb:
            return va + (t - ta) / (tb - ta) * (vb - va)
    return values[-1]


class Fitted:
    """The fitted ring (laws, I0 and the DAC's step) at one to four temperatures and the pump and
    TDC at up to two, as the deck's parameters and as the law of the code at lock."""

    def __init__(self, rings, blocks, kp, k):
        self.temps = sorted(rings)
        self.rings, self.blocks, self.kp, self.k = rings, blocks, kp, k
        self.btemps = sorted(blocks)

    def law_at(self, t):
        return {key: interp(self.temps, [self.rings[x]["law"][key] for x in self.temps], t)
                for key in ("r0", "r1", "r2", "al0", "al1", "v1", "beta")}

    def i0(self, t):
        return interp(self.temps, [self.rings[x]["i0"] for x in self.temps], t)

    def ilsb(self, t):
        return interp(self.temps, [self.rings[x]["ilsb"] for x in self.temps], t)

    def ip(self, t):
        return interp(self.btemps, [self.blocks[x]["ips"][self.kp] for x in self.btemps], t)

    def q0(self, t):
        return interp(self.btemps, [self.blocks[x]["q0_kp1"] * self.blocks[x]["dc"][self.kp] / self.blocks[x]["dc"][1]
                                    for x in self.btemps], t)

    def current(self, band, f, t):
        law = self.law_at(t)
        al = law["al0"] + law["al1"] * band
        return lm.IREF * (f * (law["r0"] + law["r1"] * band + law["r2"] * band ** 2)) ** (1 / al)

    def code(self, band, fv, t):
        """The integral code at lock in a band (the DAC's current with I0 and the pump's steady
        charge making the ring's current for fv)."""
        return (self.current(band, fv, t) - self.i0(t) - self.q0(t) * FREF) / self.ilsb(t)

    def shares(self, band, t, c0):
        """The fitted ring's own shares of boundary `band` (2^-16 units), as the search measures
        them: q_dn at cB = 896 in the slower band, q_up at cA = 128 in the faster one."""
        law = self.law_at(t)
        i_b = self.i0(t) + 896 * self.ilsb(t)
        i_dn = self.current(band, lm.freq(law, band + 1, i_b), t)
        i_a = self.i0(t) + 128 * self.ilsb(t)
        i_up = self.current(band + 1, lm.freq(law, band, i_a), t)
        return 65536 * (i_b - i_dn) / i_b, 65536 * (i_up - i_a) / i_a

    def c0(self):
        """C0 = I0/Ilsb, the mean over the fitted temperatures."""
        return round(sum(self.rings[t]["i0"] / self.rings[t]["ilsb"] for t in self.temps) / len(self.temps))

    def params(self, n, ncyc):
        """The deck's .param values."""
        temps = list(self.temps) + [self.temps[-1] + 1e3 * (j + 1) for j in range(4 - len(self.temps))]
        rings = [self.rings[t] for t in self.temps]
        rings += [rings[-1]] * (4 - len(rings))
        out = {"nn": n, "ncyc": ncyc, "tcoarse": TCOARSE, "iref": lm.IREF, "duty": 8 / n,
               "ipa": self.ip(0.0), "ipb": self.ip(105.0), "q0a": self.q0(0.0), "q0b": self.q0(105.0),
               "tau": sum(self.blocks[t]["tau"] for t in self.btemps) / len(self.btemps),
               "zero0": interp(self.btemps, [self.blocks[t]["zero"] for t in self.btemps], 0.0),
               "zero1": interp(self.btemps, [self.blocks[t]["zero"] for t in self.btemps], 105.0)}
        for letter, t, ring in zip("abcd", temps, rings):
            out[f"t{letter}"] = t
            out[f"i0{letter}"] = ring["i0"]
            out[f"ilsb{letter}"] = ring["ilsb"]
            for key in ("r0", "r1", "r2", "al0", "al1", "v1", "beta"):
                out[f"{key}{letter}"] = ring["law"][key]
        return out


def fit_all(corner, ring_temps, block_temps, n):
    """The ring at ring_temps, the pump and TDC at block_temps, and the channel's kp and Ki as
    the model bench designs them (bp nearest its target, the largest Ki with zeta >= 1)."""
    headers, rings = fit_rings(corner, ring_temps)
    if missing := [t for t in block_temps if t not in rings]:
        raise RampStop(f"the pump and TDC are fitted only where the ring is ({missing} C are not)")
    blocks = lm.fit_blocks(corner, headers, {t: vr_mid(rings[t]) for t in block_temps}, temps=block_temps)
    design = lm.design_channel(n, {t: rings[t] for t in block_temps}, blocks)
    live = [d for d in design.values() if "unreachable" not in d]
    if not live:
        raise RampStop(f"N = {n}: " + "; ".join(d["unreachable"] for d in design.values()))
    return Fitted(rings, blocks, live[0]["kp"], live[0]["k"]), design


# --------------------------------------------------------------------------------------- plans

READ_SPACING = 8           # cycles between two reads (a share reads three edges after its address)
MARGIN = 30                # codes: a placed start stays this far inside the hop thresholds
LOW, HIGH = 51, 972        # the hop thresholds (rtl/idl_integral.sv)


def search_start(c_run):
    """The search begins on the edge after CTRL's write, or when TWAIT is over."""
    return max(c_run + 1, RESET_CYCLES + 1 + TWAIT)


def place(fit, fv, t, end, bands):
    """Of `bands`, the one whose code at lock at temperature t is nearest the `end` of the code
    ('bottom' or 'top') while MARGIN inside that end's hop threshold, and that code; None if none
    locks there."""
    codes = {b: fit.code(b, fv, t) for b in bands}
    if end == "bottom":
        near = {b: c for b, c in codes.items() if LOW + MARGIN <= c <= 1023}
        pick = min(near, key=near.get) if near else None
    else:
        near = {b: c for b, c in codes.items() if 0 <= c <= HIGH - MARGIN}
        pick = max(near, key=near.get) if near else None
    return None if pick is None else (pick, round(codes[pick]))


def hold_at(bus, cycle, band, code):
    """Band and code held at a placed start (OVR = 3, code first so that the ring never runs at
    the new band with the old code); returns the cycle of the OVR write."""
    bus.write(cycle, DAC_OVR, code)
    bus.write(cycle + 2, BAND_OVR, band)
    bus.write(cycle + 4, OVR, 0b011)
    return cycle + 4


def placed(bus, temps, plan, cycle, name, band, code, ends, half):
    """Band and code held from `cycle` for PLACE cycles, then released, then the ramp's one leg
    from ends[0] to ends[1] over half cycles (the leg that carries the placed code across its
    threshold) and HOLD more; returns the cycle after it."""
    held = hold_at(bus, cycle, band, code)
    bus.write(held + PLACE, OVR, 0)
    first = held + PLACE + 2
    temps += [(first, ends[0]), (first + half, ends[1])]
    plan.append((name, first, first + half + HOLD))
    return first + half + HOLD


def nearest_period(e_ps):
    """The whole reference periods in e (ps): the search's free run leaves e many periods off."""
    return T_PS * round(e_ps / T_PS)


def segment(rows, name, first, last):
    """Slips, the largest |e|, the hops and whether lol rose in the cycles first..last, e taken
    from the whole period nearest the segment's first e."""
    e = window(rows, "e", first, last)
    if len(e) < 2:
        raise RampStop(f"{name}: no rows in cycles {first} to {last}")
    shift = nearest_period(e[0])
    e = [x - shift for x in e]
    up, down = hops(window(rows, "band", first, last))
    held = window(rows, "lock", first - LOCKED, first)
    return {"name": name, "first": first, "last": last, "slips": slips(e, T_PS), "max_error_ps": max(abs(x) for x in e),
            "up": up, "down": down, "lock_at_start": len(held) > LOCKED and all(held),
            "lol": any(window(rows, "lol", first, last))}


# --------------------------------------------------------------------------------------- start

START_CHANNELS = (16, 20, 24)


def start(corner):
    """Bench `start`: a cold start at N = 16, 20 and 24 at the corner's temperature."""
    started = cpu_seconds()
    check_built()
    t = corner.temp
    headers, rings = fit_rings(corner, [t])
    blocks = lm.fit_blocks(corner, headers, {t: vr_mid(rings[t])}, temps=[t])
    say(f"fits: {cpu_seconds() - started:.0f} s of CPU")
    for n in START_CHANNELS:
        design = lm.design_channel(n, {t: rings[t]}, blocks)[t]
        if "unreachable" in design:
            raise RampStop(f"N = {n}: {design['unreachable']}")
        fit = Fitted(rings, blocks, design["kp"], design["k"])
        fv = n * FREF
        bus = Bus()
        c_run = bring_up(bus, fit.c0(), n, fit.k, fit.kp)
        s0 = search_start(c_run)
        read0 = s0 + SEARCH_CYCLES + SETTLE
        reads = [STATUS, BSEL, CSTART, N_REG, KP] + [Q_DN + b for b in range(31)] + [Q_UP + b for b in range(31)]
        for j, address in enumerate(reads):
            bus.point(read0 + j * READ_SPACING, address)
        ncyc = read0 + len(reads) * READ_SPACING + 10
        t0 = cpu_seconds()
        rows = run_deck(corner.dir / "start", f"start_n{n}", fit.params(n, ncyc), [(0, t)], bus)
        cpu = cpu_seconds() - t0
        got = {a: round(at_cycle(rows, "rd", read0 + j * READ_SPACING + READ_AFTER)) for j, a in enumerate(reads)}
        acq = first_high(rows["pen"], rows["cycle"], s0)
        lock = first_high(rows["lock"], rows["cycle"], s0)
        if lock is None or not at_cycle(rows, "lock", read0):
            raise RampStop(f"N = {n}: not locked by cycle {read0} (lock first rose at {lock})")
        if got[N_REG] != n or got[KP] != fit.kp:
            raise RampStop(f"N = {n}: read back N {got[N_REG]} and KP {got[KP]}, written {n} and {fit.kp}")
        if any(window(rows, "cal_fail", s0, ncyc)) or any(window(rows, "lol", s0, ncyc)):
            raise RampStop(f"N = {n}: cal_fail or lol rose in the cold start")
        band, code = got[BSEL], got[CSTART]
        say(f"N {n} at {t:g} C: kp {fit.kp}, Ki 2^-{fit.k}, C0 {fit.c0()} written; the search chose band {band} "
            f"(the fitted ring's nearest at mid code: {design['band']}) and start code {code} (the law's code at "
            f"lock there: {fit.code(band, fv, t):.1f}); pen rose {acq - c_run} cycles after CTRL's write, lock "
            f"{lock - c_run} ({lock - acq} after pen); STATUS {got[STATUS]:#04x}; {cpu:.0f} s of CPU for "
            f"{ncyc} cycles")
        worst = 0.0
        for b in range(max(band - 2, 0), min(band + 2, 31)):
            own_dn, own_up = fit.shares(b, t, fit.c0())
            rec_dn, rec_up = got[Q_DN + b], got[Q_UP + b]
            err = max(abs(rec_dn / own_dn - 1), abs(rec_up / own_up - 1)) * 100
            worst = max(worst, err)
            say(f"N {n}: boundary {b} ({b} to {b + 1}): recorded Q_DN {rec_dn} Q_UP {rec_up}, the fitted ring's "
                f"own {own_dn:.0f} {own_up:.0f} ({(rec_dn / own_dn - 1) * 100:+.2f}%, {(rec_up / own_up - 1) * 100:+.2f}%)")
        figure("band", band)
        figure("start_code", code)
        figure("lock_cycles", lock - c_run)
        figure("share_error_pct", worst)
    figure("cpu_seconds", cpu_seconds() - started)


# --------------------------------------------------------------------------------------- ramps

def ramp_run(corner, name, ramp_cycles, c3):
    """A cold start at 0 C, then the ramp 0 to 105 C and back over ramp_cycles, and with c3 the two
    placed runs of case C3; prints the figures and returns the segments."""
    started = cpu_seconds()
    check_built()
    n = corner.nratio
    fv = n * FREF
    fit, design = fit_all(corner, RAMP_TEMPS, (0.0, 105.0), n)
    say(f"fits: {cpu_seconds() - started:.0f} s of CPU; N {n}, kp {fit.kp}, Ki 2^-{fit.k}, C0 {fit.c0()}")
    bus = Bus()
    c_run = bring_up(bus, fit.c0(), n, fit.k, fit.kp)
    s0 = search_start(c_run)
    r0 = s0 + SEARCH_CYCLES + SETTLE
    half = ramp_cycles // 2
    for j, address in enumerate((STATUS, BSEL, CSTART)):
        bus.point(r0 - 40 + j * READ_SPACING, address)
    temps = [(0, 0.0), (r0, 0.0), (r0 + half, 105.0), (r0 + 2 * half, 0.0)]
    plan = [("ramp", r0, r0 + 2 * half + HOLD)]
    cycle = r0 + 2 * half + HOLD
    due = []
    if c3:
        # The search measures the boundaries of its band +-2 alone, so a placed start stays inside
        # those bands (a start outside them hops on the table's reset shares). A run is due where
        # the law carries the placed code across its threshold: its hop is then required.
        if "band" not in design[0.0]:
            raise RampStop(f"case C3: N = {n} at 0 C: {design[0.0]['unreachable']}")
        band0 = design[0.0]["band"]
        reach = [b for b in range(band0 - 2, band0 + 3) if 0 <= b <= 31]
        drift = fit.code(band0, fv, 105.0) - fit.code(band0, fv, 0.0)
        runs = (("C3 A", (0.0, 105.0), "bottom" if drift < 0 else "top"),
                ("C3 B", (105.0, 0.0), "top" if drift < 0 else "bottom"))
        for label, ends, end in runs:
            spot = place(fit, fv, ends[0], end, reach)
            if spot is None:
                say(f"case C3, run {label[-1]}: no band of {reach[0]} to {reach[-1]} locks near the {end} of the code "
                    f"at {ends[0]:g} C: not made")
                continue
            b, c = spot
            moved = fit.code(b, fv, ends[1]) - fit.code(b, fv, ends[0])
            crosses = c + moved < LOW or c + moved > HIGH
            say(f"case C3, run {label[-1]}: placed at band {b}, code {c} at {ends[0]:g} C; the law moves that band's "
                f"code by {moved:+.0f} to {ends[1]:g} C, {'across' if crosses else 'short of'} the hop threshold"
                f"{'' if crosses else ': no hop is due, run not made'}")
            if not crosses:
                continue
            if temps[-1][1] != ends[0]:
                # the die taken to the run's start at the ramp's rate, with the loop live
                temps += [(cycle, temps[-1][1]), (cycle + half, ends[0])]
                plan.append((f"to {ends[0]:g} C", cycle, cycle + half + HOLD))
                cycle += half + HOLD
            due.append((label, "up" if moved < 0 else "down"))
            cycle = placed(bus, temps, plan, cycle, label, b, c, ends, half)
        if not due:
            raise RampStop(f"case C3: no placed run inside bands {reach[0]} to {reach[-1]} is carried across a hop "
                           f"threshold by the ramp at N = {n}")
    bus.point(cycle, STATUS)
    ncyc = cycle + READ_AFTER + 4
    t0 = cpu_seconds()
    rows = run_deck(corner.dir / name, name, fit.params(n, ncyc), temps, bus)
    say(f"{name}: {cpu_seconds() - t0:.0f} s of CPU for {ncyc} reference cycles")
    reads = {a: round(at_cycle(rows, "rd", r0 - 40 + j * READ_SPACING + READ_AFTER)) for j, a in enumerate((STATUS, BSEL, CSTART))}
    status = round(at_cycle(rows, "rd", cycle + READ_AFTER))
    lock = first_high(rows["lock"], rows["cycle"], s0)
    say(f"cold start at 0 C: band {reads[BSEL]}, start code {reads[CSTART]}, lock {lock - c_run if lock else None} "
        f"cycles after CTRL's write; STATUS before the ramp {reads[STATUS]:#04x}, at the end {status:#04x}")
    segments = [segment(rows, *p) for p in plan]
    for s in segments:
        if not s["lock_at_start"]:
            raise RampStop(f"{name}, {s['name']}: the loop had not held lock for the {LOCKED} cycles before cycle "
                           f"{s['first']}, where it begins")
        say(f"{name}, {s['name']} (cycles {s['first']} to {s['last']}): slips {s['slips']}, largest |e| "
            f"{s['max_error_ps']:.2f} ps, hops up {s['up']} down {s['down']} (up: a larger band code, a slower ring), "
            f"lol {'rose' if s['lol'] else 'low'}")
    write_csv(corner.dir / f"{name}.csv", rows, plan)
    figure("slips", sum(s["slips"] for s in segments))
    figure("max_error_ps", max(s["max_error_ps"] for s in segments))
    figure("hops_up", sum(s["up"] for s in segments))
    figure("hops_down", sum(s["down"] for s in segments))
    figure("lol", int(bool(status >> STOP_BITS["lol"] & 1) or any(window(rows, "lol", s0, ncyc))))
    figure("out_of_range", status >> STOP_BITS["out_of_range"] & 1)
    figure("cpu_seconds", cpu_seconds() - started)
    if c3 and reads[BSEL] != band0:
        raise RampStop(f"case C3: the search chose band {reads[BSEL]}, the placements assumed band {band0}")
    missing = [f"{label} (a hop {way})" for label, way in due
               if not next(s for s in segments if s["name"] == label)[way]]
    if missing:
        raise RampStop(f"case C3: no hop in " + ", ".join(missing))
    return segments


def write_csv(path, rows, plan):
    """Every tenth cycle of the judged segments: cycle, temperature, band, code, e (ps), for the plot."""
    lines = ["segment,cycle,temp_c,band,code,e_ps"]
    for name, first, last in plan:
        shift = None
        for c, tc, b, code, e in zip(rows["cycle"], rows["temp"], rows["band"], rows["code"], rows["e"]):
            if first <= c <= last:
                if shift is None:
                    shift = nearest_period(e)
                if (c - first) % 10 == 0:
                    lines.append(f"{name},{c},{tc:.3f},{b:.3f},{code:.2f},{e - shift:.3f}")
    Path(path).write_text("\n".join(lines) + "\n")


def ramp(corner):
    """Bench `ramp`: 0 to 105 C and back in 100 us, with case C3."""
    ramp_run(corner, "ramp", 25000, c3=True)


def ramp10(corner):
    """Bench `ramp10`: the same in 10 us (stretch rows)."""
    ramp_run(corner, "ramp10", 2500, c3=False)


BENCHES = {"start": start, "ramp": ramp, "ramp10": ramp10}
