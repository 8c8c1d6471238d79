"""Retry of the model's block runs against a stand-in ngspice that stops, fails or finishes on cue."""

import os
import shutil
import sys
import tempfile
import unittest

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
sys.path.insert(0, ROOT)
from model import blockruns  # noqa: E402

# The attempt is read off the options line that the retry puts last; FAKE_PLAN gives each attempt's outcome,
# for example "1=stop;2=ok".
FAKE_NGSPICE = r'''#!/usr/bin/env python3
import os, sys
last = open(sys.argv[-1]).read().strip().splitlines()[-2]
attempt = {".options rshunt=1e12 reltol=2e-4": "3", ".options rshunt=1e12": "2"}.get(last, "1")
plan = dict(item.split("=") for item in os.environ["FAKE_PLAN"].split(";"))
outcome = plan.get(attempt, "ok")
if outcome == "stop":
    print("doAnalyses: TRAN:  Timestep too small; time = 2.1e-05, timestep = 1.25e-20")
    print("run simulation(s) aborted")
elif outcome == "error":
    print("Error: no such vector outp")
print("attempt_seen = " + attempt)
'''


class BlockRunRetry(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.mkdtemp(prefix="blockruns_")
        bin_folder = os.path.join(self.folder, "bin")
        os.mkdir(bin_folder)
        fake = os.path.join(bin_folder, "ngspice")
        with open(fake, "w") as handle:
            handle.write(FAKE_NGSPICE)
        os.chmod(fake, 0o755)
        self.path = os.environ["PATH"]
        os.environ["PATH"] = bin_folder + os.pathsep + self.path
        for name in ("header.spice", "cells.spice"):
            open(os.path.join(self.folder, name), "w").close()

    def tearDown(self):
        os.environ["PATH"] = self.path
        os.environ.pop("FAKE_PLAN", None)
        shutil.rmtree(self.folder)

    def run_ota(self, plan):
        os.environ["FAKE_PLAN"] = plan
        return blockruns.run_deck(self.folder, "ota", os.path.join(self.folder, "header.spice"),
                                  os.path.join(self.folder, "cells.spice"))

    def test_first_attempt_finishes(self):
        self.assertIn("attempt_seen = 1", self.run_ota("1=ok"))
        self.assertFalse(os.path.exists(os.path.join(self.folder, "ota_stopped1.log")))

    def test_stopped_run_goes_to_the_shunt(self):
        self.assertIn("attempt_seen = 2", self.run_ota("1=stop;2=ok"))
        self.assertTrue(os.path.exists(os.path.join(self.folder, "ota_stopped1.log")))

    def test_third_setting(self):
        self.assertIn("attempt_seen = 3", self.run_ota("1=stop;2=stop;3=ok"))

    def test_every_setting_stopped_fails(self):
        with self.assertRaises(blockruns.BlockRunError):
            self.run_ota("1=stop;2=stop;3=stop")

    def test_error_is_not_retried(self):
        with self.assertRaises(blockruns.BlockRunError):
            self.run_ota("1=error;2=ok")
        self.assertFalse(os.path.exists(os.path.join(self.folder, "ota_stopped1.log")))

    def test_options_go_last(self):
        deck = blockruns.build_deck("ota", "h.spice", "c.spice", "rshunt=1e12")
        lines = deck.strip().splitlines()
        self.assertEqual(lines[-2:], [".options rshunt=1e12", ".end"])
        self.assertEqual(lines[1:3], [".include h.spice", ".include c.spice"])


if __name__ == "__main__":
    unittest.main()
