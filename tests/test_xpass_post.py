"""Cross pass figures."""

import numpy as np
import pytest

from mullion.calibration import CalibrationError
from mullion_bench import xpass_post
from post_run import failed, post, refuses_bad_wave

SLICES = 4
CURRENTS = (1e-7, 1e-9)
LEVELS = {1e-7: 0.70, 1e-9: 0.80}
BASE = {"ref100": 1.10, "ref1": 1.20}


def pass_lines(steps=None, counts=None):
    """Pass strobes of every slice, each turn stepping by STEPS[(slice, current)] volts after
    its first sixteen strobes."""
    steps = steps or {}
    counts = counts or {}
    lines = []
    for index in range(SLICES):
        for current in CURRENTS:
            for strobe in range(counts.get((index, current), 32)):
                volts = LEVELS[current] + 0.001 * index + (steps.get((index, current), 0.0) if strobe >= 16 else 0.0)
                lines.append(f"pass {index} {current:g} {strobe} {volts:.9f}")
    return lines


def base_lines():
    lines = []
    for index in range(SLICES):
        for name, volts in BASE.items():
            for strobe in range(32):
                # alternate 20 uV about the level, so the mean is the level
                lines.append(f"base {index} {name} {strobe} {volts + 0.002 * index + (2e-5 if strobe % 2 else -2e-5):.9f}")
    return lines


def frame_lines(offsets=None):
    offsets = offsets or {}
    lines = []
    for index in range(SLICES):
        for row in range(18):
            volts = 0.9
            if row == 16:
                volts = BASE["ref100"] + 0.002 * index + offsets.get((index, "ref100"), 0.0)
            if row == 17:
                volts = BASE["ref1"] + 0.002 * index + offsets.get((index, "ref1"), 0.0)
            lines.append(f"read 0 {row} {index} {volts:.9f}")
    return lines


def judge(tmp_path, lines):
    path = tmp_path / "xpass.txt"
    path.write_text("\n".join(lines) + "\n")
    return xpass_post.xpass_figures(*xpass_post.read_xpass(path))


# Known answers

@pytest.mark.parametrize("order", [1, -1])
def test_settling_and_return(tmp_path, order):
    # Slice 1's 1 nA turn steps 15 uV, slice 2's 100 nA turn -6 uV; slice 3's 1 nA row
    # returns 40 uV high, slice 0's -25 uV. The worst of each is picked in either order.
    steps = {(1, 1e-9): 15e-6 * order, (2, 1e-7): -6e-6 * order}
    offsets = {(3, "ref1"): 40e-6 * order, (0, "ref1"): -25e-6 * order, (2, "ref100"): 3e-6}
    print("judging a pass with known steps, sign", order)
    values = judge(tmp_path, base_lines() + pass_lines(steps) + frame_lines(offsets))
    assert values["cross_strobes"] == 32
    assert values["cross_settled_mv"] == pytest.approx(0.015, rel=1e-5)
    assert values["cross_return_mv"] == pytest.approx(0.040, rel=1e-5)
    assert values["cross_return_ref100_mv"] == pytest.approx(0.003, rel=1e-4)


def test_pass_spread_known_answer(tmp_path):
    # Each slice's xref read sits 1 mV above the one before at both currents. The gain is
    # -0.1 V over ln 100, so slice k carries 100^(-(k - 1.5) / 100) of the mean current.
    values = judge(tmp_path, base_lines() + pass_lines() + frame_lines())
    assert values["pass_spread_pct"] == pytest.approx(100 * (100 ** 0.015 - 1), rel=1e-6)


def test_strobe_count(tmp_path):
    print("every turn with 31 strobes, then one turn with 33")
    every = {(index, current): 31 for index in range(SLICES) for current in CURRENTS}
    values = judge(tmp_path, base_lines() + pass_lines(counts=every) + frame_lines())
    assert values["cross_strobes"] == 31
    with pytest.raises(CalibrationError, match="differ between turns"):
        judge(tmp_path, base_lines() + pass_lines(counts={(2, 1e-9): 33}) + frame_lines())


# Bad records

@pytest.mark.parametrize("change, message", [
    (lambda lines: [line for line in lines if not line.startswith("pass 2 1e-09")], "slice 2 at 1 nA"),
    (lambda lines: lines + ["pass 1 1e-07 3 0.7"], "given twice"),
    (lambda lines: [line.replace("pass 3 1e-07 5 ", "pass 3 1e-07 5 x") for line in lines], "not a number"),
    (lambda lines: [line.replace("pass 3 1e-07", "pass 3 1e-08") for line in lines], "1e-08"),
    (lambda lines: [line.replace("pass 1 ", "pass 4 ") for line in lines], "4"),
    (lambda lines: [line for line in lines if not line.startswith("base 1 ref1 ")], "ref1 baseline"),
    (lambda lines: [line for line in lines if not line.startswith("read 0 17 3")], "ref1 not read"),
    (lambda lines: [line.replace("read 0 ", "read 1 ") for line in lines], "frame 0 not read"),
    (lambda lines: [line for line in lines if not line.startswith("read")], "no frame"),
    (lambda lines: lines + ["strobe 0 0 0 0.7"], "neither cal, base, pass nor read"),
    (lambda lines: lines + ["pass 0 1e-07 40"], "expected 5"),
    (lambda lines: [line for line in lines if not line.startswith("pass 0 1e-07 7 ")], "gap"),
])
def test_bad_records_fail(tmp_path, change, message):
    lines = change(base_lines() + pass_lines() + frame_lines())
    with pytest.raises(CalibrationError, match=message):
        judge(tmp_path, lines)


