"""Known answers for the model bench's measurements."""

import bisect
import math
import os
import sys
import tempfile
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
from model import blockruns, measure  # noqa: E402

PERIOD = 500e-9


def write(text):
    handle = tempfile.NamedTemporaryFile("w", suffix=".txt", delete=False)
    handle.write(text)
    handle.close()
    return handle.name


def ramp_codes(levels, lowest, highest, start, step, count):
    """Inputs and codes of an ideal quantizer with the given transition levels."""
    ordered = [levels[code] for code in range(lowest + 1, highest + 1)]
    inputs = [start + index * step for index in range(count)]
    codes = [lowest + bisect.bisect_right(ordered, value) for value in inputs]
    return inputs, codes


def uniform_levels(lowest, highest, lsb=1.0):
    return {code: (code - 0.5) * lsb for code in range(lowest + 1, highest + 1)}


class Figures(unittest.TestCase):
    def test_reads_numbers(self):
        found = measure.figures("td_fine_ns = 35.76\nedges = 40 60 68\nnoise\nword = abc\n")
        self.assertEqual(found["td_fine_ns"], [35.76])
        self.assertEqual(found["edges"], [40.0, 60.0, 68.0])
        self.assertNotIn("word", found)

    def test_missing_figure_fails(self):
        with self.assertRaises(measure.MeasureError):
            measure.figure(measure.figures("other = 1\n"), "dc_gain_db")

    def test_several_values_fail(self):
        with self.assertRaises(measure.MeasureError):
            measure.figure(measure.figures("dc_gain_db = 80 81\n"), "dc_gain_db")

    def test_nan_fails(self):
        with self.assertRaises(measure.MeasureError):
            measure.figure(measure.figures("dc_gain_db = nan\n"), "dc_gain_db")


class Table(unittest.TestCase):
    def test_reads_columns(self):
        path = write(" 0.0 1.0 \n 1e-6 2.5 \n")
        self.assertEqual(measure.read_table(path), ([0.0, 1e-6], [1.0, 2.5]))
        os.remove(path)

    def test_garbled_line_fails(self):
        path = write("0.0 1.0\n1e-6 x\n")
        with self.assertRaises(measure.MeasureError):
            measure.read_table(path)
        os.remove(path)

    def test_time_going_back_fails(self):
        path = write("0.0 1.0\n2e-6 2.0\n1e-6 3.0\n")
        with self.assertRaises(measure.MeasureError):
            measure.read_table(path)
        os.remove(path)

    def test_missing_file_fails(self):
        with self.assertRaises(measure.MeasureError):
            measure.read_table("/nonexistent/ramps.dat")


class Slope(unittest.TestCase):
    def waveform(self, slope, kick):
        # a ramp with a CMFB kick of +kick in every other clock, 10 ns steps
        times = [index * 10e-9 for index in range(20001)]
        values = [slope * time + (kick if int(time / PERIOD) % 2 else 0.0) for time in times]
        return times, values

    def test_known_slope(self):
        times, values = self.waveform(-50e3, 0.0)
        self.assertAlmostEqual(measure.window_slope(times, values, 10, 18, PERIOD) / -50e3, 1.0, places=9)

    def test_cmfb_kick_drops_out(self):
        # samples two clocks apart see the same kick, so a 1 mV kick leaves the slope exact
        times, values = self.waveform(1562.5, 1e-3)
        self.assertAlmostEqual(measure.window_slope(times, values, 20, 68, PERIOD) / 1562.5, 1.0, places=6)

    def test_window_outside_waveform_fails(self):
        times, values = self.waveform(1e3, 0.0)
        with self.assertRaises(measure.MeasureError):
            measure.window_slope(times, values, 390, 410, PERIOD)

    def test_short_window_fails(self):
        times, values = self.waveform(1e3, 0.0)
        with self.assertRaises(measure.MeasureError):
            measure.window_slope(times, values, 10, 13, PERIOD)


class Level(unittest.TestCase):
    def test_mean_of_window_samples(self):
        # samples at 11.75 and 17.75 clocks of a ramp of 1 V a clock
        times = [index * PERIOD / 4 for index in range(100)]
        values = [time / PERIOD for time in times]
        self.assertAlmostEqual(measure.window_level(times, values, 10, 18, PERIOD), 14.75)


