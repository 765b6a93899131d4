import math
import sys
import unittest
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "bench"))
import match  # noqa: E402
import offset  # noqa: E402
import tdc  # noqa: E402

PS = 1e-12
TAU = 40 * PS


# ---- TDC FIT

def tdc_rows(q, s0, s1, zero, pfd_zero=0.0, tau=TAU, points=(-0.6, -0.2, 0.2, 0.6)):
    """Cycles of a TDC whose charge per cycle is q + s0 (e - zero) with bit 0 and -q + s1 (e - zero)
    with bit 1, both bits at each e, and a PFD whose UP less DN is e - pfd_zero."""
    rows = []
    for x in points:
        e = x * tau
        for bit, dv in ((0, q + s0 * (e - zero)), (1, -q + s1 * (e - zero))):
            rows.append({"e": e, "bit": bit, "dv": dv, "tau": tau,
                         "w_up": 30 * PS + 0.5 * (e - pfd_zero), "w_dn": 30 * PS - 0.5 * (e - pfd_zero)})
    return rows


class TdcFit(unittest.TestCase):
    def test_known_gain_and_zero(self):
        q = 10e-3
        for zero in (3 * PS, -3 * PS):
            fit = tdc.transfer(tdc_rows(q, q / TAU, q / TAU, zero, pfd_zero=-zero), TAU)
            self.assertAlmostEqual(fit["zero"] / PS, zero / PS, places=6)
            self.assertAlmostEqual(fit["gain"] * TAU, 0.5, places=6)
            self.assertAlmostEqual(fit["pfd_zero"] / PS, -zero / PS, places=6)
            self.assertAlmostEqual(fit["tau"] / PS, 40.0, places=9)

    def test_half_the_charge_doubles_the_gain(self):
        slope = 10e-3 / TAU
        wide = tdc.transfer(tdc_rows(10e-3, slope, slope, 0.0), TAU)
        narrow = tdc.transfer(tdc_rows(5e-3, slope, slope, 0.0), TAU)
        self.assertAlmostEqual(narrow["gain"] / wide["gain"], 2.0, places=6)

    def test_unequal_slopes(self):
        # At the zero each bit's charge is +-q, and the density's slope is (s0 + s1) / (4 q). The fit
        # takes the slope by a central difference over +-1 ps, which is (h (s0 - s1) / 2q)^2 off.
        q, s0, s1, zero = 8e-3, 1.5e8, 3e8, 2 * PS
        fit = tdc.transfer(tdc_rows(q, s0, s1, zero), TAU)
        self.assertAlmostEqual(fit["zero"] / PS, zero / PS, places=6)
        self.assertAlmostEqual(fit["gain"] / ((s0 + s1) / (4 * q)), 1.0, delta=2e-4)

    def test_one_bit_only_fails(self):
        rows = [r for r in tdc_rows(10e-3, 2.5e8, 2.5e8, 0.0) if r["bit"] == 0]
        with self.assertRaises(tdc.Failed):
            tdc.transfer(rows, TAU)

    def test_charges_of_the_wrong_sign_fail(self):
        with self.assertRaises(tdc.Failed):
            tdc.transfer(tdc_rows(-10e-3, 2.5e8, 2.5e8, 0.0), TAU)

    def test_garbled_cycle_fails(self):
        for key in ("e", "dv"):
            rows = tdc_rows(10e-3, 2.5e8, 2.5e8, 0.0)
            rows[3][key] = float("nan")
            with self.subTest(key=key), self.assertRaises(tdc.Failed):
                tdc.transfer(rows, TAU)


# ---- OFFSET

class OffsetStatistics(unittest.TestCase):
    def test_seed_statistics(self):
        offs = np.array([1.0, 2.0, 3.0, 4.0, 5.0]) * PS
        pz = np.array([-1.0, 0.0, -1.0, 0.0, -1.0]) * PS
        tdc_zero, pfd_zero, delta = offset.seed_statistics(offs, pz)
        self.assertAlmostEqual(tdc_zero[2] / PS, 3 + 3 * math.sqrt(2.5))
        self.assertAlmostEqual(pfd_zero[0] / PS, -0.6)
        self.assertAlmostEqual(pfd_zero[2] / PS, 0.6 + 3 * math.sqrt(0.3))
        # Delta is the TDC's zero less the PFD's, seed by seed
        self.assertAlmostEqual(delta[0] / PS, 3.6)
        self.assertAlmostEqual(delta[1] / PS, float(np.std(offs - pz, ddof=1)) / PS)
        swapped = offset.seed_statistics(pz, offs)[2]
        self.assertAlmostEqual(swapped[0] / PS, -3.6)
        self.assertAlmostEqual(swapped[2], delta[2])

    def test_unequal_seed_counts_fail(self):
        with self.assertRaises(offset.Stop):
            offset.seed_statistics([1.0, 2.0, 3.0], [1.0, 2.0])


