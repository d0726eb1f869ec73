"""Post scripts run as the benches run them."""

import csv
import math
import re
from pathlib import Path

import numpy as np
import pytest

from mullion.calibration import RecordError
from mullion_bench.sweep_post import read_sweep
from post_run import failed, figures, post

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
PHOTO_A = [1e-11, 1e-10, 1e-9, 1e-8, 1e-7, 1e-6]
HALF_A = [3.16227766e-10, 3.16227766e-9, 3.16227766e-8, 3.16227766e-7]
FPN_A = PHOTO_A[1:]

# Offset and gain of the reference rows, and the output shifts at 100 nA and
# 1 nA of a 20 K and 100 mV move.
REFERENCE_V = (0.30, -0.0195)
SHIFTS = (0.101, 0.094)


def pixels():
    rows = np.arange(16)
    offsets = 0.30 + 0.004 * (rows - 7.5) * (-1) ** rows
    gains = -0.0195 * (1.0 + 0.01 * (rows - 7.5))
    return offsets, gains


def moved_shift(current, shifts):
    """Common output change at CURRENT through the shifts (at 100 nA, at 1 nA) of the move."""
    shift100, shift1 = shifts
    return shift1 + (shift100 - shift1) * math.log(current / 1e-9) / math.log(100)


def moved_gain(gain, shifts):
    shift100, shift1 = shifts
    return gain + (shift100 - shift1) / math.log(100)


def sweep_lines(offsets, gains, log_error=None, moved_error=None, shifts=SHIFTS):
    """Sweep records of ideal pixels, with LOG_ERROR[row][decade] added to ln I of the photo points.

    The moved points follow the common SHIFTS, with MOVED_ERROR[row][decade] added to ln I
    at each pixel's gain after the move.
    """
    log_error = np.zeros((16, len(PHOTO_A))) if log_error is None else log_error
    moved_error = np.zeros((16, len(PHOTO_A))) if moved_error is None else moved_error
    lines = []
    for row in range(16):
        for current in (1e-9, 1e-7):
            lines.append(f"{row} cal {current:g} {offsets[row] + gains[row] * math.log(current):.12e}")
        for decade, current in enumerate(PHOTO_A):
            volts = offsets[row] + gains[row] * (math.log(current) + log_error[row, decade])
            lines.append(f"{row} photo {current:g} {volts:.12e}")
        for current in HALF_A:
            lines.append(f"{row} photo {current:.9g} {offsets[row] + gains[row] * math.log(current):.12e}")

    # append the reference rows and the points after the move
    for current, name in ((1e-7, "ref100"), (1e-9, "ref1")):
        lines.append(f"{name} base {current:g} {REFERENCE_V[0] + REFERENCE_V[1] * math.log(current):.12e}")
    for row in range(16):
        for decade, current in enumerate(PHOTO_A):
            volts = offsets[row] + gains[row] * math.log(current) + moved_shift(current, shifts)
            volts += moved_gain(gains[row], shifts) * moved_error[row, decade]
            lines.append(f"{row} moved {current:g} {volts:.12e}")
        for current in HALF_A:
            volts = offsets[row] + gains[row] * math.log(current) + moved_shift(current, shifts)
            lines.append(f"{row} moved {current:.9g} {volts:.12e}")
    for current, name in ((1e-7, "ref100"), (1e-9, "ref1")):
        volts = REFERENCE_V[0] + REFERENCE_V[1] * math.log(current) + moved_shift(current, shifts)
        lines.append(f"{name} moved {current:g} {volts:.12e}")
    return lines


def write(path, lines):
    path.write_text("\n".join(lines) + "\n")
    return path


# Sweep

def test_sweep_of_ideal_pixels(tmp_path):
    offsets, gains = pixels()
    sweep = write(tmp_path / "sweep.txt", sweep_lines(offsets, gains))
    values = figures(post("sweep_post", signoff_dir=tmp_path))

    assert values["fpn_pct"] < 1e-6
    assert values["cal_error_pct"] < 1e-6
    assert values["slope_mv_dec"] == pytest.approx(1000 * math.log(10) * np.min(-gains), rel=1e-6)
    raw = [100 * np.std(offsets + gains * math.log(current), ddof=1) / abs(gains.mean()) for current in FPN_A]
    assert values["fpn_raw_pct"] == pytest.approx(max(raw), rel=1e-5)

    # check the pixel table
    with open(sweep.parent / "sweep_fit.csv") as stream:
        table = list(csv.DictReader(stream))
    assert [int(entry["row"]) for entry in table] == list(range(16))
    np.testing.assert_allclose([float(entry["a_v"]) for entry in table], offsets, rtol=1e-7)
    np.testing.assert_allclose([float(entry["b_v"]) for entry in table], gains, rtol=1e-7)


