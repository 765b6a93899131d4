import math
import sys
import unittest
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "bench"))
sys.path.insert(0, str(ROOT / "model"))
import idl_loopmodel  # noqa: E402
import idl_model  # noqa: E402
import measure  # noqa: E402
from measure import MeasureError  # noqa: E402

CASES = ROOT / "tests" / "cases"
T = idl_model.T
PS = 1e-12


def square(period, high, stop, step, vdd=0.7, delay=0.0, edge=20e-12):
    """A clock as a simulator writes it: high for `high` from delay + k period, linear edges."""
    t = np.arange(0.0, stop, step)
    phase = np.mod(t - delay, period)
    v = np.clip(phase / edge, 0, 1) - np.clip((phase - high) / edge, 0, 1)
    return t, vdd * v


# ---- TABLES

class Tables(unittest.TestCase):
    def test_table_read_by_name(self):
        data = measure.read_table(CASES / "table_good.dat")
        self.assertEqual(list(data), ["time", "v(ref)", "v(div)"])
        self.assertEqual(data["v(div)"], [0.7, 0.5, 0.1, 0.0])
        self.assertEqual(data["time"][-1], 3e-12)

    def test_garbled_tables_fail(self):
        for name in ("table_empty.dat", "table_header_only.dat", "table_nan.dat", "table_truncated.dat",
                     "table_text.dat", "no_such_table.dat"):
            with self.subTest(name=name), self.assertRaises(MeasureError):
                measure.read_table(CASES / name)

    def test_missing_column_fails(self):
        with self.assertRaises(MeasureError):
            measure.read_table(CASES / "table_good.dat", ("time", "v(code)"))
        with self.assertRaises(MeasureError):
            idl_loopmodel.read_edges(CASES / "loop_no_code.dat", 0.7)

    def test_model_edges_and_codes(self):
        edges = idl_loopmodel.read_edges(CASES / "loop_edges.dat", 0.7)
        for got, want in zip(edges["refs"], (1.6875e-9, 5.75e-9)):
            self.assertAlmostEqual(got, want, delta=1e-18)
        for got, want in zip(edges["divs"], (2.8125e-9, 6.25e-9)):
            self.assertAlmostEqual(got, want, delta=1e-18)
        self.assertEqual(len(edges["refs"]), 2)
        self.assertEqual(edges["codes"], [500, 502])
        self.assertEqual(edges["sats"], [False, True])
        errors = idl_loopmodel.errors(edges)
        self.assertAlmostEqual(errors[0], 1.125e-9, delta=1e-18)
        self.assertAlmostEqual(errors[1], 0.5e-9, delta=1e-18)


# ---- EDGES

class Edges(unittest.TestCase):
    def test_rising_and_falling_interpolated(self):
        t = [0.0, 1.0, 2.0, 3.0, 4.0]
        v = [0.0, 0.2, 0.8, 0.8, 0.0]
        self.assertEqual(measure.rising(t, v, 0.35), [1.25])
        self.assertEqual(measure.falling(t, v, 0.4), [3.5])

    def test_swapped_edges_are_not_confused(self):
        t = [0.0, 1.0, 2.0]
        self.assertEqual(measure.rising(t, [0.7, 0.0, 0.0], 0.35), [])
        self.assertEqual(measure.falling(t, [0.0, 0.7, 0.7], 0.35), [])
        self.assertEqual(measure.falling(t, [0.7, 0.0, 0.0], 0.35), [0.5])

    def test_clock_edges_and_high_time(self):
        t, v = square(4e-9, 1.5e-9, 20e-9, 5e-12, delay=1e-9)
        up, down = measure.rising(t, v, 0.35), measure.falling(t, v, 0.35)
        self.assertEqual(len(up), 5)
        self.assertEqual(len(down), 5)
        for k, (a, b) in enumerate(zip(up, down)):
            self.assertAlmostEqual(a, 1e-9 + 10e-12 + 4e-9 * k, delta=1e-15)
            self.assertAlmostEqual(b - a, 1.5e-9, delta=1e-15)
        self.assertAlmostEqual(measure.high_time(t, v, 0.35, up[1], up[3]), 3e-9, delta=1e-15)
        self.assertAlmostEqual(measure.mean_over(t, v, up[1], up[3]), 0.7 * 1.5 / 4, delta=1e-6)

    def test_edges_alternate_at_a_touch(self):
        # a sample exactly at the level counts as high, so a touch is one rise and one fall
        t = [0.0, 1.0, 2.0, 3.0, 4.0]
        v = [0.0, 0.5, 0.0, 0.5, 1.0]
        self.assertEqual(measure.rising(t, v, 0.5), [1.0, 3.0])
        self.assertEqual(measure.falling(t, v, 0.5), [1.0])

    def test_garbled_waveforms_fail(self):
        t = [0.0, 1.0, 2.0]
        for bad_t, bad_v in (([0.0, 1.0], [0.0, 1.0, 0.0]), (t, [0.0, float("nan"), 1.0]),
                             ([0.0, 2.0, 1.0], [0.0, 1.0, 0.0]), (t, [0.0, None, 1.0])):
            with self.subTest(t=bad_t, v=bad_v), self.assertRaises(MeasureError):
                measure.rising(bad_t, bad_v, 0.5)
        with self.assertRaises(MeasureError):
            measure.mean_over(t, [0.0, 1.0, 0.0], 1.0, 1.0)


