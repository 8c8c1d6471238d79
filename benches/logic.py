#!/usr/bin/env python3
"""Run the state machine's testbench around the model and its reset test in Icarus."""

import os
import re
import shutil
import subprocess
import sys
import tempfile

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

CONVERSION_SOURCES = ["rtl/tidslope_ctrl.sv", "model/tidslope_model.sv", "tb/tidslope_ctrl_tb.sv"]
RESET_SOURCES = ["rtl/tidslope_ctrl.sv", "tb/tidslope_ctrl_reset_tb.sv"]

# 38 directed conversions (6 with a stuck detector), 3 resets in mid-conversion and 300 random inputs
EXPECTED_CASES = 341
# a quarter clock either side of every rising edge over the reset test
EXPECTED_RESET_SAMPLES = 358

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(.*?)\s*$")
COUNT = re.compile(r"^[0-9]+$")
SIMULATOR_ERROR = re.compile(r"VVP error|^\s*error|^\s*sorry", re.IGNORECASE)


class BenchError(Exception):
    pass


def figures(text, names):
    """The counts printed as 'name = N' for each of names, each exactly once."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match or match.group(1) not in names:
            continue
        name, value = match.groups()
        if name in found:
            raise BenchError(f"{name} printed twice")
        if not COUNT.match(value):
            raise BenchError(f"{name} is not a count: {value!r}")
        found[name] = int(value)
    missing = [name for name in names if name not in found]
    if missing:
        raise BenchError("no " + ", ".join(missing) + " in the log")
    return found


def judge(conversion_log, reset_log):
    """The figures of both logs, or BenchError where a log is incomplete."""
    result = figures(conversion_log, ["failures", "cases"])
    if result["cases"] < EXPECTED_CASES:
        raise BenchError(f"{result['cases']} cases run, {EXPECTED_CASES} expected")
    reset = figures(reset_log, ["unknown_outputs", "reset_samples"])
    if reset["reset_samples"] < EXPECTED_RESET_SAMPLES:
        raise BenchError(f"{reset['reset_samples']} reset samples, {EXPECTED_RESET_SAMPLES} expected")
    result.update(reset)
    return result


def simulate(name, sources, folder):
    """Compile and run one testbench, returning what it printed."""
    image = os.path.join(folder, name + ".vvp")
    command = ["iverilog", "-g2012", "-o", image] + [os.path.join(ROOT, path) for path in sources]
    compiled = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    if compiled.returncode != 0:
        raise BenchError(f"iverilog failed on {name}:\n{compiled.stdout}{compiled.stderr}")

    ran = subprocess.run(["vvp", "-n", image], cwd=folder, capture_output=True, text=True)
    text = ran.stdout + ran.stderr
    with open(os.path.join(folder, name + ".log"), "w") as handle:
        handle.write(text)
    errors = [line for line in text.splitlines() if SIMULATOR_ERROR.search(line)]
    if ran.returncode != 0 or errors:
        raise BenchError(f"vvp exit {ran.returncode} on {name}:\n" + "\n".join(errors[:10]))
    return text


def main():
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            print(f"logic: {tool} not found", file=sys.stderr)
            return 1
    folder = os.environ.get("SIGNOFF_DIR") or tempfile.mkdtemp(prefix="logic_")

    try:
        conversion_log = simulate("conversion", CONVERSION_SOURCES, folder)
        reset_log = simulate("reset", RESET_SOURCES, folder)
        result = judge(conversion_log, reset_log)
    except BenchError as error:
        print(f"logic: {error} (logs in {folder})", file=sys.stderr)
        return 1

    # failing cases and unknown bits, one line each, for the run's log
    for line in (conversion_log + reset_log).splitlines():
        if line.startswith(("fail:", "unknown:")):
            print(line, file=sys.stderr)
    print(f"failures = {result['failures']}")
    print(f"unknown_outputs = {result['unknown_outputs']}")
    print(f"cases = {result['cases']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
