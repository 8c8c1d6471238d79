#!/usr/bin/env python3
"""Model bench: block runs at the corner, then the real-number model over a full-scale ramp."""

import os
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from model import blockruns, measure, ramp  # noqa: E402

# input steps per LSB of the ramp, and its reach past each end of the range
STEPS_PER_LSB = 8
OVERRANGE = 0.04


def main():
    try:
        folder, header, netlist, clock = ramp.corner()
    except ramp.CornerError as error:
        print(f"model: {error}", file=sys.stderr)
        return 2

    # block runs
    try:
        params, notes = blockruns.block_runs(folder, header, netlist)
    except (blockruns.BlockRunError, measure.MeasureError, OSError) as error:
        print(f"model: block runs failed: {error}", file=sys.stderr)
        return 1
    for name, value in blockruns.report(params) + notes:
        print(f"{name} = {value:.6g}")

    # The LSB at the input is 1/(1024 CONVERSION_GAIN) whatever the clock. The ramp
    # reaches OVERRANGE past full scale on each side so that both end codes are met
    # even where a coarse slope differs from the mean.
    lsb = 1 / (1024 * params["CONVERSION_GAIN"])
    step = lsb / STEPS_PER_LSB
    reach = 1024 * lsb * (1 + OVERRANGE)
    steps = int(round(2 * reach / step)) + 1
    start = -reach

    codes_path = os.path.join(folder, "codes.txt")
    if os.path.exists(codes_path):
        os.remove(codes_path)
    result = ramp.compile_ramp(folder, params, clock, start, step, steps)
    if result.returncode != 0:
        print(f"model: iverilog failed:\n{result.stdout}{result.stderr}", file=sys.stderr)
        return 1
    with open(os.path.join(folder, "ramp.log"), "w") as log:
        result = subprocess.run(["vvp", "-n", "ramp.vvp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        print(f"model: the ramp simulation failed (ramp.log, exit {result.returncode})", file=sys.stderr)
        return 1

    # linearity over the transitions of every code inside the clamped ends
    try:
        inputs, codes = measure.read_codes(codes_path)
        if len(codes) != steps:
            raise measure.MeasureError(f"{len(codes)} conversions in codes.txt, not {steps}")
        levels = measure.transition_levels(inputs, codes)
        inl, dnl_min = measure.linearity(levels)
    except measure.MeasureError as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    print(f"ramp_conversions = {len(codes)}")
    print(f"inl_lsb = {inl:.4f}")
    print(f"dnl_min_lsb = {dnl_min:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