def test_sweep_known_errors(tmp_path):
    offsets, gains = pixels()
    log_error = np.zeros((16, len(PHOTO_A)))
    log_error[:, 0] = 0.09 * (-1.0) ** np.arange(16)
    log_error[:, 1] = 0.01 * (-1.0) ** np.arange(16)
    log_error[3, 5] = math.log(1.07)
    log_error[11, 5] = math.log(0.96)
    write(tmp_path / "sweep.txt", sweep_lines(offsets, gains, log_error))
    values = figures(post("sweep_post", tmp_path / "sweep.txt"))

    # The 100 pA decade alternates by 1 % in ln I, which is its FPN.
    assert values["fpn_100p_pct"] == pytest.approx(math.sqrt(16 / 15), rel=1e-6)
    assert values["fpn_1n_pct"] < 1e-6
    fpn_1u = 100 * np.std(log_error[:, 5], ddof=1)
    assert values["fpn_1u_pct"] == pytest.approx(fpn_1u, rel=1e-6)
    assert values["fpn_pct"] == pytest.approx(max(math.sqrt(16 / 15), fpn_1u), rel=1e-6)

    assert values["error_1u_pct"] == pytest.approx(7.0, rel=1e-6)
    assert values["error_100p_pct"] == pytest.approx(100 * (math.exp(0.01) - 1), rel=1e-6)
    assert values["cal_error_pct"] == pytest.approx(7.0, rel=1e-6)
    assert values["law_error_10p_pct"] == pytest.approx(100 * (math.exp(0.09) - 1), rel=1e-6)


def test_sweep_in_both_orders(tmp_path):
    offsets, gains = pixels()
    log_error = np.zeros((16, len(PHOTO_A)))
    log_error[2, 4] = 0.03
    log_error[13, 4] = -0.05
    forward = figures(post("sweep_post", write(tmp_path / "forward.txt", sweep_lines(offsets, gains, log_error))))

    # reverse the rows and the line order
    reverse = sweep_lines(offsets[::-1], gains[::-1], log_error[::-1])[::-1]
    backward = figures(post("sweep_post", write(tmp_path / "backward.txt", reverse)))
    assert backward == pytest.approx(forward, rel=1e-9)
    assert forward["cal_error_pct"] == pytest.approx(100 * (1 - math.exp(-0.05)), rel=1e-6)


def test_sweep_swapped_calibration_currents(tmp_path):
    offsets, gains = pixels()
    lines = sweep_lines(offsets, gains)
    labels = {" cal 1e-09 ": " cal 1e-07 ", " cal 1e-07 ": " cal 1e-09 "}
    swapped = []
    for line in lines:
        for label, other in labels.items():
            if label in line:
                line = line.replace(label, other)
                break
        swapped.append(line)
    assert failed(post("sweep_post", write(tmp_path / "sweep.txt", swapped)), "swapped")


def test_sweep_missing_row(tmp_path):
    offsets, gains = pixels()
    lines = [line for line in sweep_lines(offsets, gains) if not line.startswith("7 ")]
    assert failed(post("sweep_post", write(tmp_path / "sweep.txt", lines)), "row 7")


def test_sweep_missing_point(tmp_path):
    offsets, gains = pixels()
    lines = [line for line in sweep_lines(offsets, gains) if not line.startswith("12 photo 1e-06")]
    assert failed(post("sweep_post", write(tmp_path / "sweep.txt", lines)), "row 12, photo 1uA missing")


def test_sweep_repeated_point(tmp_path):
    offsets, gains = pixels()
    lines = sweep_lines(offsets, gains)
    assert failed(post("sweep_post", write(tmp_path / "sweep.txt", lines + lines[-1:])), "given twice")


