"""Cross calibration figures."""

import math
import shutil
from pathlib import Path

import numpy as np
import pytest

from post_run import failed, figures, post

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"

# The hand cases' mean xref reads are 0.7 V at 100 nA and 0.8 V at 1 nA, so the
# xref gain is -0.1 V over ln 100, and a slice whose read sits DV below the mean
# carries 100^(DV / 0.1 V) of the mean generator current.
GAIN_MV = -100 / math.log(100)

# tracking case, generators and xref reads by slice
TRACKING_PIXEL = {1e-7: np.array([1.021, 0.987, 1.004, 0.991]) * 1e-7,
                  1e-9: np.array([0.994, 1.017, 0.989, 1.008]) * 1e-9}
TRACKING_XREF = {1e-7: np.array([0.69956, 0.70030, 0.69993, 0.70021]),
                 1e-9: np.array([0.80017, 0.79968, 0.80028, 0.79987])}
TRACKING_MOVE = {1e-7: np.array([1.052, 1.052, 1.052, 1.052]),
                 1e-9: np.array([0.963, 0.963, 0.963 * 1.012, 0.963])}


def post_xcal(path):
    return post("xcal_post", path)


def relative(currents):
    logs = np.log(currents)
    return np.exp(logs - logs.mean())


def hand_ratio(volts, mean):
    return 100 ** ((mean - volts) / 0.1)


def case_lines(name):
    return (CASES / name).read_text().splitlines()


def write(path, lines):
    path.write_text("\n".join(lines) + "\n")
    return path


def reversed_slices(lines):
    """The record with slice k renumbered 3 - k and its lines in reverse order."""
    records = [line.split() for line in lines if line.strip() and not line.startswith("#")]
    return [" ".join([str(3 - int(words[0]))] + words[1:]) for words in records[::-1]]


# Known answers

def test_offsets_known_answer():
    # Every pixel sees its nominal current. Slice 3 reads 1 mV below the mean at 1 nA,
    # so the correction gives it 100^0.01 (+4.71 %), while slice 2, 1 mV above, gets
    # 100^-0.01 (-4.50 %). A swapped sign would pick slice 2 at 4.50 %, a gain twice too
    # large 2.33 % and one half as large 9.65 %.
    values = figures(post_xcal(CASES / "xcal_offsets.txt"))
    assert values["cross_error_pct"] == pytest.approx(100 * (100**0.01 - 1), rel=1e-6)
    assert values["cross_error_pct"] == pytest.approx(4.7129, rel=1e-4)
    assert values["cross_error_slice"] == 3
    assert values["cross_error_current_a"] == 1e-9
    assert values["cross_spread_pct"] == pytest.approx(0.0, abs=1e-9)
    assert values["xref_gain_mv"] == pytest.approx(GAIN_MV, rel=1e-6)
    assert values["xref_gain_mv"] == pytest.approx(-21.7147, rel=1e-5)

    # The move is the same in every slice, so the ratios stay those of the pixels.
    assert values["cross_drift_pct"] == pytest.approx(values["cross_error_pct"], rel=1e-9)


def test_offsets_in_both_orders(tmp_path):
    forward = figures(post_xcal(CASES / "xcal_offsets.txt"))
    backward = figures(post_xcal(CASES / "xcal_offsets_reversed.txt"))
    assert backward["cross_error_slice"] == 0
    assert forward["cross_error_slice"] == 3
    for name in ("cross_error_pct", "cross_spread_pct", "cross_drift_pct", "cross_error_current_a", "xref_gain_mv"):
        assert backward[name] == pytest.approx(forward[name], rel=1e-9)

    # check the reversed case is the forward one renumbered
    renumbered = write(tmp_path / "xcal.txt", reversed_slices(case_lines("xcal_offsets.txt")))
    assert figures(post_xcal(renumbered)) == pytest.approx(backward, rel=1e-12)


