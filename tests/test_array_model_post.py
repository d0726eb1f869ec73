"""Array model figures."""

import math

import numpy as np
import pytest

from mullion.calibration import RecordError
from mullion_bench import array_model_post as post
from mullion_bench.sweep_post import FPN_DECADES
from mullion_bench.bench import POINTS_A

SLICES = 4
DRAWS = 2
B = -0.022
XREF_A, XREF_B = 1.3, -0.024
GAINS = (1.02, 1 / 1.02, 1.01, 1 / 1.01)
FRAMES = 8
POINT_A = {"high": 1e-7, "low": 1e-9}


def pixel(row, current):
    return 1.0 + 0.001 * row + B * math.log(current)


def reference(row, current):
    return 1.2 + 0.002 * row + B * math.log(current)


def values(level, draws):
    return " ".join(f"{level + draw:.12e}" for draw in [0.0, *draws])


def write_run(folder, gains=GAINS, pass_shift=None, frame_shift=None):
    """A noiseless run whose draws equal the noiseless outputs unless shifted.

    PASS_SHIFT maps (slice, draw) to volts added to every pass strobe of that draw; FRAME_SHIFT
    maps (slice, draw) to volts added to both reference rows in the last four stripe frames."""
    pass_shift = pass_shift or {}
    frame_shift = frame_shift or {}
    lines = []
    hold = 0.0
    for index, gain in enumerate(gains):
        for row in range(16):
            for point, current in POINT_A.items():
                for _ in range(32):
                    hold += 250.0
                    lines.append(f"cal {index} {hold:.3f} {row} {point} {values(pixel(row, gain * current), [0.0] * DRAWS)}")
        for row, point in ((16, "high"), (17, "low")):
            for _ in range(32):
                lines.append(f"cal {index} {hold:.3f} {row} {point} {values(reference(row, POINT_A[point]), [0.0] * DRAWS)}")
    for index, gain in enumerate(gains):
        for point, current in POINT_A.items():
            level = XREF_A + XREF_B * math.log(gain * current)
            shifts = [pass_shift.get((index, draw), 0.0) for draw in range(DRAWS)]
            for _ in range(32):
                lines.append(f"pass {index} {hold:.3f} 18 {point} {values(level, shifts)}")
    for frame in range(FRAMES):
        for index in range(SLICES):
            for row, point in ((16, "high"), (17, "low")):
                shifts = [frame_shift.get((index, draw), 0.0) if frame >= FRAMES - 4 else 0.0 for draw in range(DRAWS)]
                lines.append(f"frame {frame} {index} {hold:.3f} {row} {point} {values(reference(row, POINT_A[point]), shifts)}")
    (folder / "strobes.txt").write_text("\n".join(lines) + "\n")

    readout = []
    for name in FPN_DECADES:
        for index in range(SLICES):
            for row in range(18):
                level = pixel(row, POINTS_A[name]) if row < 16 else 1.0
                readout.append(f"{POINTS_A[name]:.9g} {row} {index} {level:.12e}")
    (folder / "readout.txt").write_text("\n".join(readout) + "\n")
    (folder / "calibration.txt").write_text(
        "reset_release_ns 937.5\ncal_done_ns 1801875.0\ncross_request_ns 1802125.0\ncross_done_ns 2266500.0\n")
    return folder


def figures(folder):
    return post.array_figures(folder, SLICES, DRAWS)


# Known answers

@pytest.mark.parametrize("gains", [GAINS, GAINS[::-1]])
def test_cross_correction_removes_the_generators(tmp_path, gains):
    result = figures(write_run(tmp_path, gains))
    assert result["array4_fpn_pct"] < 1e-6
    assert result["array4_fpn_noiseless_pct"] < 1e-6
    assert result["array4_slice_error_pct"] < 1e-6

    # Without the correction each slice reads light / gain, the same for its sixteen pixels.
    spread = 100 * np.std(np.repeat(-np.log(gains), 16), ddof=1)
    assert result["array4_fpn_uncorrected_pct"] == pytest.approx(spread, rel=1e-6)

    # each slice's mean at 100 pA, in every draw
    table = np.loadtxt(tmp_path / "array_slices.csv", delimiter=",", skiprows=1)
    assert table.shape == ((DRAWS + 1) * SLICES, 4)
    np.testing.assert_allclose(table[:, 2], np.tile(-100 * np.log(gains), DRAWS + 1), rtol=1e-5)
    np.testing.assert_allclose(table[:, 3], 0.0, atol=1e-6)


def test_times_known_answer(tmp_path):
    result = figures(write_run(tmp_path))
    assert result["array4_cal_ms"] == pytest.approx(1.8009375, rel=1e-12)
    assert result["array4_pass_ms"] == pytest.approx(0.464375, rel=1e-12)


