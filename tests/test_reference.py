"""Short tests of the step grid (benches/step_grid.py) and the reference comparison (benches/reference.py)"""

import sys
import tempfile
import unittest
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches import reference, step_grid

sys.path.insert(0, str(ROOT / "tools"))
import wild_count  # noqa: E402


def table(bits, x1, x2=None, sums=None):
    count = len(bits)
    return {"index": np.arange(count), "bit": np.array(bits), "x1": np.array(x1, dtype=float),
            "x2": np.zeros(count) if x2 is None else np.array(x2, dtype=float),
            "sum": np.full(count, 0.1) if sums is None else np.array(sums, dtype=float)}


BITS = [1, -1, 1, 1, -1, 1, -1, -1, 1, -1]
X1 = [0.01 * k for k in range(10)]


class Compare(unittest.TestCase):
    def test_same_run(self):
        print("reference: a run against itself misses nothing")
        figures, missed = reference.compare(table(BITS, X1), table(BITS, X1), 2e-3)
        self.assertEqual(figures["misses"], 0)
        self.assertEqual(figures["cycles_compared"], 10)
        self.assertEqual(missed, [])

    def test_bit_outside_near_tie(self):
        print("reference: a bit that differs where the reference's sum is 100 mV is a miss")
        bits = list(BITS)
        bits[3] = -bits[3]
        figures, missed = reference.compare(table(BITS, X1), table(bits, X1), 2e-3)
        self.assertEqual(figures["bit_misses"], 1)
        self.assertEqual(missed, ["3 (bit)"])

    def test_near_tie_then_resume(self):
        print("reference: a bit that differs at a near-tie is accepted, and the comparison resumes once x1 and x2 agree")
        bits, sums, x1 = list(BITS), [0.1] * 10, list(X1)
        bits[3], sums[3] = -bits[3], 1e-3
        x1[3], x1[4] = x1[3] + 0.02, x1[4] + 0.004         # out of step for two cycles
        bits[4] = -bits[4]                                  # a bit that differs while out of step is not compared
        figures, missed = reference.compare(table(BITS, X1, sums=sums), table(bits, x1), 2e-3)
        self.assertEqual(figures["misses"], 0)
        self.assertEqual(figures["near_tie_departures"], 1)
        self.assertEqual(figures["resumes"], 1)
        self.assertEqual(figures["cycles_out_of_step"], 2)
        # the reference's sum decides the near-tie, not the run's: the same case with the sums swapped misses
        figures, _ = reference.compare(table(BITS, X1), table(bits, x1, sums=sums), 2e-3)
        self.assertEqual(figures["bit_misses"], 1)

    def test_x1_by_more_than_1_mv(self):
        print("reference: x1 1.5 mV off with the same bit is a miss; 0.5 mV is not")
        x1 = list(X1)
        x1[5] += 1.5e-3
        figures, missed = reference.compare(table(BITS, X1), table(BITS, x1), 2e-3)
        self.assertEqual(figures["x1_misses"], 1)
        self.assertEqual(missed, ["5 (x1 1.50 mV)"])
        x1[5] -= 1e-3
        figures, _ = reference.compare(table(BITS, X1), table(BITS, x1), 2e-3)
        self.assertEqual(figures["misses"], 0)
        self.assertAlmostEqual(figures["largest_x1_difference_mv"], 0.5, places=6)

    def test_no_common_cycle_fails(self):
        other = table(BITS, X1)
        other["index"] = other["index"] + 100
        with self.assertRaises(reference.measure.MeasureError):
            reference.compare(table(BITS, X1), other, 2e-3)


class ReadLoop(unittest.TestCase):
    def write(self, times):
        path = Path(tempfile.mkdtemp()) / "loop.txt"
        with open(path, "w") as handle:
            for index, time in enumerate(times):
                handle.write(" ".join(f"{time:.9e} {index + column:.3f}" for column in range(12)) + "\n")
        return path

    def test_repeated_time_dropped(self):
        print("reference: a time written twice is read once; a time that goes back fails")
        times = [k * 1e-9 for k in range(20)]
        time, waves = reference.read_loop(self.write(times[:10] + [times[9]] + times[10:]))
        self.assertEqual(len(time), 20)
        self.assertEqual(waves["dout"][10], 11.0)
        with self.assertRaises(reference.measure.MeasureError):
            reference.read_loop(self.write(times[:10] + [times[5]] + times[10:]))


