"""Tests of the report parsing in flow/run.py."""

import importlib.util
import os
import unittest

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
spec = importlib.util.spec_from_file_location("flow_run", os.path.join(ROOT, "flow", "run.py"))
flow_run = importlib.util.module_from_spec(spec)
spec.loader.exec_module(flow_run)


def summary(corner, setup, hold, slew=0, capacitance=0, fanout=0, unrouted=0):
    return (f"corner {corner}\n"
            f"setup_slack_ns {setup}\n"
            f"hold_slack_ns {hold}\n"
            f"max_slew_violations {slew}\n"
            f"max_capacitance_violations {capacitance}\n"
            f"max_fanout_violations {fanout}\n"
            f"unrouted_nets {unrouted}\n")


DRC_REPORT = """violation type: Short
\tsrcs: net:_041_ net:clknet_3_7__leaf_clk
\tbbox = ( 52.32, 61.74 ) - ( 52.52, 61.94 ) on Layer Metal2
violation type: Metal Spacing
\tsrcs: net:net21 net:_292_
\tbbox = ( 80.16, 30.03 ) - ( 80.36, 30.24 ) on Layer Metal3
violation type: Cut Spacing
\tsrcs: net:ph1 net:net83
\tcomment: adjacent cuts
\tbbox = ( 98.4, 44.1 ) - ( 98.6, 44.3 ) on Layer Via1
"""


class StaSummary(unittest.TestCase):

    def test_known_summary(self):
        figures = flow_run.parse_sta_summary(summary("slow", "148.8405", "-0.0125", slew=2), "slow")
        self.assertAlmostEqual(figures["setup_slack_ns"], 148.8405)
        self.assertAlmostEqual(figures["hold_slack_ns"], -0.0125)
        self.assertEqual(figures["max_slew_violations"], 2)
        self.assertEqual(figures["max_fanout_violations"], 0)

    def test_missing_key_fails(self):
        text = summary("fast", "1.0", "0.2").replace("hold_slack_ns 0.2\n", "")
        with self.assertRaises(flow_run.FlowError):
            flow_run.parse_sta_summary(text, "fast")

    def test_garbled_number_fails(self):
        with self.assertRaises(flow_run.FlowError):
            flow_run.parse_sta_summary(summary("fast", "1.0", "0.2ns"), "fast")

    def test_garbled_line_fails(self):
        text = summary("fast", "1.0", "0.2") + "Error: STA-2204 not an object\n"
        with self.assertRaises(flow_run.FlowError):
            flow_run.parse_sta_summary(text, "fast")

    def test_unconstrained_slack_fails(self):
        with self.assertRaises(flow_run.FlowError):
            flow_run.parse_sta_summary(summary("slow", "1e+30", "0.2"), "slow")

    def test_other_corner_fails(self):
        with self.assertRaises(flow_run.FlowError):
            flow_run.parse_sta_summary(summary("slow", "1.0", "0.2"), "fast")

    def test_twice_given_key_fails(self):
        text = summary("slow", "1.0", "0.2") + "hold_slack_ns 0.5\n"
        with self.assertRaises(flow_run.FlowError):
            flow_run.parse_sta_summary(text, "slow")

    def test_fractional_count_fails(self):
        with self.assertRaises(flow_run.FlowError):
            flow_run.parse_sta_summary(summary("slow", "1.0", "0.2", fanout="1.5"), "slow")

    def test_empty_summary_fails(self):
        with self.assertRaises(flow_run.FlowError):
            flow_run.parse_sta_summary("", "slow")


class Corners(unittest.TestCase):

    def combine(self, first, second):
        return flow_run.combine_corners([
            flow_run.parse_sta_summary(first, "slow"),
            flow_run.parse_sta_summary(second, "fast"),
        ])

    def test_worst_setup_and_hold_either_order(self):
        worse_first = self.combine(summary("slow", "-0.25", "0.43"), summary("fast", "149.4", "0.15"))
        worse_second = self.combine(summary("slow", "149.4", "0.15"), summary("fast", "-0.25", "0.43"))
        for timing in (worse_first, worse_second):
            self.assertAlmostEqual(timing["setup_slack_ns"], -0.25)
            self.assertAlmostEqual(timing["hold_slack_ns"], 0.15)

    def test_negative_hold_kept(self):
        timing = self.combine(summary("slow", "148.8", "0.43"), summary("fast", "149.4", "-0.03"))
        self.assertAlmostEqual(timing["hold_slack_ns"], -0.03)

    def test_limit_violations_added_over_corners(self):
        timing = self.combine(summary("slow", "1", "1", slew=3, capacitance=1, unrouted=2),
                              summary("fast", "1", "1", slew=1, fanout=4, unrouted=2))
        self.assertEqual(timing["max_slew"], 4)
        self.assertEqual(timing["max_capacitance"], 1)
        self.assertEqual(timing["max_fanout"], 4)
        self.assertEqual(timing["unrouted_nets"], 2)

    def test_no_corner_fails(self):
        with self.assertRaises(flow_run.FlowError):
            flow_run.combine_corners([])


class RouteReports(unittest.TestCase):

    def test_known_drc_report(self):
        self.assertEqual(flow_run.count_drc_report(DRC_REPORT), 3)

    def test_clean_drc_report(self):
        self.assertEqual(flow_run.count_drc_report(""), 0)

    def test_garbled_drc_report_fails(self):
        with self.assertRaises(flow_run.FlowError):
            flow_run.count_drc_report(DRC_REPORT.replace("violation type:", "violations:", 1))

    def test_metric_read(self):
        text = '{"detailedroute__route__drc_errors": 7, "detailedroute__antenna__violating__nets": 0}'
        self.assertEqual(flow_run.read_metric(text, "detailedroute__route__drc_errors", "route"), 7)
        self.assertEqual(flow_run.read_metric(text, "detailedroute__antenna__violating__nets", "route"), 0)

    def test_skipped_or_fractional_count_fails(self):
        for value in ("-1", "2.5"):
            with self.assertRaises(flow_run.FlowError):
                flow_run.read_count('{"detailedroute__antenna__violating__nets": %s}' % value,
                                    "detailedroute__antenna__violating__nets", "route")

    def test_known_count(self):
        self.assertEqual(flow_run.read_count('{"finish__design__instance__count__stdcell": 330}',
                                             "finish__design__instance__count__stdcell", "final"), 330)

    def test_missing_metric_fails(self):
        with self.assertRaises(flow_run.FlowError):
            flow_run.read_metric('{"detailedroute__route__drc_errors": 0}',
                                 "detailedroute__antenna__violating__nets", "route")

    def test_garbled_metric_fails(self):
        with self.assertRaises(flow_run.FlowError):
            flow_run.read_metric('{"detailedroute__route__drc_errors": "N/A"}',
                                 "detailedroute__route__drc_errors", "route")
        with self.assertRaises(flow_run.FlowError):
            flow_run.read_metric('{"detailedroute__route__drc_errors": 0', "detailedroute__route__drc_errors", "route")


if __name__ == "__main__":
    unittest.main()
