"""Known answers for the detector noise sequence, benches/measure/detector_noise.inc."""

import math
import unittest

from tests.test_bench_measure import run_deck

DECK = "detector_noise_ideal.sp"
LIMIT_UV = 150  # the noise rows' maximum on vn_uv


def analytic_vn_uv(gain=100.0, r=10e3, c=1e-12, kelvin=300.15, low=1e3, high=10e9):
    """Input-referred rms noise of R behind a gain, filtered by C, from low to high, in uV."""
    corner = 1 / (2 * math.pi * r * c)
    band = 2 / math.pi * (math.atan(high / corner) - math.atan(low / corner))
    return math.sqrt(1.380649e-23 * kelvin / c * band) / gain * 1e6


def param(name, value):
    """Edit that sets one .param of the deck."""
    def edit(text):
        start = text.index(".param %s=" % name)
        end = text.index("\n", start)
        return text[:start] + ".param %s=%s" % (name, value) + text[end:]
    return edit


class DetectorNoise(unittest.TestCase):
    def check(self, figures, log, offset_uv, gain, offset_delta=0.1):
        self.assertIn("offset_uv", figures, log)
        self.assertAlmostEqual(figures["offset_uv"], offset_uv, delta=offset_delta, msg=log)
        self.assertAlmostEqual(figures["preamp_gain_db"], 20 * math.log10(gain), delta=0.01, msg=log)
        self.assertAlmostEqual(figures["vn_uv"] / analytic_vn_uv(gain), 1.0, delta=0.01, msg=log)

    def assert_fails(self, figures, log):
        # missing, or failing the noise rows' maximum
        if "vn_uv" in figures:
            self.assertGreater(figures["vn_uv"], LIMIT_UV, log)

    def test_known_offset_gain_and_noise(self):
        figures, log = run_deck(DECK)
        self.check(figures, log, 137, 100)

    def test_negative_offset_keeps_its_sign(self):
        figures, log = run_deck(DECK, param("vos", "-137u"))
        self.check(figures, log, -137, 100)

    def test_half_the_gain_doubles_the_input_noise(self):
        figures, log = run_deck(DECK, param("gain", "50"))
        self.check(figures, log, 137, 50)
        self.assertAlmostEqual(figures["vn_uv"] / analytic_vn_uv(100), 2.0, delta=0.02, msg=log)

    def test_noise_taken_at_the_balance_point(self):
        # 20 mV of offset: at vmid the preamp sits deep in saturation (gain 1e-4 of its own),
        # so only a noise run at the balance point reads the full gain of 100
        figures, log = run_deck(DECK, param("vos", "20m"))
        self.check(figures, log, 20000, 100, offset_delta=0.5)

    def test_saturated_preamp_never_crosses(self):
        # 30 mV of offset, outside the +-25 mV coarse sweep, with the preamp saturated at vmid
        figures, log = run_deck(DECK, param("vos", "30m"))
        self.assertNotIn("offset_uv", figures, log)
        self.assert_fails(figures, log)

    def test_linear_preamp_never_crosses(self):
        # the same offset with a preamp that never saturates: its gain at vmid stays 100
        figures, log = run_deck(DECK, lambda t: param("vsat", "1e3")(param("vos", "30m")(t)))
        self.assertNotIn("offset_uv", figures, log)
        self.assert_fails(figures, log)

    def test_stuck_output_never_crosses(self):
        # a working preamp behind which the output stage is stuck at the rail
        figures, log = run_deck(DECK, lambda t: t.replace(
            "bcmp o 0 v = vdd/2 + 0.5*tanh(1e4*v(o3))", "bcmp o 0 v = vdd"))
        self.assertNotIn("offset_uv", figures, log)
        self.assert_fails(figures, log)

    def test_missing_noise_node_fails(self):
        # o3 renamed inside the detector: the noise run has no output node
        figures, log = run_deck(DECK, lambda t: t.replace("o3", "o3x"))
        self.assertNotIn("vn_uv", figures, log)
        self.assertNotIn("preamp_gain_db", figures, log)


if __name__ == "__main__":
    unittest.main()
