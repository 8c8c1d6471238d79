"""Known answers for the agreement bench's comparison and its model conversion."""

import os
import shutil
import sys
import tempfile
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "benches"))
import agree  # noqa: E402

# the model's own defaults
DEFAULTS = {
    "CONVERSION_GAIN": 1.25, "COARSE_SLOPE_P": 50e3, "COARSE_SLOPE_N": 50e3,
    "RATIO_P": 0.03125, "RATIO_N": 0.03125, "OTA_GAIN": 1e6, "LEAK_SLOPE": 0.0,
    "TD_COARSE": 10e-9, "TD_FINE": 40e-9, "OFFSET": 0.0,
}


class WorstDifference(unittest.TestCase):
    def test_largest_magnitude(self):
        self.assertEqual(agree.worst_difference([2, -740, 739], [2, -741, 737]), 2)

    def test_either_order(self):
        self.assertEqual(agree.worst_difference([2, -741, 737], [2, -740, 739]), 2)
        self.assertEqual(agree.worst_difference([-740, 2, 739], [-743, 2, 739]), 3)

    def test_equal_codes(self):
        self.assertEqual(agree.worst_difference([0, -1], [0, -1]), 0)

    def test_missing_code_fails(self):
        with self.assertRaises(agree.AgreeError):
            agree.worst_difference([2, -740, 739], [2, -740])
        with self.assertRaises(agree.AgreeError):
            agree.worst_difference([], [])


class ModelCode(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.mkdtemp(prefix="agree_")

    def tearDown(self):
        shutil.rmtree(self.folder)

    def test_known_codes(self):
        # 1280 codes per volt less the fine delay of 0.08 LSB; negative codes one lower
        self.assertEqual(agree.model_code(self.folder, DEFAULTS, 2e6, 0.3)[0], 383)
        self.assertEqual(agree.model_code(self.folder, DEFAULTS, 2e6, -0.3)[0], -384)

    def test_gain_scales_the_code(self):
        params = dict(DEFAULTS, CONVERSION_GAIN=2.5)
        self.assertEqual(agree.model_code(self.folder, params, 2e6, 0.15)[0], 383)

    def test_over_range(self):
        self.assertEqual(agree.model_code(self.folder, DEFAULTS, 2e6, 0.9), (1023, 1))

    def test_unknown_parameter_fails(self):
        params = dict(DEFAULTS, NO_SUCH_PARAMETER=1.0)
        with self.assertRaises(agree.AgreeError):
            agree.model_code(self.folder, params, 2e6, 0.3)