@pytest.mark.parametrize(
    "bad, words",
    [
        ("4 photo 1e-09 0.7x", "not a number"),
        ("4 photo 1e-09 nan", "non-finite"),
        ("4 photo 3e-09 0.7", "not a nominal sweep point"),
        ("4 dark 1e-09 0.7", "not cal, photo or moved"),
        ("16 photo 1e-09 0.7", "outside 0 to 15"),
        ("4 photo 1e-09", "expected 4 fields"),
    ],
)
def test_sweep_garbled_line(tmp_path, bad, words):
    offsets, gains = pixels()
    lines = sweep_lines(offsets, gains)
    lines[4 * 8 + 4] = bad
    assert failed(post("sweep_post", write(tmp_path / "sweep.txt", lines)), words)


def test_sweep_missing_file(tmp_path):
    assert failed(post("sweep_post", signoff_dir=tmp_path), "sweep.txt", "cannot read")
    assert failed(post("sweep_post"), "SIGNOFF_DIR")


# Sweep after the move

def uncorrected_pct(gains, moved_error, shifts):
    """Worst error of the moved points inverted with the calibration fit alone."""
    errors = []
    for row in range(16):
        for decade, current in enumerate(FPN_A):
            volts = moved_shift(current, shifts) + moved_gain(gains[row], shifts) * moved_error[row, decade + 1]
            errors.append(math.exp(volts / gains[row]) - 1)
    return 100 * max(abs(error) for error in errors)


@pytest.mark.parametrize("shifts", [(0.101, 0.094), (0.094, 0.101)])
def test_sweep_drift_of_a_common_move(tmp_path, shifts):
    offsets, gains = pixels()
    moved_error = np.zeros((16, len(PHOTO_A)))
    sweep = write(tmp_path / "sweep.txt", sweep_lines(offsets, gains, shifts=shifts))
    values = figures(post("sweep_post", sweep))

    # The reference rows carry the whole move, so the corrected points are exact.
    assert values["drift_error_pct"] < 1e-6
    assert values["drift_fpn_pct"] < 1e-6
    expected = uncorrected_pct(gains, moved_error, shifts)
    assert expected > 50
    assert values["drift_uncorrected_pct"] == pytest.approx(expected, rel=1e-6)
    assert values["cal_error_pct"] < 1e-6

    # check the drift columns of the pixel table
    with open(sweep.parent / "sweep_fit.csv") as stream:
        table = list(csv.DictReader(stream))
    for name in ("100p", "1n", "10n", "100n", "1u"):
        assert max(abs(float(entry[f"drift_error_{name}_pct"])) for entry in table) < 1e-6


@pytest.mark.parametrize("worst_row, other_row", [(0, 15), (15, 0)])
@pytest.mark.parametrize("worst, other", [(1.07, 0.96), (0.93, 1.04)])
def test_sweep_drift_worst_row_in_either_place(tmp_path, worst_row, other_row, worst, other):
    offsets, gains = pixels()
    moved_error = np.zeros((16, len(PHOTO_A)))
    moved_error[worst_row, 5] = math.log(worst)
    moved_error[other_row, 5] = math.log(other)
    moved_error[:, 1] = 0.01 * (-1.0) ** np.arange(16)
    sweep = write(tmp_path / "sweep.txt", sweep_lines(offsets, gains, moved_error=moved_error))
    values = figures(post("sweep_post", sweep))

    assert values["drift_error_pct"] == pytest.approx(7.0, rel=1e-6)
    fpn_1u = 100 * np.std(moved_error[:, 5], ddof=1)
    assert fpn_1u > math.sqrt(16 / 15)
    assert values["drift_fpn_pct"] == pytest.approx(fpn_1u, rel=1e-6)
    assert values["drift_uncorrected_pct"] == pytest.approx(uncorrected_pct(gains, moved_error, SHIFTS), rel=1e-6)

    # the pixel figures before the move stay clean
    assert values["cal_error_pct"] < 1e-6
    assert values["fpn_pct"] < 1e-6

    with open(sweep.parent / "sweep_fit.csv") as stream:
        table = list(csv.DictReader(stream))
    assert float(table[worst_row]["drift_error_1u_pct"]) == pytest.approx(100 * (worst - 1), rel=1e-6)
    assert float(table[other_row]["drift_error_1u_pct"]) == pytest.approx(100 * (other - 1), rel=1e-6)


def test_sweep_drift_swapped_references(tmp_path):
    offsets, gains = pixels()
    lines = sweep_lines(offsets, gains)
    labels = {"ref100 base 1e-07 ": "ref1 base 1e-09 ", "ref1 base 1e-09 ": "ref100 base 1e-07 "}
    swapped = []
    for line in lines:
        for label, other in labels.items():
            if line.startswith(label):
                line = other + line[len(label):]
                break
        swapped.append(line)
    assert failed(post("sweep_post", write(tmp_path / "sweep.txt", swapped)), "base reference rows", "swapped")