class BenchEdges(unittest.TestCase):
    def test_benches_find_the_same_edges(self):
        import channels
        import idl_budget
        import offset
        import tdc
        import tune
        t, v = square(4e-9, 1.5e-9, 12e-9, 5e-12, delay=1e-9)
        up, down = measure.rising(t, v, 0.35), measure.falling(t, v, 0.35)
        self.assertEqual(len(up), 3)
        for name, find in (("tune", tune._crossings), ("tdc", tdc.crossings), ("channels", channels.crossings),
                           ("jitter budget", idl_budget._crossings)):
            with self.subTest(name):
                self.assertEqual(list(find(t, v, 0.35, True)), up)
                self.assertEqual(list(find(t, v, 0.35, False)), down)
        self.assertEqual(list(offset.crossings(t, v, 0.35)), up)


# ---- PAIRS

class Pairs(unittest.TestCase):
    refs = [T / 2 + k * T for k in range(6)]

    def test_div_late_and_early(self):
        late = measure.pair_errors(self.refs, [r + 10 * PS for r in self.refs], T)
        early = measure.pair_errors(self.refs, [r - 10 * PS for r in self.refs], T)
        for a, b in zip(late, early):
            self.assertAlmostEqual(a, 10 * PS, delta=1e-18)
            self.assertAlmostEqual(b, -10 * PS, delta=1e-18)

    def test_missing_div_edge(self):
        divs = [r + 5 * PS for k, r in enumerate(self.refs) if k != 2]
        errors = measure.pair_errors(self.refs, divs, T)
        self.assertIsNone(errors[2])
        self.assertEqual(sum(e is None for e in errors), 1)

    def test_slip_gives_none(self):
        # two div edges in one reference cycle: the ring gained a divided cycle
        divs = sorted([r + 5 * PS for r in self.refs] + [self.refs[3] + 0.4 * T])
        errors = measure.pair_errors(self.refs, divs, T)
        self.assertIsNone(errors[3])
        self.assertEqual(sum(e is None for e in errors), 1)

    def test_div_beyond_half_a_cycle_pairs_with_the_next_ref(self):
        errors = measure.pair_errors(self.refs[:2], [self.refs[0] + 0.6 * T], T)
        self.assertIsNone(errors[0])
        self.assertAlmostEqual(errors[1], -0.4 * T, delta=1e-18)

    def test_garbled_edges_fail(self):
        with self.assertRaises(MeasureError):
            measure.pair_errors(self.refs, [self.refs[1], self.refs[0]], T)
        with self.assertRaises(MeasureError):
            measure.pair_errors([float("nan")], self.refs, T)
        with self.assertRaises(MeasureError):
            measure.pair_errors([None], self.refs, T)


# ---- TAIL

TAIL, DRIFT, DENSITY = idl_model.TAIL, idl_model.DRIFT_MAX, idl_model.DENSITY_TOL


