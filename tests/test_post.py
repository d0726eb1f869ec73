"""Post scripts run as the benches run them."""

import csv
import math
from pathlib import Path

import numpy as np
import pytest

from post_run import failed, figures, post

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
PHOTO_A = [1e-11, 1e-10, 1e-9, 1e-8, 1e-7, 1e-6]
HALF_A = [3.16227766e-10, 3.16227766e-9, 3.16227766e-8, 3.16227766e-7]
FPN_A = PHOTO_A[1:]


def pixels():
    rows = np.arange(16)
    offsets = 0.30 + 0.004 * (rows - 7.5) * (-1) ** rows
    gains = -0.0195 * (1.0 + 0.01 * (rows - 7.5))
    return offsets, gains


def sweep_lines(offsets, gains, log_error=None):
    """Sweep records of ideal pixels, with LOG_ERROR[row][decade] added to ln I of the photo points."""
    log_error = np.zeros((16, len(PHOTO_A))) if log_error is None else log_error
    lines = []
    for row in range(16):
        for current in (1e-9, 1e-7):
            lines.append(f"{row} cal {current:g} {offsets[row] + gains[row] * math.log(current):.12e}")
        for decade, current in enumerate(PHOTO_A):
            volts = offsets[row] + gains[row] * (math.log(current) + log_error[row, decade])
            lines.append(f"{row} photo {current:g} {volts:.12e}")
        for current in HALF_A:
            lines.append(f"{row} photo {current:.9g} {offsets[row] + gains[row] * math.log(current):.12e}")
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
        ("4 dark 1e-09 0.7", "neither cal nor photo"),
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


# Calibration row

def test_calrow_known_answer():
    values = figures(post("calrow_post", CASES / "calrow_ramp.txt"))
    step_mv = 0.01
    v_hi = 1.0 + 15.5 * step_mv / 1000
    assert values["strobes"] == 32
    assert values["slope_mv_dec"] == pytest.approx(1000 * (1.09 - v_hi) / 2, rel=1e-6)
    assert values["drift_mv"] == pytest.approx(24 * step_mv, rel=1e-5)
    assert values["scatter_hi_mv"] == pytest.approx(step_mv * math.sqrt(32 * 33 / 12), rel=1e-5)
    assert values["scatter_lo_mv"] == pytest.approx(0.1 * math.sqrt(32 / 31), rel=1e-5)


def test_calrow_counts_a_missing_strobe():
    values = figures(post("calrow_post", CASES / "calrow_missing_strobe.txt"))
    assert values["strobes"] == 31


def test_calrow_swapped_points_print_a_negative_slope(tmp_path):
    lines = (CASES / "calrow_ramp.txt").read_text().splitlines()
    swapped = [("lo" + line[2:]) if line.startswith("hi") else ("hi" + line[2:]) for line in lines]
    values = figures(post("calrow_post", write(tmp_path / "calrow.txt", swapped)))
    assert values["slope_mv_dec"] == pytest.approx(-1000 * (1.09 - 1.000155) / 2, rel=1e-6)


def test_calrow_bad_inputs(tmp_path):
    assert failed(post("calrow_post", CASES / "calrow_garbled.txt"), "calrow_garbled.txt:41", "not a number")
    assert failed(post("calrow_post", CASES / "calrow_no_lo.txt"), "point lo has no strobes")
    assert failed(post("calrow_post", signoff_dir=tmp_path), "calrow.txt", "cannot read")


# Whole column

def column_lines(offsets, gains, reads, noise=2e-4):
    """Row 0's strobes with a symmetric scatter, then one readout a row."""
    lines = []
    for point, current in (("hi", 1e-7), ("lo", 1e-9)):
        for index in range(32):
            volts = offsets[0] + gains[0] * math.log(current) + noise * (-1) ** index
            lines.append(f"cal {point} {index} {volts:.12e}")
    for row, current in reads:
        lines.append(f"read {row} {current:g} {offsets[row] + gains[row] * math.log(current):.12e}")
    return lines


def matched_column():
    offsets, gains = pixels()
    return np.full(16, offsets[0]), np.full(16, gains[0])


def test_column_known_error(tmp_path):
    offsets, gains = matched_column()
    offsets[5] += gains[0] * math.log(1.05)
    offsets[9] += gains[0] * math.log(0.97)
    reads = [(row, 10 ** (-10 + row % 5)) for row in range(16)]
    write(tmp_path / "column.txt", column_lines(offsets, gains, reads))
    values = figures(post("column_post", signoff_dir=tmp_path))
    assert values["cal_error_pct"] == pytest.approx(5.0, rel=1e-6)
    assert values["rows_read"] == 16

    # read the rows in the other order
    reverse = column_lines(offsets, gains, reads[::-1])
    assert figures(post("column_post", write(tmp_path / "reverse.txt", reverse))) == pytest.approx(values, rel=1e-9)


def test_column_counts_rows_read(tmp_path):
    offsets, gains = matched_column()
    reads = [(row, 1e-8) for row in range(10)] + [(3, 1e-9)]
    values = figures(post("column_post", write(tmp_path / "column.txt", column_lines(offsets, gains, reads))))
    assert values["rows_read"] == 10
    assert values["cal_error_pct"] < 1e-6


def test_column_missing_strobe(tmp_path):
    offsets, gains = matched_column()
    lines = [line for line in column_lines(offsets, gains, [(0, 1e-9)]) if not line.startswith("cal lo 20 ")]
    assert failed(post("column_post", write(tmp_path / "column.txt", lines)), "row 0, point lo: missing strobe 20")


def test_column_extra_strobe(tmp_path):
    offsets, gains = matched_column()
    lines = column_lines(offsets, gains, [(0, 1e-9)]) + ["cal hi 32 0.5"]
    assert failed(post("column_post", write(tmp_path / "column.txt", lines)), "row 0, point hi: extra strobe 32")


def test_column_bad_inputs(tmp_path):
    offsets, gains = matched_column()
    lines = column_lines(offsets, gains, [(0, 1e-9), (1, 1e-8)])
    garbled = lines[:40] + ["cal lo 8 O.71"] + lines[41:]
    assert failed(post("column_post", write(tmp_path / "garbled.txt", garbled)), "garbled.txt:41", "not a number")
    no_reads = [line for line in lines if line.startswith("cal ")]
    assert failed(post("column_post", write(tmp_path / "no_reads.txt", no_reads)), "no rows read")
    assert failed(post("column_post", tmp_path / "absent.txt"), "absent.txt", "cannot read")
