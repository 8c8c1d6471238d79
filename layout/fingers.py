#!/usr/bin/env python3
"""Merge the fingers of each transistor in an extracted netlist into one multi-finger device.

Magic writes every finger of a drawn transistor as a device of its own, which multiplies the
model evaluations of every converter run. Fingers with the same model, gate, bulk, length and
source-drain pair become one device with the summed width, junction areas and perimeters and
ng set to the finger count, which is how the schematic writes them. Capacitors, resistors and
everything else pass through unchanged.
"""

import argparse
import re
import sys

MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos")
SUMMED = ("w", "ad", "as", "pd", "ps")
SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[tgkmunpfa])?$", re.IGNORECASE)


class NetlistError(Exception):
    pass


def value(text):
    """A SPICE number with an optional scale suffix."""
    match = NUMBER.match(text.strip())
    if not match:
        raise NetlistError(f"not a number: {text!r}")
    number = float(match.group(1))
    suffix = (match.group(2) or "").lower()
    return number * SCALE.get(suffix, 1.0)


def logical_lines(text):
    """Lines with their '+' continuations joined."""
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+"):
            if not lines:
                raise NetlistError("a continuation line opens the netlist")
            lines[-1] += " " + raw[1:].strip()
        else:
            lines.append(raw.rstrip())
    return lines


def parse_mos(line):
    """(name, d, g, s, b, model, params) of a MOS instance line, or None for any other line."""
    fields = line.split()
    if len(fields) < 6 or not fields[0][:1].lower() == "x" or fields[5] not in MOS_MODELS:
        return None
    params = {}
    for field in fields[6:]:
        if "=" not in field:
            raise NetlistError(f"unreadable parameter {field!r} in: {line}")
        key, text = field.split("=", 1)
        params[key.lower()] = text
    for key in ("w", "l"):
        if key not in params:
            raise NetlistError(f"no {key} in: {line}")
    return fields[0], fields[1], fields[2], fields[3], fields[4], fields[5], params


def merge(text):
    """The netlist with parallel fingers merged, and the device counts before and after."""
    out = []
    groups = {}
    before = after = 0
    subckt = None
    for line in logical_lines(text):
        head = line.split()[0].lower() if line.split() else ""
        if head == ".subckt":
            subckt = line.split()[1]
        elif head == ".ends":
            subckt = None
        device = parse_mos(line)
        if device is None:
            out.append(line)
            continue
        before += 1
        name, drain, gate, source, bulk, model, params = device
        fixed = tuple(sorted((k, v) for k, v in params.items() if k not in SUMMED + ("ng",)))
        key = (subckt, model, gate, bulk, frozenset((drain, source)), fixed)
        fingers = int(value(params.get("ng", "1")))
        sums = {k: value(params[k]) if k in params else 0.0 for k in SUMMED}
        if key in groups:
            entry = groups[key]
            if (drain, source) != (entry["drain"], entry["source"]):
                sums["ad"], sums["as"] = sums["as"], sums["ad"]
                sums["pd"], sums["ps"] = sums["ps"], sums["pd"]
            for k in SUMMED:
                entry["sums"][k] += sums[k]
            entry["fingers"] += fingers
            continue
        after += 1
        groups[key] = {"index": len(out), "name": name, "drain": drain, "gate": gate, "source": source,
                       "bulk": bulk, "model": model, "fixed": fixed, "sums": sums, "fingers": fingers,
                       "given": [k for k in SUMMED if k in params]}
        out.append(None)

    for entry in groups.values():
        fields = [entry["name"], entry["drain"], entry["gate"], entry["source"], entry["bulk"], entry["model"]]
        fields += [f"{k}={entry['sums'][k]:.6g}" for k in SUMMED if k in entry["given"]]
        fields.append(f"ng={entry['fingers']}")
        fields += [f"{k}={v}" for k, v in entry["fixed"]]
        out[entry["index"]] = " ".join(fields)
    return "\n".join(out) + "\n", before, after


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("source", help="netlist written by signoff extract")
    parser.add_argument("target", help="merged netlist")
    args = parser.parse_args()
    try:
        with open(args.source) as handle:
            text = handle.read()
        merged, before, after = merge(text)
    except (OSError, NetlistError) as error:
        print(f"fingers: {error}", file=sys.stderr)
        return 1
    if before == 0:
        print(f"fingers: no transistor in {args.source}", file=sys.stderr)
        return 1
    with open(args.target, "w") as handle:
        handle.write(f"* Generated by layout/fingers.py from {args.source}: {before} fingers as {after} devices."
                     " Not edited by hand.\n")
        handle.write(merged)
    print(f"fingers: {args.target}: {before} fingers as {after} devices")
    return 0


if __name__ == "__main__":
    sys.exit(main())
