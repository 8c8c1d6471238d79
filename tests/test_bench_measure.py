"""Known answers for the measurements that the benches make inside ngspice."""

import cmath
import math
import os
import re
import shutil
import subprocess
import tempfile
import unittest

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
DECKS = os.path.join(ROOT, "tests", "bench")
FIGURE = re.compile(r"^(\w+) = (\S+)\s*$")


def run_deck(name, edit=None):
    """Run a deck from tests/bench through ngspice, optionally edited, and return its figures."""
    with open(os.path.join(DECKS, name)) as deck:
        text = deck.read()
    if edit:
        text = edit(text)
    folder = tempfile.mkdtemp(prefix="bench_measure_")
    try:
        path = os.path.join(folder, name)
        with open(path, "w") as deck:
            deck.write(text)
        result = subprocess.run(["ngspice", "-b", path], cwd=ROOT, capture_output=True, text=True, timeout=300)
    finally:
        shutil.rmtree(folder)
    figures = {}
    for line in result.stdout.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError:
                pass
    return figures, result.stdout + result.stderr


def two_pole_loop(gain, frequency):
    """Return ratio of the loop in margin_loop.sp, from its element values."""
    s = 2j * math.pi * frequency
    ro, c1, rl, rf, cf = 10e3, 1e-9, 100e3, 100e3, 10e-12
    zy = 1 / (s * c1 + 1 / rl + 1 / (rf + 1 / (s * cf)))
    return gain * zy / (ro + zy) / (1 + s * rf * cf)


def analytic_margin(gain):
    """Crossover and phase margin by bisection on |T| = 1."""
    low, high = 1.0, 1e9
    for _ in range(200):
        middle = math.sqrt(low * high)
        if abs(two_pole_loop(gain, middle)) > 1:
            low = middle
        else:
            high = middle
    phase = math.degrees(cmath.phase(two_pole_loop(gain, low)))
    return low, 180 + phase


class Margin(unittest.TestCase):
    def check(self, gain):
        figures, log = run_deck("margin_loop.sp", lambda t: t.replace(".param gain=1000", ".param gain=%g" % gain))
        fcross, margin = analytic_margin(gain)
        dc_db = 20 * math.log10(abs(two_pole_loop(gain, 1.0)))
        for way in ("exact", "tian"):
            self.assertIn(way + "_margin_deg", figures, log)
            self.assertAlmostEqual(figures[way + "_margin_deg"], margin, delta=0.5)
            self.assertAlmostEqual(figures[way + "_gain_db"], dc_db, delta=0.05)
            self.assertAlmostEqual(figures[way + "_fcross_hz"] / fcross, 1.0, delta=0.02)

    def test_low_margin(self):
        self.check(1000)

    def test_high_margin(self):
        self.check(10)

    def test_loop_that_never_crosses_reads_zero(self):
        figures, log = run_deck("margin_loop.sp", lambda t: t.replace(".param gain=1000", ".param gain=0.5"))
        self.assertEqual(figures.get("tian_margin_deg"), 0.0, log)
        self.assertEqual(figures.get("exact_fcross_hz"), 0.0, log)

    def test_missing_second_run_reads_zero(self):
        figures, log = run_deck("margin_loop.sp", lambda t: t.replace("let b = v(y)\n.include", "let b = v(nothere)\n.include"))
        self.assertEqual(figures.get("tian_margin_deg"), 0.0, log)
        self.assertEqual(figures.get("tian_gain_db"), 0.0, log)

    def test_swapped_probe_runs_disagree(self):
        # run 2's current probe driven in run 1 as well: Tian's combination no longer holds
        figures, log = run_deck("margin_loop.sp", lambda t: t.replace("it 0 y dc 0 ac 0", "it 0 y dc 0 ac 1"))
        self.assertGreater(abs(figures["tian_margin_deg"] - figures["exact_margin_deg"]), 5, log)

    def test_missing_loop_vector_reads_zero(self):
        figures, log = run_deck("margin_loop.sp", lambda t: t.replace("let tloop = -v(fb2)", "let tloop = -v(nothere)"))
        self.assertEqual(figures.get("exact_margin_deg"), 0.0, log)
        self.assertEqual(figures.get("exact_gain_db"), 0.0, log)


class Settle(unittest.TestCase):
    def test_lags_in_either_order(self):
        figures, log = run_deck("settle_rc.sp")
        expected = 2 * math.log(100 * 0.2 * (1 - math.exp(-5)))
        self.assertAlmostEqual(figures["slow_first_us"], expected, delta=0.05, msg=log)
        self.assertAlmostEqual(figures["slow_last_us"], expected, delta=0.05, msg=log)

    def test_single_lag(self):
        figures, log = run_deck("settle_rc.sp")
        self.assertAlmostEqual(figures["fast_only_us"], math.log(10), delta=0.05, msg=log)

    def test_dead_signal_gives_window(self):
        figures, log = run_deck("settle_rc.sp")
        self.assertEqual(figures["dead_us"], 60, log)

    def test_missing_signal_gives_window(self):
        figures, log = run_deck("settle_rc.sp", lambda t: t.replace("let sa = v(slow)", "let sa = v(nothere)"))
        self.assertEqual(figures.get("slow_first_us"), 60, log)


