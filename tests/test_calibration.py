"""Calibration library tests."""

import math

import numpy as np
import pytest

import mullion as cal

DECADES_A = np.array([1e-10, 1e-9, 1e-8, 1e-7, 1e-6])


def synthetic_column(pixels=16):
    rows = np.arange(pixels)
    offsets = 0.30 + 0.004 * (rows - 7.5) * (-1) ** rows
    gains = -0.0195 * (1.0 + 0.01 * (rows - 7.5))
    return offsets, gains


def response(offsets, gains, current):
    return offsets + gains * math.log(current)


# Exact recovery

def test_fit_recovers_offsets_and_gains():
    offsets, gains = synthetic_column()
    fit = cal.fit_pixels(response(offsets, gains, 1e-7), response(offsets, gains, 1e-9))
    np.testing.assert_allclose(fit.a, offsets, rtol=1e-9)
    np.testing.assert_allclose(fit.b, gains, rtol=1e-9)


def test_calibrated_column_is_flat():
    offsets, gains = synthetic_column()
    fit = cal.fit_pixels(response(offsets, gains, 1e-7), response(offsets, gains, 1e-9))
    for current in DECADES_A:
        calibrated = cal.invert(response(offsets, gains, current), fit.a, fit.b)
        np.testing.assert_allclose(calibrated, current, rtol=1e-9)
        assert cal.fpn_pct(calibrated) < 1e-7
        assert cal.worst(cal.cal_error_pct(calibrated, current)) < 1e-7


# Known answers

def test_slope_known_answer():
    assert cal.slope_mv_dec(-0.02) == pytest.approx(20.0 * math.log(10.0), rel=1e-12)
    assert cal.slope_mv_dec(-0.02) == pytest.approx(46.0517, rel=1e-5)

    volts = 0.3 - 0.02 * np.log(DECADES_A)
    assert cal.fitted_slope_mv_dec(DECADES_A, volts) == pytest.approx(46.0517, rel=1e-5)
    gain = cal.two_point_gain(volts[3], volts[1])
    assert cal.slope_mv_dec(gain) == pytest.approx(46.0517, rel=1e-5)


def test_fitted_slope_averages_curvature():
    # Bend the ends up and the middle down by the same amount, so the
    # least-squares slope stays that of the straight line.
    bend = np.array([1.0, -0.5, -1.0, -0.5, 1.0]) * 1e-3
    volts = 0.3 - 0.02 * np.log(DECADES_A) + bend
    assert cal.fitted_slope_mv_dec(DECADES_A, volts) == pytest.approx(46.0517, rel=1e-5)


def test_error_known_answer():
    assert cal.cal_error_pct(1.05e-9, 1e-9) == pytest.approx(5.0, rel=1e-9)
    assert cal.cal_error_pct(0.95e-9, 1e-9) == pytest.approx(-5.0, rel=1e-9)


def test_fpn_known_answer():
    # Alternate +1 % and -1 % in ln I over sixteen pixels.
    log_error = 0.01 * (-1.0) ** np.arange(16)
    currents = 1e-9 * np.exp(log_error)
    assert cal.fpn_pct(currents) == pytest.approx(math.sqrt(16 / 15), rel=1e-9)


def test_raw_fpn_known_answer():
    volts = 0.7 + 0.001 * (-1.0) ** np.arange(16)
    gains = np.full(16, -0.02)
    assert cal.raw_fpn_pct(volts, gains) == pytest.approx(5.0 * math.sqrt(16 / 15), rel=1e-9)


def test_inverse_of_known_pixel():
    assert cal.invert(0.3 - 0.02 * math.log(2e-9), 0.3, -0.02) == pytest.approx(2e-9, rel=1e-12)


# Worst of unequal pixels

def test_worst_is_the_largest_magnitude_in_any_order():
    values = [1.5, -3.25, 2.0, 0.1]
    assert cal.worst(values) == 3.25
    assert cal.worst(values[::-1]) == 3.25


def test_least_in_any_order():
    slopes = [45.0, 41.5, 50.0]
    assert cal.least(slopes) == 41.5
    assert cal.least(slopes[::-1]) == 41.5


