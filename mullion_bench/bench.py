"""Bench inputs and figures."""

import os
import sys
from pathlib import Path

from mullion.calibration import CalibrationError, RecordError
from mullion.records import CURRENT_TOLERANCE, to_float

POINTS_A = {
    "10p": 1e-11,
    "100p": 1e-10,
    "316p": 3.16227766e-10,
    "1n": 1e-9,
    "3.16n": 3.16227766e-9,
    "10n": 1e-8,
    "31.6n": 3.16227766e-8,
    "100n": 1e-7,
    "316n": 3.16227766e-7,
    "1u": 1e-6,
}


def input_path(name, argv):
    """The file named on the command line, else NAME in $SIGNOFF_DIR."""
    if len(argv) > 1:
        return Path(argv[1])
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise RecordError(f"no input: give a path or set SIGNOFF_DIR to the folder holding {name}")
    return Path(folder) / name


def to_point(word, where):
    """Name of the nominal decade or half decade that a current in amperes sits on."""
    current = to_float(word, where)
    for name, nominal in POINTS_A.items():
        if abs(current / nominal - 1.0) <= CURRENT_TOLERANCE:
            return name, current
    raise RecordError(f"{where}: current {word} is not a nominal sweep point")


def print_figures(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.9g}")


def run(script, main):
    """Run MAIN with the command line; a bad input ends with a message and exit 1."""
    try:
        main(sys.argv)
    except CalibrationError as error:
        print(f"{script}: error: {error}", file=sys.stderr)
        sys.exit(1)
