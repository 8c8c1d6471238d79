"""Known answers for the benches' own measurements."""

import os
import sys
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "benches"))
import convert_post  # noqa: E402
import ratio_post  # noqa: E402
import measure  # noqa: E402

PERIOD = 500e-9


class FitError(unittest.TestCase):
    def test_straight_codes_fit_exactly(self):
        self.assertAlmostEqual(measure.fit_error([-0.5, 0, 0.5], [-640, 0, 640]), 0.0)

    def test_bowed_codes(self):
        # line 1 + 1280 x leaves -1, +2, -1
        self.assertAlmostEqual(measure.fit_error([-0.5, 0, 0.5], [-640, 3, 640]), 2.0)

    def test_worst_point_in_either_order(self):
        forward = measure.fit_error([-0.5, 0, 0.5], [-641, 0, 645])
        backward = measure.fit_error([0.5, 0, -0.5], [645, 0, -641])
        self.assertAlmostEqual(forward, backward)
        self.assertAlmostEqual(forward, 4.0 / 3.0)

    def test_falling_transfer_gives_same_error(self):
        self.assertAlmostEqual(measure.fit_error([-0.5, 0, 0.5], [640, 3, -640]), 2.0)

    def test_too_few_points_fail(self):
        with self.assertRaises(measure.MeasureError):
            measure.fit_error([0, 0.5], [0, 640])

    def test_equal_inputs_fail(self):
        with self.assertRaises(measure.MeasureError):
            measure.fit_error([0.5, 0.5, 0.5], [1, 2, 3])

    def test_nan_fails(self):
        with self.assertRaises(measure.MeasureError):
            measure.fit_error([-0.5, 0, 0.5], [1, float("nan"), 3])


class ConversionClocks(unittest.TestCase):
    def test_back_to_back(self):
        start = 41 * PERIOD
        done = [(41 + 68) * PERIOD + 3e-9, (41 + 68 + 1 + 104) * PERIOD + 3e-9,
                (41 + 68 + 1 + 104 + 1 + 90) * PERIOD + 3e-9]
        self.assertEqual(measure.conversion_clocks(start, done, PERIOD), [68, 104, 90])

    def test_done_before_start_fails(self):
        with self.assertRaises(measure.MeasureError):
            measure.conversion_clocks(41 * PERIOD, [40 * PERIOD], PERIOD)

    def test_no_done_fails(self):
        with self.assertRaises(measure.MeasureError):
            measure.conversion_clocks(41 * PERIOD, [], PERIOD)


class RatioError(unittest.TestCase):
    def test_exact_ratio(self):
        self.assertAlmostEqual(measure.ratio_error_pct([(-50e3, 50e3 / 32)]), 0.0)

    def test_known_error(self):
        # 32 x 1.6 / 50 = 1.024
        self.assertAlmostEqual(measure.ratio_error_pct([(-50e3, 1.6e3)]), 2.4)

    def test_worst_pair_in_either_order(self):
        pairs = [(-50e3, 1.6e3), (50e3, -1.55e3)]
        self.assertAlmostEqual(measure.ratio_error_pct(pairs), 2.4)
        self.assertAlmostEqual(measure.ratio_error_pct(list(reversed(pairs))), 2.4)

    def test_same_direction_fails(self):
        with self.assertRaises(measure.MeasureError):
            measure.ratio_error_pct([(50e3, 1.6e3)])

    def test_slope(self):
        self.assertAlmostEqual(measure.slope(1e-6, 0.1, 3e-6, 0.2), 5e4)
        self.assertAlmostEqual(measure.slope(3e-6, 0.2, 1e-6, 0.1), 5e4)
        with self.assertRaises(measure.MeasureError):
            measure.slope(1e-6, 0.1, 1e-6, 0.2)


GOOD_LOG = """
code_0              =  0.000000e+00
code_m              = -6.400000e+02
code_p              =  6.420000e+02
t_done1 = 5.45030e-05
t_done2 = 9.95030e-05
t_done3 = 1.44503e-04
clock_period = 5.00000E-07
start_time = 2.05000E-05
guard_level = 6.00000E-01
int_at_change2 = 0.0
int_at_change3 = 1.0e-3
input_0 = 0
input_m = -0.5
input_p = 0.5
"""