@pytest.mark.parametrize(
    "start, words",
    [
        ("5 moved 1e-06 ", "row 5, moved 1uA missing"),
        ("9 moved 3.16227766e-08 ", "row 9, moved 31.6nA missing"),
        ("ref100 base ", "row ref100, base 100nA missing"),
        ("ref1 moved ", "row ref1, moved 1nA missing"),
    ],
)
def test_sweep_drift_missing_record(tmp_path, start, words):
    offsets, gains = pixels()
    lines = [line for line in sweep_lines(offsets, gains) if not line.startswith(start)]
    assert len(lines) == len(sweep_lines(offsets, gains)) - 1
    assert failed(post("sweep_post", write(tmp_path / "sweep.txt", lines)), words)


@pytest.mark.parametrize("start", ["ref1 base ", "3 moved 1e-10 "])
def test_sweep_drift_repeated_record(tmp_path, start):
    offsets, gains = pixels()
    lines = sweep_lines(offsets, gains)
    repeated = [line for line in lines if line.startswith(start)]
    assert len(repeated) == 1
    path = write(tmp_path / "sweep.txt", lines + repeated)
    assert failed(post("sweep_post", path), f"sweep.txt:{len(lines) + 1}", "given twice")


@pytest.mark.parametrize(
    "bad, words",
    [
        ("ref100 photo 1e-07 0.6", "neither base nor moved"),
        ("ref1 moved 1e-07 0.6", "row ref1 has no moved point"),
        ("ref100 base 1e-09 0.6", "row ref100 has no base point"),
        ("ref100 base 1e-07 0.6x", "not a number"),
        ("ref1 moved 1e-09 inf", "non-finite"),
        ("ref10 base 1e-07 0.6", "not an integer"),
        ("4 base 1e-09 0.7", "not cal, photo or moved"),
        ("4 moved 3e-09 0.7", "not a nominal sweep point"),
        ("ref1 moved 1e-09", "expected 4 fields"),
    ],
)
def test_sweep_drift_garbled_record(tmp_path, bad, words):
    offsets, gains = pixels()
    lines = sweep_lines(offsets, gains)
    index = lines.index(next(line for line in lines if line.startswith("ref100 base ")))
    lines[index] = bad
    assert failed(post("sweep_post", write(tmp_path / "sweep.txt", lines)), f"sweep.txt:{index + 1}", words)


def test_sweep_reader_needs_the_move_only_when_asked(tmp_path):
    offsets, gains = pixels()
    lines = sweep_lines(offsets, gains)
    before = [line for line in lines if " moved " not in line and " base " not in line]
    path = write(tmp_path / "sweep.txt", before)
    points = read_sweep(path)
    assert len(points) == 16 * 12
    with pytest.raises(RecordError, match="row 0, moved 10pA missing"):
        read_sweep(path, moved=True)
    assert len(read_sweep(write(tmp_path / "full.txt", lines), moved=True)) == 16 * 22 + 4


# Calibration row

RAMP = CASES / "calrow_ramp.txt"

# Reference strobes of calrow_ramp.txt: a 20 uV ramp from 0.99 V at 100 nA, and
# 0.2 mV either side of 1.08 V at 1 nA.
RAMP_REF100 = 0.99 + 2e-5 * np.arange(32)
RAMP_REF1 = 1.08 + 2e-4 * (-1.0) ** np.arange(32)


def replaced(lines, start, volts):
    """LINES with the single line that begins with START given VOLTS."""
    matches = [number for number, line in enumerate(lines) if line.startswith(start)]
    assert len(matches) == 1
    changed = list(lines)
    changed[matches[0]] = f"{start}{volts:.9f}"
    return changed


