"""Reference-row drift correction tests."""

import math

import numpy as np
import pytest

from mullion import calibration as cal
from mullion import drift
from test_calibration import response, synthetic_column

DECADES_A = np.array([1e-10, 1e-9, 1e-8, 1e-7, 1e-6])
REFERENCE = (0.30, -0.0195)

# Output shifts at 100 nA and 1 nA of a 20 K and 100 mV move, in both orders
SHIFTS = [(0.101, 0.094), (0.094, 0.101)]


def common_shift(current, shift100, shift1):
    """Output change of the move at CURRENT, a line in ln I through both shifts."""
    return shift1 + (shift100 - shift1) * math.log(current / 1e-9) / math.log(100)


def references(shift100=0.0, shift1=0.0):
    return drift.Reference(response(*REFERENCE, 1e-7) + shift100, response(*REFERENCE, 1e-9) + shift1)


def calibrated_column():
    offsets, gains = synthetic_column()
    fit = cal.fit_pixels(response(offsets, gains, 1e-7), response(offsets, gains, 1e-9))
    return offsets, gains, fit


def frames_of(pairs):
    return [[("ref100", v100), ("ref1", v1)] for v100, v1 in pairs]


# Correction of a common move

@pytest.mark.parametrize("shifts", SHIFTS)
def test_common_move_is_removed(shifts):
    offsets, gains, fit = calibrated_column()
    moved_fit = drift.correct(fit, references(), references(*shifts))

    for current in DECADES_A:
        volts = response(offsets, gains, current) + common_shift(current, *shifts)
        np.testing.assert_allclose(cal.invert(volts, moved_fit.a, moved_fit.b), current, rtol=1e-9)

        # check the fit alone is off by the move over each pixel's gain
        uncorrected = cal.invert(volts, fit.a, fit.b)
        expected = current * np.exp(common_shift(current, *shifts) / gains)
        np.testing.assert_allclose(uncorrected, expected, rtol=1e-9)
        assert np.all(np.abs(uncorrected / current - 1) > 0.9)


@pytest.mark.parametrize("shifts", SHIFTS)
def test_calibration_points_move_by_the_reference_shifts(shifts):
    _, _, fit = calibrated_column()
    shift100, shift1 = shifts
    moved_fit = drift.correct(fit, references(), references(*shifts))

    np.testing.assert_allclose(response(moved_fit.a, moved_fit.b, 1e-7), response(fit.a, fit.b, 1e-7) + shift100, rtol=1e-12)
    np.testing.assert_allclose(response(moved_fit.a, moved_fit.b, 1e-9), response(fit.a, fit.b, 1e-9) + shift1, rtol=1e-12)

    # The gain moves by 7 mV over two decades, up when the 100 nA shift is the larger.
    gain_change = (shift100 - shift1) / math.log(100)
    assert abs(gain_change) == pytest.approx(0.007 / 4.605170186, rel=1e-9)
    np.testing.assert_allclose(moved_fit.b - fit.b, gain_change, rtol=1e-9)


@pytest.mark.parametrize("shifts", SHIFTS)
def test_move_applied_backwards_or_twice_is_wrong(shifts):
    offsets, gains, fit = calibrated_column()
    base, now = references(), references(*shifts)
    backwards = drift.correct(fit, now, base)
    twice = drift.correct(drift.correct(fit, base, now), base, now)

    for current in (1e-10, 1e-6):
        volts = response(offsets, gains, current) + common_shift(current, *shifts)
        for wrong in (backwards, twice):
            assert np.all(np.abs(cal.invert(volts, wrong.a, wrong.b) / current - 1) > 0.05)


def test_no_move_leaves_the_fit():
    _, _, fit = calibrated_column()
    same = drift.correct(fit, references(), references())
    np.testing.assert_allclose(same.a, fit.a, rtol=1e-15)
    np.testing.assert_allclose(same.b, fit.b, rtol=1e-15)


# Reference baseline

def test_baseline_is_the_strobe_mean():
    v100, v1 = references()
    scatter = 2e-4 * (-1.0) ** np.arange(32)
    ramp = 1e-5 * (np.arange(32) - 15.5)
    base = drift.baseline(v100 + scatter, dict(enumerate(v1 + ramp)))
    assert base.v100 == pytest.approx(v100, rel=1e-12)
    assert base.v1 == pytest.approx(v1, rel=1e-12)


