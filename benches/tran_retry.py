#!/usr/bin/env python3
"""Run a converter deck under signoff, retrying a stopped transient with the next solver setting.

With the drawn leaves extracted, transients that carry the state machine stop now and then
on a too-small timestep at a detector flip, and which runs stop changes with the solver
setting. The Icarus co-simulation cannot be restarted inside one ngspice process, so each
setting is a fresh ngspice run of the same deck. A run that completes is judged as it is,
and a run that completes with an error is never retried.
"""

import argparse
import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)")
STOPPED = re.compile(r"Timestep too small|simulation\(s\) aborted")
FALLBACK = re.compile(r"Transient op started", re.IGNORECASE)
ERROR = re.compile(r"^\s*error|meas.*fail|unable to open", re.IGNORECASE)
INCLUDE = re.compile(r"^(\.include\s+)(\S+)\s*$", re.IGNORECASE)

# kit models compiled for ngspice, loaded as signoff loads them for plain decks
OSDI = ["mosvar", "psp103", "psp103_nqs", "r3_cmc"]


# ngspice lower-cases quoted model arguments such as d_cosim's sim_args, so $ROOT becomes a
# link in the run folder with a lower-case name.
ROOT_LINK = "./project"


def expand(path, depth=0):
    """The lines of a project file, with its project includes written out in place."""
    if depth > 8:
        raise RuntimeError(f"includes nested too deep at {path}")
    with open(os.path.join(ROOT, path)) as handle:
        lines = handle.read().splitlines()
    out = []
    for line in lines:
        match = INCLUDE.match(line)
        if match and not os.path.isabs(match.group(2)):
            out += expand(match.group(2), depth + 1)
        else:
            out.append(line.replace("$ROOT", ROOT_LINK))
    return out


def split_defaults(lines):
    """The .param lines that open a deck, before its first circuit line, and the rest.

    ngspice keeps the last value given to a parameter, so these defaults are written
    above signoff's header, whose --at values then stand.
    """
    defaults = []
    for index, line in enumerate(lines):
        stripped = line.strip().lower()
        if stripped.startswith(".param") or (stripped.startswith("+") and defaults
                                             and defaults[-1] == index - 1):
            defaults.append(index)
        elif stripped and not stripped.startswith("*"):
            break
    chosen = set(defaults)
    return ([lines[i] for i in defaults], [line for i, line in enumerate(lines) if i not in chosen])


def build_deck(deck_path, header, netlist, setting, rshunt):
    lines = expand(deck_path)
    defaults, body = split_defaults(lines[1:])
    while body and body[-1].strip().lower() in ("", ".end"):
        body.pop()
    reltol, xtrtol = setting
    return "\n".join(
        [lines[0]] + defaults + [f".include {header}", f".include {netlist}"] + body
        + [f".options reltol={reltol} xtrtol={xtrtol} rshunt={rshunt}", ".end", ""])


def write_init(folder):
    osdi = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "ngspice", "osdi")
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    lines += [f"osdi {os.path.join(osdi, name)}.osdi" for name in OSDI]
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write("\n".join(lines) + "\n")


def parse_setting(text):
    try:
        reltol, xtrtol = text.split(",")
        return float(reltol), int(xtrtol)
    except ValueError:
        raise argparse.ArgumentTypeError(f"a setting is RELTOL,XTRTOL, not {text!r}")


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("deck", help="deck, relative to the project's root")
    parser.add_argument("--post", help="script that reads run.log in SIGNOFF_DIR and prints more figures")
    parser.add_argument("--setting", action="append", type=parse_setting, required=True,
                        help="RELTOL,XTRTOL to try, in order")
    # A 1 TOhm shunt on every node lets a stopped ratio sample through; it draws 0.6 pA at
    # mid-rail, under the switches' own leakage.
    parser.add_argument("--rshunt", default="1e12")
    args = parser.parse_args()

    try:
        folder = os.environ["SIGNOFF_DIR"]
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
    except KeyError as missing:
        print(f"tran_retry: {missing} is not set; run this through signoff", file=sys.stderr)
        return 2
    write_init(folder)
    link = os.path.join(folder, ROOT_LINK)
    if os.path.lexists(link):
        os.remove(link)
    os.symlink(ROOT, link)

    for attempt, setting in enumerate(args.setting, start=1):
        name = f"attempt{attempt}"
        with open(os.path.join(folder, name + ".sp"), "w") as handle:
            handle.write(build_deck(args.deck, header, netlist, setting, args.rshunt))
        with open(os.path.join(folder, name + ".log"), "w") as log:
            result = subprocess.run(["ngspice", "-b", name + ".sp"], cwd=folder,
                                    stdout=log, stderr=subprocess.STDOUT)
        with open(os.path.join(folder, name + ".log"), errors="replace") as handle:
            text = handle.read()

        if STOPPED.search(text):
            print(f"tran_retry: reltol {setting[0]:g} trtol {setting[1]} stopped on a too-small timestep"
                  f" ({name}.log)", file=sys.stderr)
            continue
        errors = [line for line in text.splitlines() if ERROR.search(line)]
        if result.returncode != 0 or errors:
            print(f"tran_retry: ngspice exit {result.returncode} at reltol {setting[0]:g} trtol {setting[1]}"
                  f" ({name}.log)", file=sys.stderr)
            for line in errors[:10]:
                print("  " + line.strip(), file=sys.stderr)
            return 1

        with open(os.path.join(folder, "run.log"), "w") as handle:
            handle.write(text)
        # ngspice turns a failed operating point into a transient start without an error, which
        # leaves latches unsettled, so say so beside the figures.
        if FALLBACK.search(text):
            print(f"tran_retry: note: the operating point fell back to a transient start ({name}.log)",
                  file=sys.stderr)
        for line in text.splitlines():
            if FIGURE.match(line):
                print(line.strip())
        print(f"solver_attempt = {attempt}")
        if args.post:
            post = subprocess.run(["python3", os.path.join(ROOT, args.post)], cwd=ROOT)
            return post.returncode
        return 0

    print(f"tran_retry: every setting stopped on a too-small timestep ({len(args.setting)} tried)",
          file=sys.stderr)
    return 1


if __name__ == "__main__":
    sys.exit(main())