def test_calrow_known_answer():
    values = figures(post("calrow_post", RAMP))
    step_mv = 0.01
    v_hi = 1.0 + 15.5 * step_mv / 1000
    assert values["strobes"] == 32
    assert values["slope_mv_dec"] == pytest.approx(1000 * (1.09 - v_hi) / 2, rel=1e-6)
    assert values["drift_mv"] == pytest.approx(24 * step_mv, rel=1e-5)
    assert values["scatter_hi_mv"] == pytest.approx(step_mv * math.sqrt(32 * 33 / 12), rel=1e-5)
    assert values["scatter_lo_mv"] == pytest.approx(0.1 * math.sqrt(32 / 31), rel=1e-5)

    # The ramp drifts the 100 nA row, and the 1 nA row scatters the most.
    assert values["ref_strobes"] == 32
    assert values["ref_drift_mv"] == pytest.approx(24 * 0.02, rel=1e-5)
    assert values["ref_scatter_mv"] == pytest.approx(0.2 * math.sqrt(32 / 31), rel=1e-5)
    assert values["frames"] == 2

    # frame 0 reads 0.9905 V and 1.0797 V, frame 1 reads 0.989 V and 1.08 V
    assert values["ref_first_frame_mv"] == pytest.approx(1000 * (1.08 - 1.0797), rel=1e-5)
    assert values["ref_hold_mv"] == pytest.approx(1000 * (RAMP_REF100[-1] - 0.989), rel=1e-6)


@pytest.mark.parametrize("reverse", [False, True])
@pytest.mark.parametrize(
    "first, first_mv",
    [
        ((0.9910, 1.0797), 1000 * (0.9910 - RAMP_REF100.mean())),
        ((0.9905, 1.0790), 1000 * (RAMP_REF1.mean() - 1.0790)),
    ],
)
@pytest.mark.parametrize(
    "last, hold_mv",
    [
        ((0.9890, 1.0800), 1000 * (RAMP_REF100[-1] - 0.9890)),
        ((0.9903, 1.0780), 1000 * (RAMP_REF1.max() - 1.0780)),
    ],
)
def test_calrow_reference_worst_row_in_either_place(tmp_path, reverse, first, first_mv, last, hold_mv):
    lines = RAMP.read_text().splitlines()
    for frame, (v100, v1) in ((0, first), (1, last)):
        lines = replaced(replaced(lines, f"read {frame} 16 ", v100), f"read {frame} 17 ", v1)
    if reverse:
        lines = lines[::-1]
    values = figures(post("calrow_post", write(tmp_path / "calrow.txt", lines)))
    assert values["ref_first_frame_mv"] == pytest.approx(first_mv, rel=1e-6)
    assert values["ref_hold_mv"] == pytest.approx(hold_mv, rel=1e-6)


def test_calrow_counts_a_missing_strobe(tmp_path):
    values = figures(post("calrow_post", CASES / "calrow_missing_strobe.txt"))
    assert values["strobes"] == 31
    assert values["ref_strobes"] == 32

    lines = [line for line in RAMP.read_text().splitlines() if not line.startswith("base ref1 30 ")]
    values = figures(post("calrow_post", write(tmp_path / "calrow.txt", lines)))
    assert values["strobes"] == 32
    assert values["ref_strobes"] == 31


def test_calrow_swapped_points_print_a_negative_slope(tmp_path):
    labels = {"cal hi ": "cal lo ", "cal lo ": "cal hi "}
    lines = RAMP.read_text().splitlines()
    swapped = [labels[line[:7]] + line[7:] if line[:7] in labels else line for line in lines]
    values = figures(post("calrow_post", write(tmp_path / "calrow.txt", swapped)))
    assert values["slope_mv_dec"] == pytest.approx(-1000 * (1.09 - 1.000155) / 2, rel=1e-6)


def test_calrow_bad_case_files(tmp_path):
    assert failed(post("calrow_post", CASES / "calrow_garbled.txt"), "calrow_garbled.txt:41", "not a number")
    assert failed(post("calrow_post", CASES / "calrow_no_lo.txt"), "point lo has no strobes")
    assert failed(post("calrow_post", signoff_dir=tmp_path), "calrow.txt", "cannot read")


@pytest.mark.parametrize(
    "drop, words",
    [
        ("read 0 17 ", "frame 0, the first: no read of ref1 (row 17)"),
        ("read 1 16 ", "frame 1, the last: no read of ref100 (row 16)"),
        ("read 1 ", "1 frames read, at least 2 needed"),
        ("base ref100 ", "reference ref100 has no strobes"),
    ],
)
def test_calrow_missing_records(tmp_path, drop, words):
    lines = [line for line in RAMP.read_text().splitlines() if not line.startswith(drop)]
    assert failed(post("calrow_post", write(tmp_path / "calrow.txt", lines)), words)


