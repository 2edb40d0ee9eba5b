"""Short tests of the dc bench's own code (benches/dc.py): the near-tie threshold from the quantizer rows,
the stop of a run before its last cycle, and ngspice's last message"""

import sys
import tempfile
import unittest
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches import dc, measure
from tests.test_measure import loop_waves

ROWS = """
[[spec]]
name = "latch_offset"
figure = "quantizer.latch_offset_mv"
min = {low}
max = {high}

[[spec]]
name = "latch_offset_spread"
figure = "quantizer.latch_offset_mv"
samples = 8
statistic = "sigma"
max = 10
"""


def config(text):
    path = Path(tempfile.mkdtemp()) / "rows.toml"
    path.write_text(text)
    return path


class Threshold(unittest.TestCase):
    def test_nominal_counts_offset_of_either_sign(self):
        print("dc: near-tie threshold at a nominal corner, offsets of both signs")
        self.assertAlmostEqual(dc.threshold(0.5e-3), 2.5e-3, places=12)
        self.assertAlmostEqual(dc.threshold(-0.5e-3), 2.5e-3, places=12)
        self.assertAlmostEqual(dc.threshold(0.0), dc.RESOLUTION, places=12)

    def test_mismatch_from_row_bounds(self):
        print("dc: near-tie threshold of a mismatch sample: resolution, offset bound and four sigma of spread")
        # 2 mV + 3 mV + 4 x 10 mV, with the larger magnitude of the offset row's bounds in both orders
        self.assertAlmostEqual(dc.threshold(None, config(ROWS.format(low=-3, high=1))), 45e-3, places=12)
        self.assertAlmostEqual(dc.threshold(None, config(ROWS.format(low=-1, high=3))), 45e-3, places=12)

    def test_project_rows(self):
        print("dc: the project's own quantizer rows give the mismatch threshold")
        expected = dc.RESOLUTION + (dc.row_bound("latch_offset") + 4 * dc.row_bound("latch_offset_spread")) * 1e-3
        self.assertAlmostEqual(dc.threshold(None), expected, places=12)
        self.assertGreater(dc.threshold(None), dc.threshold(0.0))

    def test_missing_or_unbounded_row_fails(self):
        with self.assertRaises(dc.BenchError):
            dc.threshold(None, config(ROWS.format(low=-1, high=1).replace('"latch_offset_spread"', '"other"')))
        with self.assertRaises(dc.BenchError):
            dc.row_bound("latch_offset", config(ROWS.format(low=-1, high=1) * 2))
        with self.assertRaises(dc.BenchError):
            dc.row_bound("x", config('[[spec]]\nname = "x"\nfigure = "q.y"\n'))
        with self.assertRaises(Exception):
            dc.row_bound("latch_offset", config("[[spec]\nname = "))


class Stops(unittest.TestCase):
    def write_run(self, cycles):
        folder = Path(tempfile.mkdtemp())
        decisions = np.array([1, -1] * (cycles // 2))
        time, columns = loop_waves(decisions, 0.1 * decisions)
        with open(folder / "loop.txt", "w") as handle:
            # wrdata's layout: the time before each column's value
            for index, when in enumerate(time):
                handle.write(" ".join(f"{when:.9e} {column[index]:.9e}" for column in columns) + "\n")
        return folder

    def test_short_run_gives_no_figure(self):
        print("dc: a run that ends before its 288th p2 fails with the time it ended")
        folder = self.write_run(20)
        with self.assertRaises(dc.BenchError) as caught:
            dc.transistor_figures(folder, 2e-3)
        self.assertIn("of its 288 p2 phases", str(caught.exception))

    def test_missing_record_fails(self):
        with self.assertRaises((measure.MeasureError, OSError)):
            dc.transistor_figures(Path(tempfile.mkdtemp()), 2e-3)

    def test_last_message(self):
        print("dc: ngspice's reason for a stop is read from its log")
        log = Path(tempfile.mkdtemp()) / "run.log"
        log.write_text("Circuit: suwara\n\ndoAnalyses: TRAN:  Timestep too small; time = 2.09e-04, timestep = 1.25e-19: trouble with node \"xdut.set\"\n\ntran simulation(s) aborted\n")
        message = dc.last_message(log)
        self.assertIn("Timestep too small", message)
        self.assertIn("aborted", message)


if __name__ == "__main__":
    unittest.main()