class Step(unittest.TestCase):
    def test_known_step(self):
        # 0 until clock 40, 30 kV/s for 16 clocks, then flat
        times = [index * 10e-9 for index in range(10001)]
        values = [30e3 * min(max(time - 40 * PERIOD, 0.0), 16 * PERIOD) for time in times]
        self.assertAlmostEqual(measure.step(times, values, 40, 58, PERIOD), 30e3 * 16 * PERIOD, places=9)

    def test_edges_out_of_order_fail(self):
        times = [0.0, 1e-3]
        with self.assertRaises(measure.MeasureError):
            measure.step(times, [0.0, 1.0], 58, 40, PERIOD)


class CodeByCode(unittest.TestCase):
    def test_one_wide_code(self):
        # widths 1, 2, 1 against a mean of 4/3; line through the levels has slope 1.4
        inl, dnl = measure.inl_dnl({1: 0.0, 2: 1.0, 3: 3.0, 4: 4.0})
        self.assertEqual(sorted(dnl), [1, 2, 3])
        self.assertAlmostEqual(dnl[1], -0.25)
        self.assertAlmostEqual(dnl[2], 0.5)
        self.assertAlmostEqual(dnl[3], -0.25)
        for code, value in ((1, 0.1 / 1.4), (2, -0.3 / 1.4), (3, 0.3 / 1.4), (4, -0.1 / 1.4)):
            self.assertAlmostEqual(inl[code], value)

    def test_worst_figures_match_linearity(self):
        levels = {1: 0.0, 2: 1.0, 3: 3.0, 4: 4.0}
        inl, dnl = measure.inl_dnl(levels)
        self.assertEqual(measure.linearity(levels), (max(abs(v) for v in inl.values()), min(dnl.values())))

    def test_gap_in_codes_fails(self):
        with self.assertRaises(measure.MeasureError):
            measure.inl_dnl({1: 0.0, 2: 1.0, 4: 3.0})


class Linearity(unittest.TestCase):
    LOWEST, HIGHEST = -16, 15

    def measure_levels(self, levels, steps_per_lsb=8):
        step = 1.0 / steps_per_lsb
        start = self.LOWEST - 1.0
        count = int((self.HIGHEST - self.LOWEST + 2) / step) + 1
        inputs, codes = ramp_codes(levels, self.LOWEST, self.HIGHEST, start, step, count)
        found = measure.transition_levels(inputs, codes, self.LOWEST, self.HIGHEST)
        return measure.linearity(found)

    def test_ideal_transfer(self):
        inl, dnl = self.measure_levels(uniform_levels(self.LOWEST, self.HIGHEST))
        self.assertLess(inl, 1e-9)
        self.assertAlmostEqual(dnl, 0.0, places=9)

    def test_narrow_code(self):
        # code 3 half an LSB wide: its upper transition moved down by 0.5
        levels = uniform_levels(self.LOWEST, self.HIGHEST)
        levels[4] -= 0.5
        inl, dnl = self.measure_levels(levels)
        self.assertAlmostEqual(dnl, -0.5, delta=0.02)
        self.assertAlmostEqual(inl, 0.5, delta=0.05)

    def test_missing_code(self):
        levels = uniform_levels(self.LOWEST, self.HIGHEST)
        levels[5] = levels[6] = (levels[5] + levels[6]) / 2
        inl, dnl = self.measure_levels(levels)
        self.assertAlmostEqual(dnl, -1.0, delta=0.02)

    def test_worst_dnl_in_either_order(self):
        first = uniform_levels(self.LOWEST, self.HIGHEST)
        first[-5] -= 0.3
        first[8] -= 0.6
        second = uniform_levels(self.LOWEST, self.HIGHEST)
        second[-5] -= 0.6
        second[8] -= 0.3
        forward = self.measure_levels(first, steps_per_lsb=40)[1]
        backward = self.measure_levels(second, steps_per_lsb=40)[1]
        self.assertAlmostEqual(forward, backward, delta=0.01)
        self.assertAlmostEqual(forward, -0.6, delta=0.02)

    def test_bow_against_best_fit(self):
        # a parabola of 1 LSB at the ends against its middle: the best line splits it,
        # leaving 2/3 LSB at the ends and 1/3 in the middle
        levels = uniform_levels(self.LOWEST, self.HIGHEST)
        centre = (self.LOWEST + 1 + self.HIGHEST) / 2
        half = (self.HIGHEST - self.LOWEST - 1) / 2
        for code in levels:
            levels[code] += ((code - centre) / half) ** 2
        inl, dnl = self.measure_levels(levels, steps_per_lsb=64)
        self.assertAlmostEqual(inl, 0.67, delta=0.05)

    def test_ramp_short_of_full_scale_fails(self):
        levels = uniform_levels(self.LOWEST, self.HIGHEST)
        inputs, codes = ramp_codes(levels, self.LOWEST, self.HIGHEST, -10.0, 0.125, 100)
        with self.assertRaises(measure.MeasureError):
            measure.transition_levels(inputs, codes, self.LOWEST, self.HIGHEST)

    def test_unequal_steps_fail(self):
        levels = uniform_levels(self.LOWEST, self.HIGHEST)
        inputs, codes = ramp_codes(levels, self.LOWEST, self.HIGHEST, -17.0, 0.125, 273)
        inputs[100] += 0.05
        with self.assertRaises(measure.MeasureError):
            measure.transition_levels(inputs, codes, self.LOWEST, self.HIGHEST)

    def test_falling_ramp_fails(self):
        inputs = [1.0, 0.5, 0.0]
        with self.assertRaises(measure.MeasureError):
            measure.transition_levels(inputs, [self.LOWEST, 0, self.HIGHEST], self.LOWEST, self.HIGHEST)


