"""Measurements of the model bench: block-run slopes and the linearity of a code ramp."""

import math
import re

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(.*?)\s*$")


class MeasureError(Exception):
    pass


# ngspice logs

def figures(text):
    """Every 'name = numbers' line of a log, as a dict of lists of floats."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match:
            continue
        try:
            values = [float(word) for word in match.group(2).split()]
        except ValueError:
            continue
        if values:
            found[match.group(1)] = values
    return found


def figure(found, name):
    """One finite value from figures(), or MeasureError."""
    if name not in found:
        raise MeasureError(f"{name} is missing from the log")
    values = found[name]
    if len(values) != 1 or not math.isfinite(values[0]):
        raise MeasureError(f"{name} is not one finite number: {values}")
    return values[0]


def read_table(path):
    """Time and value columns of an ngspice wrdata file."""
    times, values = [], []
    try:
        with open(path) as handle:
            for number, line in enumerate(handle, start=1):
                words = line.split()
                if not words:
                    continue
                try:
                    time, value = float(words[0]), float(words[1])
                except (ValueError, IndexError):
                    raise MeasureError(f"{path}:{number}: not a time and a value: {line.strip()!r}")
                if times and time <= times[-1]:
                    raise MeasureError(f"{path}:{number}: time does not increase")
                times.append(time)
                values.append(value)
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}")
    if len(times) < 2:
        raise MeasureError(f"{path} holds fewer than two samples")
    return times, values


# slopes

def value_at(times, values, time):
    """Linear interpolation of a waveform, inside its time span only."""
    if not times[0] <= time <= times[-1]:
        raise MeasureError(f"{time:g} s is outside the waveform ({times[0]:g} to {times[-1]:g} s)")
    low, high = 0, len(times) - 1
    while high - low > 1:
        middle = (low + high) // 2
        if times[middle] <= time:
            low = middle
        else:
            high = middle
    span = times[high] - times[low]
    return values[low] + (values[high] - values[low]) * (time - times[low]) / span


def window_times(first_edge, last_edge, period):
    """Sample times of a phase from clock edge first_edge to last_edge.

    Both sit a quarter clock before an edge and a whole number of CMFB cycles (two
    clocks) apart, so the CMFB's kick at each edge drops out. The first clock and a half
    after the phase starts are skipped, which takes the switching transient out.
    """
    clocks = last_edge - first_edge
    if clocks < 4:
        raise MeasureError(f"a phase of {clocks} clocks is too short for a slope")
    start = (first_edge + 1.75) * period
    return start, start + 2 * ((clocks - 2) // 2) * period


def window_slope(times, values, first_edge, last_edge, period):
    """Slope over a phase, between the samples of window_times."""
    start, end = window_times(first_edge, last_edge, period)
    return (value_at(times, values, end) - value_at(times, values, start)) / (end - start)


def window_level(times, values, first_edge, last_edge, period):
    """Mean of the two samples of window_times."""
    start, end = window_times(first_edge, last_edge, period)
    return (value_at(times, values, end) + value_at(times, values, start)) / 2


def droop(times, values, first_edge, last_edge, period):
    """How fast the slope falls as the level rises over a phase (1/s), from two-clock steps.

    The steps start a clock and three quarters into the phase and sit a quarter clock
    before the edges, as in window_times. The answer is the least-squares slope of the
    step slopes against the step levels, negated.
    """
    starts = []
    start = first_edge + 1.75
    while start + 2 <= last_edge - 0.25:
        starts.append(start)
        start += 2
    if len(starts) < 3:
        raise MeasureError(f"a phase of {last_edge - first_edge} clocks is too short for a droop")
    slopes, levels = [], []
    for start in starts:
        low = value_at(times, values, start * period)
        high = value_at(times, values, (start + 2) * period)
        slopes.append((high - low) / (2 * period))
        levels.append((high + low) / 2)
    mean_level = sum(levels) / len(levels)
    mean_slope = sum(slopes) / len(slopes)
    spread = sum((level - mean_level) ** 2 for level in levels)
    if spread <= 0:
        raise MeasureError("the level does not move over the phase")
    return -sum((level - mean_level) * (slope - mean_slope) for level, slope in zip(levels, slopes)) / spread


def step(times, values, before_edge, after_edge, period):
    """Change of a waveform from a quarter clock before one edge to a quarter clock before another."""
    if after_edge <= before_edge:
        raise MeasureError(f"edge {after_edge} does not follow edge {before_edge}")
    return (value_at(times, values, (after_edge - 0.25) * period)
            - value_at(times, values, (before_edge - 0.25) * period))


# code ramp

def read_codes(path):
    """Input and code of each conversion from the ramp testbench's file."""
    inputs, codes = [], []
    try:
        with open(path) as handle:
            for number, line in enumerate(handle, start=1):
                words = line.split()
                if not words:
                    continue
                try:
                    if len(words) != 4:
                        raise ValueError
                    inputs.append(float(words[1]))
                    codes.append(int(words[2]))
                except ValueError:
                    raise MeasureError(f"{path}:{number}: not 'step input code ovr': {line.strip()!r}")
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}")
    if not codes:
        raise MeasureError(f"{path} holds no conversion")
    return inputs, codes


