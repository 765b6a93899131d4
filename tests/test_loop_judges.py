import math
import sys
import tempfile
import unittest
from pathlib import Path
from types import SimpleNamespace

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "bench"))
sys.path.insert(0, str(ROOT / "model"))
import idl_model  # noqa: E402

T, FREF = idl_model.T, idl_model.FREF
PS = 1e-12
VDD = 0.7
STEP = 10 * PS
EDGE = 20 * PS


def pulses(t, rises, widths):
    """Pulses of VDD with linear edges of EDGE, each rising at its time (the crossing half-way up)."""
    v = np.zeros_like(t)
    for r, w in zip(rises, widths):
        start = r - EDGE / 2
        v += np.clip((t - start) / EDGE, 0, 1) - np.clip((t - start - w) / EDGE, 0, 1)
    return VDD * v


def write_table(path, columns):
    names = list(columns)
    rows = np.column_stack([columns[name] for name in names])
    np.savetxt(path, rows, fmt="%.12e", header=" ".join(names), comments="")


def corner_in(folder):
    return SimpleNamespace(dir=Path(folder), vdd=VDD, nratio=20, fv=20 * FREF, name="test")


# ---- THE TRANSISTOR RUN

def transistor_run(folder, errors, pump=1, skip=None, current=-1e-3):
    """pll.dat of a run whose div edge is errors[k] after ref's k-th edge once the PFD is on, its
    UP pulses 20 ps longer than DN (pump 1) or shorter (pump -1), its ring at 5 GHz."""
    pen = idl_model.PRE_CYCLES * T
    stop = pen + idl_model.TRANS_CYCLES * T
    t = np.arange(0.0, stop + STEP / 2, STEP)
    refs = [T / 2 + k * T for k in range(int(stop / T))]
    after = [r for r in refs if r > pen]
    e = [errors[0]] * (len(refs) - len(after)) + list(errors[:len(after)])
    divs = [r + x for k, (r, x) in enumerate(zip(refs, e)) if k != skip]
    up = [(50 if pump > 0 else 30) * PS for _ in after]
    dn = [(30 if pump > 0 else 50) * PS for _ in after]
    clk = [k * 200 * PS + 50 * PS for k in range(int(stop / (200 * PS)))]
    write_table(Path(folder) / "pll.dat", {
        "time": t, "v(ref)": pulses(t, refs, [T / 2] * len(refs)), "v(div)": pulses(t, divs, [T / 2] * len(divs)),
        "v(clk_out)": pulses(t, clk, [100 * PS] * len(clk)), "v(xpll.vr)": np.full_like(t, 0.45),
        "v(xpll.up)": pulses(t, after, up), "v(xpll.dn)": pulses(t, after, dn), "i(VDD)": np.full_like(t, current)})


class TransistorRun(unittest.TestCase):
    shrinking = [20 * PS * 0.8 ** n for n in range(12)]

    def judge(self, **kwargs):
        with tempfile.TemporaryDirectory() as folder:
            transistor_run(folder, kwargs.pop("errors", self.shrinking), **kwargs)
            return idl_model.judge_trans(corner_in(folder), "pll")

    def test_right_count_and_sign(self):
        out = self.judge()
        self.assertEqual((out["count_right"], out["right_sign"]), (1, 1))
        self.assertEqual(len(out["refs"]), idl_model.TRANS_CYCLES)
        self.assertAlmostEqual(out["e_first_ps"], 20.0, delta=1e-6)
        self.assertAlmostEqual(out["e_last_ps"], 20.0 * 0.8 ** 9, delta=1e-6)
        self.assertAlmostEqual(out["up_minus_dn_ps"], 3 * 20.0, delta=1e-3)
        self.assertAlmostEqual(out["f_pre"] / 5e9, 1.0, delta=1e-9)
        self.assertAlmostEqual(out["vr_pre"], 0.45, delta=1e-12)
        self.assertAlmostEqual(out["power_mw"], 0.7, delta=1e-6)

    def test_power_scales_with_the_current(self):
        self.assertAlmostEqual(self.judge(current=-2e-3)["power_mw"], 1.4, delta=1e-6)

    def test_wrong_pump_sign(self):
        out = self.judge(pump=-1)
        self.assertLess(out["up_minus_dn_ps"], 0)
        self.assertEqual(out["right_sign"], 0)

    def test_div_early_needs_dn(self):
        early = [-x for x in self.shrinking]
        self.assertEqual(self.judge(errors=early)["right_sign"], 0)
        self.assertEqual(self.judge(errors=early, pump=-1)["right_sign"], 1)

    def test_growing_error(self):
        self.assertEqual(self.judge(errors=[20 * PS * 1.1 ** n for n in range(12)])["right_sign"], 0)

    def test_missing_div_edge_is_a_wrong_count(self):
        out = self.judge(skip=idl_model.PRE_CYCLES + 4)
        self.assertEqual(out["count_right"], 0)
        self.assertIsNone(out["errors"][4])