class ConvertPost(unittest.TestCase):
    def test_good_log(self):
        fit, clocks = convert_post.evaluate(GOOD_LOG)
        self.assertAlmostEqual(fit, 2.0 / 3.0, places=6)
        self.assertEqual(clocks, [68, 89, 89])

    def test_missing_code_fails(self):
        text = GOOD_LOG.replace("code_p              =  6.420000e+02\n", "")
        with self.assertRaises(measure.MeasureError):
            convert_post.evaluate(text)

    def test_garbled_value_fails(self):
        text = GOOD_LOG.replace("6.420000e+02", "6.42.0e+0x")
        with self.assertRaises(measure.MeasureError):
            convert_post.evaluate(text)

    def test_inputs_come_from_the_log(self):
        text = GOOD_LOG.replace("input_m = -0.5", "input_m = -0.25")
        fit, _ = convert_post.evaluate(text)
        # codes -640, 0, 642 at -0.25, 0, 0.5 V are far from a line
        self.assertGreater(fit, 100)

    def test_missing_input_fails(self):
        with self.assertRaises(measure.MeasureError):
            convert_post.evaluate(GOOD_LOG.replace("input_p = 0.5\n", ""))

    def test_input_moved_during_integrate_fails(self):
        text = GOOD_LOG.replace("int_at_change3 = 1.0e-3", "int_at_change3 = 1.2")
        with self.assertRaises(measure.MeasureError):
            convert_post.evaluate(text)


RATIO_LOG = """
clock_period = 5.0e-07
guard_level = 0.6
int_at_change = 0.0
c1_ta = 30e-6
c1_va = 0.30
c1_tb = 37e-6
c1_vb = -0.05
f1_ta = 40e-6
f1_va = -0.02
f1_tb = 54e-6
f1_vb = 0.00205
f1_sum = 2.0e-5
c2_ta = 90e-6
c2_va = -0.30
c2_tb = 97e-6
c2_vb = 0.05
f2_ta = 100e-6
f2_va = 0.02
f2_tb = 114e-6
f2_vb = -0.00205
f2_sum = -3.0e-5
"""


class RatioPost(unittest.TestCase):
    def test_good_log(self):
        error, residual, tracking = ratio_post.evaluate(RATIO_LOG)
        # 32 x (0.02205 / 14 us) / (0.35 / 7 us) = 1.008
        self.assertAlmostEqual(error, 0.8, places=6)
        # f1_sum 20 uV, f2_sum -30 uV
        self.assertAlmostEqual(residual, 5.0e-6)
        self.assertAlmostEqual(tracking, 25.0e-6)

    def test_residual_sign_does_not_matter(self):
        text = RATIO_LOG.replace("f1_sum = 2.0e-5", "f1_sum = -2.0e-5").replace(
            "f2_sum = -3.0e-5", "f2_sum = 3.0e-5")
        _, residual, tracking = ratio_post.evaluate(text)
        self.assertAlmostEqual(residual, 5.0e-6)
        self.assertAlmostEqual(tracking, 25.0e-6)

    def test_worse_polarity_is_taken(self):
        text = RATIO_LOG.replace("f2_vb = -0.00205", "f2_vb = -0.00345")
        error, _, _ = ratio_post.evaluate(text)
        # 32 x (0.02345 / 14 us) / 50 mV/us = 1.072
        self.assertAlmostEqual(error, 7.2, places=6)

    def test_short_window_fails(self):
        text = RATIO_LOG.replace("f1_tb = 54e-6", "f1_tb = 40.5e-6")
        with self.assertRaises(measure.MeasureError):
            ratio_post.evaluate(text)

    def test_missing_sample_fails(self):
        text = RATIO_LOG.replace("c2_va = -0.30\n", "")
        with self.assertRaises(measure.MeasureError):
            ratio_post.evaluate(text)

    def test_garbled_sample_fails(self):
        text = RATIO_LOG.replace("f1_va = -0.02", "f1_va = nan")
        with self.assertRaises(measure.MeasureError):
            ratio_post.evaluate(text)


if __name__ == "__main__":
    unittest.main()
