#!/usr/bin/env python3
"""Fine-to-coarse ratio error of the ratio bench, from its ngspice log."""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure  # noqa: E402

# shortest window, in clocks, that still averages out the CMFB kicks
MIN_WINDOW_CLOCKS = 2


def ramp_slope(values, prefix, period):
    time_a, value_a, time_b, value_b = measure.require(
        values, [prefix + "_ta", prefix + "_va", prefix + "_tb", prefix + "_vb"])
    if time_b - time_a < MIN_WINDOW_CLOCKS * period * 0.999:
        raise measure.MeasureError(f"the {prefix} ramp is too short to measure")
    return measure.slope(time_a, value_a, time_b, value_b)


def evaluate(text):
    values = measure.read_figures(text)
    period, guard, level = measure.require(values, ["clock_period", "guard_level", "int_at_change"])
    if level > guard:
        raise measure.MeasureError("the input moved during Integrate")
    pairs = []
    for conversion in ("1", "2"):
        coarse = ramp_slope(values, "c" + conversion, period)
        fine = ramp_slope(values, "f" + conversion, period)
        pairs.append((coarse, fine))
    error = measure.ratio_error_pct(pairs)

    # sump - sumn in the two fine ramps: the auto-zero residual keeps its sign, while the
    # OTA's tracking error follows the ramp's direction
    first, second = measure.require(values, ["f1_sum", "f2_sum"])
    residual = abs(first + second) / 2
    tracking = abs(first - second) / 2
    return error, residual, tracking


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        with open(os.path.join(folder, "run.log"), encoding="utf-8", errors="replace") as handle:
            error, residual, tracking = evaluate(handle.read())
    except (OSError, measure.MeasureError) as failure:
        print(f"ratio_post: {failure}", file=sys.stderr)
        return 1
    print(f"err_pct = {error:.4f}")
    print(f"az_residual_uv = {residual * 1e6:.2f}")
    print(f"ramp_error_uv = {tracking * 1e6:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
