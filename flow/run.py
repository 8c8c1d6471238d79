#!/usr/bin/env python3
"""Takes tidslope_ctrl through the stock OpenROAD flow, times the routed design and gives its power."""

import json
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
PLATFORM = "ihp-sg13g2"
DESIGN = "tidslope_ctrl"
NUM_CORES = 3

CORNERS = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
}
POWER_LIBERTY = "sg13g2_stdcell_typ_1p20V_25C.lib"
ACTIVITY_SCOPE = "tidslope_activity_tb/dut"
ACTIVITY_FIGURES = ("code", "ovr", "conversions", "window_ns")

STA_KEYS = (
    "setup_slack_ns",
    "hold_slack_ns",
    "max_slew_violations",
    "max_capacitance_violations",
    "max_fanout_violations",
    "unrouted_nets",
    "unregistered_steering",
    "extra_detector_samplers",
)
COUNT_KEYS = STA_KEYS[2:]


class FlowError(Exception):
    pass


# report parsing

def parse_sta_summary(text, corner):
    """Reads the key-value summary that sta.tcl writes for one corner."""
    values = {}
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) != 2:
            raise FlowError(f"{corner} summary line {number} unreadable: {line!r}")
        key, word = fields
        if key in values:
            raise FlowError(f"{corner} summary gives {key} twice")
        values[key] = word
    if values.get("corner") != corner:
        raise FlowError(f"summary is of corner {values.get('corner')!r}, expected {corner}")

    figures = {}
    for key in STA_KEYS:
        if key not in values:
            raise FlowError(f"{corner} summary has no {key}")
        try:
            value = float(values[key])
        except ValueError:
            raise FlowError(f"{corner} {key} is not a number: {values[key]!r}") from None
        # OpenSTA gives an unconstrained design an infinite slack
        if not math.isfinite(value) or abs(value) > 1e6:
            raise FlowError(f"{corner} {key} is out of range: {values[key]}")
        if key in COUNT_KEYS and (value < 0 or value != int(value)):
            raise FlowError(f"{corner} {key} is not a count: {values[key]}")
        figures[key] = value
    return figures


def combine_corners(summaries):
    """Worst slacks and summed limit violations over every corner's summary."""
    if not summaries:
        raise FlowError("no corner was timed")
    return {
        "setup_slack_ns": min(item["setup_slack_ns"] for item in summaries),
        "hold_slack_ns": min(item["hold_slack_ns"] for item in summaries),
        "max_slew": sum(int(item["max_slew_violations"]) for item in summaries),
        "max_capacitance": sum(int(item["max_capacitance_violations"]) for item in summaries),
        "max_fanout": sum(int(item["max_fanout_violations"]) for item in summaries),
        # the same layout at every corner, so the worst rather than the sum
        "unrouted_nets": max(int(item["unrouted_nets"]) for item in summaries),
        "unregistered_steering": max(int(item["unregistered_steering"]) for item in summaries),
        "extra_detector_samplers": max(int(item["extra_detector_samplers"]) for item in summaries),
    }


def count_drc_report(text):
    """Violations listed in the detailed router's DRC report (empty when clean)."""
    count = 0
    for line in text.splitlines():
        stripped = line.strip()
        if not stripped:
            continue
        if stripped.startswith("violation type:"):
            count += 1
        elif not stripped.startswith(("srcs:", "bbox", "comment:")):
            raise FlowError(f"DRC report line unreadable: {line!r}")
    return count