def tracking_expected():
    """Errors in % by (slice, current), from the tracking case's own numbers."""
    errors, spread, drift = {}, [], []
    for current in (1e-7, 1e-9):
        truth = relative(TRACKING_PIXEL[current])
        moved = relative(TRACKING_PIXEL[current] * TRACKING_MOVE[current])
        mean = 0.7 if current == 1e-7 else 0.8
        assert TRACKING_XREF[current].mean() == pytest.approx(mean, rel=1e-12)
        corrected = hand_ratio(TRACKING_XREF[current], mean)
        for index in range(4):
            errors[(index, current)] = 100 * (corrected[index] / truth[index] - 1)
        spread.extend(100 * (1 / truth - 1))
        drift.extend(100 * (corrected / moved - 1))
    return errors, max(map(abs, spread)), max(map(abs, drift))


def test_tracking_case():
    values = figures(post_xcal(CASES / "xcal_tracking.txt"))
    errors, spread, drift = tracking_expected()
    worst_slice, worst_current = max(errors, key=lambda key: abs(errors[key]))

    assert values["cross_error_pct"] == pytest.approx(abs(errors[(worst_slice, worst_current)]), rel=1e-6)
    assert values["cross_error_slice"] == worst_slice
    assert values["cross_error_current_a"] == worst_current
    assert values["cross_spread_pct"] == pytest.approx(spread, rel=1e-6)
    assert values["cross_drift_pct"] == pytest.approx(drift, rel=1e-6)
    assert values["xref_gain_mv"] == pytest.approx(GAIN_MV, rel=1e-6)

    # The xref reads are rounded to 10 uV, about 0.05 % of current, far below the spread.
    assert values["cross_error_pct"] < 0.05
    assert values["cross_spread_pct"] > 1.5
    assert values["cross_drift_pct"] > 0.5


def test_tracking_in_both_orders(tmp_path):
    forward = figures(post_xcal(CASES / "xcal_tracking.txt"))
    path = write(tmp_path / "xcal.txt", reversed_slices(case_lines("xcal_tracking.txt")))
    backward = figures(post_xcal(path))
    assert backward["cross_error_slice"] == 3 - forward["cross_error_slice"]
    for name in ("cross_error_pct", "cross_spread_pct", "cross_drift_pct", "cross_error_current_a", "xref_gain_mv"):
        assert backward[name] == pytest.approx(forward[name], rel=1e-9)


def test_exact_law(tmp_path):
    # xref follows 0.45 V - 20 mV ln I of the pixels' own currents, whose geometric mean
    # is nominal, so the correction is exact and the gain is the law's.
    errors = {1e-7: np.array([2.1, -1.3, 0.4, -0.9]), 1e-9: np.array([-0.6, 1.7, -1.1, 0.8])}
    lines = []
    for current, error in errors.items():
        pixel = current * relative(1 + error / 100)
        for index in range(4):
            lines.append(f"{index} pixel {current:g} {pixel[index]:.15e}")
            lines.append(f"{index} xref {current:g} {0.45 - 0.020 * math.log(pixel[index]):.15f}")
            lines.append(f"{index} moved {current:g} {1.05 * pixel[index]:.15e}")
    values = figures(post_xcal(write(tmp_path / "xcal.txt", lines)))

    assert values["cross_error_pct"] < 1e-7
    assert values["cross_drift_pct"] < 1e-7
    assert values["xref_gain_mv"] == pytest.approx(-20.0, rel=1e-9)
    spread = max(abs(100 * (1 / relative(1 + error / 100) - 1)).max() for error in errors.values())
    assert values["cross_spread_pct"] == pytest.approx(spread, rel=1e-6)


def test_record_from_the_signoff_folder(tmp_path):
    shutil.copy(CASES / "xcal_offsets.txt", tmp_path / "xcal.txt")
    values = figures(post("xcal_post", signoff_dir=tmp_path))
    assert values == figures(post_xcal(CASES / "xcal_offsets.txt"))


# Bad input

