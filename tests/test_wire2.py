import json
import sys
import tempfile
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "bench"))
import wire2  # noqa: E402

AT_MOST = {"min": None, "max": 10.0, "stretch": False, "unit": "ps"}
AT_LEAST = {"min": 15.0, "max": None, "stretch": False, "unit": "%"}
WINDOW = {"min": 3.0, "max": 15.0, "stretch": False, "unit": "MHz"}


def run_folder(csv_text, goals=None):
    folder = Path(tempfile.mkdtemp())
    (folder / "spec").mkdir()
    (folder / "spec" / "values.csv").write_text(csv_text)
    figures = {name: {"value": value} for name, value in (goals or {}).items()}
    (folder / "report.json").write_text(json.dumps({"checks": {"goals": {"figures": figures}},
                                                    "inputs": {"analog/x.sp": "0"}}))
    return folder


class Margins(unittest.TestCase):
    def test_wire2_margin_of_each_bound(self):
        self.assertAlmostEqual(wire2.margin(7.5, AT_MOST), 2.5)
        self.assertAlmostEqual(wire2.margin(12.0, AT_MOST), -2.0)
        self.assertAlmostEqual(wire2.margin(20.0, AT_LEAST), 5.0)
        self.assertAlmostEqual(wire2.margin(4.0, WINDOW), 1.0)
        self.assertAlmostEqual(wire2.margin(14.0, WINDOW), 1.0)
        self.assertAlmostEqual(wire2.margin(2.0, WINDOW), -1.0)

    def test_wire2_worst_in_both_orders(self):
        for values in ([5.8, 8.6, 13.5], [13.5, 8.6, 5.8]):
            self.assertEqual(wire2.worst(values, WINDOW), (13.5, 1.5))
        for values in ([34.9, 52.7], [52.7, 34.9]):
            self.assertEqual(wire2.worst(values, AT_LEAST)[0], 34.9)

    def test_wire2_largest_loss_in_both_orders(self):
        small = {"row": "a", "where": "tt", "bound": AT_MOST, "1x": (2.0, 8.0), "2x": (3.0, 7.0)}
        large = {"row": "b", "where": "ss", "bound": AT_MOST, "1x": (6.0, 4.0), "2x": (8.0, 2.0)}
        for lines in ([small, large], [large, small]):
            share, entry = wire2.largest_loss(lines)
            self.assertEqual(entry["row"], "b")
            self.assertAlmostEqual(share, 0.5)

    def test_wire2_stretch_and_missed_rows_left_out_of_the_loss(self):
        stretch = dict(AT_MOST, stretch=True)
        lines = [{"row": "s", "where": "ss", "bound": stretch, "1x": (1.0, 9.0), "2x": (9.0, 1.0)},
                 {"row": "m", "where": "tt", "bound": AT_MOST, "1x": (12.0, -2.0), "2x": (15.0, -5.0)},
                 {"row": "k", "where": "ff", "bound": AT_MOST, "1x": (5.0, 5.0), "2x": (6.0, 4.0)}]
        self.assertEqual(wire2.largest_loss(lines)[1]["row"], "k")


class Values(unittest.TestCase):
    CSV = "row,where,value,unit,netlist\nstatic_error,tt,1.49,ps,schematic\nbandwidth,tt,7.8,MHz,schematic\n" \
          "bandwidth,tt,14.1,MHz,schematic\n"

    def test_wire2_values_and_goal(self):
        rows = wire2.read_values(run_folder(self.CSV, {"static_phase_error_ps": 8.81}))
        self.assertEqual(rows[("bandwidth", "tt")], [7.8, 14.1])
        self.assertEqual(rows[("static_phase_error_ps", "goal")], [8.81])

    def test_wire2_garbled_value_fails(self):
        with self.assertRaises(wire2.Failed):
            wire2.read_values(run_folder("row,where,value,unit,netlist\nstatic_error,tt,nan ps,ps,schematic\n"))

    def test_wire2_missing_values_fail(self):
        folder = run_folder(self.CSV)
        (folder / "spec" / "values.csv").unlink()
        with self.assertRaises(wire2.Failed):
            wire2.read_values(folder)
        with self.assertRaises(wire2.Failed):
            wire2.read_values(run_folder("row,where,value,unit,netlist\n"))

    def test_wire2_row_missing_at_2x_is_reported(self):
        bounds = {"static_error": AT_MOST, "bandwidth": WINDOW}
        one = wire2.read_values(run_folder(self.CSV))
        two = wire2.read_values(run_folder("row,where,value,unit,netlist\nstatic_error,tt,2.1,ps,schematic\n"))
        lines = wire2.compare(one, two, bounds)
        gone = [e for e in lines if "2x" not in e]
        self.assertEqual([(e["row"], e["where"]) for e in gone], [("bandwidth", "tt")])
        self.assertAlmostEqual(lines[0]["2x"][1], 7.9)

    def test_wire2_row_without_limit_fails(self):
        with self.assertRaises(wire2.Failed):
            wire2.compare({("nolimit", "tt"): [1.0]}, {}, {"static_error": AT_MOST})


class Record(unittest.TestCase):
    def test_wire2_inputs_line_names_changed_and_lone_files(self):
        one = {"analog/a.sp": "1", "analog/b.sp": "2", "bench/wires_1x.sp": "3"}
        two = {"analog/a.sp": "1", "analog/b.sp": "9", "bench/wires_2x.sp": "4"}
        line = wire2.inputs_line(one, two)
        self.assertIn("Of the 2 files both runs read", line)
        self.assertIn("1 differ: analog/b.sp.", line)
        self.assertIn("Only the 1x run read bench/wires_1x.sp.", line)
        self.assertIn("Only the 2x run read bench/wires_2x.sp.", line)
        self.assertIn("none differs.", wire2.inputs_line(one, one))

    def test_wire2_record_keeps_notes_outside_its_markers(self):
        path = Path(tempfile.mkdtemp()) / "wire2.md"
        wire2.write_record(path, "first\n")
        path.write_text(path.read_text() + "## Earlier runs\nkept\n")
        wire2.write_record(path, "second\n")
        self.assertEqual(path.read_text(), f"{wire2.BEGIN}\nsecond\n{wire2.END}\n## Earlier runs\nkept\n")

    def test_wire2_record_without_markers_fails(self):
        path = Path(tempfile.mkdtemp()) / "wire2.md"
        path.write_text("# a record written by hand\n")
        with self.assertRaises(wire2.Failed):
            wire2.write_record(path, "text\n")


if __name__ == "__main__":
    unittest.main()