@pytest.mark.parametrize(
    "extra, words",
    [
        ("base ref1 5 1.08", "base ref1, strobe 5 given twice"),
        ("read 1 3 1.0", "frame 1, row 3 given twice"),
        ("read 0 18 1.0", "outside 0 to 17"),
        ("scan 0 3 1.0", "neither cal, base nor read"),
        ("base ref10 3 1.0", "neither ref100 nor ref1"),
        ("cal mid 3 1.0", "neither hi nor lo"),
        ("read 0x 3 1.0", "not an integer"),
        ("hi 3 1.00003", "expected 4 fields"),
    ],
)
def test_calrow_garbled_records(tmp_path, extra, words):
    lines = RAMP.read_text().splitlines() + [extra]
    path = write(tmp_path / "calrow.txt", lines)
    assert failed(post("calrow_post", path), f"calrow.txt:{len(lines)}:", words)


def test_calrow_skipped_frame(tmp_path):
    lines = RAMP.read_text().splitlines() + ["read 3 3 1.0"]
    assert failed(post("calrow_post", write(tmp_path / "calrow.txt", lines)), "frame 2 not read, yet frame 3 was")


# Whole column

FRAMES = 10
STEP_FRAME = 6
LIGHT_A = [10 ** (-10 + 4 * row / 15) for row in range(16)]
REPORT = re.compile(r"column_post: frame (\d+) \(step ([+-]\d+)\): corrected (\S+) % \(row (\d+)\), "
                    r"uncorrected (\S+) % \(row (\d+)\)")


def reference_volts(current, shift=0.0):
    return REFERENCE_V[0] + REFERENCE_V[1] * math.log(current) + shift


def column_lines(offsets, gains, shifts=(0.0, 0.0), log_error=None, step=STEP_FRAME, noise=2e-4):
    """Row 0's and the reference rows' strobes with a symmetric scatter, then FRAMES frames of reads.

    From frame STEP on every read follows the common SHIFTS (at 100 nA, at 1 nA). LOG_ERROR maps
    (frame, row) to an error added to ln I of that read.
    """
    log_error = log_error or {}
    lines = []
    for point, current in (("hi", 1e-7), ("lo", 1e-9)):
        for index in range(32):
            volts = offsets[0] + gains[0] * math.log(current) + noise * (-1) ** index
            lines.append(f"cal {point} {index} {volts:.12e}")
    for name, current in (("ref100", 1e-7), ("ref1", 1e-9)):
        for index in range(32):
            lines.append(f"base {name} {index} {reference_volts(current) + noise * (-1) ** index:.12e}")

    for frame in range(FRAMES):
        moved = shifts if frame >= step else (0.0, 0.0)
        for row, current in enumerate(LIGHT_A):
            volts = offsets[row] + gains[row] * (math.log(current) + log_error.get((frame, row), 0.0))
            lines.append(f"read {frame} {row} {volts + moved_shift(current, moved):.12e}")
        for row, current in ((16, 1e-7), (17, 1e-9)):
            lines.append(f"read {frame} {row} {reference_volts(current, moved_shift(current, moved)):.12e}")
    lines.append(f"step {step} 0 0.003")
    return lines


def write_column(folder, lines, name="column.txt"):
    write(folder / "column_light.txt", [f"{row} {current:.12e}" for row, current in enumerate(LIGHT_A)])
    return write(folder / name, lines)


def frame_report(result):
    """Frame number to (step offset, corrected %, its row, uncorrected %, its row)."""
    report = {}
    for line in result.stdout.splitlines():
        match = REPORT.fullmatch(line)
        if match:
            frame, step, corrected, corrected_row, uncorrected, uncorrected_row = match.groups()
            report[int(frame)] = (int(step), float(corrected), int(corrected_row), float(uncorrected),
                                  int(uncorrected_row))
    return report


def matched_column():
    offsets, gains = pixels()
    return np.full(16, offsets[0]), np.full(16, gains[0])


