"""Reference-row drift correction."""

import math
from typing import NamedTuple

import numpy as np

from . import calibration as cal
from .records import slice_read, to_float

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


def read_pair(reads, where):
    """Reference pair from (reference row, volts) reads, each row read once."""
    values = {}
    for reference, volts in reads:
        if reference not in REFERENCES:
            raise cal.RecordError(f"{where}: read of {reference!r}, neither ref100 nor ref1")
        if reference in values:
            raise cal.RecordError(f"{where}: {reference} read twice")
        values[reference] = to_float(volts, f"{where}, {reference}")

    # check both rows were read
    for reference in REFERENCES:
        if reference not in values:
            raise cal.RecordError(f"{where}: {reference} read missing")
    return reference_pair(values["ref100"], values["ref1"], where)


def frame_pair(frame, index):
    """Reference pair of one frame, given as (reference row, volts) reads."""
    return read_pair(frame, f"frame {index}")


def running(frames, count):
    """Reference pair now, the mean of the last COUNT frames, oldest frame first."""
    if count < 1:
        raise cal.CalibrationError(f"running reference over {count} frames, at least 1 needed")
    pairs = [frame_pair(frame, index) for index, frame in enumerate(frames)]
    if len(pairs) < count:
        raise cal.RecordError(f"{len(pairs)} frames read, the running reference needs {count}")

    v100, v1 = np.mean(pairs[-count:], axis=0)
    return reference_pair(v100, v1, f"running reference of the last {count} frames")


def array_frame(frame, index, slices):
    """Reference pair of every slice in one frame, given as (slice, reference row, volts) reads."""
    reads = {number: [] for number in range(slices)}
    for read in frame:
        number, reference, volts = slice_read(read, ("slice", "reference row", "volts"), f"frame {index}")
        if number not in reads:
            raise cal.RecordError(
                f"frame {index}, slice {number}: extra slice, the array has slices 0 to {slices - 1}"
            )
        reads[number].append((reference, volts))
    return [read_pair(reads[number], f"frame {index}, slice {number}") for number in range(slices)]


def array_running(frames, baselines, count, departure_count):
    """Reference pair now of every slice, from each frame's reads of every slice, oldest first.

    The die's common change is the mean over the slices of each read's change against its own
    slice's baseline, averaged over the last COUNT frames. Each slice adds its own departure from
    the common change, averaged over the last DEPARTURE_COUNT frames.
    """
    slices = len(baselines)
    if slices < 1:
        raise cal.CalibrationError("no slice baselines, at least 1 needed")
    if count < 1:
        raise cal.CalibrationError(f"running reference over {count} frames, at least 1 needed")
    if departure_count < 1:
        raise cal.CalibrationError(f"slice departures over {departure_count} frames, at least 1 needed")

    # check every slice's baseline and reads
    base = np.array([reference_pair(*pair, f"slice {number} baseline") for number, pair in enumerate(baselines)])
    pairs = [array_frame(frame, index, slices) for index, frame in enumerate(frames)]
    needed = max(count, departure_count)
    if len(pairs) < needed:
        raise cal.RecordError(f"{len(pairs)} frames read, the array's running reference needs {needed}")

    # take each read's change against its own slice's baseline
    changes = np.array(pairs) - base
    common = changes.mean(axis=1)

    # Average each slice's departure over many frames, because one read carries about 0.21 mV
    # of noise and a slice corrected from its own few reads draws stripes that change every few frames.
    departures = (changes - common[:, np.newaxis])[-departure_count:].mean(axis=0)

    # add the die's running change to each slice's departure
    now = base + common[-count:].mean(axis=0) + departures
    return [
        reference_pair(v100, v1, f"slice {number}, running reference of the array")
        for number, (v100, v1) in enumerate(now)
    ]


def correct(fit, base, now, i100=cal.NOMINAL_HI_A, i1=cal.NOMINAL_LO_A):
    """Each pixel's fit, moved by the reference rows' change since calibration."""
    shift100 = now.v100 - base.v100
    shift1 = now.v1 - base.v1

    b = fit.b + cal.two_point_gain(shift100, shift1, i100, i1)
    a = fit.a + shift100 - (b - fit.b) * math.log(i100)
    return cal.Fit(a, b)
