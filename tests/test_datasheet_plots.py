"""Tests of the datasheet plots' readers"""

import contextlib
import importlib.util
import io
import tempfile
import unittest
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
_spec = importlib.util.spec_from_file_location("datasheet_plots", ROOT / "tools" / "datasheet_plots.py")
plots = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(plots)


class Folders(unittest.TestCase):
    def test_missing_runs_folder_fails(self):
        print("plots test: a missing runs folder")
        with tempfile.TemporaryDirectory() as folder:
            runs = Path(folder) / "absent"
            with self.assertRaisesRegex(plots.PlotError, "no such runs folder"):
                plots.corner_folders(runs, "model")

            # Run the script itself and check that it writes nothing
            out = Path(folder) / "plots"
            errors = io.StringIO()
            with contextlib.redirect_stderr(errors), contextlib.redirect_stdout(io.StringIO()):
                code = plots.main(["--runs", str(runs), "--run-name", "test", "--out", str(out)])
            self.assertEqual(code, 1)
            self.assertIn("no such runs folder", errors.getvalue())
            self.assertFalse(out.exists())

    def test_footnote_names_no_machine_folder(self):
        print("plots test: a run folder named from the runs folder down")
        with tempfile.TemporaryDirectory() as folder:
            runs = Path(folder) / "build" / "signoff" / "suwara" / "spec"
            (runs / "model" / "slow_hot").mkdir(parents=True)
            self.assertEqual(plots.named(runs / "model" / "slow_hot", runs), "spec/model/slow_hot")
            self.assertNotIn(folder, plots.named(runs / "model" / "slow_hot", runs))
            with self.assertRaisesRegex(plots.PlotError, "not in the runs folder"):
                plots.named(Path(folder), runs)

    def test_missing_corner_fails(self):
        print("plots test: a missing corner")
        with tempfile.TemporaryDirectory() as folder:
            for corner in plots.CORNERS[:-1]:
                (Path(folder) / "settle" / corner).mkdir(parents=True)
            with self.assertRaisesRegex(plots.PlotError, plots.CORNERS[-1]):
                plots.corner_folders(folder, "settle")


class SettleFile(unittest.TestCase):
    def test_garbled_line_fails(self):
        print("plots test: a settle.txt with a garbled line")
        time = np.arange(20) * 1e-9
        table = np.column_stack([array for _ in plots.measure.SETTLE_COLUMNS for array in (time, np.sin(time * 1e8))])
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "settle.txt"
            np.savetxt(path, table)
            lines = path.read_text().splitlines()
            lines[7] = lines[7][:40] + " 1.0e-0x" + lines[7][48:]
            path.write_text("\n".join(lines) + "\n")
            with self.assertRaisesRegex(plots.measure.MeasureError, "unreadable"):
                plots.read_settle(path)


class WorstCorner(unittest.TestCase):
    def test_lowest_sndr_in_both_orders(self):
        print("plots test: the worst corner in both orders")
        self.assertEqual(plots.worst_corner({"tt": 76.7, "slow_hot": 75.5}), "slow_hot")
        self.assertEqual(plots.worst_corner({"slow_hot": 75.5, "tt": 76.7}), "slow_hot")

    def test_sndr_from_log(self):
        print("plots test: the SNDR line of command.log")
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "command.log"
            path.write_text("model: parameters of tt\nsndr_db = 76.7\nsndr_plain_db = 77.1\n")
            self.assertEqual(plots.read_figure(path, "sndr_db"), 76.7)
            path.write_text("model: simulating integrator1_walk\n")
            with self.assertRaisesRegex(plots.PlotError, "0 lines of sndr_db"):
                plots.read_figure(path, "sndr_db")


if __name__ == "__main__":
    unittest.main()
