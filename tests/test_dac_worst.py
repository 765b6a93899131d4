import math
import sys
import tempfile
import unittest
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))
import dac_worst  # noqa: E402

FV = 5e9
DESIGN = {"bp": 0.149, "g": 0.298e-12, "ki": 0.5, "tau": 38.3e-12, "fv": FV}


class LargestTone(unittest.TestCase):
    def test_mid_band_tone(self):
        n = np.arange(8192)
        errors = 1e-12 * np.cos(2 * math.pi * 0.25 * n)
        freq, level = dac_worst.largest_tone(errors, FV)
        self.assertAlmostEqual(freq, 62.5e6, delta=1e3)
        self.assertAlmostEqual(level, 20 * math.log10(math.pi * FV * 1e-12), delta=0.05)

    def test_nyquist_tone_not_doubled(self):
        errors = 2e-12 * np.cos(math.pi * np.arange(8192))
        freq, level = dac_worst.largest_tone(errors, FV)
        self.assertAlmostEqual(freq, 125e6, delta=1e3)
        self.assertAlmostEqual(level, 20 * math.log10(math.pi * FV * 2e-12), delta=0.05)

    def test_larger_of_two_tones_in_both_orders(self):
        n = np.arange(8192)
        for small, large in ((0.1, 0.3), (0.3, 0.1)):
            errors = 0.5e-12 * np.cos(2 * math.pi * small * n) + 1e-12 * np.cos(2 * math.pi * large * n)
            freq, _ = dac_worst.largest_tone(errors, FV)
            self.assertAlmostEqual(freq, large * 250e6, delta=50e3)


class LoopAtStep(unittest.TestCase):
    def test_ideal_step_dithers_one_lsb(self):
        result = dac_worst.case(DESIGN, dac_worst.dac_with_step(9, 0.0), 511.5, 512, FV)
        self.assertLess(abs(result["mean_ps"]), 0.05)
        self.assertAlmostEqual(result["pp_ps"], DESIGN["g"] * 1e12 * 0.5, delta=0.05)
        self.assertEqual(result["codes"], (511, 512))

    def test_wide_step_grows_with_its_size(self):
        small = dac_worst.case(DESIGN, dac_worst.dac_with_step(9, 3.0), 511 + 2.0, 512, FV)
        large = dac_worst.case(DESIGN, dac_worst.dac_with_step(9, 9.0), 511 + 5.0, 512, FV)
        self.assertAlmostEqual(small["pp_ps"], DESIGN["g"] * 1e12 * 4 * 0.5, delta=0.1)
        self.assertGreater(large["pp_ps"], 2 * small["pp_ps"])
        self.assertGreater(large["tone_dbc"], small["tone_dbc"] + 6)

    def test_code_leaving_the_dac_fails(self):
        with self.assertRaises(dac_worst.Stop):
            dac_worst.run_loop(0.15, 0.3e-12, 0.5, 38e-12, dac_worst.dac_with_step(9, 0.0), 2000.0, 512, 4096)


class Figures(unittest.TestCase):
    def test_missing_log_fails(self):
        with self.assertRaises(dac_worst.Stop):
            dac_worst.figures(Path("/nonexistent/command.log"))

    def test_garbled_and_missing_figures_fail(self):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "command.log"
            path.write_text("bp = 0.1x\ntau_ps = nan\nki_log2 = -1\n")
            found = dac_worst.figures(path)
            for name in ("bp", "tau_ps", "kc_mhz_per_ua"):
                with self.assertRaises(dac_worst.Stop):
                    dac_worst.need(found, name, "tt")
            self.assertEqual(dac_worst.need(found, "ki_log2", "tt"), -1.0)


if __name__ == "__main__":
    unittest.main()