def judge(errors, bits):
    return measure.judge_tail(errors, bits, TAIL, DRIFT, DENSITY)


class Tail(unittest.TestCase):
    bits = [n % 2 for n in range(40)]

    def test_settled_tail(self):
        errors = [30 * PS * 0.7 ** n + 1.5 * PS for n in range(40)]
        settled, mean, drift, density = judge(errors, self.bits)
        self.assertTrue(settled)
        self.assertAlmostEqual(mean, 1.5 * PS, delta=0.01 * PS)
        self.assertAlmostEqual(density, 0.5)

    def test_drifting_tail_both_signs(self):
        for sign in (1, -1):
            errors = [sign * 0.2 * PS * n for n in range(40)]
            settled, _, drift, _ = judge(errors, self.bits)
            self.assertFalse(settled)
            self.assertAlmostEqual(drift, sign * 2.4 * PS, delta=1e-18)

    def test_drift_at_the_limit(self):
        just_in = [DRIFT / 12 * n * 0.999 for n in range(40)]
        just_out = [DRIFT / 12 * n * 1.01 for n in range(40)]
        self.assertTrue(judge(just_in, self.bits)[0])
        self.assertFalse(judge(just_out, self.bits)[0])

    def test_density_off(self):
        errors = [1 * PS] * 40
        nine = [0] * 24 + [1] * 9 + [0] * 7     # 9 of 16: 1/2 + 1/16, inside
        ten = [0] * 24 + [1] * 10 + [0] * 6     # 10 of 16, outside
        six = [0] * 24 + [1] * 6 + [0] * 10     # 6 of 16, outside below
        self.assertTrue(judge(errors, nine)[0])
        self.assertFalse(judge(errors, ten)[0])
        self.assertFalse(judge(errors, six)[0])
        self.assertAlmostEqual(judge(errors, ten)[3], 0.625)

    def test_slip_or_short_tail_is_not_settled(self):
        errors = [1 * PS] * 40
        errors[35] = None
        settled, mean, _, _ = judge(errors, self.bits)
        self.assertFalse(settled)
        self.assertTrue(math.isnan(mean))
        self.assertFalse(judge([1 * PS] * (TAIL - 1), self.bits[:TAIL - 1])[0])

    def test_settle_figures_locked(self):
        errors = [20 * PS] * 10 + [1 * PS] * 30
        codes = [400] * 24 + [500, 501] * 8
        out = figures(errors, codes, self.bits)
        self.assertEqual((out["settled"], out["bounded"], out["codes_inside"], out["density_ok"], out["locked"]),
                         (1, 1, 1, 1, 1))
        self.assertEqual((out["code_min"], out["code_max"], out["final_code"]), (500, 501, 500))
        self.assertEqual(out["code_end_distance"], 500)
        self.assertEqual(out["settle_cycles"], 10)
        self.assertAlmostEqual(out["static_error_ps"], 1.0)

    def test_settle_figures_unlocked(self):
        base_e, base_c = [1 * PS] * 40, [500] * 40
        cases = {
            "codes at the low end": (base_e, [10] * 40, "codes_inside"),
            "codes at the high end": (base_e, [1010] * 40, "codes_inside"),
            "e beyond tau": ([-45 * PS] * 40, base_c, "bounded"),
            "a slip before the tail": (base_e[:22] + [None] + base_e[23:], base_c, "bounded"),
        }
        for what, (errors, codes, flag) in cases.items():
            with self.subTest(what):
                out = figures(errors, codes, self.bits)
                self.assertEqual(out[flag], 0)
                self.assertEqual(out["locked"], 0)

    def test_settle_figures_garbled(self):
        with self.assertRaises(MeasureError):
            figures([1 * PS] * 40, [500] * 39, self.bits)
        with self.assertRaises(MeasureError):
            figures([], [], [])


def figures(errors, codes, bits):
    return measure.settle_figures(errors, codes, bits, 40 * PS, TAIL, DRIFT, DENSITY, idl_model.CODE_LO,
                                  idl_model.CODE_HI)


# ---- SPUR

FREF = idl_model.FREF
FV = 5e9