@pytest.mark.parametrize("worst_row, other_row", [(5, 9), (9, 5)])
@pytest.mark.parametrize("worst, other", [(1.05, 0.97), (0.95, 1.03)])
def test_column_known_error(tmp_path, worst_row, other_row, worst, other):
    offsets, gains = matched_column()
    log_error = {}
    for frame in range(FRAMES):
        log_error[frame, worst_row] = math.log(worst)
        log_error[frame, other_row] = math.log(other)
    lines = column_lines(offsets, gains, log_error=log_error)
    write_column(tmp_path, lines)
    result = post("column_post", signoff_dir=tmp_path)
    values = figures(result)
    for name in ("cal_error_pct", "corrected_error_pct", "step_peak_pct", "step_final_pct"):
        assert values[name] == pytest.approx(5.0, rel=1e-6), name
    assert values["rows_read"] == 16

    # every frame names the worst row, before the correction and after it
    report = frame_report(result)
    assert sorted(report) == list(range(3, FRAMES))
    for frame, (step, corrected, corrected_row, uncorrected, uncorrected_row) in report.items():
        assert step == frame - STEP_FRAME
        assert corrected == pytest.approx(100 * (worst - 1), abs=2e-3)
        assert uncorrected == pytest.approx(100 * (worst - 1), abs=2e-3)
        assert corrected_row == uncorrected_row == worst_row

    # read the records in the other order
    reverse = write_column(tmp_path, lines[::-1], "reverse.txt")
    assert figures(post("column_post", reverse)) == pytest.approx(values, rel=1e-9)


@pytest.mark.parametrize("flip", [False, True])
def test_column_worst_frame_in_either_place(tmp_path, flip):
    offsets, gains = matched_column()
    early, late = (5, 3) if flip else (3, 5)
    stepped, last = (FRAMES - 1, STEP_FRAME) if flip else (STEP_FRAME, FRAMES - 1)
    log_error = {(early, 2): math.log(1.04), (late, 11): math.log(0.98),
                 (stepped, 4): math.log(0.93), (last, 13): math.log(1.02)}
    result = post("column_post", write_column(tmp_path, column_lines(offsets, gains, log_error=log_error)))
    values = figures(result)
    assert values["cal_error_pct"] < 1e-6
    assert values["corrected_error_pct"] == pytest.approx(4.0, rel=1e-6)
    assert values["step_peak_pct"] == pytest.approx(7.0, rel=1e-6)
    assert values["step_final_pct"] == pytest.approx(7.0 if flip else 2.0, rel=1e-6)

    report = frame_report(result)
    assert report[stepped][1:3] == (pytest.approx(-7.0, abs=2e-3), 4)
    assert report[last][1:3] == (pytest.approx(2.0, abs=2e-3), 13)


@pytest.mark.parametrize("shifts", [(0.0030, 0.0026), (0.0026, 0.0030)])
def test_column_common_drift_is_removed(tmp_path, shifts):
    offsets, gains = matched_column()
    result = post("column_post", write_column(tmp_path, column_lines(offsets, gains, shifts=shifts)))
    values = figures(result)
    assert values["cal_error_pct"] < 1e-6
    assert values["corrected_error_pct"] < 1e-6
    assert values["step_final_pct"] < 1e-6

    # The step frame holds one moved frame of four, so a quarter of the move is corrected.
    gain_change = (shifts[0] - shifts[1]) / math.log(100)
    peak = [math.exp(0.75 * moved_shift(current, shifts) / (gains[0] + gain_change / 4)) - 1 for current in LIGHT_A]
    assert values["step_peak_pct"] == pytest.approx(100 * max(map(abs, peak)), rel=1e-6)
    assert values["step_peak_pct"] > 5

    # the fit alone keeps the whole move
    report = frame_report(result)
    uncorrected = [math.exp(moved_shift(current, shifts) / gains[0]) - 1 for current in LIGHT_A]
    for frame in range(STEP_FRAME, FRAMES):
        assert report[frame][3] == pytest.approx(100 * min(uncorrected), abs=2e-3)
        assert report[frame][3] < -10
    assert abs(report[FRAMES - 1][1]) < 1e-3
    assert report[STEP_FRAME - 1][3] == pytest.approx(0.0, abs=1e-3)


@pytest.mark.parametrize("step", [4, FRAMES - 1])
def test_column_step_at_either_end(tmp_path, step):
    offsets, gains = matched_column()
    shifts = (0.003, 0.003)
    values = figures(post("column_post", write_column(tmp_path, column_lines(offsets, gains, shifts, step=step))))
    peak = 100 * (1 - math.exp(0.75 * 0.003 / gains[0]))
    assert values["corrected_error_pct"] < 1e-6
    assert values["step_peak_pct"] == pytest.approx(peak, rel=1e-6)
    final = peak if step == FRAMES - 1 else 0.0
    assert values["step_final_pct"] == pytest.approx(final, rel=1e-6, abs=1e-6)


