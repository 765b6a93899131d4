import sys
import tempfile
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "bench"))
import datasheet  # noqa: E402
import wire2  # noqa: E402

AT_MOST = {"min": None, "max": 4.0, "stretch": False, "unit": "GHz"}


class Table(unittest.TestCase):
    def test_datasheet_corner_takes_worst_of_its_temperatures_in_both_orders(self):
        for pair in ((2.74, 2.54), (2.54, 2.74)):
            values = {("fmin", "tt temp=0"): [pair[0]], ("fmin", "tt temp=105"): [pair[1]],
                      ("fmin", "ss temp=0"): [2.05]}
            merged = datasheet.per_corner(values, {"fmin": AT_MOST})
            self.assertEqual(sorted(merged[("fmin", "tt")]), [2.54, 2.74])
            self.assertEqual(datasheet.cell(merged, merged, ("fmin", "tt"), AT_MOST), "2.74 / 2.74")

    def test_datasheet_cell_names_a_missing_side(self):
        one = {("fmin", "tt"): [3.0]}
        self.assertEqual(datasheet.cell(one, {}, ("fmin", "tt"), AT_MOST), "3 / -")
        self.assertEqual(datasheet.cell({}, {}, ("fmin", "tt"), AT_MOST), "")

    def test_datasheet_least_margin_over_corners(self):
        run = {("fmin", "tt"): [2.7], ("fmin", "ff"): [3.42], ("fmax", "ff"): [9.0]}
        self.assertAlmostEqual(datasheet.least(run, "fmin", AT_MOST), 0.58)
        self.assertIsNone(datasheet.least(run, "band_overlap", AT_MOST))

    def test_datasheet_page_without_markers_fails(self):
        page = Path(tempfile.mkdtemp()) / "datasheet.md"
        page.write_text("# datasheet\nno markers\n")
        with self.assertRaises(wire2.Failed):
            datasheet.write(page, "table\n")

    def test_datasheet_block_replaced_between_markers(self):
        page = Path(tempfile.mkdtemp()) / "datasheet.md"
        page.write_text(f"head\n{datasheet.BEGIN}\nold\n{datasheet.END}\ntail\n")
        datasheet.write(page, f"{datasheet.BEGIN}\nnew\n{datasheet.END}\n")
        self.assertEqual(page.read_text(), f"head\n{datasheet.BEGIN}\nnew\n{datasheet.END}\ntail\n")

    def test_datasheet_unknown_bench_fails(self):
        config = Path(tempfile.mkdtemp()) / "x.toml"
        config.write_text('[[spec]]\nname = "x"\nfigure = "nobench.x"\nmax = 1\n')
        with self.assertRaises(wire2.Failed):
            datasheet.row_sources(config)


if __name__ == "__main__":
    unittest.main()