def ring_phase(beta, harmonic=1, offset=0.3, stop=20 * T, step=2 * PS):
    """The ring's phase in cycles with a phase modulation of beta rad at harmonic x fref."""
    t = np.arange(0.0, stop, step)
    return t.tolist(), (FV * t + beta / (2 * math.pi) * np.sin(2 * math.pi * harmonic * FREF * t + offset)).tolist()


def spur(t, phase):
    return measure.spur_dbc(t, phase, 2 * T, 17 * T, FREF, 15)


class Spur(unittest.TestCase):
    def test_known_modulation(self):
        for beta in (0.01, 0.002):
            t, phase = ring_phase(beta)
            self.assertAlmostEqual(spur(t, phase), 20 * math.log10(beta / 2), delta=0.1)

    def test_twice_the_amplitude_is_6_db(self):
        small, large = spur(*ring_phase(0.004)), spur(*ring_phase(0.008))
        self.assertAlmostEqual(large - small, 20 * math.log10(2), delta=0.1)

    def test_phase_of_the_tone_does_not_matter(self):
        levels = [spur(*ring_phase(0.01, offset=x)) for x in (0.0, 1.0, 2.5)]
        self.assertLess(max(levels) - min(levels), 0.1)

    def test_other_tones_are_not_the_spur(self):
        self.assertLess(spur(*ring_phase(0.01, harmonic=2)), 20 * math.log10(0.005) - 30)
        self.assertLess(spur(*ring_phase(0.0)), -150)

    def test_garbled_phase_fails(self):
        t, phase = ring_phase(0.01)
        phase[len(phase) // 2] = float("nan")
        with self.assertRaises(MeasureError):
            spur(t, phase)
        t, phase = ring_phase(0.01, stop=10 * T)
        with self.assertRaises(MeasureError):
            spur(t, phase)


# ---- AGREEMENT

class Agreement(unittest.TestCase):
    run_e = [20 * PS, 15 * PS, 10 * PS, 5 * PS]
    model_e = [21 * PS, 15 * PS, 7 * PS, 6 * PS]

    def test_identical_runs_agree(self):
        self.assertEqual(measure.agree_pct(self.run_e, list(self.run_e)), 0.0)

    def test_known_difference(self):
        self.assertAlmostEqual(measure.agree_pct(self.model_e, self.run_e), 15.0, places=9)
        self.assertAlmostEqual(measure.agree_pct(self.model_e, self.run_e, 30 * PS), 10.0, places=9)
        self.assertAlmostEqual(measure.agree_pct(self.model_e, self.run_e, -30 * PS), 10.0, places=9)

    def test_swapped_arguments(self):
        # the second list is the run, whose first e is the initial error
        self.assertAlmostEqual(measure.agree_pct(self.run_e, self.model_e), 100 * 3 / 21, places=9)

    def test_garbled_runs_fail(self):
        for model, run, initial in ((self.model_e[:3], self.run_e, None), (self.model_e, [], None),
                                    (self.model_e, self.run_e[:2] + [None] + self.run_e[3:], None),
                                    (self.model_e[:1] + [float("nan")] + self.model_e[2:], self.run_e, None),
                                    (self.model_e, self.run_e, 0.0), ([0.0] * 4, [0.0] * 4, None)):
            with self.subTest(model=model, run=run, initial=initial), self.assertRaises(MeasureError):
                measure.agree_pct(model, run, initial)


# ---- STATISTICS

class Statistics(unittest.TestCase):
    def test_three_sigma(self):
        for sign in (1, -1):
            mean, sigma, three = measure.three_sigma([sign * x for x in (1.0, 2.0, 3.0, 4.0, 5.0)])
            self.assertAlmostEqual(mean, 3.0 * sign)
            self.assertAlmostEqual(sigma, math.sqrt(2.5))
            self.assertAlmostEqual(three, 3.0 + 3 * math.sqrt(2.5))

    def test_too_few_or_garbled_values_fail(self):
        for values in ([], [1.0], [1.0, float("nan"), 2.0], [1.0, None], [[1.0, 2.0], [3.0, 4.0]]):
            with self.subTest(values=values), self.assertRaises(MeasureError):
                measure.three_sigma(values)


if __name__ == "__main__":
    unittest.main()
