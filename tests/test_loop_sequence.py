"""Known answers for benches/measure/loop_gain.inc, the loop sequence shared by the loop benches.

tests/bench/loop_sequence.sp is an ideal fully differential loop with the fixture's node and
source names. Its differential and common-mode loops, in Integrate and in auto-zero, are
two-pole loops computed here from the element values, as are its dc gain in place and the
output common mode left by the two operating-point steps.
"""

import cmath
import math
import os
import re
import unittest

from tests.test_bench_measure import ROOT, run_deck

DECK = "loop_sequence.sp"
INCLUDE = ".include benches/measure/loop_gain.inc"

# element values of the deck
AD, ACM, VQ, VC0, VCM = 1000.0, 40.0, 0.6, 0.3, 0.5
RPD, CPD, RPC, CPC = 1e3, 159.155e-9, 1e3, 1.59155e-9
RO, CL, CS, RDC = 30e3, 2e-12, 1e-12, 200e6
RG, RF, RFA, CAZ = 400e3, 400e3, 100e3, 8e-12
RON, ROFF = 1e-3, 1e15
VSUP, RLOAD = 1.2, 12e3


def gates(az):
    """Feedback factor to the gates and the dc load of the gate divider on each output."""
    g = 1 / (RF + (ROFF if az else RON)) + 1 / (RFA + (RON if az else ROFF))
    gg = 1 / RG
    return g / (g + gg), g * gg / (g + gg)


def loops(frequency, az):
    """Differential loop, common-mode loop and differential gain in place at one frequency."""
    s = 2j * math.pi * frequency
    beta, yg = gates(az)
    yaz = 1 / ((RON if az else ROFF) + 1 / (s * CAZ))
    # cmc is at ac ground for the differential half; for the common-mode half the sense
    # network is a compensated divider of 1/2, so each output drives half its admittance
    y1d = s * CL + 1 / RDC + s * CS + yg + yaz
    y1c = s * CL + (1 / RDC + s * CS) / 2 + yg + yaz
    pd = 1 / (1 + s * RPD * CPD)
    pc = 1 / (1 + s * RPC * CPC)
    z1d, z1c = 1 / y1d, 1 / y1c
    tdm = AD * beta * pd * z1d / (RO + z1d)
    tcm = ACM * pc * 0.5 * z1c / (RO + z1c)
    gain = -AD * pd - RO * y1d / beta
    return tdm, tcm, gain


def exact_margin(loop):
    """Crossover and phase margin by bisection on |T| = 1."""
    low, high = 1.0, 1e9
    for _ in range(200):
        middle = math.sqrt(low * high)
        if abs(loop(middle)) > 1:
            low = middle
        else:
            high = middle
    return low, 180 + math.degrees(cmath.phase(loop(low)))


def grid_margin(loop):
    """The same, read as margin.inc reads it on the sequence's grid (ac dec 20 1 1g)."""
    freqs = [10 ** (k / 20) for k in range(181)]
    values = [loop(f) for f in freqs]
    tdb = [20 * math.log10(abs(v)) for v in values]
    tph = [math.degrees(cmath.phase(v)) for v in values]
    fcross, margin = 0.0, 0.0
    for j in range(len(freqs) - 1):
        if tdb[j] >= 0 > tdb[j + 1]:
            u = tdb[j] / (tdb[j] - tdb[j + 1])
            fcross = freqs[j] + u * (freqs[j + 1] - freqs[j])
            margin = 180 + tph[j] + u * (tph[j + 1] - tph[j])
    return fcross, margin


def output_cm_mv(vx0=0.0):
    """Output common mode from vcm after the two vdcx steps, from the dc equations of the deck."""
    _, yg = gates(False)

    def outc(vx):
        # outc = vq - acm (cmc - vc0) - ro (yg outc + (outc - cmc)/rdc), cmc = (outc + vx)/2
        return (VQ - ACM * vx / 2 + ACM * VC0 + RO * vx / (2 * RDC)) / (1 + ACM / 2 + RO * yg + RO / (2 * RDC))

    vx = vx0
    for _ in range(2):
        vx = 2 * (outc(vx) + vx) / 2 - VCM
    return 1000 * (outc(vx) - VCM)


# figure, loop index into loops(), auto-zero, log line
FIGURES = [("pm_deg", 0, False, 1), ("cm_pm_deg", 1, False, 2), ("az_pm_deg", 0, True, 3), ("az_cm_pm_deg", 1, True, 4)]
LOOP_LINE = re.compile(r"^loop (\d): crossover (\S+) Hz, margin (\S+) deg", re.M)
INTEGRATE_LINE = re.compile(r"^integrate: output cm (\S+) mV from vcm, differential (\S+) mV, supply (\S+) uA", re.M)


