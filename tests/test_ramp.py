import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "bench"))
sys.path.insert(0, str(ROOT / "model"))
import idl_ramp  # noqa: E402
from measure import MeasureError  # noqa: E402

P = 4000.0    # the reference period, ps


class Slips(unittest.TestCase):
    def test_none_inside_half_a_period(self):
        self.assertEqual(idl_ramp.slips([0.0, 1500.0, -1900.0, 1999.0, -1999.0], P), 0)

    def test_one_slip_and_its_return(self):
        self.assertEqual(idl_ramp.slips([0.0, 1500.0, 2100.0, 3000.0], P), 1)
        self.assertEqual(idl_ramp.slips([0.0, 2100.0, 1900.0], P), 2)

    def test_slips_either_way(self):
        self.assertEqual(idl_ramp.slips([0.0, -2100.0, -6100.0], P), 2)
        self.assertEqual(idl_ramp.slips([-6100.0, -2100.0, 0.0], P), 2)

    def test_two_periods_in_one_sample(self):
        self.assertEqual(idl_ramp.slips([0.0, 8100.0], P), 2)

    def test_a_wrong_period_counts_otherwise(self):
        e = [0.0, 1200.0, 0.0]
        self.assertEqual(idl_ramp.slips(e, P), 0)
        self.assertEqual(idl_ramp.slips(e, P / 2), 2)

    def test_bad_input_fails(self):
        with self.assertRaises(MeasureError):
            idl_ramp.slips([0.0], P)
        with self.assertRaises(MeasureError):
            idl_ramp.slips([0.0, 1.0], 0.0)


class Hops(unittest.TestCase):
    def test_up_then_down(self):
        self.assertEqual(idl_ramp.hops([3.0, 3.0, 4.0, 4.0, 3.0]), (1, 1))

    def test_down_then_up(self):
        self.assertEqual(idl_ramp.hops([5.0, 4.0, 4.0, 5.0, 5.0, 6.0]), (2, 1))

    def test_a_sample_between_two_bands(self):
        # 7 to 8 switches four bits at once, so a sample may land half-way
        self.assertEqual(idl_ramp.hops([7.0, 7.5, 8.0, 8.0]), (1, 0))
        self.assertEqual(idl_ramp.hops([8.0, 7.5, 7.0]), (0, 1))

    def test_two_bands_in_one_cycle_fails(self):
        with self.assertRaises(MeasureError):
            idl_ramp.hops([3.0, 5.0])

    def test_too_few_samples_fail(self):
        with self.assertRaises(MeasureError):
            idl_ramp.hops([3.0])


class Segment(unittest.TestCase):
    def rows(self, e, band, lock=True):
        # LOCKED cycles before the segment, then the segment from cycle 2000 on
        pad = idl_ramp.LOCKED + 1
        n = pad + len(e)
        return {"cycle": list(range(2000 - pad, 2000 + len(e))), "e": [e[0]] * pad + e, "band": [band[0]] * pad + band,
                "lock": [lock] * n, "lol": [False] * n}

    def test_e_taken_from_the_nearest_period(self):
        # the search's free run leaves e whole periods off: 30 periods and 1.5 ps here
        e = [120001.5, 120010.0, 119985.0, 120003.0]
        s = idl_ramp.segment(self.rows(e, [9.0, 9.0, 10.0, 10.0]), "ramp", 2000, 2003)
        self.assertAlmostEqual(s["max_error_ps"], 15.0)
        self.assertEqual((s["slips"], s["up"], s["down"]), (0, 1, 0))
        self.assertTrue(s["lock_at_start"])

    def test_lock_must_be_held_before_the_segment(self):
        rows = self.rows([0.0, 1.0], [9.0, 9.0])
        rows["lock"][10] = False
        self.assertFalse(idl_ramp.segment(rows, "ramp", 2000, 2001)["lock_at_start"])
        self.assertFalse(idl_ramp.segment(self.rows([0.0, 1.0], [9.0, 9.0], lock=False), "ramp", 2000, 2001)["lock_at_start"])

    def test_a_segment_with_no_rows_fails(self):
        with self.assertRaises(idl_ramp.RampStop):
            idl_ramp.segment(self.rows([0.0, 1.0], [9.0, 9.0]), "ramp", 5000, 6000)


class Place(unittest.TestCase):
    class Law:
        # codes at lock by band, falling 400 codes from 0 to 105 C
        codes = {7: 1250.0, 8: 840.0, 9: 447.0, 10: 60.0}

        def code(self, band, fv, t):
            return self.codes[band] - 400 * t / 105

    def test_nearest_each_end_inside_the_margin(self):
        law = self.Law()
        self.assertEqual(idl_ramp.place(law, 5e9, 0.0, "bottom", [7, 8, 9, 10]), (9, 447))
        self.assertEqual(idl_ramp.place(law, 5e9, 0.0, "top", [7, 8, 9, 10]), (8, 840))
        self.assertEqual(idl_ramp.place(law, 5e9, 105.0, "top", [7, 8, 9, 10]), (7, 850))

    def test_only_the_bands_given(self):
        law = self.Law()
        self.assertEqual(idl_ramp.place(law, 5e9, 0.0, "bottom", [8]), (8, 840))
        self.assertEqual(idl_ramp.place(law, 5e9, 0.0, "top", [7, 10]), (10, 60))
        self.assertIsNone(idl_ramp.place(law, 5e9, 0.0, "top", [7]))


