"""Tests of the report parsing in flow/run.py."""

import importlib.util
import os
import unittest

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
spec = importlib.util.spec_from_file_location("flow_run", os.path.join(ROOT, "flow", "run.py"))
flow_run = importlib.util.module_from_spec(spec)
spec.loader.exec_module(flow_run)


def summary(corner, setup, hold, slew=0, capacitance=0, fanout=0, unrouted=0, unregistered=0, samplers=0):
    return (f"corner {corner}\n"
            f"setup_slack_ns {setup}\n"
            f"hold_slack_ns {hold}\n"
            f"max_slew_violations {slew}\n"
            f"max_capacitance_violations {capacitance}\n"
            f"max_fanout_violations {fanout}\n"
            f"unrouted_nets {unrouted}\n"
            f"unregistered_steering {unregistered}\n"
            f"extra_detector_samplers {samplers}\n")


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
        timing = self.combine(summary("slow", "1", "1", slew=3, capacitance=1, unrouted=2, unregistered=1),
                              summary("fast", "1", "1", slew=1, fanout=4, unrouted=2, unregistered=1))
        self.assertEqual(timing["max_slew"], 4)
        self.assertEqual(timing["max_capacitance"], 1)
        self.assertEqual(timing["max_fanout"], 4)
        self.assertEqual(timing["unrouted_nets"], 2)
        self.assertEqual(timing["unregistered_steering"], 1)

    def test_extra_detector_samplers_kept(self):
        timing = self.combine(summary("slow", "1", "1", samplers=2), summary("fast", "1", "1", samplers=2))
        self.assertEqual(timing["extra_detector_samplers"], 2)

    def test_detector_without_sampler_fails(self):
        with self.assertRaises(flow_run.FlowError):
            flow_run.parse_sta_summary(summary("slow", "1.0", "0.2", samplers=-1), "slow")

    def test_summary_without_sampler_check_fails(self):
        text = summary("slow", "1.0", "0.2").replace("extra_detector_samplers 0\n", "")
        with self.assertRaises(flow_run.FlowError):
            flow_run.parse_sta_summary(text, "slow")

    def test_summary_without_steering_check_fails(self):
        text = summary("slow", "1.0", "0.2").replace("unregistered_steering 0\n", "")
        with self.assertRaises(flow_run.FlowError):
            flow_run.parse_sta_summary(text, "slow")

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


POWER_REPORT = """Group                    Internal    Switching      Leakage        Total
                            Power        Power        Power        Power (Watts)
------------------------------------------------------------------------
Sequential           5.993279e-06 1.115079e-07 2.582052e-08 6.130608e-06  73.8%
Combinational        1.885952e-07 1.700409e-07 3.840205e-08 3.970381e-07   4.8%
Clock                7.947464e-07 9.800598e-07 4.214006e-09 1.779020e-06  21.4%
Macro                0.000000e+00 0.000000e+00 0.000000e+00 0.000000e+00   0.0%
Pad                  0.000000e+00 0.000000e+00 0.000000e+00 0.000000e+00   0.0%
------------------------------------------------------------------------
Total                6.976622e-06 1.261609e-06 6.843654e-08 8.306667e-06 100.0%
                            84.0%        15.2%         0.8%
"""

ANNOTATION_REPORT = """vcd          1142
unannotated     0
Unannotated pins:
"""

ACTIVITY_LOG = """VCD info: dumpfile activity.vcd opened for output.
code = 639
ovr = 0
conversions = 10
window_ns = 450000.0
flow/activity_tb.sv:62: $finish called at 512750000 (1ps)
"""


class Power(unittest.TestCase):

    def test_known_report(self):
        power = flow_run.parse_power_report(POWER_REPORT)
        self.assertAlmostEqual(power["total"], 8.306667e-06)
        self.assertAlmostEqual(power["leakage"], 6.843654e-08)

    def test_known_current(self):
        power_uw, idd_ua = flow_run.supply_current(8.306667e-06, 1.2)
        self.assertAlmostEqual(power_uw, 8.306667)
        self.assertAlmostEqual(idd_ua, 6.922222, places=5)

    def test_no_current_from_nothing(self):
        for power_w, volts in ((0.0, 1.2), (8e-6, 0.0), (float("nan"), 1.2)):
            with self.assertRaises(flow_run.FlowError):
                flow_run.supply_current(power_w, volts)

    def test_empty_report_fails(self):
        with self.assertRaises(flow_run.FlowError):
            flow_run.parse_power_report("")

    def test_report_without_total_fails(self):
        text = "\n".join(line for line in POWER_REPORT.splitlines() if not line.startswith("Total"))
        with self.assertRaises(flow_run.FlowError):
            flow_run.parse_power_report(text)

    def test_garbled_total_fails(self):
        for old, new in (("8.306667e-06", "8.3e-06uW"), ("8.306667e-06", "-nan"), ("8.306667e-06", "9.306667e-06"),
                         (" 100.0%", ""), ("(Watts)", "(mW)")):
            with self.assertRaises(flow_run.FlowError, msg=new):
                flow_run.parse_power_report(POWER_REPORT.replace(old, new))

    def test_known_annotation(self):
        self.assertEqual(flow_run.parse_annotation(ANNOTATION_REPORT), 1142)

    def test_unannotated_pins_fail(self):
        text = "unannotated  1142\nUnannotated pins:\n azg\n azs\n"
        with self.assertRaises(flow_run.FlowError):
            flow_run.parse_annotation(text)
        text = "vcd 1140\nunannotated 2\nUnannotated pins:\n azg\n azs\n"
        with self.assertRaises(flow_run.FlowError):
            flow_run.parse_annotation(text)

    def test_garbled_annotation_fails(self):
        for text in ("", "vcd 1142\n", ANNOTATION_REPORT.replace("1142", "many"),
                     "Error: no such scope\n" + ANNOTATION_REPORT):
            with self.assertRaises(flow_run.FlowError, msg=text):
                flow_run.parse_annotation(text)

    def test_liberty_voltage(self):
        text = "library (x) {\n  nom_temperature : 25;\n  nom_voltage : 1.2;\n}\n"
        self.assertAlmostEqual(flow_run.liberty_voltage(text, "typ"), 1.2)
        for bad in ("", text.replace("1.2;", "1.2V;"), text + "  nom_voltage : 1.5;\n"):
            with self.assertRaises(flow_run.FlowError):
                flow_run.liberty_voltage(bad, "typ")

    def test_known_activity_log(self):
        window = flow_run.read_figures(ACTIVITY_LOG, flow_run.ACTIVITY_FIGURES, "activity")
        self.assertEqual(window["conversions"], 10)
        self.assertAlmostEqual(window["window_ns"], 450000.0)

    def test_incomplete_activity_log_fails(self):
        for old, new in (("window_ns = 450000.0\n", ""), ("conversions = 10", "conversions = ten"),
                         ("ovr = 0\n", "ovr = 0\novr = 1\n")):
            with self.assertRaises(flow_run.FlowError, msg=new):
                flow_run.read_figures(ACTIVITY_LOG.replace(old, new), flow_run.ACTIVITY_FIGURES, "activity")


if __name__ == "__main__":
    unittest.main()