def test_worst_fpn_in_any_order():
    rng = np.random.default_rng(7)
    currents = 1e-9 * np.exp(rng.normal(0.0, 0.02, (16, 5, 30)))
    reference = cal.worst_fpn_pct(currents)
    assert reference == pytest.approx(cal.fpn_pct(currents).max(), rel=1e-12)
    assert cal.worst_fpn_pct(currents[::-1, ::-1, ::-1]) == pytest.approx(reference, rel=1e-12)
    assert cal.worst_fpn_pct(currents[rng.permutation(16)]) == pytest.approx(reference, rel=1e-12)


def test_worst_refuses_empty_or_non_finite():
    with pytest.raises(cal.CalibrationError):
        cal.worst([])
    with pytest.raises(cal.CalibrationError):
        cal.worst([1.0, float("nan")])


# Swapped currents

def test_swapped_currents_are_caught():
    offsets, gains = synthetic_column()
    v_hi = response(offsets, gains, 1e-7)
    v_lo = response(offsets, gains, 1e-9)
    with pytest.raises(cal.CalibrationError, match="swapped"):
        cal.fit_pixels(v_hi, v_lo, i_hi=1e-9, i_lo=1e-7)
    with pytest.raises(cal.CalibrationError, match="row 0"):
        cal.fit_pixels(v_lo, v_hi)


def test_one_flat_pixel_is_named():
    offsets, gains = synthetic_column()
    v_hi = response(offsets, gains, 1e-7)
    v_lo = response(offsets, gains, 1e-9)
    v_hi[9] = v_lo[9]
    with pytest.raises(cal.CalibrationError, match="row 9"):
        cal.fit_pixels(v_hi, v_lo)


# Strobe averaging

def test_average_of_full_point():
    strobes = 0.8 + 1e-4 * (-1.0) ** np.arange(32)
    assert cal.average_strobes(strobes, 3, "lo") == pytest.approx(0.8, rel=1e-12)
    assert cal.average_strobes(dict(enumerate(strobes)), 3, "lo") == pytest.approx(0.8, rel=1e-12)


def test_missing_strobe_fails():
    strobes = dict(enumerate(np.full(32, 0.8)))
    del strobes[17]
    with pytest.raises(cal.RecordError, match="row 3, point lo: missing strobe 17"):
        cal.average_strobes(strobes, 3, "lo")
    with pytest.raises(cal.RecordError, match="row 3, point hi"):
        cal.average_strobes(np.full(31, 0.8), 3, "hi")


def test_extra_strobe_fails():
    with pytest.raises(cal.RecordError, match="row 5, point hi: extra strobe 32"):
        cal.average_strobes(np.full(33, 0.8), 5, "hi")


def test_non_finite_strobe_fails():
    strobes = np.full(32, 0.8)
    strobes[4] = float("nan")
    with pytest.raises(cal.RecordError, match="row 2, point hi: non-finite"):
        cal.average_strobes(strobes, 2, "hi")


# Strobe statistics

def test_drift_and_scatter_of_a_ramp():
    step = 10e-6
    stats = cal.strobe_stats(1.0 + step * np.arange(32))
    assert stats.count == 32
    assert stats.mean_v == pytest.approx(1.0 + 15.5 * step, rel=1e-12)
    assert stats.drift_mv == pytest.approx(24 * step * 1000, rel=1e-9)
    assert stats.scatter_mv == pytest.approx(step * 1000 * math.sqrt(32 * 33 / 12), rel=1e-9)


def test_drift_of_a_falling_step_is_positive():
    strobes = np.r_[np.full(16, 1.0003), np.full(16, 1.0)]
    stats = cal.strobe_stats(strobes)
    assert stats.drift_mv == pytest.approx(0.3, rel=1e-9)
    assert stats.scatter_mv == pytest.approx(0.15 * math.sqrt(32 / 31), rel=1e-9)


def test_alternating_strobes_have_no_drift():
    stats = cal.strobe_stats(1.09 + 1e-4 * (-1.0) ** np.arange(32))
    assert stats.drift_mv < 1e-9
    assert stats.scatter_mv == pytest.approx(0.1 * math.sqrt(32 / 31), rel=1e-9)


def test_strobe_stats_need_two_strobes():
    with pytest.raises(cal.CalibrationError):
        cal.strobe_stats([1.0])
