"""Block runs at one corner that give the real-number model its parameters."""

import math
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.append(os.path.join(ROOT, "benches"))

import tran_retry  # noqa: E402
from . import measure  # noqa: E402

DECKS = ("ramps", "ota", "detector")
STOPPED = re.compile(r"Timestep too small|simulation\(s\) aborted")
ERROR = re.compile(r"^\s*error|meas.*fail|unable to open|no such vector", re.IGNORECASE)

# ngspice processes at a time
JOBS = 3

# Settings for a transient that stops on a too-small timestep, in order. The 1 TOhm
# shunt on every node draws under 1 pA at mid-rail, below the switches' own leakage.
RETRY_OPTIONS = ["", "rshunt=1e12", "rshunt=1e12 reltol=2e-4"]

# Integrate length of the state machine, in clocks
INTEGRATE_CLOCKS = 32


class BlockRunError(Exception):
    pass


def build_deck(name, header, netlist, options=""):
    """The deck model/NAME.sp behind the corner's header and netlist, its includes written out."""
    lines = tran_retry.expand(os.path.join("model", name + ".sp"))
    body = lines[1:]
    while body and body[-1].strip().lower() in ("", ".end"):
        body.pop()
    extra = [f".options {options}"] if options else []
    return "\n".join([lines[0], f".include {header}", f".include {netlist}"] + body + extra + [".end"]) + "\n"


def run_deck(folder, name, header, netlist):
    """Run one deck in folder and return its log, or raise BlockRunError.

    A transient that stops on a too-small timestep is run afresh with the next of
    RETRY_OPTIONS, and the attempt that finished is said on stderr.
    """
    for attempt, options in enumerate(RETRY_OPTIONS, start=1):
        with open(os.path.join(folder, name + ".sp"), "w") as handle:
            handle.write(build_deck(name, header, netlist, options))
        with open(os.path.join(folder, name + ".log"), "w") as log:
            result = subprocess.run(["ngspice", "-b", name + ".sp"], cwd=folder,
                                    stdout=log, stderr=subprocess.STDOUT)
        with open(os.path.join(folder, name + ".log"), errors="replace") as handle:
            text = handle.read()
        if STOPPED.search(text):
            os.replace(os.path.join(folder, name + ".log"), os.path.join(folder, f"{name}_stopped{attempt}.log"))
            continue
        errors = [line.strip() for line in text.splitlines() if ERROR.search(line)]
        if result.returncode != 0 or errors:
            detail = "; ".join(errors[:5])
            raise BlockRunError(f"{name}: ngspice exit {result.returncode} ({name}.log) {detail}")
        if attempt > 1:
            print(f"blockruns: {name} finished with '.options {options}' after {attempt - 1} stopped",
                  file=sys.stderr)
        return text
    raise BlockRunError(f"{name}: the transient stopped on a too-small timestep at every setting "
                        f"({name}_stopped*.log)")


def run_all(folder, header, netlist):
    """Every block run, JOBS at a time; the logs by deck name."""
    tran_retry.write_init(folder)
    with ThreadPoolExecutor(max_workers=JOBS) as pool:
        futures = {name: pool.submit(run_deck, folder, name, header, netlist) for name in DECKS}
        return {name: future.result() for name, future in futures.items()}


def settled(droop, seconds):
    """Output after a time at a constant drive with a droop, over that without one."""
    if abs(droop * seconds) < 1e-9:
        return 1.0
    return (1 - math.exp(-droop * seconds)) / (droop * seconds)