@pytest.mark.parametrize("shifted", [1, 3])
def test_pass_noise_moves_one_slice(tmp_path, shifted):
    # A read 1 mV off in both of a slice's points scales its two currents by 0.75 mV / b_x
    # against the array's mean, and every other slice's by -0.25 mV / b_x.
    delta = 1e-3
    result = figures(write_run(tmp_path, pass_shift={(shifted, 1): delta}))
    assert result["array4_slice_error_pct"] == pytest.approx(100 * 0.75 * delta / abs(XREF_B), rel=1e-6)
    errors = np.full((SLICES, 16), -0.25 * delta / XREF_B)
    errors[shifted] = 0.75 * delta / XREF_B
    assert result["array4_fpn_pct"] == pytest.approx(100 * np.std(errors, ddof=1), rel=1e-6)
    assert result["array4_fpn_noiseless_pct"] < 1e-6


def test_current_direction_of_a_pass_shift(tmp_path):
    # A higher xref read means less generator current, so the slice's pixels, fitted to less
    # current, read less light.
    volts = post.scene_volts(post.read_array_readout(write_run(tmp_path) / "readout.txt", SLICES), SLICES)
    means = {point: np.array([[pixel(row, gain * current) for row in range(16)] for gain in GAINS])
             for point, current in POINT_A.items()}
    y100 = np.array([XREF_A + XREF_B * math.log(gain * 1e-7) for gain in GAINS])
    y1 = np.array([XREF_A + XREF_B * math.log(gain * 1e-9) for gain in GAINS])
    y100[2] += 1e-3
    y1[2] += 1e-3
    currents = post.calibrated_currents(volts, means["high"], means["low"], y100, y1, True)
    lights = np.array([POINTS_A[name] for name in FPN_DECADES])
    assert np.all(currents[:, 2, :] < lights[:, None])
    assert np.all(currents[:, 0, :] > lights[:, None])


def test_stripes_known_answer(tmp_path):
    # Slice k reads k * 0.1 mV high on both rows in the last four frames of draw 0, and twice
    # that in draw 1. Slice by slice the correction follows it whole; the array's takes the
    # common part over four frames and each slice's departure over all eight, half of it.
    step = 1e-4
    shift = {(index, draw): (draw + 1) * index * step for index in range(SLICES) for draw in range(DRAWS)}
    result = figures(write_run(tmp_path, frame_shift=shift))
    spread = [100 * np.std([(draw + 1) * index * step / B for index in range(SLICES)]) for draw in range(DRAWS)]
    rms = math.sqrt(np.mean(np.square(spread)))
    assert result["array4_stripes_slice_pct"] == pytest.approx(rms, rel=1e-6)
    assert result["array4_stripes_pct"] == pytest.approx(rms * 4 / FRAMES, rel=1e-6)


# Bad records

@pytest.mark.parametrize("change, message", [
    (lambda lines: [line for line in lines if not line.startswith("cal 2 ")][:-1] + lines[-1:], "slice"),
    (lambda lines: lines[:10] + lines[11:], "31 of 32"),
    (lambda lines: lines + ["strobe 0 0 0 high 1 1 1"], "neither cal, pass nor frame"),
    (lambda lines: [lines[0].replace("cal 0 ", "cal 0 x ")] + lines[1:], "fields"),
    (lambda lines: [lines[0].rsplit(" ", 1)[0] + " nan"] + lines[1:], "non-finite"),
    (lambda lines: [lines[0].rsplit(" ", 1)[0] + " 1.0x"] + lines[1:], "garbled"),
    (lambda lines: [lines[5].replace(" high ", " mid ")] + lines[1:5] + lines[6:], "neither high nor low"),
    (lambda lines: [line.replace("pass 1 ", "pass 4 ") for line in lines], "outside 0 to 3"),
    (lambda lines: [line.replace(" 18 high ", " 17 high ") if line.startswith("pass") else line for line in lines],
     "not the reference pixel"),
    (lambda lines: [line for line in lines if not line.startswith("frame 3 ")], "stripe frames"),
    (lambda lines: lines + [next(line for line in lines if line.startswith("frame 0 1 "))], "given twice"),
])
def test_bad_strobes_fail(tmp_path, change, message):
    write_run(tmp_path)
    path = tmp_path / "strobes.txt"
    path.write_text("\n".join(change(path.read_text().splitlines())) + "\n")
    with pytest.raises(RecordError, match=message):
        figures(tmp_path)


def test_missing_files_and_times_fail(tmp_path):
    write_run(tmp_path)
    times = tmp_path / "calibration.txt"
    times.write_text("reset_release_ns 937.5\ncal_done_ns 1801875.0\ncross_done_ns 2266500.0\n")
    with pytest.raises(RecordError, match="cross_request_ns"):
        figures(tmp_path)
    (tmp_path / "strobes.txt").unlink()
    with pytest.raises(RecordError, match="cannot read"):
        figures(tmp_path)


def test_missing_readout_fails(tmp_path):
    write_run(tmp_path)
    path = tmp_path / "readout.txt"
    path.write_text("\n".join(line for line in path.read_text().splitlines() if not line.endswith(" 5 2 " + line.split()[-1])) + "\n")
    with pytest.raises(RecordError, match="slice 2, row 5"):
        figures(tmp_path)


def test_stripes_left_out_when_asked(tmp_path):
    result = post.array_figures(write_run(tmp_path), SLICES, DRAWS, stripes=False)
    assert "array4_fpn_pct" in result
    assert not any("stripes" in name for name in result)
