"""The state machine and the model in Icarus, and the corner that signoff gives a command bench."""

import os
import subprocess

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SOURCES = ("rtl/tidslope_ctrl.sv", "model/tidslope_model.sv", "model/ramp_tb.sv")


class CornerError(Exception):
    pass


def corner():
    """Run folder, header, netlist and clock of the run that signoff started."""
    try:
        return (os.environ["SIGNOFF_DIR"], os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"],
                float(os.environ["SIGNOFF_FCLK"]))
    except (KeyError, ValueError) as error:
        raise CornerError(f"SIGNOFF_DIR, SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_FCLK must be set ({error})")


def compile_ramp(folder, params, clock, start, step, steps, output="ramp.vvp"):
    """iverilog of the ramp testbench with the model's parameters; the finished process."""
    overrides = dict(params, CLOCK_HZ=clock, VIN_START=start, VIN_STEP=step)
    command = ["iverilog", "-g2012", "-o", output, f"-Pramp_tb.STEPS={steps}"]
    command += [f"-Pramp_tb.{name}={value!r}" for name, value in overrides.items()]
    command += [os.path.join(ROOT, path) for path in SOURCES]
    return subprocess.run(command, cwd=folder, capture_output=True, text=True)
