"""Tests of benches/logic.py: its reading of the testbench logs, and its exit on a broken run."""

import os
import shutil
import subprocess
import sys
import tempfile
import unittest

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
sys.path.insert(0, os.path.join(ROOT, "benches"))
import logic  # noqa: E402

CONVERSION_LOG = """fail: random, 12.3000 LSB (0.009609 V): code 11 ovr 0 in 70 clocks, done 1 clocks high; expected code 12 ovr 0 in 70 clocks
failures = 3
cases = 341
tb/tidslope_ctrl_tb.sv:416: $finish called at 12256501000 (1ps)
"""

RESET_LOG = """unknown: code[3] at 625.0 ns, rst_n 0
reset_samples = 358
unknown_outputs = 7
"""

# Stand-in iverilog and vvp: FAKE_COMPILE=fail makes iverilog fail, FAKE_LOG is what vvp
# prints for the conversion bench and FAKE_EXIT its exit code.
FAKE_IVERILOG = r'''#!/usr/bin/env python3
import os, sys
if os.environ.get("FAKE_COMPILE") == "fail":
    print("tb.sv:1: syntax error")
    sys.exit(1)
output = sys.argv[sys.argv.index("-o") + 1]
with open(output, "w") as handle:
    handle.write("reset" if "reset" in " ".join(sys.argv) else "conversion")
'''

FAKE_VVP = r'''#!/usr/bin/env python3
import os, sys
kind = open(sys.argv[-1]).read()
if kind == "reset":
    print("reset_samples = 358")
    print("unknown_outputs = 0")
else:
    sys.stdout.write(os.environ["FAKE_LOG"].replace("|", "\n"))
sys.exit(int(os.environ.get("FAKE_EXIT", "0")))
'''


class Figures(unittest.TestCase):
    def test_counts_in_their_own_names(self):
        self.assertEqual(logic.figures(CONVERSION_LOG, ["failures", "cases"]), {"failures": 3, "cases": 341})
        self.assertEqual(logic.figures(RESET_LOG, ["unknown_outputs", "reset_samples"]),
                         {"unknown_outputs": 7, "reset_samples": 358})

    def test_missing_line_fails(self):
        with self.assertRaises(logic.BenchError):
            logic.figures("cases = 341\n", ["failures", "cases"])

    def test_garbled_value_fails(self):
        for value in ("3x", "-1", "", "nan", "2.5"):
            with self.assertRaises(logic.BenchError, msg=value):
                logic.figures(f"failures = {value}\ncases = 341\n", ["failures", "cases"])

    def test_line_printed_twice_fails(self):
        with self.assertRaises(logic.BenchError):
            logic.figures("failures = 0\nfailures = 4\ncases = 341\n", ["failures", "cases"])


class Judge(unittest.TestCase):
    def test_complete_logs(self):
        result = logic.judge(CONVERSION_LOG, RESET_LOG)
        self.assertEqual((result["failures"], result["cases"], result["unknown_outputs"]), (3, 341, 7))

    def test_fewer_cases_fail(self):
        with self.assertRaises(logic.BenchError):
            logic.judge(CONVERSION_LOG.replace("cases = 341", "cases = 340"), RESET_LOG)

    def test_short_reset_test_fails(self):
        with self.assertRaises(logic.BenchError):
            logic.judge(CONVERSION_LOG, RESET_LOG.replace("reset_samples = 358", "reset_samples = 12"))

    def test_empty_reset_log_fails(self):
        with self.assertRaises(logic.BenchError):
            logic.judge(CONVERSION_LOG, "")


class Command(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.mkdtemp(prefix="logic_test_")
        bin_folder = os.path.join(self.folder, "bin")
        os.mkdir(bin_folder)
        for name, text in (("iverilog", FAKE_IVERILOG), ("vvp", FAKE_VVP)):
            path = os.path.join(bin_folder, name)
            with open(path, "w") as handle:
                handle.write(text)
            os.chmod(path, 0o755)
        self.run_folder = os.path.join(self.folder, "run")
        os.mkdir(self.run_folder)
        self.env = dict(os.environ, PATH=bin_folder + os.pathsep + os.environ["PATH"],
                        SIGNOFF_DIR=self.run_folder, FAKE_LOG="failures = 2|cases = 342|")

    def tearDown(self):
        shutil.rmtree(self.folder)

    def run_bench(self, **settings):
        env = dict(self.env, **settings)
        return subprocess.run([sys.executable, os.path.join(ROOT, "benches", "logic.py")],
                              env=env, capture_output=True, text=True)

    def test_figures_printed(self):
        result = self.run_bench()
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertIn("failures = 2\n", result.stdout)
        self.assertIn("unknown_outputs = 0\n", result.stdout)
        self.assertIn("cases = 342\n", result.stdout)

    def test_compile_error_fails(self):
        self.assertNotEqual(self.run_bench(FAKE_COMPILE="fail").returncode, 0)

    def test_simulator_exit_fails(self):
        self.assertNotEqual(self.run_bench(FAKE_EXIT="1").returncode, 0)

    def test_simulator_error_line_fails(self):
        log = "VVP error: out of memory|failures = 0|cases = 342|"
        self.assertNotEqual(self.run_bench(FAKE_LOG=log).returncode, 0)

    def test_missing_figure_fails(self):
        result = self.run_bench(FAKE_LOG="cases = 342|")
        self.assertNotEqual(result.returncode, 0)
        self.assertNotIn("failures =", result.stdout)

    def test_garbled_figure_fails(self):
        self.assertNotEqual(self.run_bench(FAKE_LOG="failures = many|cases = 342|").returncode, 0)


if __name__ == "__main__":
    unittest.main()