def test_swapped_currents_fail(tmp_path):
    # The 1 nA reads taken as 100 nA ones turn the xref gain round.
    lines = [line.replace(" 1e-07 ", " 1e-99 ").replace(" 1e-09 ", " 1e-07 ").replace(" 1e-99 ", " 1e-09 ")
             for line in pass_lines()]
    with pytest.raises(CalibrationError):
        judge(tmp_path, base_lines() + lines + frame_lines())


# From the wave

def synthetic_wave(path, pass_strobe_after_done=False, row_code=18):
    """A wave with one baseline strobe, one pass strobe of slice 2 at 100 nA and one frame read."""
    time = np.arange(0.0, 40e-6, 0.1e-6)
    high = 1.2
    signals = {name: np.zeros_like(time) for name in xpass_post.SIGNALS}
    signals["vddd"][:] = high
    signals["out0"][:] = 1.0
    for index in range(1, SLICES):
        signals[f"col{index}"][:] = 1.0 + 0.01 * index

    def pulse(name, start, stop):
        signals[name][(time >= start) & (time < stop)] = high

    def code(names, value, start, stop):
        for bit, name in enumerate(names):
            if value >> bit & 1:
                pulse(name, start, stop)

    # baseline strobe of the 1 nA reference row
    code(xpass_post.ROW_BITS, 17, 1e-6, 9e-6)
    pulse("strobe", 5e-6, 6e-6)

    # pass strobe of slice 2 at 100 nA, read through column 0
    pulse("cal_done", 10e-6, 40e-6)
    code(xpass_post.ROW_BITS, row_code, 11e-6, 19e-6)
    code(xpass_post.COLUMN_BITS, 2, 11e-6, 19e-6)
    pulse("hi_in2", 11e-6, 19e-6)
    pulse("strobe", 15e-6, 16e-6)
    signals["out0"][(time >= 13e-6) & (time < 19e-6)] = 0.7

    # frame read of row 17 after the pass
    pulse("cross_done", 30e-6 if pass_strobe_after_done else 20e-6, 40e-6)
    if pass_strobe_after_done:
        pulse("cross_done", 12e-6, 40e-6)
    code(xpass_post.ROW_BITS, 17, 21e-6, 29e-6)
    pulse("strobe", 25e-6, 26e-6)

    # slice 3's col moves once its hold has closed, which its read must not see
    signals["col3"][time >= 25.5e-6] = 2.0

    columns = []
    for name in xpass_post.SIGNALS:
        columns += [time, signals[name]]
    np.savetxt(path, np.column_stack(columns), fmt="%.9e")
    return path


def test_wave_records_known_answer(tmp_path):
    wave = synthetic_wave(tmp_path / "xpass_wave.txt")
    time, signals = xpass_post.read_wave(wave, xpass_post.SIGNALS)
    lines = xpass_post.wave_records(time, signals, 0.6)
    print("\n".join(lines))
    assert lines[:4] == [f"base {index} ref1 0 {1.0 + 0.01 * index:.9g}" for index in range(SLICES)]
    assert lines[4] == "pass 2 1e-07 0 0.7"
    assert lines[5:] == [f"read 0 17 {index} {1.0 + 0.01 * index:.9g}" for index in range(SLICES)]


@pytest.mark.parametrize("after_done, row_code, message", [
    (True, 18, "cross_done 1"),
    (False, 19, "row 19"),
])
def test_wave_records_refuse(tmp_path, after_done, row_code, message):
    wave = synthetic_wave(tmp_path / "xpass_wave.txt", after_done, row_code)
    time, signals = xpass_post.read_wave(wave, xpass_post.SIGNALS)
    with pytest.raises(CalibrationError, match=message):
        xpass_post.wave_records(time, signals, 0.6)


def test_script_fails_without_input(tmp_path):
    assert refuses_bad_wave("xpass_post", tmp_path, "xpass_wave.txt")


def test_script_on_wave_runs_to_records(tmp_path):
    # one pass strobe is too few to judge settling, which the script must refuse
    result = post("xpass_post", synthetic_wave(tmp_path / "xpass_wave.txt"))
    assert failed(result, "needed to judge settling")
    assert (tmp_path / "xpass.txt").read_text().count("\n") == 9