def inline(edit):
    """Deck edit that puts loop_gain.inc into the deck, edited, instead of including it."""
    with open(os.path.join(ROOT, "benches", "measure", "loop_gain.inc")) as source:
        text = source.read()
    changed = edit(text)
    assert changed != text, "the edit of loop_gain.inc matched nothing"
    return lambda deck: deck.replace(INCLUDE, changed)


def crossings(log):
    return {int(m.group(1)): (float(m.group(2)), float(m.group(3))) for m in LOOP_LINE.finditer(log)}


class KnownAnswer(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        cls.figures, cls.log = run_deck(DECK)

    def test_margins_and_crossovers(self):
        lines = crossings(self.log)
        for name, index, az, k in FIGURES:
            loop = lambda f, i=index, a=az: loops(f, a)[i]
            fcross, margin = grid_margin(loop)
            exact_f, exact_m = exact_margin(loop)
            self.assertIn(name, self.figures, self.log)
            self.assertAlmostEqual(self.figures[name], margin, delta=0.02, msg=name)
            self.assertAlmostEqual(self.figures[name], exact_m, delta=0.5, msg=name)
            self.assertAlmostEqual(lines[k][0] / fcross, 1.0, delta=1e-3, msg=name)
            self.assertAlmostEqual(lines[k][0] / exact_f, 1.0, delta=0.02, msg=name)

    def test_loops_are_told_apart(self):
        # every pair of the four answers differs by far more than the tolerance above
        answers = [grid_margin(lambda f, i=i, a=a: loops(f, a)[i])[1] for _, i, a, _ in FIGURES]
        for x in range(4):
            for y in range(x + 1, 4):
                self.assertGreater(abs(answers[x] - answers[y]), 5)

    def test_gain_in_place(self):
        expected = 20 * math.log10(abs(loops(1.0, False)[2]))
        self.assertAlmostEqual(self.figures["dc_gain_db"], expected, delta=1e-3, msg=self.log)

    def test_operating_point_steps(self):
        match = INTEGRATE_LINE.search(self.log)
        self.assertIsNotNone(match, self.log)
        ocm, od, isup = (float(x) for x in match.groups())
        self.assertAlmostEqual(ocm, output_cm_mv(), delta=2e-3)
        self.assertAlmostEqual(od, 0.0, delta=1e-6)
        self.assertAlmostEqual(isup, 1e6 * VSUP / RLOAD, delta=1e-3)

    def test_operating_point_steps_downward(self):
        # vdcx starts above its answer, so the first step sweeps downward
        figures, log = run_deck(DECK, lambda t: t.replace("vdcx cmdc 0 0\n", "vdcx cmdc 0 0.3\n"))
        ocm = float(INTEGRATE_LINE.search(log).group(1))
        self.assertAlmostEqual(ocm, output_cm_mv(0.3), delta=2e-3)
        self.assertNotAlmostEqual(output_cm_mv(0.3), output_cm_mv(0.0), delta=0.1)
        self.assertAlmostEqual(figures["pm_deg"], self.figures["pm_deg"], delta=0.02, msg=log)


class Mistakes(unittest.TestCase):
    """Mistakes in the sequence that the known answers catch."""

    def expected(self, name):
        index, az = {n: (i, a) for n, i, a, _ in FIGURES}[name]
        return grid_margin(lambda f: loops(f, az)[index])[1]

    def test_differential_drive_read_as_common_mode(self):
        figures, log = run_deck(DECK, inline(lambda t: t.replace('  set sgn = "-"\n  let ph = 180\n', '  set sgn = "+"\n  let ph = 0\n')))
        self.assertGreater(abs(figures["pm_deg"] - self.expected("pm_deg")), 5, log)
        self.assertGreater(abs(figures["az_pm_deg"] - self.expected("az_pm_deg")), 5, log)

    def test_projection_of_the_other_sign(self):
        # the probes driven differentially but their currents and voltages summed
        figures, log = run_deck(DECK, inline(lambda t: t.replace("$sgn i(vtn)", "- i(vtn)").replace("$sgn v(outn)", "- v(outn)")))
        self.assertGreater(abs(figures["cm_pm_deg"] - self.expected("cm_pm_deg")), 5, log)
        self.assertGreater(abs(figures["az_cm_pm_deg"] - self.expected("az_cm_pm_deg")), 5, log)

    def test_half_circuit_current_twice_as_large(self):
        figures, log = run_deck(DECK, inline(lambda t: t.replace("let a = -(i(vtp) $sgn i(vtn))/2", "let a = -(i(vtp) $sgn i(vtn))")))
        for name, _, _, _ in FIGURES:
            self.assertGreater(abs(figures.get(name, 0) - self.expected(name)), 1, name + log)

    def test_auto_zero_one_loop_early(self):
        figures, log = run_deck(DECK, inline(lambda t: t.replace("  if $k = 3\n", "  if $k = 2\n")))
        self.assertGreater(abs(figures["cm_pm_deg"] - self.expected("cm_pm_deg")), 5, log)

    def test_auto_zero_gates_not_switched(self):
        figures, log = run_deck(DECK, inline(lambda t: t.replace("    alter vlazg dc = $von\n", "")))
        self.assertGreater(abs(figures["az_pm_deg"] - self.expected("az_pm_deg")), 5, log)

    def assert_common_mode_missed(self, old, new, margin_mv):
        figures, log = run_deck(DECK, inline(lambda t: t.replace(old, new)))
        ocm = float(INTEGRATE_LINE.search(log).group(1))
        self.assertGreater(abs(ocm - output_cm_mv()), margin_mv, log)

    def test_one_operating_point_step(self):
        self.assert_common_mode_missed("alter vdcx dc = $&vx\nop\n", "op\n", 1)

    def test_sweep_that_stops_at_vx(self):
        # the first version of the sweep stopped at vx and lost its last point to rounding
        self.assert_common_mode_missed("$&vxend", "$&vx", 0.1)

    def test_vdcx_off_by_a_factor_of_two(self):
        self.assert_common_mode_missed("let vx = 2*v(cmc) - v(vcm)", "let vx = v(cmc) - v(vcm)", 1)

    def test_gain_in_place_of_one_side(self):
        figures, log = run_deck(DECK, inline(lambda t: t.replace("db((v(oap)-v(oan))/(v(gp)-v(gn)))", "db(v(oap)/(v(gp)-v(gn)))")))
        expected = 20 * math.log10(abs(loops(1.0, False)[2]))
        self.assertGreater(abs(figures["dc_gain_db"] - expected), 5, log)


class MissingInputs(unittest.TestCase):
    """A garbled or missing input reads 0, which fails every row."""

    def assert_all_zero(self, figures, log):
        for name in ("dc_gain_db", "pm_deg", "cm_pm_deg", "az_pm_deg", "az_cm_pm_deg"):
            self.assertEqual(figures.get(name), 0.0, name + log)

    def test_missing_current_probe(self):
        # without the guard this read 129, 98, 81 and 66 degrees
        figures, log = run_deck(DECK, lambda t: t.replace("itp 0 outp dc 0 ac 0\n", ""))
        self.assert_all_zero(figures, log)
        self.assertIn("is missing", log)

    def test_missing_voltage_probe(self):
        figures, log = run_deck(DECK, lambda t: t.replace("vtn outn oan dc 0 ac 1 180\n", "rtn outn oan 1m\n"))
        self.assert_all_zero(figures, log)

    def test_missing_common_mode_source(self):
        figures, log = run_deck(DECK, lambda t: t.replace("vdcx cmdc 0 0\n", "rdcx cmdc 0 1m\n"))
        self.assert_all_zero(figures, log)

    def test_missing_auto_zero_level(self):
        figures, log = run_deck(DECK, lambda t: t.replace("vlazg l_azg 0 0\n", "rlazg l_azg 0 1k\n"))
        self.assert_all_zero(figures, log)

    def test_missing_gate_node(self):
        figures, log = run_deck(DECK, inline(lambda t: t.replace("(v(gp)-v(gn))", "(v(nothere)-v(gn))")))
        self.assertEqual(figures.get("dc_gain_db"), 0.0, log)

    def test_loop_that_never_crosses_reads_zero(self):
        # a differential gain of 1 leaves the differential loops under unity (beta 0.5 and 0.8)
        figures, log = run_deck(DECK, lambda t: t.replace(".param ad=1000", ".param ad=1"))
        self.assertEqual(figures.get("pm_deg"), 0.0, log)
        self.assertEqual(figures.get("az_pm_deg"), 0.0, log)
        self.assertAlmostEqual(figures["cm_pm_deg"], grid_margin(lambda f: loops(f, False)[1])[1], delta=0.02, msg=log)


if __name__ == "__main__":
    unittest.main()