# ---- THE SETTLING RUN

CYCLES = 40


def settling_run(folder, errors, codes, bits, beta=0.0, up=31 * PS, dn=30 * PS):
    """settle.dat: ref at T/2 + k T, div errors[k] after it, the code's bits and the TDC's bit set
    10 ps after each ref edge, UP and DN pulses at each edge, and the behavioural ring's phase (in
    cycles) with a modulation of beta rad at fref."""
    t = np.arange(0.0, (CYCLES + 1) * T + STEP / 2, STEP)
    refs = [T / 2 + k * T for k in range(CYCLES)]
    columns = {"time": t, "v(ref)": pulses(t, refs, [T / 2] * CYCLES),
               "v(div)": pulses(t, [r + e for r, e in zip(refs, errors)], [T / 4] * CYCLES),
               "v(up)": pulses(t, refs, [up] * CYCLES), "v(dn)": pulses(t, refs, [dn] * CYCLES),
               "v(xvco.ph)": 1e-3 * t / T + beta / (2 * math.pi) * np.sin(2 * math.pi * FREF * t + 0.4)}

    def held(values):
        # a level from 10 ps after ref's edge k until 10 ps after the next
        v = np.zeros_like(t)
        for k, r in enumerate(refs):
            v[t >= r + 10 * PS] = VDD * values[k]
        v[t < refs[0] + 10 * PS] = VDD * values[0]
        return v

    for j in range(10):
        columns[f"v(d{j})"] = held([(c >> j) & 1 for c in codes])
    columns["v(tdc_bit)"] = held(bits)
    write_table(Path(folder) / "settle.dat", columns)


class SettlingRun(unittest.TestCase):
    errors = [15 * PS * 0.7 ** n + 1 * PS for n in range(CYCLES)]
    codes = [400 + n for n in range(CYCLES - 20)] + [500, 517] * 10
    bits = [n % 2 for n in range(CYCLES)]

    def judge(self, **kwargs):
        values = {"errors": self.errors, "codes": self.codes, "bits": self.bits}
        values.update(kwargs)
        with tempfile.TemporaryDirectory() as folder:
            settling_run(folder, **values)
            return idl_model.judge_settle(corner_in(folder), {"tau": 40 * PS})

    def test_locked_run(self):
        out = self.judge(beta=0.004)
        self.assertEqual((out["settled"], out["bounded"], out["codes_inside"], out["density_ok"], out["locked"]),
                         (1, 1, 1, 1, 1))
        self.assertEqual(out["cycles"], CYCLES - 1)
        self.assertEqual((out["code_min"], out["code_max"]), (500, 517))
        self.assertEqual(out["codes"][:3], [401, 402, 403])
        self.assertEqual(out["bits"][:4], [1, 0, 1, 0])
        self.assertAlmostEqual(out["static_error_ps"], 1.0, delta=0.01)
        self.assertAlmostEqual(out["delta_ps"], 1.0, delta=1e-3)
        self.assertAlmostEqual(out["spur_dbc"], 20 * math.log10(0.002), delta=0.1)

    def test_delta_sign(self):
        self.assertAlmostEqual(self.judge(up=30 * PS, dn=32 * PS)["delta_ps"], -2.0, delta=1e-3)

    def test_spur_doubles(self):
        small, large = self.judge(beta=0.004)["spur_dbc"], self.judge(beta=0.008)["spur_dbc"]
        self.assertAlmostEqual(large - small, 20 * math.log10(2), delta=0.1)

    def test_stuck_tdc_bit(self):
        out = self.judge(bits=[1] * CYCLES)
        self.assertAlmostEqual(out["density"], 1.0)
        self.assertEqual((out["density_ok"], out["settled"], out["locked"]), (0, 0, 0))

    def test_drifting_run(self):
        out = self.judge(errors=[1 * PS + 0.3 * PS * n for n in range(CYCLES)])
        self.assertEqual((out["settled"], out["locked"]), (0, 0))
        self.assertAlmostEqual(out["tail_drift_ps"], 3.6, delta=1e-3)

    def test_slipping_run(self):
        errors = list(self.errors)
        errors[30] = 0.6 * T            # div's edge in the next cycle: ref 30 has none, ref 31 two
        out = self.judge(errors=errors)
        self.assertEqual((out["bounded"], out["settled"], out["locked"]), (0, 0, 0))

    def test_garbled_run_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            settling_run(folder, self.errors, self.codes, self.bits)
            path = Path(folder) / "settle.dat"
            lines = path.read_text().split("\n")
            lines[len(lines) // 2] = " ".join(lines[len(lines) // 2].split()[:-1])
            path.write_text("\n".join(lines))
            with self.assertRaises(idl_model.measure.MeasureError):
                idl_model.judge_settle(corner_in(folder), {"tau": 40 * PS})


if __name__ == "__main__":
    unittest.main()
