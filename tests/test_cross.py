"""Cross correction tests."""

import math

import numpy as np
import pytest

from mullion import calibration as cal
from mullion import cross
from test_calibration import DECADES_A, response, synthetic_column

# generator errors of four slices in %, other ones at 1 nA
ERRORS_100 = np.array([2.1, -1.3, 0.4, -0.9])
ERRORS_1 = np.array([-0.6, 1.7, -1.1, 0.8])

# xref offset, and gain per e-fold
XREF = (0.45, -0.020)


def relative(currents):
    """Each slice's current over the geometric mean of every slice's."""
    logs = np.log(np.asarray(currents, dtype=float))
    return np.exp(logs - logs.mean())


def generators(errors_100=ERRORS_100, errors_1=ERRORS_1):
    """Generator currents with the given errors, scaled so that their geometric mean is nominal.

    The correction takes the array's mean generator as nominal, so only then can the
    currents come back exactly.
    """
    return 1e-7 * relative(1 + errors_100 / 100), 1e-9 * relative(1 + errors_1 / 100)


def strobes_of(volts, count=cal.STROBES):
    """COUNT strobes of mean VOLTS, on a ramp of 10 uV a strobe."""
    return volts + 1e-5 * (np.arange(count) - (count - 1) / 2)


def xref_reads(i100, i1, count=cal.STROBES):
    reads = []
    for index, (hi, lo) in enumerate(zip(i100, i1)):
        reads.append((index, 1e-7, strobes_of(response(*XREF, hi), count)))
        reads.append((index, 1e-9, list(strobes_of(response(*XREF, lo), count))))
    return reads


# Known ratios

def test_true_ratios_come_back():
    i100, i1 = generators()
    currents = cross.cross_correct(xref_reads(i100, i1), 4)

    # check the test's own slices differ
    assert np.min(np.abs(i100 / 1e-7 - 1)) > 0.003
    assert np.min(np.abs(i1 / 1e-9 - 1)) > 0.005

    np.testing.assert_allclose(currents.i100, i100, rtol=1e-9)
    np.testing.assert_allclose(currents.i1, i1, rtol=1e-9)
    assert currents.gain == pytest.approx(XREF[1], rel=1e-9)


def test_known_ratio_by_hand():
    # Slice 0 of two reads 1 mV below slice 1 at 100 nA, and the mean reads move 0.1 V
    # over the two decades. Slice 0 carries 100^0.005 of the mean and slice 1 the inverse.
    reads = [(0, 1e-7, [0.6995]), (0, 1e-9, [0.8]), (1, 1e-7, [0.7005]), (1, 1e-9, [0.8])]
    currents = cross.cross_correct(reads, 2, count=1)
    assert currents.gain == pytest.approx(-0.1 / math.log(100), rel=1e-12)
    np.testing.assert_allclose(currents.i100, [1e-7 * 100**0.005, 1e-7 * 100**-0.005], rtol=1e-12)
    np.testing.assert_allclose(currents.i1, 1e-9, rtol=1e-12)
    assert currents.i100[0] == pytest.approx(1.023292992e-7, rel=1e-9)


def test_reversed_slices_give_the_reversed_answer():
    i100, i1 = generators()
    forward = cross.cross_correct(xref_reads(i100, i1), 4)
    backward = cross.cross_correct(xref_reads(i100[::-1], i1[::-1]), 4)
    np.testing.assert_allclose(backward.i100, forward.i100[::-1], rtol=1e-12)
    np.testing.assert_allclose(backward.i1, forward.i1[::-1], rtol=1e-12)

    # unequal errors in the other order, not a mirror of the first
    i100, i1 = generators(ERRORS_100[::-1], ERRORS_1[::-1])
    other = cross.cross_correct(xref_reads(i100, i1), 4)
    np.testing.assert_allclose(other.i100, i100, rtol=1e-9)
    np.testing.assert_allclose(other.i1, i1, rtol=1e-9)
    assert np.all(np.abs(other.i100 / forward.i100 - 1) > 0.005)

    # read the slices in any order
    shuffled = cross.cross_correct(xref_reads(*generators())[::-1], 4)
    np.testing.assert_allclose(shuffled.i100, forward.i100, rtol=1e-15)


def test_wrong_gain_misses_the_tolerance():
    i100, i1 = generators()
    y100, _ = cross.xref_means(xref_reads(i100, i1), 4)
    gain = cross.cross_correct(xref_reads(i100, i1), 4).gain

    for wrong in (2 * gain, gain / 2, -gain):
        ratios = np.exp((y100 - y100.mean()) / wrong)
        assert np.max(np.abs(ratios / relative(i100) - 1)) > 1e-3


def test_any_strobe_count():
    i100, i1 = generators()
    reference = cross.cross_correct(xref_reads(i100, i1), 4)
    for count in (1, 5):
        currents = cross.cross_correct(xref_reads(i100, i1, count), 4, count)
        np.testing.assert_allclose(currents.i100, reference.i100, rtol=1e-9)
        np.testing.assert_allclose(currents.i1, reference.i1, rtol=1e-9)

    # give the strobes by index
    reads = [(index, current, dict(enumerate(strobes))) for index, current, strobes in xref_reads(i100, i1)]
    np.testing.assert_allclose(cross.cross_correct(reads, 4).i1, reference.i1, rtol=1e-15)


