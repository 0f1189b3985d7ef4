"""Flow report reader tests"""

import json
import shutil
import tempfile
import unittest
from pathlib import Path

from flow import flow

CASES = Path(__file__).resolve().parent / "cases" / "flow"


class Timing(unittest.TestCase):
    clean = (CASES / "sta_clean.txt").read_text()

    def test_clean_log(self):
        slacks = flow.parse_timing(self.clean)
        self.assertEqual(slacks, {"setup": 3.395, "hold": -0.125})

    def test_worst_in_either_order(self):
        slow = {"setup": 3.4, "hold": 0.54}
        fast = {"setup": 4.2, "hold": -0.2}
        for order in ([slow, fast], [fast, slow]):
            self.assertEqual(flow.worst(order), {"setup": 3.4, "hold": -0.2})

    def test_no_corner_fails(self):
        with self.assertRaises(flow.FlowError):
            flow.worst([])

    def test_missing_line_fails(self):
        for line in ("worst slack max", "worst slack min", "check_setup_clean", "unannotated drivers"):
            text = "\n".join(row for row in self.clean.splitlines() if line not in row)
            with self.subTest(line=line), self.assertRaises(flow.FlowError):
                flow.parse_timing(text)

    def test_garbled_or_untimed_fails(self):
        for old, new in (("max 3.3950", "max 3.39x0"), ("max 3.3950", "max INF"),
                         ("min -0.1250", "min -1e30"), ("clean = 1", "clean = 0"),
                         ("Found 0 unannotated", "Found 2 unannotated"),
                         ("Found 0 partially", "Found 1 partially")):
            with self.subTest(new=new), self.assertRaises(flow.FlowError):
                flow.parse_timing(self.clean.replace(old, new))

    def test_warning_or_repeat_fails(self):
        for extra in ("Warning: There are 2 unconstrained endpoints.", "Error: sta.tcl, 4 no such file",
                      "worst slack max 9.0000"):
            with self.subTest(extra=extra), self.assertRaises(flow.FlowError):
                flow.parse_timing(self.clean + extra + "\n")


class Route(unittest.TestCase):
    def test_report_count(self):
        self.assertEqual(flow.count_drc_report((CASES / "route_drc_two.rpt").read_text()), 2)
        self.assertEqual(flow.count_drc_report(""), 0)

    def test_garbled_report_fails(self):
        with self.assertRaises(flow.FlowError):
            flow.count_drc_report("violations: several\n")

    def test_metric(self):
        self.assertEqual(flow.route_metric('{"detailedroute__route__drc_errors": 3}'), 3)
        for bad in ('{}', '{"detailedroute__route__drc_errors": "3"}', '{"detailedroute__route__drc_errors": -1}',
                    '{"detailedroute__route__drc_errors": 2.5}', 'not json'):
            with self.subTest(bad=bad), self.assertRaises(flow.FlowError):
                flow.route_metric(bad)

    def write_run(self, folder, report, metric):
        reports = folder / "reports" / flow.DESIGN
        logs = folder / "logs" / flow.DESIGN
        reports.mkdir(parents=True)
        logs.mkdir(parents=True)
        if report is not None:
            (reports / "5_route_drc.rpt").write_text(report)
        (logs / "5_2_route.json").write_text(json.dumps({"detailedroute__route__drc_errors": metric}))

    def test_larger_count_in_either_order(self):
        two = (CASES / "route_drc_two.rpt").read_text()
        for report, metric in ((two, 0), ("", 2)):
            with self.subTest(metric=metric), tempfile.TemporaryDirectory() as folder:
                self.write_run(Path(folder), report, metric)
                self.assertEqual(flow.route_violations(Path(folder)), 2)

    def test_missing_report_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            self.write_run(Path(folder), None, 0)
            with self.assertRaises(flow.FlowError):
                flow.route_violations(Path(folder))


if __name__ == "__main__":
    unittest.main()