def parameters(folder, logs):
    """Model parameters from the logs of run_all and the ramp waveform in folder."""
    ramps = measure.figures(logs["ramps"])
    period = measure.figure(ramps, "clock_period")
    volts = measure.figure(ramps, "input_volts")
    edges = ramps.get("edges", [])
    if len(edges) != 13:
        raise measure.MeasureError(f"the ramp deck printed {len(edges)} phase edges, not 13")
    (autozero, integrated, coarse_n_start, coarse_n_end, coarse_p_end, rest_high_end,
     autozero_again, integrated_again, rest_low_end, fine_start, fine_n_end, fine_p_end,
     end) = (int(round(edge)) for edge in edges)
    clocks = integrated - autozero
    if integrated_again - autozero_again != clocks:
        raise measure.MeasureError("the two Integrate phases differ in length")
    rest = coarse_n_start - integrated
    times, values = measure.read_table(os.path.join(folder, "ramps.dat"))

    def window(first, last):
        return (measure.window_slope(times, values, first, last, period),
                measure.window_level(times, values, first, last, period))

    # Droop at rest either side of zero, dv/dt = leak - droop v. The leak at v = 0 holds
    # the summing-node leakage and whatever else moves v there (CMFB kicks, the
    # auto-zero residual across the input resistors).
    rest_high, level_high = window(coarse_p_end, rest_high_end)
    rest_low, level_low = window(integrated_again, rest_low_end)
    if level_high - level_low < 0.1:
        raise measure.MeasureError(f"the rests sit at {level_high:g} and {level_low:g} V, too close")
    droop = (rest_low - rest_high) / (level_high - level_low)
    leak_rest = rest_high + droop * level_high

    # ramp slopes of v(outp) - v(outn), with the droop at their mean level taken out
    slopes = {}
    for phase, first, last, sign in (("coarse n", coarse_n_start, coarse_n_end, -1),
                                     ("coarse p", coarse_n_end, coarse_p_end, 1),
                                     ("fine n below", fine_start, fine_n_end, -1),
                                     ("fine p", fine_n_end, fine_p_end, 1),
                                     ("fine n above", fine_p_end, end, -1)):
        slope, level = window(first, last)
        if slope * sign <= 0:
            raise measure.MeasureError(f"the {phase} slope {slope:g} V/s has the wrong sign")
        slopes[phase] = slope + droop * level
    coarse_p, coarse_n = slopes["coarse p"], slopes["coarse n"]
    fine_p = slopes["fine p"]
    fine_n = (slopes["fine n below"] + slopes["fine n above"]) / 2
    coarse_mean = (coarse_p - coarse_n) / 2

    ota = measure.figures(logs["ota"])
    gain_db = measure.figure(ota, "dc_gain_db")
    if gain_db <= 0:
        raise measure.MeasureError(f"the OTA gain reads {gain_db:g} dB")

    # Integrate steps of +x and -x, edges and all, so the gain is the one a conversion
    # sees. Their charge injection and leakage cancel.
    rise = measure.step(times, values, autozero, coarse_n_start, period)
    fall = measure.step(times, values, autozero_again, integrated_again + rest, period)
    if rise <= 0 or fall >= 0:
        raise measure.MeasureError(f"the Integrate steps read {rise:g} and {fall:g} V")

    # The canceller's pair of resistors sits on the summing nodes during Integrate alone
    # and doubles the droop there, which the model's one gain term can't follow. The
    # conversion gain is therefore the one that gives the model the integrator's own
    # output after a whole Integrate of the state machine.
    integrate_droop = (measure.droop(times, values, autozero, integrated, period)
                       + measure.droop(times, values, autozero_again, integrated_again, period)) / 2
    seconds = clocks * period
    true_gain = ((rise - fall) / 2 / (volts * coarse_mean * seconds * settled(integrate_droop, seconds))
                 * math.exp(droop * (rest - 0.25) * period))
    # The model's finite-gain term is its only droop, so it takes the droop measured at
    # rest, unless the OTA's own gain in place gives a larger one.
    pole = max(droop, true_gain * coarse_mean / 10 ** (gain_db / 20))
    whole = INTEGRATE_CLOCKS * period
    gain = true_gain * settled(integrate_droop, whole) / settled(pole, whole)

    # Delays are the mean of the two directions, measured from the zero crossing, which
    # also takes the offset out of them.
    detector = measure.figures(logs["detector"])
    delays = {name: measure.figure(detector, name) for name in
              ("td_coarse_up_ns", "td_coarse_down_ns", "td_fine_up_ns", "td_fine_down_ns")}
    for name, delay in delays.items():
        if not 0 < delay < 1000:
            raise measure.MeasureError(f"{name} reads {delay:g} ns")
    trips = [measure.figure(detector, name) for name in ("trip_down_uv", "trip_up_uv")]
    for trip in trips:
        if abs(trip) > 1e5:
            raise measure.MeasureError(f"a detector trip level reads {trip:g} uV")

    model_gain = gain * coarse_mean / pole
    notes = [("ota_gain_db", gain_db), ("droop_per_s", droop), ("integrate_droop_per_s", integrate_droop)]
    params = {
        "CONVERSION_GAIN": gain,
        "COARSE_SLOPE_P": coarse_p,
        "COARSE_SLOPE_N": -coarse_n,
        "RATIO_P": fine_p / coarse_p,
        "RATIO_N": fine_n / coarse_n,
        "OTA_GAIN": model_gain,
        "LEAK_SLOPE": leak_rest,
        "TD_COARSE": (delays["td_coarse_up_ns"] + delays["td_coarse_down_ns"]) / 2 * 1e-9,
        "TD_FINE": (delays["td_fine_up_ns"] + delays["td_fine_down_ns"]) / 2 * 1e-9,
        "OFFSET": (trips[0] + trips[1]) / 2 * 1e-6,
    }
    return params, notes


def block_runs(folder, header, netlist):
    """Run the block runs in folder; the model's parameters and further figures."""
    return parameters(folder, run_all(folder, header, netlist))


def block_parameters(folder, header, netlist):
    """Run the block runs in folder and return the model's parameters alone."""
    return block_runs(folder, header, netlist)[0]


def report(params):
    """The parameters as (figure name, value) pairs in the units that the bench prints."""
    return [
        ("conversion_gain", params["CONVERSION_GAIN"]),
        ("coarse_slope_p", params["COARSE_SLOPE_P"]),
        ("coarse_slope_n", params["COARSE_SLOPE_N"]),
        ("ratio_p", params["RATIO_P"]),
        ("ratio_n", params["RATIO_N"]),
        ("model_gain_db", 20 * math.log10(params["OTA_GAIN"])),
        ("leak_slope", params["LEAK_SLOPE"]),
        ("td_coarse_ns", params["TD_COARSE"] * 1e9),
        ("td_fine_ns", params["TD_FINE"] * 1e9),
        ("offset_uv", params["OFFSET"] * 1e6),
    ]