EDGES = [40, 56, 58, 74, 90, 98, 104, 120, 128, 134, 150, 182, 198]
KNOWN = {"CONVERSION_GAIN": 1.2, "COARSE_SLOPE_P": 50e3, "COARSE_SLOPE_N": 48e3,
         "RATIO_P": 0.0315, "RATIO_N": 0.0310, "OTA_GAIN": 80.0, "LEAK_SLOPE": 0.5}


def integrator_run(folder, known, input_volts=0.5, swap=False, integrate_factor=2.0):
    """Logs and ramps.dat of an integrator that follows the model's equations through the
    ramp deck's phases, with the droop integrate_factor times larger during Integrate."""
    (autozero, integrated, coarse_n_start, coarse_n_end, coarse_p_end, rest_high_end, autozero_again,
     integrated_again, rest_low_end, fine_start, fine_n_end, fine_p_end, end) = EDGES
    coarse_p, coarse_n = known["COARSE_SLOPE_P"], known["COARSE_SLOPE_N"]
    if swap:
        coarse_p, coarse_n = -coarse_n, -coarse_p
    input_slope = known["CONVERSION_GAIN"] * (coarse_p + coarse_n) / 2
    pole = input_slope / known["OTA_GAIN"]

    def drive(clock):
        if clock < autozero or rest_high_end <= clock < autozero_again or rest_low_end <= clock < fine_start:
            return None
        if autozero <= clock < integrated:
            return input_slope * input_volts
        if autozero_again <= clock < integrated_again:
            return -input_slope * input_volts
        if coarse_n_start <= clock < coarse_n_end:
            return -coarse_n
        if coarse_n_end <= clock < coarse_p_end:
            return coarse_p
        if fine_n_end <= clock < fine_p_end:
            return coarse_p * known["RATIO_P"]
        if fine_start <= clock < fine_n_end or fine_p_end <= clock:
            return -coarse_n * known["RATIO_N"]
        return 0.0

    step = PERIOD / 25
    lines, v = [], 0.0
    for index in range(end * 25 + 1):
        time = index * step
        lines.append(f"{time:.10e} {v:.10e}")
        rate = drive(int(time / PERIOD + 1e-9))
        if rate is None:
            v = 0.0
            continue
        rate += known["LEAK_SLOPE"]
        integrating = autozero <= time / PERIOD < integrated or autozero_again <= time / PERIOD < integrated_again
        droop = pole * (integrate_factor if integrating else 1.0)
        v = rate / droop + (v - rate / droop) * math.exp(-droop * step)
    with open(os.path.join(folder, "ramps.dat"), "w") as handle:
        handle.write("\n".join(lines) + "\n")
    return {
        "ramps": f"clock_period = {PERIOD}\ninput_volts = {input_volts}\nedges = {' '.join(map(str, EDGES))}\n",
        "ota": "dc_gain_db = 80.5\n",
        "detector": "td_coarse_up_ns = 15\ntd_coarse_down_ns = 17\ntd_fine_up_ns = 30\n"
                    "td_fine_down_ns = 40\ntrip_down_uv = -10\ntrip_up_uv = 4\n",
    }


