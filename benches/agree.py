#!/usr/bin/env python3
"""Agreement bench: three transistor conversions at the corner against the model at the same inputs."""

import argparse
import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from model import blockruns, measure, ramp  # noqa: E402

# figures of benches/agree.sp: input, code and over-range flag of each conversion
CONVERSIONS = [("input_0", "code_0", "ovr1"), ("input_m", "code_m", "ovr2"), ("input_p", "code_p", "ovr3")]


class AgreeError(Exception):
    pass


def transistor_conversions(folder, settings):
    """(input, code, ovr) of each conversion of benches/agree.sp, run through the retry script."""
    os.makedirs(folder, exist_ok=True)
    command = [sys.executable, os.path.join(ROOT, "benches", "tran_retry.py"), "benches/agree.sp"]
    for setting in settings:
        command += ["--setting", setting]
    result = subprocess.run(command, cwd=ROOT, env=dict(os.environ, SIGNOFF_DIR=folder),
                            capture_output=True, text=True)
    sys.stderr.write(result.stderr)
    if result.returncode != 0:
        raise AgreeError(f"the transistor conversions failed (exit {result.returncode}, {folder})")
    found = measure.figures(result.stdout)
    print(f"solver_attempt = {measure.figure(found, 'solver_attempt'):g}")
    return [tuple(measure.figure(found, name) for name in names) for names in CONVERSIONS]


def model_code(folder, params, clock, vin):
    """Code and over-range flag of one conversion of vin through the state machine and the model."""
    codes_path = os.path.join(folder, "codes.txt")
    if os.path.exists(codes_path):
        os.remove(codes_path)
    result = ramp.compile_ramp(folder, params, clock, vin, 0.0, 1, output="agree.vvp")
    if result.returncode != 0:
        raise AgreeError(f"iverilog failed:\n{result.stdout}{result.stderr}")
    with open(os.path.join(folder, "agree_model.log"), "a") as log:
        result = subprocess.run(["vvp", "-n", "agree.vvp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise AgreeError(f"the model's conversion of {vin} V failed (agree_model.log, exit {result.returncode})")
    with open(codes_path) as handle:
        words = handle.read().split()
    if len(words) != 4:
        raise AgreeError(f"the model wrote {words!r} for {vin} V, not one conversion")
    return int(words[2]), int(words[3])


def worst_difference(transistor_codes, model_codes):
    """Largest code difference between the two lists, taken in order."""
    if len(transistor_codes) != len(model_codes) or not transistor_codes:
        raise AgreeError(f"{len(transistor_codes)} transistor codes against {len(model_codes)} from the model")
    return max(abs(a - b) for a, b in zip(transistor_codes, model_codes))


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--setting", action="append", required=True,
                        help="RELTOL,XTRTOL for the transistor run's retry script, in order")
    args = parser.parse_args()
    try:
        folder, header, netlist, clock = ramp.corner()
    except ramp.CornerError as error:
        print(f"agree: {error}", file=sys.stderr)
        return 2

    # The transistor run is the long one, so the block runs go beside it.
    blocks = os.path.join(folder, "blocks")
    os.makedirs(blocks, exist_ok=True)
    try:
        with ThreadPoolExecutor(max_workers=2) as pool:
            transistor = pool.submit(transistor_conversions, os.path.join(folder, "transistor"), args.setting)
            block = pool.submit(blockruns.block_parameters, blocks, header, netlist)
            conversions = transistor.result()
            params = block.result()
        for name, value in blockruns.report(params):
            print(f"{name} = {value:.6g}")

        modelled = []
        for (vin, code, ovr), (_, code_name, ovr_name) in zip(conversions, CONVERSIONS):
            model_result, model_ovr = model_code(folder, params, clock, vin)
            modelled.append(model_result)
            print(f"{code_name}_transistor = {code:g}")
            print(f"{code_name}_model = {model_result}")
            print(f"{ovr_name}_transistor = {ovr:g}")
            print(f"{ovr_name}_model = {model_ovr}")
        worst = worst_difference([code for _, code, _ in conversions], modelled)
    except (AgreeError, blockruns.BlockRunError, measure.MeasureError, OSError) as error:
        print(f"agree: {error}", file=sys.stderr)
        return 1
    print(f"code_diff_lsb = {worst:g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
