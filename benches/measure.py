"""Figures that the benches derive from what ngspice prints."""

import math
import re

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)")


class MeasureError(Exception):
    pass


def read_figures(text):
    """Every `name = number` line of an ngspice log; a later line wins."""
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match:
            continue
        try:
            value = float(match.group(2))
        except ValueError:
            continue
        figures[match.group(1)] = value
    return figures


def require(figures, names):
    missing = [name for name in names if name not in figures]
    if missing:
        raise MeasureError("missing in the log: " + ", ".join(missing))
    values = [figures[name] for name in names]
    for name, value in zip(names, values):
        if not math.isfinite(value):
            raise MeasureError(f"{name} is not a finite number")
    return values


def fit_error(inputs, codes):
    """Largest distance of the codes from their least-squares line, in codes."""
    if len(inputs) != len(codes) or len(inputs) < 3:
        raise MeasureError("a fit needs three or more input and code pairs")
    values = [float(v) for v in list(inputs) + list(codes)]
    if not all(math.isfinite(v) for v in values):
        raise MeasureError("a fit needs finite numbers")
    count = len(inputs)
    mean_x = sum(inputs) / count
    mean_y = sum(codes) / count
    sxx = sum((x - mean_x) ** 2 for x in inputs)
    if sxx == 0:
        raise MeasureError("a fit needs at least two different inputs")
    sxy = sum((x - mean_x) * (y - mean_y) for x, y in zip(inputs, codes))
    slope = sxy / sxx
    offset = mean_y - slope * mean_x
    return max(abs(y - (offset + slope * x)) for x, y in zip(inputs, codes))


def conversion_clocks(start_time, done_times, period):
    """Clocks from each conversion's start edge to its done.

    The first conversion starts at start_time; every later one starts on the edge that
    ends the previous Done clock. done rises just after the edge that enters Done.
    """
    if period <= 0:
        raise MeasureError("the clock period must be positive")
    if not done_times:
        raise MeasureError("no conversion finished")
    clocks = []
    start_edge = round(start_time / period)
    previous = start_time
    for done in done_times:
        if done <= previous:
            raise MeasureError("done times must rise after the start and after each other")
        done_edge = math.floor(done / period + 1e-6)
        clocks.append(done_edge - start_edge)
        start_edge = done_edge + 1
        previous = done
    return clocks


def slope(time_a, value_a, time_b, value_b):
    if time_b == time_a:
        raise MeasureError("a slope needs two different times")
    return (value_b - value_a) / (time_b - time_a)


def ratio_error_pct(pairs):
    """Worst 100 |32 fine/coarse - 1| over (coarse slope, fine slope) pairs.

    Each pair comes from one conversion, whose fine ramp runs against its coarse ramp,
    so the two slopes must have opposite signs.
    """
    if not pairs:
        raise MeasureError("no ramp pairs")
    worst = None
    for coarse, fine in pairs:
        if coarse == 0 or fine == 0:
            raise MeasureError("a ramp did not move")
        if (coarse > 0) == (fine > 0):
            raise MeasureError("the fine ramp must run against the coarse ramp")
        error = 100.0 * abs(32.0 * abs(fine) / abs(coarse) - 1.0)
        worst = error if worst is None else max(worst, error)
    return worst