def read_metric(text, key, source):
    """One number from a flow metrics file (JSON)."""
    try:
        metrics = json.loads(text)
    except json.JSONDecodeError as error:
        raise FlowError(f"{source} is not JSON: {error}") from None
    if not isinstance(metrics, dict) or key not in metrics:
        raise FlowError(f"{source} has no {key}")
    value = metrics[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise FlowError(f"{source} {key} is not a number: {value!r}")
    return value


def read_count(text, key, source):
    """A count from a flow metrics file. The flow writes -1 for a check it skipped."""
    value = read_metric(text, key, source)
    if value < 0 or value != int(value):
        raise FlowError(f"{source} {key} is not a count: {value!r}")
    return int(value)


def read_figures(text, names, source):
    """Numbers printed as 'name = value', each of names exactly once."""
    found = {}
    for line in text.splitlines():
        match = re.match(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S*)\s*$", line)
        if not match or match.group(1) not in names:
            continue
        name, word = match.groups()
        if name in found:
            raise FlowError(f"{source} prints {name} twice")
        try:
            value = float(word)
        except ValueError:
            raise FlowError(f"{source} {name} is not a number: {word!r}") from None
        if not math.isfinite(value):
            raise FlowError(f"{source} {name} is not finite: {word!r}")
        found[name] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise FlowError(f"{source} prints no " + ", ".join(missing))
    return found


def liberty_voltage(text, source):
    """The nominal supply of a Liberty library in volts."""
    values = re.findall(r"^\s*nom_voltage\s*:\s*([^;\s]+)\s*;", text, re.MULTILINE)
    if len(values) != 1:
        raise FlowError(f"{source} gives nom_voltage {len(values)} times")
    try:
        volts = float(values[0])
    except ValueError:
        raise FlowError(f"{source} nom_voltage is not a number: {values[0]!r}") from None
    if not math.isfinite(volts) or not 0.5 < volts < 5.0:
        raise FlowError(f"{source} nom_voltage is out of range: {values[0]}")
    return volts


def parse_annotation(text):
    """Pins annotated from the VCD. Every pin must be, or the power would rest on defaults."""
    counts = {}
    unannotated_pins = None
    for line in text.splitlines():
        stripped = line.strip()
        if not stripped:
            continue
        if unannotated_pins is not None:
            unannotated_pins.append(stripped)
            continue
        if stripped == "Unannotated pins:":
            unannotated_pins = []
            continue
        fields = stripped.split()
        if len(fields) != 2 or not fields[1].isdigit():
            raise FlowError(f"annotation report line unreadable: {line!r}")
        if fields[0] in counts:
            raise FlowError(f"annotation report gives {fields[0]} twice")
        counts[fields[0]] = int(fields[1])
    if "unannotated" not in counts or unannotated_pins is None:
        raise FlowError("annotation report has no count of unannotated pins")
    if counts["unannotated"] != len(unannotated_pins):
        raise FlowError(f"annotation report counts {counts['unannotated']} unannotated pins "
                        f"and lists {len(unannotated_pins)}")
    if counts["unannotated"]:
        raise FlowError(f"{counts['unannotated']} pins have no activity from the VCD, "
                        f"such as {unannotated_pins[0]}")
    if not counts.get("vcd"):
        raise FlowError("no pin activity came from the VCD")
    return counts["vcd"]


def parse_power_report(text):
    """Internal, switching, leakage and total power in watts from the Total row of report_power."""
    if "Power (Watts)" not in text:
        raise FlowError("power report has no heading in watts")
    rows = [line.split() for line in text.splitlines() if line.split()[:1] == ["Total"]]
    if len(rows) != 1:
        raise FlowError(f"power report has {len(rows)} Total rows")
    fields = rows[0]
    if len(fields) != 6 or fields[5] != "100.0%":
        raise FlowError(f"power report Total row unreadable: {' '.join(fields)!r}")
    try:
        values = [float(word) for word in fields[1:5]]
    except ValueError:
        raise FlowError(f"power report Total row unreadable: {' '.join(fields)!r}") from None
    if not all(math.isfinite(value) and value >= 0 for value in values):
        raise FlowError(f"power report Total row out of range: {' '.join(fields)!r}")
    internal, switching, leakage, total = values
    if total <= 0 or abs(internal + switching + leakage - total) > 1e-3 * total:
        raise FlowError(f"power report Total row does not add up: {' '.join(fields)!r}")
    return {"internal": internal, "switching": switching, "leakage": leakage, "total": total}


def supply_current(power_w, volts):
    """Power in uW and the current it draws from the supply in uA."""
    if not power_w > 0 or not volts > 0:
        raise FlowError(f"no supply current from {power_w} W at {volts} V")
    return power_w * 1e6, power_w / volts * 1e6


# running the flow

def work_folder():
    if os.environ.get("SIGNOFF_DIR"):
        base = Path(os.environ["SIGNOFF_DIR"])
    elif len(sys.argv) == 2:
        base = Path(sys.argv[1])
    else:
        raise FlowError("usage: run.py WORK_FOLDER (or set SIGNOFF_DIR)")
    work = (base / "orfs").resolve()
    # build/ is not committed, so signoff's own run folders may lie there
    inside = work == ROOT or ROOT in work.parents
    if inside and (ROOT / "build") not in work.parents:
        raise FlowError(f"work folder {work} is inside the repository")
    return work


def read_file(path):
    if not path.is_file():
        raise FlowError(f"missing {path}")
    return path.read_text()


def run(command, log, cwd, env):
    print("+", " ".join(str(part) for part in command), flush=True)
    with open(log, "w") as out:
        result = subprocess.run(command, cwd=cwd, env=env, stdout=out, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        tail = log.read_text().splitlines()[-30:]
        print("\n".join(tail), file=sys.stderr)
        raise FlowError(f"{command[0]} exited with {result.returncode}, log in {log}")


def main():
    flow_home = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
    if not (flow_home / "Makefile").is_file():
        raise FlowError(f"no OpenROAD flow in {flow_home}")
    for tool in ("openroad", "iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise FlowError(f"{tool} not found")
    work = work_folder()

    # fresh copy of the design
    if work.exists():
        shutil.rmtree(work)
    (work / "flow").mkdir(parents=True)
    (work / "rtl").mkdir()
    (work / "model").mkdir()
    for name in ("config.mk", "constraint.sdc", "tracks.tcl", "fastroute.tcl", "keep_delay.tcl", "phase_gates.tcl", "sta.tcl",
                 "power.tcl", "routed.tcl", "activity_tb.sv"):
        shutil.copy(ROOT / "flow" / name, work / "flow" / name)
    shutil.copy(ROOT / "rtl" / f"{DESIGN}.sv", work / "rtl" / f"{DESIGN}.sv")
    shutil.copy(ROOT / "model" / "tidslope_model.sv", work / "model" / "tidslope_model.sv")

    # Yosys's abc hangs with TERM unset or dumb and with a long TMPDIR, so both are set here.
    env = dict(os.environ)
    env.update(FLOW_HOME=str(flow_home), NUM_CORES=str(NUM_CORES), TMPDIR="/tmp", TERM="xterm")
    env.pop("MAKEFLAGS", None)

    # flow to the final routed design
    run(["make", "-f", str(flow_home / "Makefile"), f"DESIGN_CONFIG={work / 'flow' / 'config.mk'}",
         "finish"], work / "flow.log", work, env)

    results = work / "results" / PLATFORM / DESIGN / "base"
    reports = work / "reports" / PLATFORM / DESIGN / "base"
    logs = work / "logs" / PLATFORM / DESIGN / "base"
    for name in ("6_final.odb", "6_final.spef"):
        if not (results / name).is_file():
            raise FlowError(f"the flow left no {results / name}")

    # one Liberty corner at a time
    summaries = []
    for corner, liberty in CORNERS.items():
        summary = work / f"sta_{corner}.txt"
        corner_env = dict(env, FLOW_RESULTS=str(results), FLOW_SDC=str(work / "flow" / "constraint.sdc"),
                          FLOW_LIBERTY=str(flow_home / "platforms" / PLATFORM / "lib" / liberty),
                          FLOW_CORNER=corner, FLOW_SUMMARY=str(summary))
        run(["openroad", "-exit", "-no_init", "-threads", "1", str(work / "flow" / "sta.tcl")],
            work / f"sta_{corner}.log", work, corner_env)
        summaries.append(parse_sta_summary(read_file(summary), corner))
    timing = combine_corners(summaries)

    # Activity of back-to-back conversions through the routed netlist, in zero-delay Icarus
    # with the kit's cell models, so glitches are not counted.
    platform = flow_home / "platforms" / PLATFORM
    cell_models = platform / "verilog" / "sg13g2_stdcell.v"
    for path in (cell_models, results / "6_final.v"):
        if not path.is_file():
            raise FlowError(f"missing {path}")
    activity = work / "activity"
    activity.mkdir()
    run(["iverilog", "-g2012", "-o", str(activity / "activity.vvp"), str(work / "flow" / "activity_tb.sv"),
         str(work / "model" / "tidslope_model.sv"), str(results / "6_final.v"), str(cell_models)],
        activity / "compile.log", activity, env)
    run(["vvp", "-n", str(activity / "activity.vvp")], activity / "activity.log", activity, env)
    activity_log = read_file(activity / "activity.log")
    if re.search(r"^\s*(error|VVP error)", activity_log, re.MULTILINE | re.IGNORECASE):
        raise FlowError(f"gate-level run failed, log in {activity / 'activity.log'}")
    window = read_figures(activity_log, ACTIVITY_FIGURES, "activity.log")
    if window["conversions"] < 1 or window["window_ns"] <= 0 or window["ovr"] != 0:
        raise FlowError(f"gate-level run gives no usable window: {window}")

    # power at the typical corner with that activity
    power_liberty = platform / "lib" / POWER_LIBERTY
    volts = liberty_voltage(read_file(power_liberty), POWER_LIBERTY)
    power_env = dict(env, FLOW_RESULTS=str(results), FLOW_SDC=str(work / "flow" / "constraint.sdc"),
                     FLOW_LIBERTY=str(power_liberty), FLOW_VCD=str(activity / "activity.vcd"),
                     FLOW_SCOPE=ACTIVITY_SCOPE, FLOW_ANNOTATION=str(work / "power_annotation.rpt"),
                     FLOW_POWER=str(work / "power.rpt"))
    run(["openroad", "-exit", "-no_init", "-threads", "1", str(work / "flow" / "power.tcl")],
        work / "power.log", work, power_env)
    annotated = parse_annotation(read_file(work / "power_annotation.rpt"))
    power = parse_power_report(read_file(work / "power.rpt"))
    power_uw, idd_ua = supply_current(power["total"], volts)

    # The router's report and its own count should agree, and the larger one is kept.
    route_metrics = read_file(logs / "5_2_route.json")
    drc = max(count_drc_report(read_file(reports / "5_route_drc.rpt")),
              read_count(route_metrics, "detailedroute__route__drc_errors", "5_2_route.json"))
    antenna = read_count(route_metrics, "detailedroute__antenna__violating__nets", "5_2_route.json")
    final_metrics = read_file(logs / "6_report.json")
    cells = read_count(final_metrics, "finish__design__instance__count__stdcell", "6_report.json")
    core_area = read_metric(final_metrics, "finish__design__core__area", "6_report.json")

    counted = {
        "drc": drc,
        "antenna_nets": antenna,
        "unrouted_nets": timing["unrouted_nets"],
        "unregistered_steering": timing["unregistered_steering"],
        "extra_detector_samplers": timing["extra_detector_samplers"],
        "max_slew": timing["max_slew"],
        "max_capacitance": timing["max_capacitance"],
        "max_fanout": timing["max_fanout"],
    }
    for corner, item in zip(CORNERS, summaries):
        print(f"{corner}: setup {item['setup_slack_ns']:.3f} ns, hold {item['hold_slack_ns']:.3f} ns")
    print("violations counted: " + ", ".join(f"{key} {value}" for key, value in counted.items()))

    print(f"setup_slack_ns = {timing['setup_slack_ns']:.4f}")
    print(f"hold_slack_ns = {timing['hold_slack_ns']:.4f}")
    print(f"violations = {sum(counted.values())}")
    print(f"drc_violations = {drc}")
    print(f"antenna_violations = {antenna}")
    print(f"unrouted_nets = {timing['unrouted_nets']}")
    print(f"cells = {cells}")
    print(f"core_area_um2 = {core_area:.1f}")

    print(f"power at {POWER_LIBERTY} ({volts:g} V) from {int(window['conversions'])} conversions at "
          f"2 MHz with code {int(window['code'])} ({window['window_ns'] / 1000:.1f} us, "
          f"{annotated} pins from the VCD): internal {power['internal'] * 1e6:.3f} uW, "
          f"switching {power['switching'] * 1e6:.3f} uW, leakage {power['leakage'] * 1e6:.4f} uW")
    print(f"logic_power_uw = {power_uw:.3f}")
    print(f"logic_idd_ua = {idd_ua:.3f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        sys.exit(1)