def edited(tmp_path, drop=(), add=(), replace=None):
    """The offsets case less the lines starting with DROP, plus ADD, with REPLACE = (start, line)."""
    lines = [line for line in case_lines("xcal_offsets.txt") if not any(line.startswith(start) for start in drop)]
    if replace:
        start, new = replace
        lines = [new if line.startswith(start) else line for line in lines]
    return write(tmp_path / "xcal.txt", lines + list(add))


@pytest.mark.parametrize(
    "drop, words",
    [
        (["2 xref 1e-9"], "slice 2, xref at 1 nA missing"),
        (["1 moved 1e-7"], "slice 1, moved at 100 nA missing"),
        (["3 "], "slice 3, pixel at 100 nA missing"),
        (["0 pixel"], "slice 0, pixel at 100 nA missing"),
    ],
)
def test_missing_reading(tmp_path, drop, words):
    assert failed(post_xcal(edited(tmp_path, drop=drop)), words)


@pytest.mark.parametrize(
    "add, words",
    [
        (["0 pixel 1e-9 1e-9"], "slice 0, pixel at 1 nA given twice"),
        (["2 xref 100e-9 0.7"], "slice 2, xref at 100 nA given twice"),
        (["4 xref 1e-7 0.7"], "4 outside 0 to 3"),
        (["-1 pixel 1e-7 1e-7"], "-1 outside 0 to 3"),
        (["0 dark 1e-7 1e-7"], "kind 'dark' is not pixel, xref or moved"),
        (["0 xref 1e-8 0.75"], "neither 100 nA nor 1 nA"),
    ],
)
def test_repeated_or_extra_reading(tmp_path, add, words):
    assert failed(post_xcal(edited(tmp_path, add=add)), words)


@pytest.mark.parametrize(
    "start, line, words",
    [
        ("0 xref 1e-7", "0 xref 1e-7 0.7x", "'0.7x' is not a number"),
        ("0 xref 1e-7", "0 xref 1e-7 nan", "non-finite value 'nan'"),
        ("0 xref 1e-7", "0 xref 1e-7 inf", "non-finite value 'inf'"),
        ("0 xref 1e-7", "0 xref 1e-7x 0.7005", "'1e-7x' is not a number"),
        ("0 xref 1e-7", "zero xref 1e-7 0.7005", "'zero' is not an integer"),
        ("0 xref 1e-7", "0 xref 1e-7", "expected 4 fields"),
        ("0 xref 1e-7", "0 xref 1e-7 0.7005 V", "expected 4 fields"),
        ("0 xref 1e-7", "0 xref 3e-9 0.7005", "neither 100 nA nor 1 nA"),
        ("0 pixel 1e-7", "0 pixel 1e-7 -1e-7", "pixel current -1e-7 A is not positive"),
        ("2 moved 1e-9", "2 moved 1e-9 0", "moved current 0 A is not positive"),
    ],
)
def test_garbled_reading(tmp_path, start, line, words):
    assert failed(post_xcal(edited(tmp_path, replace=(start, line))), words)


def test_swapped_xref_currents(tmp_path):
    # slice 1's two xref reads exchanged
    lines = case_lines("xcal_offsets.txt")
    swap = {"1 xref 1e-7 0.6995": "1 xref 1e-7 0.8000", "1 xref 1e-9 0.8000": "1 xref 1e-9 0.6995"}
    path = write(tmp_path / "xcal.txt", [swap.get(line, line) for line in lines])
    assert path.read_text().count("0.6995") == 1
    assert failed(post_xcal(path), "slice 1:", "swapped")


def test_unreadable_input(tmp_path):
    assert failed(post_xcal(tmp_path / "absent.txt"), "absent.txt", "cannot read")
    assert failed(post_xcal(tmp_path), "cannot read")
    assert failed(post("xcal_post", signoff_dir=tmp_path), "xcal.txt", "cannot read")
    assert failed(post("xcal_post"), "SIGNOFF_DIR")
    assert failed(post_xcal(write(tmp_path / "empty.txt", ["# slice what current value"])), "no records")
