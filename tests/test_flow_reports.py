"""Flow report reading."""

import sys
import tempfile
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "flow"))

import flow_reports  # noqa: E402
from flow_reports import ReportError  # noqa: E402

CORNER_REPORT = """slack setup slow 3701.4394
slack hold slow 0.3294
slack setup fast 3704.2333
slack hold fast 0.1279
power total typical 7.456864e-06
"""

ROUTE_LOG = """[INFO DRT-0199]   Number of violations = 396.
[INFO DRT-0199]   Number of violations = 2.
[INFO DRT-0198] Complete detail routing.
[INFO ANT-0002] Found 3 net violations.
[INFO ANT-0002] Found 0 net violations.
"""


def write_work(folder, corners=CORNER_REPORT, route=ROUTE_LOG):
    (folder / "reports").mkdir()
    (folder / "logs").mkdir()
    if corners is not None:
        (folder / "reports" / "decimator_corners.rpt").write_text(corners)
    if route is not None:
        (folder / "logs" / "5_2_route.log").write_text(route)


class CornerSlack(unittest.TestCase):

    def test_known_slacks(self):
        slacks = flow_reports.corner_slacks(CORNER_REPORT)
        self.assertEqual(slacks["setup", "slow"], 3701.4394)
        self.assertEqual(slacks["hold", "fast"], 0.1279)

    def test_worst_in_both_orders(self):
        slow_worse = "slack setup slow -0.5\nslack setup fast 0.5\nslack hold slow 0.2\nslack hold fast 0.4\n"
        fast_worse = "slack setup slow 0.5\nslack setup fast -0.5\nslack hold slow 0.4\nslack hold fast 0.2\n"
        for text in (slow_worse, fast_worse):
            slacks = flow_reports.corner_slacks(text)
            self.assertEqual(flow_reports.worst_slack(slacks, "setup"), -0.5)
            self.assertEqual(flow_reports.worst_slack(slacks, "hold"), 0.2)

    def test_garbled_line_fails(self):
        for line in ("slack setup slow 3701.x", "slack setup slow", "slack setup slow nan"):
            with self.subTest(line=line):
                text = CORNER_REPORT.replace("slack setup slow 3701.4394", line)
                with self.assertRaises(ReportError):
                    flow_reports.corner_slacks(text)

    def test_missing_corner_fails(self):
        text = CORNER_REPORT.replace("slack hold fast 0.1279\n", "")
        with self.assertRaises(ReportError):
            flow_reports.corner_slacks(text)

    def test_untimed_fails(self):
        text = CORNER_REPORT.replace("3704.2333", "1e+30")
        with self.assertRaises(ReportError):
            flow_reports.corner_slacks(text)


class Power(unittest.TestCase):

    def test_watts_to_microwatts(self):
        self.assertAlmostEqual(flow_reports.power_uw(CORNER_REPORT), 7.456864, places=6)

    def test_garbled_or_missing_fails(self):
        for text in ("power total typical 7.4e-06 W\n", "slack setup slow 1.0\n", "power total typical 0\n"):
            with self.subTest(text=text):
                with self.assertRaises(ReportError):
                    flow_reports.power_uw(text)


class Routing(unittest.TestCase):

    def test_last_iteration_counts(self):
        self.assertEqual(flow_reports.route_violations(ROUTE_LOG), 2)
        self.assertEqual(flow_reports.antenna_violations(ROUTE_LOG), 0)

    def test_unfinished_routing_fails(self):
        with self.assertRaises(ReportError):
            flow_reports.route_violations(ROUTE_LOG.replace("Complete detail routing", "Start detail routing"))

    def test_garbled_count_fails(self):
        with self.assertRaises(ReportError):
            flow_reports.route_violations(ROUTE_LOG.replace("= 2.", "= two."))

    def test_no_count_fails(self):
        with self.assertRaises(ReportError):
            flow_reports.route_violations("[INFO DRT-0198] Complete detail routing.\n")


class Figures(unittest.TestCase):

    def test_whole_folder(self):
        with tempfile.TemporaryDirectory() as folder:
            write_work(Path(folder))
            result = flow_reports.figures(folder)
        self.assertEqual(result["setup_slack_ns"], 3701.4394)
        self.assertEqual(result["hold_slack_ns"], 0.1279)
        self.assertEqual(result["route_violations"], 2)

    def test_missing_report_fails(self):
        for missing in ("corners", "route"):
            with self.subTest(missing=missing):
                with tempfile.TemporaryDirectory() as folder:
                    write_work(Path(folder), **{missing: None})
                    with self.assertRaises(ReportError):
                        flow_reports.figures(folder)

    def test_empty_report_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            write_work(Path(folder), corners="")
            with self.assertRaises(ReportError):
                flow_reports.figures(folder)


if __name__ == "__main__":
    unittest.main()