def test_column_counts_rows_read(tmp_path):
    offsets, gains = matched_column()
    lines = [line for line in column_lines(offsets, gains) if not re.match(r"read 0 1[0-5] ", line)]
    values = figures(post("column_post", write_column(tmp_path, lines)))
    assert values["rows_read"] == 10
    assert values["cal_error_pct"] < 1e-6


@pytest.mark.parametrize(
    "drop, words",
    [
        ("cal lo 20 ", "row 0, point lo: missing strobe 20"),
        ("base ref100 7 ", "row ref100, point 100 nA: missing strobe 7"),
        ("read 6 17 ", "frame 6: ref1 read missing"),
        ("read 0 16 ", "frame 0: ref100 read missing"),
        ("step ", "0 step records, expected exactly one"),
        ("read ", "no rows read"),
    ],
)
def test_column_missing_record(tmp_path, drop, words):
    offsets, gains = matched_column()
    lines = [line for line in column_lines(offsets, gains) if not line.startswith(drop)]
    assert failed(post("column_post", write_column(tmp_path, lines)), words)


@pytest.mark.parametrize(
    "extra, words",
    [
        ("cal hi 32 0.5", "row 0, point hi: extra strobe 32"),
        ("step 7 0 0.003", "2 step records, expected exactly one"),
        ("read 4 3 0.5", "frame 4, row 3 given twice"),
        ("base ref1 3 0.7", "base ref1, strobe 3 given twice"),
        ("read 12 3 0.5", "frame 10 not read, yet frame 12 was"),
        ("read 4 18 0.5", "outside 0 to 17"),
        ("step 6 1 0.003", "outside 0 to 0"),
        ("dark 4 3 0.5", "neither cal, base, read nor step"),
        ("base ref2 3 0.5", "neither ref100 nor ref1"),
    ],
)
def test_column_extra_record(tmp_path, extra, words):
    offsets, gains = matched_column()
    assert failed(post("column_post", write_column(tmp_path, column_lines(offsets, gains) + [extra])), words)


@pytest.mark.parametrize(
    "step, words",
    [
        (3, "step at frame 3, but it must come at frame 4 or later"),
        (0, "step at frame 0, but it must come at frame 4 or later"),
        (FRAMES, f"step at frame {FRAMES}, after the last frame {FRAMES - 1}"),
    ],
)
def test_column_step_out_of_place(tmp_path, step, words):
    offsets, gains = matched_column()
    lines = column_lines(offsets, gains, step=step)
    assert failed(post("column_post", write_column(tmp_path, lines)), words)


def test_column_swapped_references(tmp_path):
    offsets, gains = matched_column()
    lines = column_lines(offsets, gains)
    labels = {"base ref100 ": "base ref1 ", "base ref1 ": "base ref100 "}
    swapped = []
    for line in lines:
        label = next((label for label in labels if line.startswith(label)), None)
        swapped.append(labels[label] + line[len(label):] if label else line)
    assert failed(post("column_post", write_column(tmp_path, swapped)), "reference baseline", "wrong order")

    # swap the two reads of one frame after the step
    reads = {line.split()[2]: line.split()[3] for line in lines if line.startswith("read 8 1")}
    frame = replaced(replaced(lines, "read 8 16 ", float(reads["17"])), "read 8 17 ", float(reads["16"]))
    assert failed(post("column_post", write_column(tmp_path, frame)), "frame 8:", "wrong order")


def test_column_bad_inputs(tmp_path):
    offsets, gains = matched_column()
    lines = column_lines(offsets, gains)
    garbled = write_column(tmp_path, lines[:40] + ["cal lo 8 O.71"] + lines[41:], "garbled.txt")
    assert failed(post("column_post", garbled), "garbled.txt:41", "not a number")
    short = write_column(tmp_path, lines[:40] + ["cal lo 8"] + lines[41:], "short.txt")
    assert failed(post("column_post", short), "short.txt:41", "expected 4 fields")
    no_pixels = [line for line in lines if not re.match(r"read 7 ([0-9]|1[0-5]) ", line)]
    assert failed(post("column_post", write_column(tmp_path, no_pixels)), "frame 7: no pixel rows read")
    assert failed(post("column_post", tmp_path / "absent.txt"), "absent.txt", "cannot read")

    # the light file sits beside the records
    (tmp_path / "column_light.txt").unlink()
    assert failed(post("column_post", write(tmp_path / "column.txt", lines)), "column_light.txt", "cannot read")