class Bus(unittest.TestCase):
    def test_a_write_as_the_source_file_gives_it(self):
        bus = idl_ramp.Bus()
        bus.write(90, 0x08, 7669)
        rows = bus.text().splitlines()
        # reset high, then low, then released; the write, then the strobe back low
        self.assertEqual(len(rows), 5)
        self.assertTrue(rows[1].split()[1] == "0s" and rows[2].split()[1] == "1s")
        t, *bits = rows[3].split()
        self.assertAlmostEqual(float(t), 90 * idl_ramp.T, delta=1e-15)
        self.assertEqual(bits[:2], ["1s", "1s"])
        self.assertEqual("".join(b[0] for b in bits[2:10]), "00001000")
        self.assertEqual(int("".join(b[0] for b in bits[10:]), 2), 7669)
        self.assertEqual(rows[4].split()[2], "0s")

    def test_two_events_on_one_cycle_fail(self):
        bus = idl_ramp.Bus()
        bus.write(90, 0x08, 1)
        bus.point(91, 0x09)
        with self.assertRaises(idl_ramp.RampStop):
            bus.text()

    def test_a_word_out_of_range_fails(self):
        bus = idl_ramp.Bus()
        bus.write(90, 0x08, 70000)
        with self.assertRaises(idl_ramp.RampStop):
            bus.text()


def eprint_table(rows):
    """An eprint table of the deck's digital nodes, as ngspice writes it: rows of (time, lock, lol,
    calf, rd)."""
    names = "\n".join(idl_ramp.EVENTS)
    lines = [f"{t:.9e}    " + "    ".join(f"{b}s" for b in [lock, lol, calf] + [(rd >> j) & 1 for j in range(12, -1, -1)])
             for t, lock, lol, calf, rd in rows]
    return ("\n**** Results Data ****\n\nTime or Step\n" + names + "\n\n\n" + "\n".join(lines)
            + "\n\n\n\n**** Messages ****\n\n**** Statistics ****\n")


WRDATA = ("time v(eph) v(codev) v(bandv) v(pena) v(temp)\n"
          "2e-09 0.5 300 9 0.7 0\n6e-09 0.6 301 9 0.7 0\n1e-08 0.7 302 10 0.0 1\n")


class Rows(unittest.TestCase):
    def rows(self, events, table=WRDATA):
        with tempfile.TemporaryDirectory() as folder:
            path, evt = Path(folder) / "ctrl.dat", Path(folder) / "ctrl.evt"
            path.write_text(table)
            evt.write_text(events)
            return idl_ramp.read_rows(path, evt)

    def test_each_row_takes_the_last_event_at_or_before_it(self):
        # lock rises between the first and second rows, lol exactly at the third; rd 4,100 then 5
        rows = self.rows(eprint_table([(0.0, 0, 0, 0, 0), (1e-9, 0, 0, 0, 4100), (3e-9, 1, 0, 0, 4100),
                                       (1e-8, 1, 1, 0, 5), (1.1e-8, 0, 0, 1, 7)]))
        self.assertEqual(rows["cycle"], [0, 1, 2])
        self.assertEqual(rows["lock"], [False, True, True])
        self.assertEqual(rows["lol"], [False, False, True])
        self.assertEqual(rows["cal_fail"], [False, False, False])
        self.assertEqual(rows["rd"], [4100, 4100, 5])
        self.assertEqual(rows["pen"], [True, True, False])
        self.assertEqual(rows["band"], [9, 9, 10])

    def test_a_table_without_the_code_fails(self):
        with self.assertRaises(MeasureError):
            self.rows(eprint_table([(0.0, 0, 0, 0, 0)]), "time v(eph)\n2e-09 0.5\n6e-09 0.6\n")

    def test_an_unknown_value_fails(self):
        table = eprint_table([(0.0, 0, 0, 0, 0), (1e-9, 1, 0, 0, 0)]).replace("1.000000000e-09    1s", "1.000000000e-09    Us")
        with self.assertRaises(MeasureError):
            self.rows(table)

    def test_a_garbled_or_missing_event_table_fails(self):
        good = eprint_table([(0.0, 0, 0, 0, 0), (1e-9, 1, 0, 0, 0)])
        for bad in ("", good.replace("Time or Step", "Time"), good.replace("\nlol\n", "\nlock\n"),
                    good.replace("1.000000000e-09", "1.0e-09x"), good.replace("0.000000000e+00", "5.000000000e-10")):
            with self.subTest(bad=bad[:60]):
                with self.assertRaises(MeasureError):
                    self.rows(bad)


if __name__ == "__main__":
    unittest.main()
