import json
import os
import sys
import tempfile
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "bench"))
import crossings  # noqa: E402

HEADER = """* ss temp=0.0
.include /opt/pdk/asap7/models/ngspice/7nm_SS.pm
.option seed=1
.temp 0.0
.param vdd=0.665
.param rscale=1.15
.param cscale=1.15
.param cwire=1.5e-16
.param nratio=24
"""


def channels_log(failed="0", extra=""):
    return f"channels: n24 ok\nhigh_ps_n24_6p3000ghz = 512.00\ncount_ok_n24 = 1\n{extra}failed_runs = {failed}\ncpu_seconds = 250\n"


class OneRun(unittest.TestCase):
    def make(self, log, header=HEADER, summary="failed_runs=0 cpu_seconds=250"):
        self.out = tempfile.mkdtemp()
        folder = Path(self.out, "channels_slow_cold", "spec", "channels", "ss_temp_0.0")
        folder.mkdir(parents=True)
        (folder / "header.spice").write_text(header)
        (folder / "command.log").write_text(log)
        Path(self.out, "channels_slow_cold.log").write_text(f"channels ss temp=0.0: {summary}\n")
        index = {"channels_slow_cold": {"command": "signoff sim x channels", "exit": 0, "commit": "0",
                                        "start": "", "wall_s": 1, "cpu_s": 1}}
        Path(self.out, "runs.json").write_text(json.dumps(index))
        args = type("Args", (), {"out": self.out})
        return crossings.check_run(args, "channels", "slow_cold", index)

    def test_clean_run(self):
        values, fails, _ = self.make(channels_log())
        self.assertEqual(fails, [])
        self.assertEqual(values["failed_runs"], 0)

    def test_missing_figure_fails(self):
        _, fails, _ = self.make("failed_runs = 0\n")
        self.assertTrue(any("no figure cpu_seconds" in f for f in fails))

    def test_unparsed_line_fails(self):
        _, fails, _ = self.make(channels_log(extra="cpu_seconds = n/a\n"))
        self.assertTrue(any("unparsed line" in f for f in fails))

    def test_stopped_bench_fails(self):
        _, fails, _ = self.make(channels_log(), summary="the command of bench channels exited with 1")
        self.assertTrue(any("the bench stopped" in f for f in fails))

    def test_header_of_another_case_fails(self):
        _, fails, _ = self.make(channels_log(), header=HEADER.replace(".temp 0.0", ".temp 105.0"))
        self.assertTrue(any("temp" in f for f in fails))


class Limits(unittest.TestCase):
    def test_bounds_both_ways(self):
        self.assertTrue(crossings.holds("max", 20, 19.9))
        self.assertFalse(crossings.holds("max", 20, 20.1))
        self.assertTrue(crossings.holds("min", 6.0, 6.1))
        self.assertFalse(crossings.holds("min", 6.0, 5.9))
        self.assertTrue(crossings.holds("absmax", 2, -1.9))
        self.assertFalse(crossings.holds("absmax", 2, -2.1))


if __name__ == "__main__":
    unittest.main()