def transition_levels(inputs, codes, lowest=-1024, highest=1023):
    """Transition level of every code from lowest + 1 to highest, from the code density.

    The input must rise in equal steps. The level of code k is placed half a step below
    the first input of the cumulative count of codes under k, which is the usual code
    density estimate and holds for a transfer that is not monotonic too.
    """
    count = len(inputs)
    if count < 3 or count != len(codes):
        raise MeasureError("the ramp needs at least three conversions, each with a code")
    step = (inputs[-1] - inputs[0]) / (count - 1)
    if step <= 0:
        raise MeasureError("the ramp's input does not rise")
    for index in range(1, count):
        if abs(inputs[index] - inputs[index - 1] - step) > 0.01 * step:
            raise MeasureError(f"the ramp's steps are not equal at conversion {index}")
    if codes[0] != lowest or codes[-1] != highest:
        raise MeasureError(f"the ramp runs from code {codes[0]} to {codes[-1]}, not from {lowest} to {highest}")
    if min(codes) < lowest or max(codes) > highest:
        raise MeasureError("a code lies outside the converter's range")

    density = {}
    for code in codes:
        density[code] = density.get(code, 0) + 1
    levels = {}
    below = 0
    for code in range(lowest + 1, highest + 1):
        below += density.get(code - 1, 0)
        levels[code] = inputs[0] + (below - 0.5) * step
    return levels


def inl_dnl(levels):
    """INL of every transition and DNL of every inner code, in LSB, by code.

    INL is taken against the least-squares line through the transition levels, in units
    of that line's slope. DNL is each inner code's width over the mean width of the codes
    between the first and last transitions.
    """
    codes = sorted(levels)
    if len(codes) < 3 or codes != list(range(codes[0], codes[-1] + 1)):
        raise MeasureError("linearity needs the levels of at least three consecutive codes")
    count = len(codes)
    mean_code = sum(codes) / count
    mean_level = sum(levels[code] for code in codes) / count
    spread = sum((code - mean_code) ** 2 for code in codes)
    slope = sum((code - mean_code) * (levels[code] - mean_level) for code in codes) / spread
    if not slope > 0:
        raise MeasureError("the transition levels do not rise with the code")
    inl = {code: (levels[code] - mean_level - slope * (code - mean_code)) / slope for code in codes}

    width = (levels[codes[-1]] - levels[codes[0]]) / (count - 1)
    dnl = {code: (levels[code + 1] - levels[code]) / width - 1 for code in codes[:-1]}
    return inl, dnl


def linearity(levels):
    """Largest INL magnitude and most negative DNL, in LSB, from transition levels."""
    inl, dnl = inl_dnl(levels)
    return max(abs(value) for value in inl.values()), min(dnl.values())