# ---- MATCH

def dac(step_at=None, extra=0.0, i0=1e-3, lsb=100e-9):
    """{code: current} of a DAC with every step one LSB but the one at 2^step_at, which is 1 + extra."""
    return {c: i0 + lsb * (c + (extra if step_at is not None and c >= 2 ** step_at else 0.0)) for c in match.CODES}


class MatchFigures(unittest.TestCase):
    def test_spread_and_mean_shift(self):
        self.assertAlmostEqual(match.spread_pct([9.0, 10.0, 11.0], 10.0), 30.0)
        self.assertAlmostEqual(match.mean_shift_pct([10.0, 11.0, 12.0], 10.0), 10.0)
        self.assertAlmostEqual(match.mean_shift_pct([8.0, 9.0, 10.0], 10.0), -10.0)
        self.assertAlmostEqual(match.abs_mean_3sigma([-2.0, -1.0, 0.0]), 4.0)

    def test_spread_of_garbled_sets_fails(self):
        for values, nominal in (([10.0], 10.0), ([9.0, float("nan"), 11.0], 10.0), ([9.0, 11.0], 0.0),
                                ([9.0, 11.0], float("nan"))):
            with self.subTest(values=values, nominal=nominal), self.assertRaises((match.Stop, offset.Stop,
                                                                                  match.measure.MeasureError)):
                match.spread_pct(values, nominal)

    def test_dac_steps(self):
        span, lsb, dnl = match.dac_steps(dac())
        self.assertAlmostEqual(lsb / 100e-9, 1.0)
        self.assertTrue(all(abs(v) < 1e-9 for v in dnl.values()))
        for extra in (0.5, -1.5):
            _, lsb, dnl = match.dac_steps(dac(9, extra))
            self.assertAlmostEqual(dnl[9], (1 + extra) * 1023 / (1023 + extra) - 1, places=9)
            self.assertAlmostEqual(dnl[3], 1023 / (1023 + extra) - 1, places=9)

    def test_garbled_dac_fails(self):
        missing = dac()
        del missing[512]
        garbled = dac()
        garbled[255] = float("nan")
        flat = {c: 1e-3 for c in match.CODES}
        for current in (missing, garbled, flat):
            with self.assertRaises(match.Stop):
                match.dac_steps(current)

    def test_worst_dnl_in_both_orders(self):
        a = [0.1, -0.9, 0.2]
        b = [0.3, 0.2, -0.1]
        c = [0.0, 0.4, 0.1]
        for rows, seed in (([a, b, c], 0), ([b, c, a], 2), ([c, a, b], 1)):
            three, worst, row = match.worst_dnl(np.array(rows))
            self.assertAlmostEqual(worst, 0.9)
            self.assertEqual(row, seed)
            column = max(match.abs_mean_3sigma([r[j] for r in rows]) for j in range(3))
            self.assertAlmostEqual(three, column)
        three, _, _ = match.worst_dnl(np.array([a, b, c]))
        self.assertAlmostEqual(three, match.abs_mean_3sigma([-0.9, 0.2, 0.4]))
        swapped, _, _ = match.worst_dnl(np.array([a, b, c])[:, ::-1])
        self.assertAlmostEqual(swapped, three)

    def test_worst_dnl_of_one_seed_fails(self):
        with self.assertRaises(match.Stop):
            match.worst_dnl(np.array([[0.1, 0.2]]))

    def test_comparator_offset(self):
        self.assertAlmostEqual(match.offset_of((0.010, 0.012)), 0.011)
        self.assertAlmostEqual(match.offset_of((-0.012, -0.010)), -0.011)
        for bracket in ((0.012, 0.010), (0.0, 0.0), (match.RANGE - 0.0005, match.RANGE), (float("nan"), 0.01)):
            with self.subTest(bracket=bracket), self.assertRaises(match.Stop):
                match.offset_of(bracket)


if __name__ == "__main__":
    unittest.main()