def test_baseline_bad_strobes_fail():
    v100, v1 = references()
    strobes = dict(enumerate(np.full(32, v100)))
    del strobes[5]
    with pytest.raises(cal.RecordError, match="row ref100, point 100 nA: missing strobe 5"):
        drift.baseline(strobes, np.full(32, v1))
    with pytest.raises(cal.RecordError, match="row ref1, point 1 nA: extra strobe 32"):
        drift.baseline(np.full(32, v100), np.full(33, v1))
    with pytest.raises(cal.RecordError, match="row ref1, point 1 nA: missing strobe 31"):
        drift.baseline(np.full(32, v100), np.full(31, v1))
    finite = np.full(32, v1)
    finite[9] = float("nan")
    with pytest.raises(cal.RecordError, match="row ref1, point 1 nA: non-finite"):
        drift.baseline(np.full(32, v100), finite)


def test_swapped_baseline_fails():
    v100, v1 = references()
    with pytest.raises(cal.CalibrationError, match="reference baseline: .* swapped"):
        drift.baseline(np.full(32, v1), np.full(32, v100))
    with pytest.raises(cal.CalibrationError, match="swapped"):
        drift.baseline(np.full(32, v1), np.full(32, v1))


# Running reference

def test_running_reference_is_the_mean_of_the_last_frames():
    frames = frames_of((0.614 + 0.001 * k**2, 0.704 + 0.002 * k) for k in range(10))

    # average frames 6 to 9
    now = drift.running(frames, 4)
    assert now.v100 == pytest.approx(0.614 + 0.001 * (36 + 49 + 64 + 81) / 4, rel=1e-12)
    assert now.v1 == pytest.approx(0.704 + 0.002 * 7.5, rel=1e-12)

    last = drift.running(frames, 1)
    assert last == pytest.approx((0.614 + 0.081, 0.704 + 0.018), rel=1e-12)
    every = drift.running(frames, 10)
    assert every == pytest.approx((0.614 + 0.0285, 0.704 + 0.009), rel=1e-12)

    # read the rows in the other order within each frame
    reversed_reads = [frame[::-1] for frame in frames]
    assert drift.running(reversed_reads, 4) == pytest.approx(now, rel=1e-15)


@pytest.mark.parametrize("shifts", SHIFTS)
def test_running_reference_corrects_a_noisy_move(shifts):
    offsets, gains, fit = calibrated_column()
    moved = references(*shifts)
    noise = 5e-4 * (-1.0) ** np.arange(12)
    frames = frames_of(zip(moved.v100 + noise, moved.v1 - noise))
    moved_fit = drift.correct(fit, references(), drift.running(frames, 8))

    for current in DECADES_A:
        volts = response(offsets, gains, current) + common_shift(current, *shifts)
        np.testing.assert_allclose(cal.invert(volts, moved_fit.a, moved_fit.b), current, rtol=1e-9)


def test_running_reference_bad_reads_fail():
    v100, v1 = references()
    frames = frames_of([(v100, v1)] * 5)

    with pytest.raises(cal.RecordError, match="5 frames read, the running reference needs 6"):
        drift.running(frames, 6)
    with pytest.raises(cal.CalibrationError, match="at least 1"):
        drift.running(frames, 0)

    cases = [
        ([("ref100", v100)], "frame 0: ref1 read missing"),
        ([("ref1", v1)], "frame 0: ref100 read missing"),
        ([("ref100", v100), ("ref1", v1), ("ref100", v100)], "frame 0: ref100 read twice"),
        ([("ref100", v100), ("ref1", v1), ("ref10", v1)], "frame 0: read of 'ref10', neither ref100 nor ref1"),
        ([("ref100", v100), ("ref1", "0.7x")], "frame 0, ref1: '0.7x' is not a number"),
        ([("ref100", float("nan")), ("ref1", v1)], "frame 0, ref100: non-finite"),
    ]
    for bad, words in cases:
        with pytest.raises(cal.RecordError, match=words):
            drift.running([bad] + frames, 2)


def test_swapped_running_reference_fails():
    v100, v1 = references()
    frames = frames_of([(v100, v1)] * 5)
    frames[3] = [("ref100", v1), ("ref1", v100)]
    with pytest.raises(cal.CalibrationError, match="frame 3: .* swapped"):
        drift.running(frames, 2)
    with pytest.raises(cal.CalibrationError, match="frame 0: .* swapped"):
        drift.running(frames_of([(v1, v100)] * 3), 3)
