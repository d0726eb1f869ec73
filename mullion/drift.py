"""Reference-row drift correction."""

import math
from typing import NamedTuple

import numpy as np

from . import calibration as cal
from .records import to_float

REFERENCES = ("ref100", "ref1")


class Reference(NamedTuple):
    v100: float
    v1: float


def reference_pair(v100, v1, where="reference pair"):
    """The two reference rows' outputs, refused if the pair is swapped."""
    if not cal.two_point_gain(v100, v1) * cal.RESPONSE_SIGN > 0:
        raise cal.CalibrationError(
            f"{where}: 100 nA reference at {v100:.6g} V and 1 nA reference at {v1:.6g} V "
            f"are in the wrong order, reference rows swapped or a row stuck"
        )
    return Reference(float(v100), float(v1))


def baseline(strobes100, strobes1):
    """Reference pair right after calibration, each row the mean of its strobes."""
    v100 = cal.average_strobes(strobes100, "ref100", "100 nA")
    v1 = cal.average_strobes(strobes1, "ref1", "1 nA")
    return reference_pair(v100, v1, "reference baseline")


def frame_pair(frame, index):
    """Reference pair of one frame, given as (reference row, volts) reads."""
    where = f"frame {index}"
    reads = {}
    for reference, volts in frame:
        if reference not in REFERENCES:
            raise cal.RecordError(f"{where}: read of {reference!r}, neither ref100 nor ref1")
        if reference in reads:
            raise cal.RecordError(f"{where}: {reference} read twice")
        reads[reference] = to_float(volts, f"{where}, {reference}")

    # check both rows were read
    for reference in REFERENCES:
        if reference not in reads:
            raise cal.RecordError(f"{where}: {reference} read missing")
    return reference_pair(reads["ref100"], reads["ref1"], where)


def running(frames, count):
    """Reference pair now, the mean of the last COUNT frames, oldest frame first."""
    if count < 1:
        raise cal.CalibrationError(f"running reference over {count} frames, at least 1 needed")
    pairs = [frame_pair(frame, index) for index, frame in enumerate(frames)]
    if len(pairs) < count:
        raise cal.RecordError(f"{len(pairs)} frames read, the running reference needs {count}")

    v100, v1 = np.mean(pairs[-count:], axis=0)
    return reference_pair(v100, v1, f"running reference of the last {count} frames")


def correct(fit, base, now, i100=cal.NOMINAL_HI_A, i1=cal.NOMINAL_LO_A):
    """Each pixel's fit, moved by the reference rows' change since calibration."""
    shift100 = now.v100 - base.v100
    shift1 = now.v1 - base.v1

    b = fit.b + cal.two_point_gain(shift100, shift1, i100, i1)
    a = fit.a + shift100 - (b - fit.b) * math.log(i100)
    return cal.Fit(a, b)
