import os
import shutil
import tempfile
import unittest

from gritta import flowreport

CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases")
RUN = os.path.join(CASES, "flow_run")
TAIL = os.path.join("sky130hd", "sequencer", "base")


class Scratch(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.mkdtemp()
        self.addCleanup(shutil.rmtree, self.folder)

    def write(self, name, text):
        path = os.path.join(self.folder, name)
        with open(path, "w", encoding="utf-8") as handle:
            handle.write(text)
        return path


class KnownRun(unittest.TestCase):
    def test_figures(self):
        figures = flowreport.figures(RUN)
        self.assertEqual(figures["setup_slack_ns"], 71.25)
        self.assertEqual(figures["hold_slack_ns"], 0.1989)
        self.assertEqual(figures["route_violations"], 2)

    def test_corner_slacks(self):
        slacks = flowreport.corner_slacks(os.path.join(RUN, "reports", TAIL, "6_corner_slack.rpt"))
        self.assertEqual(slacks[("slow", "hold")], 0.5084)
        self.assertEqual(slacks[("fast", "setup")], 79.0017)


class WorstCorner(Scratch):
    LINES = {
        ("slow", "setup"): "slow setup 3.5000",
        ("slow", "hold"): "slow hold -0.0200",
        ("fast", "setup"): "fast setup 6.0000",
        ("fast", "hold"): "fast hold 0.4000",
    }

    def worst_in_order(self, order, check):
        text = "\n".join(self.LINES[(corner, kind)] for corner in order for kind in ("setup", "hold"))
        return flowreport.worst(flowreport.corner_slacks(self.write("slack.rpt", text + "\n")), check)

    def test_both_orders(self):
        for order in (("slow", "fast"), ("fast", "slow")):
            self.assertEqual(self.worst_in_order(order, "setup"), (3.5, "slow"))
            self.assertEqual(self.worst_in_order(order, "hold"), (-0.02, "slow"))

    def test_worst_at_the_other_corner(self):
        text = "fast setup -1.2500\nslow setup 0.7500\nslow hold 0.0100\nfast hold 0.0050\n"
        slacks = flowreport.corner_slacks(self.write("slack.rpt", text))
        self.assertEqual(flowreport.worst(slacks, "setup"), (-1.25, "fast"))
        self.assertEqual(flowreport.worst(slacks, "hold"), (0.005, "fast"))


class BadInput(Scratch):
    def test_missing_report(self):
        with self.assertRaises(flowreport.FlowReportError):
            flowreport.corner_slacks(os.path.join(self.folder, "absent.rpt"))

    def test_truncated_report(self):
        with self.assertRaisesRegex(flowreport.FlowReportError, "cannot parse"):
            flowreport.corner_slacks(os.path.join(CASES, "flow_corner_slack_truncated.rpt"))

    def test_corner_left_out(self):
        path = self.write("slack.rpt", "slow setup 1.0\nslow hold 0.1\nfast setup 2.0\n")
        with self.assertRaisesRegex(flowreport.FlowReportError, "fast hold"):
            flowreport.corner_slacks(path)

    def test_empty_report(self):
        with self.assertRaises(flowreport.FlowReportError):
            flowreport.corner_slacks(self.write("slack.rpt", ""))

    def test_not_a_number(self):
        path = self.write("slack.rpt", "slow setup nan\nslow hold 0.1\nfast setup 2.0\nfast hold 0.1\n")
        with self.assertRaises(flowreport.FlowReportError):
            flowreport.corner_slacks(path)

    def test_route_count_missing(self):
        path = self.write("route.json", '{"detailedroute__route__drc_errors__iter:0": 4}')
        with self.assertRaisesRegex(flowreport.FlowReportError, "drc_errors"):
            flowreport.route_violations(path)

    def test_route_json_truncated(self):
        path = self.write("route.json", '{"detailedroute__route__drc_errors": 0,')
        with self.assertRaises(flowreport.FlowReportError):
            flowreport.route_violations(path)

    def test_disagrees_with_flow(self):
        work = os.path.join(self.folder, "run")
        shutil.copytree(RUN, work)
        report = os.path.join(work, "reports", TAIL, "6_corner_slack.rpt")
        with open(report, "w", encoding="utf-8") as handle:
            handle.write("slow setup -2.2444\nslow hold 0.5084\nfast setup 79.0017\nfast hold 0.1989\n")
        with self.assertRaisesRegex(flowreport.FlowReportError, "differs"):
            flowreport.figures(work)

    def test_missing_run(self):
        with self.assertRaises(flowreport.FlowReportError):
            flowreport.figures(os.path.join(self.folder, "never_run"))


if __name__ == "__main__":
    unittest.main()
