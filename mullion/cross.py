"""Cross correction of the slices' generators."""

from typing import NamedTuple

import numpy as np

from . import calibration as cal
from .records import CURRENT_TOLERANCE, slice_read

CURRENT_NAMES = {cal.NOMINAL_HI_A: "100 nA", cal.NOMINAL_LO_A: "1 nA"}


class GeneratorCurrents(NamedTuple):
    i100: np.ndarray
    i1: np.ndarray
    gain: float


def nominal_current(current, where):
    """The calibration current, 100 nA or 1 nA, that CURRENT in amperes stands for."""
    try:
        value = float(current)
    except (TypeError, ValueError):
        raise cal.RecordError(f"{where}: current {current!r} is not a number") from None
    for nominal in CURRENT_NAMES:
        if abs(value / nominal - 1.0) <= CURRENT_TOLERANCE:
            return nominal
    raise cal.RecordError(f"{where}: current {current!r} A is neither 100 nA nor 1 nA")


def _xref_mean(strobes, index, current, count):
    point = f"{CURRENT_NAMES[current]} of slice {index}"
    try:
        return cal.average_strobes(strobes, "xref", point, count)
    except cal.CalibrationError:
        raise
    except (TypeError, ValueError):
        raise cal.RecordError(f"row xref, point {point}: strobes are not a list of numbers") from None


def xref_means(reads, slices, count=cal.STROBES):
    """Mean xref output of every slice at 100 nA and at 1 nA, from (slice, current, strobes) reads."""
    if slices < 1:
        raise cal.CalibrationError(f"{slices} slices, at least 1 needed")
    if count < 1:
        raise cal.CalibrationError(f"{count} strobes a read, at least 1 needed")

    means = {}
    for number, read in enumerate(reads):
        index, current, strobes = slice_read(read, ("slice", "current", "strobes"), f"read {number}")
        current = nominal_current(current, f"read {number}, slice {index}")

        where = f"slice {index}, {CURRENT_NAMES[current]}"
        if not 0 <= index < slices:
            raise cal.RecordError(f"{where}: extra slice, the array has slices 0 to {slices - 1}")
        if (index, current) in means:
            raise cal.RecordError(f"{where}: xref read twice")
        means[(index, current)] = _xref_mean(strobes, index, current, count)

    # check every slice at both currents
    for index in range(slices):
        for current, label in CURRENT_NAMES.items():
            if (index, current) not in means:
                raise cal.RecordError(f"slice {index}, {label}: xref read missing")

    y100 = np.array([means[(index, cal.NOMINAL_HI_A)] for index in range(slices)])
    y1 = np.array([means[(index, cal.NOMINAL_LO_A)] for index in range(slices)])
    return y100, y1


def generator_currents(y100, y1):
    """Each slice's generator currents against the array's mean, from xref's mean outputs.

    The array's mean generator is taken as exactly 100 nA and 1 nA. A common error
    of their ratio scales the xref gain, and with it every slice's deviation.
    """
    y100 = np.asarray(y100, dtype=float)
    y1 = np.asarray(y1, dtype=float)
    if y100.ndim != 1 or y100.size == 0 or y100.shape != y1.shape:
        raise cal.CalibrationError(
            f"xref means shaped {y100.shape} at 100 nA and {y1.shape} at 1 nA, one a slice needed at each"
        )
    if not (np.all(np.isfinite(y100)) and np.all(np.isfinite(y1))):
        raise cal.CalibrationError("xref means: non-finite value")

    # Check every slice, not only the mean gain, because one swapped slice of
    # four would only halve the gain and pass.
    gains = cal.two_point_gain(y100, y1)
    wrong = np.flatnonzero(~(gains * cal.RESPONSE_SIGN > 0))
    if wrong.size:
        index = int(wrong[0])
        raise cal.CalibrationError(
            f"slice {index}: xref at {y100[index]:.6g} V with 100 nA and {y1[index]:.6g} V with 1 nA "
            f"are in the wrong order, generator currents swapped or a read stuck"
        )

    gain = float(cal.two_point_gain(y100.mean(), y1.mean()))
    i100 = cal.NOMINAL_HI_A * np.exp((y100 - y100.mean()) / gain)
    i1 = cal.NOMINAL_LO_A * np.exp((y1 - y1.mean()) / gain)
    return GeneratorCurrents(i100, i1, gain)


def cross_correct(reads, slices, count=cal.STROBES):
    """Generator currents of SLICES slices from their xref reads, each read COUNT strobes."""
    return generator_currents(*xref_means(reads, slices, count))


def fit_slices(v_hi, v_lo, currents):
    """Offset a and gain b of every pixel, points shaped (slices, pixels), each slice
    fitted with its own generator currents."""
    v_hi = np.asarray(v_hi, dtype=float)
    v_lo = np.asarray(v_lo, dtype=float)
    slices = len(currents.i100)
    if v_hi.ndim != 2 or v_hi.shape != v_lo.shape or v_hi.shape[0] != slices:
        raise cal.CalibrationError(
            f"pixel points shaped {v_hi.shape} at 100 nA and {v_lo.shape} at 1 nA, "
            f"expected ({slices}, pixels) at both"
        )

    fits = []
    for index in range(slices):
        try:
            fits.append(cal.fit_pixels(v_hi[index], v_lo[index], i_hi=currents.i100[index], i_lo=currents.i1[index]))
        except cal.CalibrationError as error:
            raise type(error)(f"slice {index}, {error}") from None
    return cal.Fit(np.array([fit.a for fit in fits]), np.array([fit.b for fit in fits]))
