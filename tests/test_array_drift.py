"""Array drift tracking tests."""

import math
import re

import numpy as np
import pytest

from mullion import calibration as cal
from mullion import drift
from test_calibration import response, synthetic_column

SLICES = 4
FRAMES_AVERAGED = 4
DEPARTURE_FRAMES = 400
READ_NOISE_V = 0.21e-3
REFERENCE = (0.30, -0.0195)

# Each slice's reference rows against the first slice's at calibration
BASELINE_OFFSETS_V = np.array([[0.0, 0.0], [0.0042, 0.0031], [-0.0027, -0.0035], [0.0013, 0.0006]])

# Each slice's own move of its 100 nA and 1 nA reference rows, taken in both orders
SLICE_MOVES_V = np.array([[0.6e-3, 0.2e-3], [-0.4e-3, 0.1e-3], [0.0, -0.7e-3], [1.1e-3, 0.5e-3]])
ORDERS = [(0, 1), (1, 0)]

# Common move of the die at the last frame, 100 nA row then 1 nA row, in both orders
SHIFTS = [(0.003, 0.002), (0.002, 0.003)]


def baselines(slices=SLICES):
    v100 = response(*REFERENCE, 1e-7)
    v1 = response(*REFERENCE, 1e-9)
    return [drift.Reference(v100 + offset100, v1 + offset1) for offset100, offset1 in BASELINE_OFFSETS_V[:slices]]


def calibrated_fit():
    offsets, gains = synthetic_column()
    return cal.fit_pixels(response(offsets, gains, 1e-7), response(offsets, gains, 1e-9))


def common_move(frames, shifts):
    """Change of both reference rows in every frame, a ramp from none to SHIFTS."""
    return np.outer(np.arange(frames) / (frames - 1), shifts)


def array_frames(base, changes):
    """Reads (slice, reference row, volts) of every frame, CHANGES shaped (frames, slices, 2)."""
    return [
        [(number, reference, base[number][row] + frame[number][row])
         for number in range(len(base)) for row, reference in enumerate(drift.REFERENCES)]
        for frame in changes
    ]


def shifts_of(base, now):
    """Each slice's correction, its running reference against its baseline, shaped (slices, 2)."""
    return np.array(now) - np.array(base)


def spread(shifts):
    """Largest difference between two slices' corrections, worse row."""
    return float(np.max(shifts.max(axis=0) - shifts.min(axis=0)))


# Known answers

@pytest.mark.parametrize("order", ORDERS)
@pytest.mark.parametrize("shifts", SHIFTS)
def test_slice_moves_come_back(shifts, order):
    frames = 30
    base = baselines()
    moves = SLICE_MOVES_V[:, order]
    common = common_move(frames, shifts)
    changes = common[:, np.newaxis, :] + moves
    now = drift.array_running(array_frames(base, changes), base, FRAMES_AVERAGED, 20)

    # expect the die's running move plus each slice's own
    expected = common[-FRAMES_AVERAGED:].mean(axis=0) + moves
    np.testing.assert_allclose(shifts_of(base, now), expected, rtol=0, atol=1e-12)

    # read the rows and slices of each frame in the other order
    backwards = [frame[::-1] for frame in array_frames(base, changes)]
    reversed_now = drift.array_running(backwards, base, FRAMES_AVERAGED, 20)
    np.testing.assert_allclose(np.array(reversed_now), np.array(now), rtol=0, atol=1e-15)

    # check that each slice's calibration points move by its own change
    fit = calibrated_fit()
    for number in range(SLICES):
        moved = drift.correct(fit, base[number], now[number])
        for current, row in ((1e-7, 0), (1e-9, 1)):
            np.testing.assert_allclose(response(moved.a, moved.b, current) - response(fit.a, fit.b, current),
                                       expected[number, row], rtol=0, atol=1e-12)


