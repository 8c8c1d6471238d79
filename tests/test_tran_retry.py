"""Tests of benches/tran_retry.py against a stand-in ngspice that stops, fails or finishes on cue."""

import os
import shutil
import subprocess
import sys
import tempfile
import unittest

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
sys.path.insert(0, os.path.join(ROOT, "benches"))
import tran_retry  # noqa: E402

# Each setting's outcome comes from FAKE_PLAN, for example "0.001,2=stop;0.002,3=ok".
FAKE_NGSPICE = r'''#!/usr/bin/env python3
import os, re, sys
deck = open(sys.argv[-1]).read()
match = re.search(r"reltol=(\S+) xtrtol=(\d+)", deck)
key = "%g,%s" % (float(match.group(1)), match.group(2))
plan = dict(item.split("=") for item in os.environ["FAKE_PLAN"].split(";"))
outcome = plan.get(key, "ok")
if outcome == "stop":
    print("doAnalyses: TRAN:  Timestep too small; time = 1.95e-05, timestep = 2.5e-20")
    print("run simulation(s) aborted")
elif outcome == "error":
    print("Error: measure  c1_on  when(WHEN) : out of interval")
elif outcome == "fallback":
    print("Warning: Transient op started")
    print("Transient op finished successfully")
elif outcome == "missing":
    print("./project/build/tidslope_ctrl.vvp: Unable to open input file.")
print("slope_a = 1.5")
print("setting_seen = %s" % key.replace(",", "_"))
'''

DECK = """fake deck for the retry tests
v1 a 0 1
.tran 1n 10n
.end
"""


class Retry(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.mkdtemp(prefix="tran_retry_")
        bin_folder = os.path.join(self.folder, "bin")
        os.mkdir(bin_folder)
        fake = os.path.join(bin_folder, "ngspice")
        with open(fake, "w") as handle:
            handle.write(FAKE_NGSPICE)
        os.chmod(fake, 0o755)
        self.run_folder = os.path.join(self.folder, "run")
        os.mkdir(self.run_folder)
        self.deck = os.path.join(self.folder, "deck.sp")
        with open(self.deck, "w") as handle:
            handle.write(DECK)
        for name in ("header.spice", "cells.spice"):
            open(os.path.join(self.folder, name), "w").close()
        self.env = dict(os.environ, PATH=bin_folder + os.pathsep + os.environ["PATH"],
                        SIGNOFF_DIR=self.run_folder,
                        SIGNOFF_HEADER=os.path.join(self.folder, "header.spice"),
                        SIGNOFF_NETLIST=os.path.join(self.folder, "cells.spice"))

    def tearDown(self):
        shutil.rmtree(self.folder)

    def retry(self, plan, *extra, env=None):
        command = [sys.executable, os.path.join(ROOT, "benches", "tran_retry.py"), self.deck,
                   "--setting", "1e-3,2", "--setting", "2e-3,3", "--setting", "2e-3,2", *extra]
        environment = dict(env if env is not None else self.env, FAKE_PLAN=plan)
        return subprocess.run(command, env=environment, capture_output=True, text=True, timeout=60)

    def test_first_setting_finishes(self):
        result = self.retry("0.001,2=ok")
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertIn("solver_attempt = 1", result.stdout)
        self.assertIn("setting_seen = 0.001_2", result.stdout)
        self.assertFalse(os.path.exists(os.path.join(self.run_folder, "attempt2.sp")))

    def test_stopped_run_goes_to_the_next_setting(self):
        result = self.retry("0.001,2=stop;0.002,3=ok")
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertIn("solver_attempt = 2", result.stdout)
        self.assertIn("setting_seen = 0.002_3", result.stdout)
        with open(os.path.join(self.run_folder, "run.log")) as handle:
            self.assertIn("setting_seen = 0.002_3", handle.read())

    def test_operating_point_fallback_is_noted(self):
        result = self.retry("0.001,2=fallback")
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertIn("fell back to a transient start (attempt1.log)", result.stderr)
        self.assertIn("solver_attempt = 1", result.stdout)

    def test_settled_operating_point_has_no_note(self):
        result = self.retry("0.001,2=ok")
        self.assertNotIn("fell back", result.stderr)

    def test_every_setting_stopped_fails(self):
        result = self.retry("0.001,2=stop;0.002,3=stop;0.002,2=stop")
        self.assertEqual(result.returncode, 1)
        self.assertNotIn("solver_attempt", result.stdout)

    def test_error_is_not_retried(self):
        result = self.retry("0.001,2=error;0.002,3=ok")
        self.assertEqual(result.returncode, 1)
        self.assertNotIn("solver_attempt", result.stdout)
        self.assertFalse(os.path.exists(os.path.join(self.run_folder, "attempt2.sp")))

    def test_missing_state_machine_fails(self):
        result = self.retry("0.001,2=missing")
        self.assertEqual(result.returncode, 1)

    def test_post_script_exit_is_kept(self):
        post = os.path.join(self.folder, "post.py")
        with open(post, "w") as handle:
            handle.write("import sys\nprint('post_figure = 2')\nsys.exit(3)\n")
        result = self.retry("0.001,2=ok", "--post", post)
        self.assertEqual(result.returncode, 3)
        self.assertIn("post_figure = 2", result.stdout)

    def test_outside_signoff_fails(self):
        env = {key: value for key, value in self.env.items() if not key.startswith("SIGNOFF_")}
        result = self.retry("0.001,2=ok", env=env)
        self.assertEqual(result.returncode, 2)


class Deck(unittest.TestCase):
    def test_project_includes_written_out(self):
        text = "\n".join(tran_retry.expand("benches/ratio.sp"))
        self.assertIn(".subckt tidslope", text)
        self.assertIn(".subckt integrator", text)
        self.assertNotIn(".include spice/", text)

    def test_state_machine_path_is_lower_case(self):
        text = "\n".join(tran_retry.expand("benches/ratio.sp"))
        self.assertNotIn("$ROOT", text)
        self.assertIn('sim_args=["./project/build/tidslope_ctrl.vvp"]', text)

    def test_setting_goes_last(self):
        deck = tran_retry.build_deck("benches/drift.sp", "/h.spice", "/c.spice", (1e-3, 2), "1e12")
        lines = deck.splitlines()
        self.assertEqual(lines[1:3], [".include /h.spice", ".include /c.spice"])
        self.assertEqual(lines[-2:], [".options reltol=0.001 xtrtol=2 rshunt=1e12", ".end"])

    def test_defaults_go_above_the_header(self):
        deck = tran_retry.build_deck("benches/convert.sp", "/h.spice", "/c.spice", (1e-3, 2), "1e12")
        lines = deck.splitlines()
        header = lines.index(".include /h.spice")
        defaults = [k for k, line in enumerate(lines) if line.startswith(".param x1=")]
        self.assertEqual(len(defaults), 1)
        self.assertLess(defaults[0], header)
        # the fixture's own parameters stay below the header
        self.assertGreater(lines.index(".param tper={1/fclk}"), header)

    def test_split_defaults(self):
        lines = ["* inputs", ".param a=1", "+ b=2", "", ".param c=3", ".include x.sp", ".param d=4"]
        defaults, rest = tran_retry.split_defaults(lines)
        self.assertEqual(defaults, [".param a=1", "+ b=2", ".param c=3"])
        self.assertEqual(rest, ["* inputs", "", ".include x.sp", ".param d=4"])

    def test_no_defaults(self):
        lines = ["v1 a 0 1", ".param a=1"]
        self.assertEqual(tran_retry.split_defaults(lines), ([], lines))


if __name__ == "__main__":
    unittest.main()
