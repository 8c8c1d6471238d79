#!/usr/bin/env python3
"""Line fit and conversion length of the convert bench, from its ngspice log."""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure  # noqa: E402

CONVERSIONS = [("input_0", "code_0"), ("input_m", "code_m"), ("input_p", "code_p")]


def evaluate(text):
    figures = measure.read_figures(text)
    names = [name for pair in CONVERSIONS for name in pair] + [
             "t_done1", "t_done2", "t_done3",
             "clock_period", "start_time", "guard_level",
             "int_at_change2", "int_at_change3"]
    values = dict(zip(names, measure.require(figures, names)))

    # Integrate must be over when the bench moves the input.
    for name in ("int_at_change2", "int_at_change3"):
        if values[name] > values["guard_level"]:
            raise measure.MeasureError(f"the input moved during Integrate ({name})")

    inputs = [values[input_name] for input_name, _ in CONVERSIONS]
    codes = [values[code_name] for _, code_name in CONVERSIONS]
    fit = measure.fit_error(inputs, codes)
    clocks = measure.conversion_clocks(
        values["start_time"],
        [values["t_done1"], values["t_done2"], values["t_done3"]],
        values["clock_period"])
    return fit, clocks


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    path = os.path.join(folder, "run.log")
    try:
        with open(path, encoding="utf-8", errors="replace") as handle:
            fit, clocks = evaluate(handle.read())
    except (OSError, measure.MeasureError) as error:
        print(f"convert_post: {error}", file=sys.stderr)
        return 1
    print(f"fit_err_lsb = {fit:.4f}")
    print(f"clocks_max = {max(clocks)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