def test_departures_take_their_own_frames():
    frames, departure_frames, since = 60, 40, 10
    step = np.array([0.002, 0.001])
    stepped = 2
    base = baselines()
    changes = np.zeros((frames, SLICES, 2))
    changes[-since:, stepped] = step
    now = drift.array_running(array_frames(base, changes), base, FRAMES_AVERAGED, departure_frames)

    # The common move holds the stepped slice's share of the step, and each departure holds
    # the step for SINCE of its frames.
    share = since / departure_frames
    expected = np.tile(step / SLICES - share * step / SLICES, (SLICES, 1))
    expected[stepped] = step / SLICES + share * step * (1 - 1 / SLICES)
    np.testing.assert_allclose(shifts_of(base, now), expected, rtol=0, atol=1e-12)


@pytest.mark.parametrize("departure_frames", [1, FRAMES_AVERAGED, DEPARTURE_FRAMES])
def test_one_slice_is_the_column_correction(departure_frames):
    frames = DEPARTURE_FRAMES + 5
    rng = np.random.default_rng(3)
    base = baselines(1)
    changes = common_move(frames, SHIFTS[0])[:, np.newaxis, :] + rng.normal(0.0, READ_NOISE_V, (frames, 1, 2))
    reads = array_frames(base, changes)
    now = drift.array_running(reads, base, FRAMES_AVERAGED, departure_frames)

    # correct with the column's own running reference
    column_frames = [[(reference, volts) for _, reference, volts in frame] for frame in reads]
    column_now = drift.running(column_frames, FRAMES_AVERAGED)
    assert now[0] == pytest.approx(column_now, rel=1e-14)

    fit = calibrated_fit()
    array_fit = drift.correct(fit, base[0], now[0])
    column_fit = drift.correct(fit, base[0], column_now)
    np.testing.assert_allclose(array_fit.a, column_fit.a, rtol=1e-12)
    np.testing.assert_allclose(array_fit.b, column_fit.b, rtol=1e-12)
    assert np.all(np.abs(column_fit.b - fit.b) > 1e-5)


# Noisy reads

@pytest.mark.parametrize("shifts", SHIFTS)
def test_array_correction_draws_no_stripes(shifts):
    checked = 40
    frames = DEPARTURE_FRAMES + checked
    rng = np.random.default_rng(17)
    base = baselines()
    common = common_move(frames, shifts)
    changes = common[:, np.newaxis, :] + rng.normal(0.0, READ_NOISE_V, (frames, SLICES, 2))
    reads = array_frames(base, changes)

    # Two slices' corrections differ by their departures alone, each the mean of
    # DEPARTURE_FRAMES reads, so their difference has a standard error of
    # READ_NOISE_V * sqrt(2 / DEPARTURE_FRAMES).
    bound = 5 * READ_NOISE_V * math.sqrt(2 / DEPARTURE_FRAMES)
    accuracy = 5 * READ_NOISE_V * math.sqrt(1 / (FRAMES_AVERAGED * SLICES) + (1 - 1 / SLICES) / DEPARTURE_FRAMES)

    array_spreads, column_spreads = [], []
    for last in range(frames - checked, frames):
        now = drift.array_running(reads[: last + 1], base, FRAMES_AVERAGED, DEPARTURE_FRAMES)
        corrections = shifts_of(base, now)
        array_spreads.append(spread(corrections))

        # check every slice against the die's move over the running frames
        move = common[last + 1 - FRAMES_AVERAGED : last + 1].mean(axis=0)
        assert np.all(np.abs(corrections - move) < accuracy), f"frame {last}"

        # correct each slice from its own reads alone
        running_reads = reads[last + 1 - FRAMES_AVERAGED : last + 1]
        alone = [drift.running([[(reference, volts) for index, reference, volts in frame if index == number]
                                for frame in running_reads], FRAMES_AVERAGED)
                 for number in range(SLICES)]
        column_spreads.append(spread(shifts_of(base, alone)))

    print(f"slice spread within a frame: array at most {1000 * max(array_spreads):.4f} mV, "
          f"slice by slice at least {1000 * min(column_spreads):.4f} mV, bound {1000 * bound:.4f} mV")
    assert max(array_spreads) < bound
    assert min(column_spreads) > bound


# Bad reads

def clean_frames(frames=8):
    base = baselines()
    return base, array_frames(base, np.zeros((frames, SLICES, 2)))


def without(frame, number, reference):
    return [read for read in frame if read[:2] != (number, reference)]


