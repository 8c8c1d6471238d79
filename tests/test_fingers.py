"""Tests of layout/fingers.py, which merges the fingers of extracted transistors."""

import os
import subprocess
import sys
import tempfile
import unittest

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
sys.path.insert(0, os.path.join(ROOT, "layout"))
import fingers  # noqa: E402

# three fingers of one switch, the middle one written with drain and source swapped, a
# second device on another gate, and a capacitor
NETLIST = """* cell, extracted
.subckt cell a b g h vss
X0 a g b vss sg13_lv_nmos ad=0.95p pd=5.38u as=1.7p ps=10.68u w=5u l=0.13u pre_layout=0
X1 b g a vss sg13_lv_nmos ad=0.5p pd=2u as=0.95p ps=5.38u w=5u l=0.13u pre_layout=0
X2 a g b vss sg13_lv_nmos ad=0.95p pd=5.38u as=0.95p ps=5.38u
+ w=5u l=0.13u pre_layout=0
X3 a h b vss sg13_lv_nmos ad=0.95p pd=5.38u as=0.95p ps=5.38u w=5u l=0.13u pre_layout=0
C0 a vss 1.5e-15
.ends cell
"""


def devices(text):
    return [line.split() for line in text.splitlines() if line.startswith("X")]


def params(fields):
    return dict(field.split("=", 1) for field in fields[6:])


class Merge(unittest.TestCase):
    def test_known_answer(self):
        text, before, after = fingers.merge(NETLIST)
        self.assertEqual((before, after), (4, 2))
        first, other = devices(text)
        self.assertEqual(first[:6], ["X0", "a", "g", "b", "vss", "sg13_lv_nmos"])
        values = params(first)
        self.assertAlmostEqual(float(values["w"]), 15e-6)
        self.assertEqual(values["ng"], "3")
        # the swapped finger adds its source area to the drain side
        self.assertAlmostEqual(float(values["ad"]), (0.95 + 0.95 + 0.95) * 1e-12)
        self.assertAlmostEqual(float(values["as"]), (1.7 + 0.5 + 0.95) * 1e-12)
        self.assertAlmostEqual(float(values["pd"]), (5.38 + 5.38 + 5.38) * 1e-6)
        self.assertAlmostEqual(float(values["ps"]), (10.68 + 2 + 5.38) * 1e-6)
        self.assertEqual(values["l"], "0.13u")
        self.assertEqual(other[2], "h")
        self.assertEqual(params(other)["ng"], "1")
        self.assertIn("C0 a vss 1.5e-15", text)

    def test_other_length_is_not_merged(self):
        text, before, after = fingers.merge(NETLIST.replace("X1 b g a vss sg13_lv_nmos ad=0.5p pd=2u as=0.95p"
                                                            " ps=5.38u w=5u l=0.13u",
                                                            "X1 b g a vss sg13_lv_nmos ad=0.5p pd=2u as=0.95p"
                                                            " ps=5.38u w=5u l=0.26u"))
        self.assertEqual((before, after), (4, 3))

    def test_other_subcircuit_is_not_merged(self):
        second = NETLIST.replace(".subckt cell", ".subckt other").replace(".ends cell", ".ends other")
        text, before, after = fingers.merge(NETLIST + second)
        self.assertEqual((before, after), (8, 4))

    def test_scale_suffixes(self):
        self.assertAlmostEqual(fingers.value("0.156m"), 156e-6)
        self.assertAlmostEqual(fingers.value("2meg"), 2e6)
        self.assertAlmostEqual(fingers.value("1.7P"), 1.7e-12)
        self.assertAlmostEqual(fingers.value("3e-6"), 3e-6)

    def test_garbled_parameter_fails(self):
        with self.assertRaises(fingers.NetlistError):
            fingers.merge(NETLIST.replace("w=5u l=0.13u pre_layout=0\nX3", "w=5u l=0.13u pre_layout\nX3"))
        with self.assertRaises(fingers.NetlistError):
            fingers.merge(NETLIST.replace("ad=0.95p pd=5.38u as=0.95p ps=5.38u w=5u", "ad=0.95p pd=5.38u as=x ps=5.38u w=5u"))

    def test_missing_width_fails(self):
        with self.assertRaises(fingers.NetlistError):
            fingers.merge(NETLIST.replace("X3 a h b vss sg13_lv_nmos ad=0.95p pd=5.38u as=0.95p ps=5.38u w=5u",
                                          "X3 a h b vss sg13_lv_nmos ad=0.95p pd=5.38u as=0.95p ps=5.38u"))

    def test_command_fails_without_transistors(self):
        folder = tempfile.mkdtemp(prefix="fingers_")
        source = os.path.join(folder, "empty.spice")
        with open(source, "w") as handle:
            handle.write(".subckt cell a vss\nC0 a vss 1f\n.ends cell\n")
        result = subprocess.run([sys.executable, os.path.join(ROOT, "layout", "fingers.py"), source,
                                 os.path.join(folder, "out.spice")], capture_output=True, text=True)
        self.assertNotEqual(result.returncode, 0)
        result = subprocess.run([sys.executable, os.path.join(ROOT, "layout", "fingers.py"),
                                 os.path.join(folder, "missing.spice"), os.path.join(folder, "out.spice")],
                                capture_output=True, text=True)
        self.assertNotEqual(result.returncode, 0)


if __name__ == "__main__":
    unittest.main()