class Parameters(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.mkdtemp()

    def tearDown(self):
        for name in os.listdir(self.folder):
            os.remove(os.path.join(self.folder, name))
        os.rmdir(self.folder)

    def test_known_integrator(self):
        params, notes = blockruns.parameters(self.folder, integrator_run(self.folder, KNOWN))
        for name in ("COARSE_SLOPE_P", "COARSE_SLOPE_N", "RATIO_P", "RATIO_N"):
            self.assertAlmostEqual(params[name] / KNOWN[name], 1.0, delta=0.002, msg=name)

        # the model's gain gives the same output after 32 clocks with its single droop
        pole = KNOWN["CONVERSION_GAIN"] * 49e3 / KNOWN["OTA_GAIN"]
        whole = 32 * PERIOD
        integrator = (1 - math.exp(-2 * pole * whole)) / (2 * pole)
        model = (1 - math.exp(-pole * whole)) / pole
        expected = KNOWN["CONVERSION_GAIN"] * integrator / model
        self.assertAlmostEqual(params["CONVERSION_GAIN"] / expected, 1.0, delta=0.002)
        self.assertAlmostEqual(dict(notes)["integrate_droop_per_s"] / (2 * pole), 1.0, delta=0.02)
        self.assertAlmostEqual(params["OTA_GAIN"] / KNOWN["OTA_GAIN"], 1.0, delta=0.02)
        self.assertAlmostEqual(params["LEAK_SLOPE"], KNOWN["LEAK_SLOPE"], delta=0.05)
        self.assertAlmostEqual(params["TD_COARSE"], 16e-9)
        self.assertAlmostEqual(params["TD_FINE"], 35e-9)
        self.assertAlmostEqual(params["OFFSET"], -3e-6)
        self.assertAlmostEqual(dict(notes)["ota_gain_db"], 80.5)

    def test_high_gain_takes_the_ota_in_place(self):
        # with no droop the model keeps the OTA's own gain in place, and the gain as it is
        known = dict(KNOWN, OTA_GAIN=1e9, LEAK_SLOPE=0.0)
        params, _ = blockruns.parameters(self.folder, integrator_run(self.folder, known))
        self.assertAlmostEqual(20 * math.log10(params["OTA_GAIN"]), 80.5, delta=0.01)
        self.assertAlmostEqual(params["CONVERSION_GAIN"] / known["CONVERSION_GAIN"], 1.0, delta=0.002)

    def test_swapped_steering_fails(self):
        with self.assertRaises(measure.MeasureError):
            blockruns.parameters(self.folder, integrator_run(self.folder, KNOWN, swap=True))

    def test_missing_edges_fail(self):
        logs = integrator_run(self.folder, KNOWN)
        logs["ramps"] = logs["ramps"].replace("edges = 40 ", "edges = ")
        with self.assertRaises(measure.MeasureError):
            blockruns.parameters(self.folder, logs)

    def test_missing_delay_fails(self):
        logs = integrator_run(self.folder, KNOWN)
        logs["detector"] = logs["detector"].replace("td_fine_up_ns = 30\n", "")
        with self.assertRaises(measure.MeasureError):
            blockruns.parameters(self.folder, logs)


class Codes(unittest.TestCase):
    def test_reads_conversions(self):
        path = write("0 -8.500000000e-01 -1024 1\n1 -8.499e-01 -1023 0\n")
        self.assertEqual(measure.read_codes(path), ([-0.85, -0.8499], [-1024, -1023]))
        os.remove(path)

    def test_garbled_line_fails(self):
        path = write("0 -8.5e-01 -1024 1\n1 -8.49e-01 12x 0\n")
        with self.assertRaises(measure.MeasureError):
            measure.read_codes(path)
        os.remove(path)

    def test_empty_file_fails(self):
        path = write("")
        with self.assertRaises(measure.MeasureError):
            measure.read_codes(path)
        os.remove(path)


if __name__ == "__main__":
    unittest.main()