def replaced(frame, number, reference, volts):
    return [(index, row, volts if (index, row) == (number, reference) else value) for index, row, value in frame]


def bad_frames():
    """Frame 5 spoilt in each way, with the error and the words it must raise."""
    base, reads = clean_frames()
    frame = reads[5]
    v100, v1 = base[3]
    return {
        "row missing": (without(frame, 2, "ref1"), cal.RecordError, "frame 5, slice 2: ref1 read missing"),
        "slice missing": ([read for read in frame if read[0] != 3], cal.RecordError,
                          "frame 5, slice 3: ref100 read missing"),
        "read twice": (frame + [(0, "ref100", frame[0][2])], cal.RecordError, "frame 5, slice 0: ref100 read twice"),
        "slice past the array": (frame + [(4, "ref1", v1)], cal.RecordError,
                                 "frame 5, slice 4: extra slice, the array has slices 0 to 3"),
        "negative slice": (frame + [(-1, "ref1", v1)], cal.RecordError, "frame 5, slice -1: extra slice"),
        "unknown row": (frame + [(2, "ref10", v1)], cal.RecordError,
                        "frame 5, slice 2: read of 'ref10', neither ref100 nor ref1"),
        "garbled value": (replaced(frame, 1, "ref100", "0.7x"), cal.RecordError,
                          "frame 5, slice 1, ref100: '0.7x' is not a number"),
        "no value": (replaced(frame, 1, "ref1", None), cal.RecordError, "frame 5, slice 1, ref1: None is not a number"),
        "non-finite value": (replaced(frame, 0, "ref1", float("nan")), cal.RecordError,
                             "frame 5, slice 0, ref1: non-finite"),
        "slice as text": (frame + [("2", "ref1", v1)], cal.RecordError, "frame 5: slice '2' is not a slice number"),
        "slice as fraction": (frame + [(2.0, "ref1", v1)], cal.RecordError,
                              "frame 5: slice 2.0 is not a slice number"),
        "short read": (frame + [(2, "ref1")], cal.RecordError, "frame 5: expected (slice, reference row, volts)"),
        "rows swapped": (replaced(replaced(frame, 3, "ref100", v1), 3, "ref1", v100), cal.CalibrationError,
                         "frame 5, slice 3: 100 nA reference at"),
    }


@pytest.mark.parametrize("case", list(bad_frames()))
def test_bad_read_names_slice_and_frame(case):
    base, reads = clean_frames()
    frame, error, words = bad_frames()[case]
    reads[5] = frame
    with pytest.raises(error, match=re.escape(words)):
        drift.array_running(reads, base, FRAMES_AVERAGED, 6)


def test_bad_counts_and_baselines_fail():
    base, reads = clean_frames()
    with pytest.raises(cal.RecordError, match="8 frames read, the array's running reference needs 9"):
        drift.array_running(reads, base, FRAMES_AVERAGED, 9)
    with pytest.raises(cal.RecordError, match="8 frames read, the array's running reference needs 10"):
        drift.array_running(reads, base, 10, 2)
    with pytest.raises(cal.CalibrationError, match="running reference over 0 frames, at least 1"):
        drift.array_running(reads, base, 0, 6)
    with pytest.raises(cal.CalibrationError, match="slice departures over 0 frames, at least 1"):
        drift.array_running(reads, base, FRAMES_AVERAGED, 0)
    with pytest.raises(cal.CalibrationError, match="no slice baselines"):
        drift.array_running([[]] * 8, [], FRAMES_AVERAGED, 6)

    # swap one slice's baseline rows
    swapped = list(base)
    swapped[2] = drift.Reference(base[2].v1, base[2].v100)
    with pytest.raises(cal.CalibrationError, match="slice 2 baseline: .* swapped"):
        drift.array_running(reads, swapped, FRAMES_AVERAGED, 6)

    # A slice missing from the baselines shows as an extra slice in the reads.
    with pytest.raises(cal.RecordError, match="frame 0, slice 3: extra slice, the array has slices 0 to 2"):
        drift.array_running(reads, base[:3], FRAMES_AVERAGED, 6)