class Delay(unittest.TestCase):
    def test_rising_and_falling_edges(self):
        figures, log = run_deck("delay_edges.sp")
        self.assertAlmostEqual(figures["rise_ns"], 50, delta=1, msg=log)
        self.assertAlmostEqual(figures["fall_ns"], 200, delta=1, msg=log)

    def test_missing_edge_reads_the_miss_time(self):
        figures, log = run_deck("delay_edges.sp")
        self.assertEqual(figures["missing_ns"], 10000, log)
        self.assertIn("out of interval", log)

    def test_swapped_edge_misses(self):
        figures, log = run_deck("delay_edges.sp", lambda t: t.replace(
            "set edge_in = rise\nset edge_out = rise\nlet td = 0.5u",
            "set edge_in = rise\nset edge_out = fall\nlet td = 0.5u"))
        self.assertAlmostEqual(figures["rise_ns"], 2200, delta=1, msg=log)


class Noise(unittest.TestCase):
    def test_kt_over_c(self):
        figures, log = run_deck("noise_rc.sp")
        expected = math.sqrt(1.380649e-23 * 300.15 / 1e-12) * 1e6
        self.assertAlmostEqual(figures["vn_uv"] / expected, 1.0, delta=0.01, msg=log)
        self.assertAlmostEqual(figures["gain_db"], 0.0, delta=0.01, msg=log)

    def test_gain_of_two_halves_the_input_noise(self):
        # an ideal gain of two ahead of the filter: the same output noise, half as large at the input
        figures, log = run_deck("noise_rc.sp", lambda t: t.replace(
            "vin in 0 dc 0 ac 1", "vin in 0 dc 0 ac 1\nbhalf half 0 v=2*v(in)").replace("r1 in out 10k", "r1 half out 10k"))
        expected = math.sqrt(1.380649e-23 * 300.15 / 1e-12) * 1e6 / 2
        self.assertAlmostEqual(figures["vn_uv"] / expected, 1.0, delta=0.01, msg=log)

    def test_missing_noise_analysis_fails(self):
        figures, log = run_deck("noise_rc.sp", lambda t: t.replace("noise v(out) vin dec 20 1k 10g", "op"))
        self.assertNotIn("vn_uv", figures, log)


class Figures(unittest.TestCase):
    def test_set_values(self):
        figures, log = run_deck("figures.sp")
        self.assertAlmostEqual(figures["ratio_err_p_pct"], 1.0, delta=1e-6, msg=log)
        self.assertAlmostEqual(figures["ratio_err_n_pct"], 3.0, delta=1e-6, msg=log)
        self.assertAlmostEqual(figures["ratio_err_pct"], 3.0, delta=1e-6, msg=log)
        self.assertAlmostEqual(figures["leak_pa"], 17.0, delta=1e-6, msg=log)
        self.assertAlmostEqual(figures["leak_node_pa"], 12.0, delta=1e-6, msg=log)
        self.assertEqual(figures["code_diff_lsb"], 2, log)
        self.assertEqual(figures["larger"], 7, log)
        self.assertEqual(figures["smaller"], 3, log)

    def test_worst_in_either_order(self):
        def swap(text):
            text = text.replace("let fine_p = 62.5n*1.01", "let fine_p = 62.5n*1.03")
            text = text.replace("let fine_n = -62.5n*0.97", "let fine_n = -62.5n*0.99")
            first, second = "let isp = 5p\nlet isn = -12p", "let isp = 8p\nlet isn = 1p"
            text = text.replace(first, "FIRST").replace(second, first).replace("FIRST", second)
            text = text.replace("let first = 3\nlet second = 7", "let first = 7\nlet second = 3")
            return text.replace("let code_drifted = 625\nlet code_settled = 627", "let code_drifted = 627\nlet code_settled = 625")
        figures, log = run_deck("figures.sp", swap)
        self.assertEqual(figures["larger"], 7, log)
        self.assertEqual(figures["smaller"], 3, log)
        self.assertAlmostEqual(figures["ratio_err_pct"], 3.0, delta=1e-6, msg=log)
        self.assertAlmostEqual(figures["ratio_err_p_pct"], 3.0, delta=1e-6, msg=log)
        self.assertAlmostEqual(figures["leak_pa"], 17.0, delta=1e-6, msg=log)
        self.assertAlmostEqual(figures["leak_node_pa"], 12.0, delta=1e-6, msg=log)
        self.assertEqual(figures["code_diff_lsb"], 2, log)

    def test_fine_current_of_wrong_sign(self):
        figures, log = run_deck("figures.sp", lambda t: t.replace("let fine_p = 62.5n*1.01", "let fine_p = -62.5n*1.01"))
        self.assertAlmostEqual(figures["ratio_err_pct"], 201.0, delta=1e-6, msg=log)

    def test_fine_current_twice_as_large(self):
        figures, log = run_deck("figures.sp", lambda t: t.replace("let fine_n = -62.5n*0.97", "let fine_n = -125n"))
        self.assertAlmostEqual(figures["ratio_err_pct"], 100.0, delta=1e-6, msg=log)

    def test_missing_inputs_fail(self):
        def drop(text):
            text = text.replace("let coarse_p = 2u\n", "")
            text = text.replace("let isp = 5p\nlet isn = -12p\n", "let isp = 5p\n")
            text = text.replace("let second = 7\n", "")
            return text.replace("let code_settled = 627\n", "")
        figures, log = run_deck("figures.sp", drop)
        self.assertEqual(figures.get("larger"), 1e9, log)
        self.assertEqual(figures.get("smaller"), -1e9, log)
        self.assertEqual(figures.get("ratio_err_pct"), 1000, log)
        self.assertEqual(figures.get("leak_node_pa"), 1e6, log)
        self.assertEqual(figures.get("code_diff_lsb"), 10000, log)


if __name__ == "__main__":
    unittest.main()