# One slice

@pytest.mark.parametrize("error_100, error_1", [(2.1, -0.6), (-1.3, 1.7)])
def test_one_slice_is_the_identity(error_100, error_1):
    hi, lo = 1e-7 * (1 + error_100 / 100), 1e-9 * (1 + error_1 / 100)
    currents = cross.cross_correct(xref_reads([hi], [lo]), 1)
    assert currents.i100[0] == 1e-7
    assert currents.i1[0] == 1e-9

    # the gain sees the slice's own ratio of currents
    assert currents.gain == pytest.approx(XREF[1] * math.log(hi / lo) / math.log(100), rel=1e-9)


# Pixel fit

def slice_pixels(slices=4):
    """Offsets and gains shaped (slices, pixels), each slice its own column moved a little."""
    offsets, gains = synthetic_column()
    shifts = 0.002 * np.arange(slices)[:, None]
    return offsets + shifts, gains * (1 + shifts)


def slice_fits(i100, i1):
    """Pixels calibrated on each slice's generator, fitted with and without the correction."""
    offsets, gains = slice_pixels()
    v_hi = offsets + gains * np.log(i100[:, None])
    v_lo = offsets + gains * np.log(i1[:, None])
    currents = cross.cross_correct(xref_reads(i100, i1), 4)
    nominal = cross.GeneratorCurrents(np.full(4, 1e-7), np.full(4, 1e-9), currents.gain)
    return offsets, gains, cross.fit_slices(v_hi, v_lo, currents), cross.fit_slices(v_hi, v_lo, nominal)


def test_pixel_fit_with_the_generators():
    i100, i1 = generators()
    offsets, gains, fit, uncorrected = slice_fits(i100, i1)
    np.testing.assert_allclose(fit.a, offsets, rtol=1e-9)
    np.testing.assert_allclose(fit.b, gains, rtol=1e-9)

    # A pixel fitted at the nominal currents reads 1 nA at its generator's true lo
    # current, and its slope spans ln(i100 / i1) where it assumes ln 100.
    for current in DECADES_A:
        volts = response(offsets, gains, current)
        np.testing.assert_allclose(cal.invert(volts, fit.a, fit.b), current, rtol=1e-9)

        span = np.log(i100 / i1) / math.log(100)
        expected = 1e-9 * np.exp((math.log(current) - np.log(i1)) / span)
        np.testing.assert_allclose(cal.invert(volts, uncorrected.a, uncorrected.b),
                                   np.broadcast_to(expected[:, None], volts.shape), rtol=1e-9)
        assert np.max(np.abs(expected / current - 1)) > 0.005


def test_pixel_fit_is_off_by_the_error_without_correction():
    # the same error at both currents shifts every current by that error
    errors = generators(ERRORS_100, ERRORS_100)[0] / 1e-7
    i100, i1 = 1e-7 * errors, 1e-9 * errors
    assert np.min(np.abs(errors - 1)) > 0.003
    offsets, gains, fit, uncorrected = slice_fits(i100, i1)
    for current in DECADES_A:
        volts = response(offsets, gains, current)
        np.testing.assert_allclose(cal.invert(volts, fit.a, fit.b), current, rtol=1e-9)
        np.testing.assert_allclose(cal.invert(volts, uncorrected.a, uncorrected.b),
                                   np.broadcast_to(current / errors[:, None], volts.shape), rtol=1e-9)


def test_pixel_fit_bad_points_fail():
    offsets, gains = slice_pixels()
    currents = cross.cross_correct(xref_reads(*generators()), 4)
    v_hi = response(offsets, gains, 1e-7)
    v_lo = response(offsets, gains, 1e-9)

    with pytest.raises(cal.CalibrationError, match=r"expected \(4, pixels\)"):
        cross.fit_slices(v_hi[:3], v_lo[:3], currents)
    with pytest.raises(cal.CalibrationError, match=r"expected \(4, pixels\)"):
        cross.fit_slices(v_hi[0], v_lo[0], currents)
    with pytest.raises(cal.CalibrationError, match=r"expected \(4, pixels\)"):
        cross.fit_slices(v_hi, v_lo[:, :15], currents)

    # swap one pixel's points
    v_hi[2, 9], v_lo[2, 9] = v_lo[2, 9], v_hi[2, 9]
    with pytest.raises(cal.CalibrationError, match="slice 2, row 9: .* swapped"):
        cross.fit_slices(v_hi, v_lo, currents)


# Bad reads

def good_reads():
    return xref_reads(*generators())


def without(reads, index, current):
    return [read for read in reads if (read[0], read[1]) != (index, current)]