class Grid(unittest.TestCase):
    def test_breakpoints(self):
        print("step_grid: 1 ns apart over each window, from clk's fall")
        times = step_grid.breakpoints([(7e-9, 9e-9), (16e-9, 17e-9)], 1e-9, clk_fall=2e-6)
        self.assertEqual(len(times), 5)
        self.assertAlmostEqual(times[0], 2.007e-6, places=15)
        self.assertAlmostEqual(times[2], 2.009e-6, places=15)
        self.assertAlmostEqual(times[-1], 2.017e-6, places=15)
        finer = step_grid.breakpoints([(7e-9, 9e-9)], 0.25e-9, clk_fall=2e-6)
        self.assertEqual(len(finer), 9)

    def test_bad_grids_fail(self):
        for windows, spacing in (([(9e-9, 7e-9)], 1e-9), ([(7e-9, 9e-9)], 0.0), ([(7e-9, 3e-6)], 1e-9), ([], 1e-9)):
            with self.assertRaises(step_grid.GridError):
                step_grid.breakpoints(windows, spacing)
        with self.assertRaises(step_grid.GridError):
            step_grid.grid("nokit_corner")

    def test_insert(self):
        print("step_grid: the corner's grid written below the deck's mark, four times finer for the reference")
        deck = ["* deck", "* step grid: here", ".tran 2n 1u 0 40n uic"]

        def times(lines):
            numbers = [float(word) for line in lines if line.startswith("+") for word in line.split()[1:] if word[0].isdigit()]
            return np.array(numbers[0::2])
        for corner in step_grid.WINDOWS:
            lines = step_grid.insert(deck, corner)
            self.assertEqual(lines[:2], deck[:2])
            self.assertEqual(lines[-1], deck[-1])
            self.assertIn(corner, lines[2])
            self.assertEqual(sum(line.startswith("rvgrid") for line in lines), 1)
            self.assertAlmostEqual(float(np.min(np.diff(times(lines)))), 1e-9, places=15)
            finer = step_grid.insert(deck, corner, 0.25)
            self.assertAlmostEqual(float(np.min(np.diff(times(finer)))), 0.25e-9, places=15)
            self.assertEqual(len(times(finer)) - 2, len(step_grid.breakpoints(step_grid.WINDOWS[corner], 0.25e-9)))
            # each window's first breakpoint, after clk's fall
            first = times(lines)[1] - step_grid.CLK_FALL
            self.assertAlmostEqual(first, step_grid.WINDOWS[corner][0][0], places=15)
        with self.assertRaises(step_grid.GridError):
            step_grid.insert(["* deck", ".tran 2n 1u 0 40n uic"], "tt")
        with self.assertRaises(step_grid.GridError):
            step_grid.insert(deck + ["* step grid: again"], "tt")

    def test_dc_deck_has_its_mark(self):
        lines = (ROOT / "benches" / "dc.sp").read_text().splitlines()
        self.assertEqual(sum(line.startswith(step_grid.MARK) for line in lines), 1)


class Wild(unittest.TestCase):
    def test_count(self):
        print("wild_count: WILD lines counted by block, by 5 ns after clk's fall, and by cycle")
        fall = wild_count.CLK_FALL
        lines = [f"WILD n.xmod.xquant.xsr.xp1.nsg13_lv_pmos t={fall + 12e-9!r} flags=0 max|V|=12 at d: d=12",
                 f"WILD n.xmod.xquant.xsr.xn0.nsg13_lv_nmos t={fall + 3 * wild_count.TCLK + 13e-9!r} flags=0 max|V|=40 at g: g=40",
                 f"WILD n.xmod.xclock.xi7.xp0.nsg13_lv_pmos t={fall + 2e-9!r} flags=0 max|V|=1e6 at s: s=1e6",
                 "NANWATCH wraps psp103va", "an ngspice line"]
        counts = wild_count.count(lines)
        self.assertEqual(counts["total"], 3)
        self.assertEqual(counts["blocks"]["xmod.xquant.xsr"], 2)
        self.assertEqual(counts["spans"]["clk fall +10 ns"], 2)
        self.assertEqual(counts["spans"]["clk fall +0 ns"], 1)
        rise = wild_count.count([f"WILD n.xmod.xint1.x9.nsg13_lv_nmos t={fall + wild_count.TCLK / 2 + 3e-9!r} flags=0 max|V|=11 at g: g=11"])
        self.assertEqual(rise["spans"]["clk rise +0 ns"], 1)
        self.assertEqual(counts["cycles"], 2)
        with self.assertRaises(wild_count.WildError):
            wild_count.count(["WILD xmod.m1 t=abc flags=0"])


if __name__ == "__main__":
    unittest.main()
