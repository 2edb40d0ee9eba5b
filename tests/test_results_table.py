"""Datasheet results table tests"""

import sys
import tempfile
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
import results_table  # noqa: E402

HEADER = "row,where,value,unit,netlist\n"


class ResultsTable(unittest.TestCase):
    def setUp(self):
        self.folder = Path(tempfile.mkdtemp())

    def write(self, text):
        path = self.folder / "values.csv"
        path.write_text(text)
        return path

    def test_worst_in_both_orders(self):
        print("results_table: the worst of two inputs in either order")
        for lines in (["dc,tt dcin=0.25,0.002,FS,x\n", "dc,tt dcin=-0.25,0.009,FS,x\n"],
                      ["dc,tt dcin=-0.25,0.009,FS,x\n", "dc,tt dcin=0.25,0.002,FS,x\n"]):
            values = results_table.read_values(self.write(HEADER + "".join(lines)))
            self.assertEqual(results_table.cell(values["dc"]["tt"], {"max": 0.03}), "0.009 FS")
        for lines in (["sndr,tt,76.1,dB,x\n", "sndr,tt,75.5,dB,x\n"], ["sndr,tt,75.5,dB,x\n", "sndr,tt,76.1,dB,x\n"]):
            values = results_table.read_values(self.write(HEADER + "".join(lines)))
            self.assertEqual(results_table.cell(values["sndr"]["tt"], {"min": 74}), "75.5 dB")

    def test_missing_corner(self):
        values = results_table.read_values(self.write(HEADER + "sndr,tt,76.1,dB,x\n"))
        text = results_table.table(["sndr"], {"sndr": {"min": 74}}, [("extracted", values)])
        self.assertIn("| sndr | at least 74 | extracted | 76.1 dB | no figure |", text)

    def test_runs_of_a_stopped_row(self):
        print("results_table: dc and agreement figures from the dc run folders, the worst of both inputs")
        spec = self.folder / "spec"
        for run, text in (("tt_dcin_0.25", "error_fs = 0.004\nrms_error_pct = 3.0\n"), ("tt_dcin_-0.25", "error_fs = 0.009\n"),
                          ("tt_dcin_0.25_sample_1", "error_fs = 0.002\n"), ("slow_cold_dcin_0.25", ""),
                          ("fast_hot_dcin_0.25", "error_fs = 0.001\nrms_error_pct = 52.0\n")):
            (spec / "dc" / run).mkdir(parents=True)
            (spec / "dc" / run / "command.log").write_text(text)
        values = results_table.read_runs(spec, {})
        self.assertEqual(results_table.cell(values["dc"]["tt"], {"max": 0.03}), "0.009 FS")
        self.assertEqual(results_table.cell(values["dc_mismatch"]["tt"], {"max": 0.03}), "0.002 FS")
        self.assertNotIn("slow_cold", values["dc"])
        self.assertEqual(results_table.cell(values["agreement"]["fast_hot"], {"max": 10}), "52 %")
        self.assertEqual(results_table.cell(values["agreement"]["tt"], {"max": 10}), "3 %")
        with self.assertRaises(results_table.TableError):
            results_table.read_runs(self.folder / "none", {})

    def test_missing_and_garbled(self):
        with self.assertRaises(results_table.TableError):
            results_table.read_values(self.folder / "none.csv")
        with self.assertRaises(results_table.TableError):
            results_table.read_values(self.write(HEADER + "sndr,tt,seventy,dB,x\n"))
        with self.assertRaises(results_table.TableError):
            results_table.read_values(self.write("a,b\n1,2\n"))


if __name__ == "__main__":
    unittest.main()
