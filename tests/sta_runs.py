# ------------------------------------------------------------------------------
# sta_runs.py   OpenSTA scripts of sta/ and hand table lookups
# ------------------------------------------------------------------------------

import bisect
import os
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent


# ------------------------------------------------------------------------------
# Running a script
# ------------------------------------------------------------------------------

def run_script(name, folder, prefix, liberty, options=("-exit",), **settings):
    """sta on sta/NAME.tcl in folder, with the Liberty and each setting passed as PREFIX_NAME."""
    if shutil.which("sta") is None:
        pytest.fail("sta is not on PATH")
    environment = {key: value for key, value in os.environ.items() if not key.startswith(f"{prefix}_")}
    if liberty is not None:
        environment[f"{prefix}_LIBERTY"] = str(liberty)
    for key, value in settings.items():
        environment[f"{prefix}_{key.upper()}"] = str(value)
    folder.mkdir(exist_ok=True)
    return subprocess.run(["sta", "-no_init", "-no_splash", *options, str(ROOT / "sta" / f"{name}.tcl")],
                          cwd=folder, env=environment, stdin=subprocess.DEVNULL, stdout=subprocess.PIPE,
                          stderr=subprocess.STDOUT, text=True)


# ------------------------------------------------------------------------------
# Lookups
# ------------------------------------------------------------------------------

def interval(axis, x):
    """Interval holding x, the end intervals reaching past the axis as OpenSTA does."""
    return min(max(bisect.bisect_right(axis, x) - 1, 0), len(axis) - 2)


def lookup(clock_axis, data_axis, values, clock_slew, data_slew):
    row    = interval(clock_axis, clock_slew)
    column = interval(data_axis, data_slew)
    t = (clock_slew - clock_axis[row]) / (clock_axis[row + 1] - clock_axis[row])
    u = (data_slew - data_axis[column]) / (data_axis[column + 1] - data_axis[column])
    return ((1 - t) * (1 - u) * values[row][column]     + (1 - t) * u * values[row][column + 1]
            + t * (1 - u) * values[row + 1][column]     + t * u * values[row + 1][column + 1])


def lookup_line(axis, values, x):
    position = interval(axis, x)
    t = (x - axis[position]) / (axis[position + 1] - axis[position])
    return (1 - t) * values[position] + t * values[position + 1]
