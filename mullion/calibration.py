"""Two-current pixel calibration."""

import math
from typing import NamedTuple

import numpy as np

NOMINAL_HI_A = 100e-9
NOMINAL_LO_A = 1e-9
STROBES = 32
DRIFT_WINDOW = 8

# The column output falls as photocurrent rises, because the pixel node sits a
# load gate-source voltage below vdd and the readout does not invert. Every good
# pixel therefore has b < 0, and a fit with b >= 0 means swapped currents.
RESPONSE_SIGN = -1


class CalibrationError(ValueError):
    """Calibration data that cannot be used."""


class RecordError(CalibrationError):
    """A missing, extra or garbled input record."""


class Fit(NamedTuple):
    a: np.ndarray
    b: np.ndarray


class StrobeStats(NamedTuple):
    count: int
    mean_v: float
    drift_mv: float
    scatter_mv: float


def _finite(values, what):
    values = np.asarray(values, dtype=float)
    if values.size == 0:
        raise CalibrationError(f"{what}: no values")
    if not np.all(np.isfinite(values)):
        raise CalibrationError(f"{what}: non-finite value")
    return values


def average_strobes(strobes, row, point, count=STROBES):
    """Mean of one calibration point's strobes, given by strobe index."""
    where = f"row {row}, point {point}"
    if not isinstance(strobes, dict):
        strobes = dict(enumerate(strobes))

    # check the strobe numbers
    missing = sorted(set(range(count)) - set(strobes))
    extra = sorted(set(strobes) - set(range(count)))
    if missing:
        raise RecordError(f"{where}: missing strobe {missing[0]} ({len(strobes)} of {count})")
    if extra:
        raise RecordError(f"{where}: extra strobe {extra[0]} ({len(strobes)} of {count})")

    values = np.array([strobes[index] for index in range(count)], dtype=float)
    if not np.all(np.isfinite(values)):
        raise RecordError(f"{where}: non-finite strobe value")
    return float(values.mean())


def two_point_gain(v_hi, v_lo, i_hi=NOMINAL_HI_A, i_lo=NOMINAL_LO_A):
    """Slope b of V against ln I through two points, without a sign check."""
    return (np.asarray(v_hi, dtype=float) - np.asarray(v_lo, dtype=float)) / math.log(i_hi / i_lo)


def fit_pixels(v_hi, v_lo, rows=None, i_hi=NOMINAL_HI_A, i_lo=NOMINAL_LO_A, sign=RESPONSE_SIGN):
    """Offset a and gain b of each pixel from its averaged hi and lo points."""
    v_hi = _finite(v_hi, "calibration point hi")
    v_lo = _finite(v_lo, "calibration point lo")
    if v_hi.shape != v_lo.shape:
        raise CalibrationError(f"{v_hi.size} hi points against {v_lo.size} lo points")
    if rows is None:
        rows = range(v_hi.size)
    rows = list(np.atleast_1d(rows))

    b = two_point_gain(v_hi, v_lo, i_hi, i_lo)
    a = v_lo - b * math.log(i_lo)

    # refuse a slope of the wrong sign
    wrong = [row for row, gain in zip(rows, np.atleast_1d(b)) if not gain * sign > 0]
    if wrong:
        raise CalibrationError(
            f"row {wrong[0]}: slope of the wrong sign or zero "
            f"({len(wrong)} of {len(rows)} rows), calibration currents swapped or a point stuck"
        )
    return Fit(a, b)


def invert(volts, a, b):
    """Current that the fit V = a + b ln I gives for each readout."""
    return np.exp((np.asarray(volts, dtype=float) - a) / b)


def cal_error_pct(i_calibrated, i_injected):
    return 100.0 * (np.asarray(i_calibrated, dtype=float) / np.asarray(i_injected, dtype=float) - 1.0)


def fpn_pct(i_calibrated, axis=0):
    """Spread of ln I over the pixels (axis), in % of the current."""
    currents = _finite(i_calibrated, "calibrated currents")
    if currents.shape[axis] < 2:
        raise CalibrationError("FPN needs at least two pixels")
    if np.any(currents <= 0):
        raise CalibrationError("calibrated currents: zero or negative value")
    return 100.0 * np.std(np.log(currents), axis=axis, ddof=1)


def raw_fpn_pct(volts, b, axis=0):
    """Spread of the uncalibrated output over the pixels, in % of the current."""
    volts = _finite(volts, "pixel outputs")
    b = _finite(b, "pixel gains")
    if volts.shape[axis] < 2:
        raise CalibrationError("FPN needs at least two pixels")
    return 100.0 * np.std(volts, axis=axis, ddof=1) / abs(b.mean())


def slope_mv_dec(b, sign=RESPONSE_SIGN):
    """Gain b in mV per decade, positive in the design's own direction."""
    return 1000.0 * sign * np.asarray(b, dtype=float) * math.log(10.0)


def fitted_slope_mv_dec(currents, volts, sign=RESPONSE_SIGN):
    """Least-squares slope of V against ln I, in mV per decade."""
    log_current = np.log(_finite(currents, "currents"))
    volts = _finite(volts, "pixel outputs")
    if log_current.size < 2 or log_current.shape != volts.shape:
        raise CalibrationError("slope fit needs at least two points, one voltage each")
    gain = np.polyfit(log_current, volts, 1)[0]
    return float(slope_mv_dec(gain, sign))


def worst(values):
    """Largest magnitude, whatever the order of the values."""
    return float(np.max(np.abs(_finite(values, "figures"))))


def least(values):
    return float(np.min(_finite(values, "figures")))


def worst_fpn_pct(i_calibrated):
    """Worst FPN over every decade and draw, pixels on the first axis."""
    return worst(fpn_pct(i_calibrated, axis=0))


def strobe_stats(strobes, window=DRIFT_WINDOW):
    """Mean, drift (last window against first) and scatter of a point's strobes."""
    values = _finite(strobes, "strobes")
    if values.size < 2:
        raise CalibrationError(f"strobe statistics need at least two strobes, got {values.size}")
    drift = abs(values[-window:].mean() - values[:window].mean())
    return StrobeStats(
        count=int(values.size),
        mean_v=float(values.mean()),
        drift_mv=1000.0 * float(drift),
        scatter_mv=1000.0 * float(np.std(values, ddof=1)),
    )