def test_missing_reads_fail():
    reads = good_reads()
    with pytest.raises(cal.RecordError, match="slice 2, 1 nA: xref read missing"):
        cross.cross_correct(without(reads, 2, 1e-9), 4)
    with pytest.raises(cal.RecordError, match="slice 0, 100 nA: xref read missing"):
        cross.cross_correct(without(reads, 0, 1e-7), 4)
    with pytest.raises(cal.RecordError, match="slice 3, 100 nA: xref read missing"):
        cross.cross_correct(reads[:6], 4)
    with pytest.raises(cal.RecordError, match="slice 0, 100 nA: xref read missing"):
        cross.cross_correct([], 4)


def test_extra_and_repeated_reads_fail():
    reads = good_reads()
    with pytest.raises(cal.RecordError, match="slice 4, 100 nA: extra slice, the array has slices 0 to 3"):
        cross.cross_correct(reads + [(4, 1e-7, reads[0][2])], 4)
    with pytest.raises(cal.RecordError, match="slice 3, 100 nA: extra slice, the array has slices 0 to 2"):
        cross.cross_correct(reads, 3)
    with pytest.raises(cal.RecordError, match="slice -1, 1 nA: extra slice"):
        cross.cross_correct(reads + [(-1, 1e-9, reads[1][2])], 4)
    with pytest.raises(cal.RecordError, match="slice 1, 1 nA: xref read twice"):
        cross.cross_correct(reads + [reads[3]], 4)


@pytest.mark.parametrize(
    "bad, words",
    [
        ((2, 3e-9, np.full(32, 0.8)), "read 5, slice 2: current 3e-09 A is neither 100 nA nor 1 nA"),
        ((2, "1n", np.full(32, 0.8)), "read 5, slice 2: current '1n' is not a number"),
        (("two", 1e-9, np.full(32, 0.8)), "read 5: slice 'two' is not a slice number"),
        ((2.0, 1e-9, np.full(32, 0.8)), "read 5: slice 2.0 is not a slice number"),
        ((2, 1e-9), r"read 5: expected \(slice, current, strobes\)"),
        (None, r"read 5: expected \(slice, current, strobes\)"),
    ],
)
def test_garbled_read_fails(bad, words):
    reads = without(good_reads(), 2, 1e-9)
    with pytest.raises(cal.RecordError, match=words):
        cross.cross_correct(reads[:5] + [bad] + reads[5:], 4)


@pytest.mark.parametrize(
    "strobes, words",
    [
        (np.r_[np.full(31, 0.8), np.nan], "row xref, point 1 nA of slice 1: non-finite strobe value"),
        (np.r_[np.full(31, 0.8), np.inf], "row xref, point 1 nA of slice 1: non-finite strobe value"),
        (np.full(31, 0.8), "row xref, point 1 nA of slice 1: missing strobe 31"),
        (np.full(33, 0.8), "row xref, point 1 nA of slice 1: extra strobe 32"),
        (["0.8x"] * 32, "row xref, point 1 nA of slice 1: strobes are not a list of numbers"),
        (0.8, "row xref, point 1 nA of slice 1: strobes are not a list of numbers"),
    ],
)
def test_garbled_strobes_fail(strobes, words):
    reads = without(good_reads(), 1, 1e-9) + [(1, 1e-9, strobes)]
    with pytest.raises(cal.RecordError, match=words):
        cross.cross_correct(reads, 4)


def test_strobe_count_is_the_callers():
    with pytest.raises(cal.RecordError, match="point 100 nA of slice 0: extra strobe 1"):
        cross.cross_correct(good_reads(), 4, count=1)
    with pytest.raises(cal.CalibrationError, match="0 strobes a read, at least 1 needed"):
        cross.cross_correct(good_reads(), 4, count=0)
    with pytest.raises(cal.CalibrationError, match="0 slices, at least 1 needed"):
        cross.cross_correct(good_reads(), 0)


# Swapped currents

def swapped(reads, slices):
    return [(index, 1e-9 if current == 1e-7 else 1e-7, strobes) if index in slices else (index, current, strobes)
            for index, current, strobes in reads]


def test_swapped_currents_fail():
    reads = good_reads()
    with pytest.raises(cal.CalibrationError, match="slice 0: .* wrong order, generator currents swapped"):
        cross.cross_correct(swapped(reads, range(4)), 4)

    # one slice of four would only halve the mean gain
    with pytest.raises(cal.CalibrationError, match="slice 2: .* swapped"):
        cross.cross_correct(swapped(reads, [2]), 4)
    with pytest.raises(cal.CalibrationError, match="slice 0: .* swapped"):
        cross.cross_correct(swapped(reads[:2], [0]), 1)


def test_stuck_read_fails():
    reads = without(good_reads(), 3, 1e-7)
    stuck = next(strobes for index, current, strobes in reads if (index, current) == (3, 1e-9))
    with pytest.raises(cal.CalibrationError, match="slice 3: .* a read stuck"):
        cross.cross_correct(reads + [(3, 1e-7, stuck)], 4)


def test_bad_means_fail():
    with pytest.raises(cal.CalibrationError, match="one a slice needed"):
        cross.generator_currents([0.7, 0.7], [0.8])
    with pytest.raises(cal.CalibrationError, match="one a slice needed"):
        cross.generator_currents([], [])
    with pytest.raises(cal.CalibrationError, match="non-finite"):
        cross.generator_currents([0.7, np.nan], [0.8, 0.8])
