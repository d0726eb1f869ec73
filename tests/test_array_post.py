"""Whole-array frame figures."""

import math

import numpy as np
import pytest

from mullion.calibration import CalibrationError
from mullion_bench import array_post, xpass_post
from post_run import failed, post, refuses_bad_wave

SLICES = 4
LIGHT = 100e-12
A, B = 1.5, -0.03
XREF_A, XREF_B = 1.3, -0.028
# each slice's generator against nominal, geometric mean 1
GAINS = (1.02, 1 / 1.02, 1.01, 1 / 1.01)


def volts(current, a=A, b=B):
    return a + b * math.log(current)


def records(gains=GAINS, lights=(LIGHT,) * SLICES):
    """Every slice's row 0 calibrated with its own generator, the pass read through one reference
    pixel, then one frame of row 0 lit and the reference rows at their baseline."""
    lines = []
    for index, gain in enumerate(gains):
        for point, current in (("hi", 1e-7), ("lo", 1e-9)):
            lines += [f"cal {index} {point} {strobe} {volts(gain * current):.12f}" for strobe in range(32)]
        for name, level in (("ref100", 1.1), ("ref1", 1.2)):
            lines += [f"base {index} {name} {strobe} {level:.12f}" for strobe in range(32)]
        for current in (1e-7, 1e-9):
            lines += [f"pass {index} {current:g} {strobe} {volts(gain * current, XREF_A, XREF_B):.12f}"
                      for strobe in range(32)]
        lines.append(f"read 0 0 {index} {volts(lights[index]):.12f}")
        lines += [f"read 0 {row} {index} 1.0" for row in range(1, 16)]
        lines += [f"read 0 16 {index} 1.1", f"read 0 17 {index} 1.2"]
    return lines


def judge(tmp_path, lines, lights=(LIGHT,) * SLICES):
    path = tmp_path / "array.txt"
    path.write_text("\n".join(lines) + "\n")
    return array_post.array_figures(*xpass_post.read_xpass(path), lights)


# Known answers

@pytest.mark.parametrize("gains", [GAINS, GAINS[::-1]])
def test_cross_correction_recovers_the_light(tmp_path, gains):
    figures = judge(tmp_path, records(gains))
    # Without the correction each slice reads light / gain.
    errors = [100.0 * (1 / gain - 1) for gain in gains]
    # the worst is the magnitude of slice 1's +2 %, not slice 0's -1.96 %
    assert figures["array_error_uncorrected_pct"] == pytest.approx(max(map(abs, errors)), rel=1e-6)
    assert figures["array_error_uncorrected_pct"] == pytest.approx(100 * (1.02 - 1), rel=1e-6)
    assert figures["array_spread_uncorrected_pct"] == pytest.approx(
        100 * np.std(np.log(gains), ddof=1), rel=1e-6)
    assert abs(figures["array_error_pct"]) < 1e-6
    assert figures["array_spread_pct"] < 1e-6
    assert figures["cross_strobes"] == 32


def test_common_generator_error_is_not_spread(tmp_path):
    # Every generator 3 % high: the cross correction cannot see it, and each slice reads 3 % low.
    figures = judge(tmp_path, records([1.03 * gain for gain in GAINS]))
    assert figures["array_error_pct"] == pytest.approx(100 * (1 - 1 / 1.03), rel=1e-6)
    assert figures["array_spread_pct"] < 1e-6


def test_light_read_per_slice(tmp_path):
    # Slice 2 lit twice as bright and told so: no error; told the common light: 100 %.
    lights = (LIGHT, LIGHT, 2 * LIGHT, LIGHT)
    assert abs(judge(tmp_path, records(lights=lights), lights)["array_error_pct"]) < 1e-6
    assert judge(tmp_path, records(lights=lights))["array_error_pct"] == pytest.approx(100.0, rel=1e-6)


# Bad records

@pytest.mark.parametrize("change, message", [
    (lambda lines: [line for line in lines if not line.startswith("cal 3 lo ")], "lo of slice 3"),
    (lambda lines: [line for line in lines if not line.startswith("cal 1 hi 31 ")], "missing strobe 31"),
    (lambda lines: [line for line in lines if not line.startswith("read 0 0 2 ")], "slice 2: row 0 not read"),
    (lambda lines: [line for line in lines if not line.startswith("read")], "no frame"),
    (lambda lines: [line.replace("cal 0 hi ", "cal 0 mid ") for line in lines], "neither hi nor lo"),
    (lambda lines: [line.replace("pass 2 1e-09 ", "pass 2 1e-07 ") for line in lines], "given twice"),
])
def test_bad_records_fail(tmp_path, change, message):
    with pytest.raises(CalibrationError, match=message):
        judge(tmp_path, change(records()))


def test_swapped_calibration_points_fail(tmp_path):
    lines = [line.replace("cal 1 hi ", "cal 1 xx ").replace("cal 1 lo ", "cal 1 hi ").replace("cal 1 xx ", "cal 1 lo ")
             for line in records()]
    with pytest.raises(CalibrationError, match="wrong sign"):
        judge(tmp_path, lines)


@pytest.mark.parametrize("lights", [(LIGHT, LIGHT, 0.0, LIGHT), (LIGHT,) * 3])
def test_bad_lights_fail(tmp_path, lights):
    with pytest.raises(CalibrationError, match="photocurrents"):
        judge(tmp_path, records(), lights)


# From the wave

def synthetic_wave(path):
    """A row 0 strobe of the calibration with slice 1 at its hi point, then a pass strobe of slice 0
    and row 0 of the frame after the pass."""
    time = np.arange(0.0, 40e-6, 0.1e-6)
    high = 1.2
    signals = {name: np.zeros_like(time) for name in array_post.SIGNALS}
    signals["vddd"][:] = high
    for index in range(SLICES):
        signals[f"out{index}"][:] = 1.0 + 0.01 * index
        signals[f"light{index}"][time >= 20e-6] = (index + 1) * LIGHT

    def pulse(name, start, stop):
        signals[name][(time >= start) & (time < stop)] = high

    # calibration strobe of row 0, slice 1 at 100 nA
    pulse("hi_in1", 1e-6, 9e-6)
    pulse("strobe", 5e-6, 6e-6)

    # pass strobe of slice 0 at 1 nA
    pulse("cal_done", 10e-6, 40e-6)
    pulse("row1", 11e-6, 19e-6)
    pulse("row4", 11e-6, 19e-6)
    pulse("strobe", 15e-6, 16e-6)

    # row 0 of the frame after the pass
    pulse("cross_done", 20e-6, 40e-6)
    pulse("strobe", 25e-6, 26e-6)

    columns = []
    for name in array_post.SIGNALS:
        columns += [time, signals[name]]
    np.savetxt(path, np.column_stack(columns), fmt="%.9e")
    return path


def test_wave_records_known_answer(tmp_path):
    time, signals = xpass_post.read_wave(synthetic_wave(tmp_path / "array_wave.txt"), array_post.SIGNALS)
    lines = xpass_post.slice_records(time, signals, 0.6, array_post.array_samples(time, signals, 0.6), calibrates=True)
    assert lines[:4] == [f"cal {index} {'hi' if index == 1 else 'lo'} 0 {1.0 + 0.01 * index:.9g}"
                         for index in range(SLICES)]
    assert lines[4] == "pass 0 1e-09 0 1"
    assert lines[5:] == [f"read 0 0 {index} {1.0 + 0.01 * index:.9g}" for index in range(SLICES)]
    assert array_post.lights_at_row0(time, signals, 0.6) == pytest.approx([(index + 1) * LIGHT for index in range(SLICES)])


def test_row0_strobe_refused_where_no_row_calibrates(tmp_path):
    time, signals = xpass_post.read_wave(synthetic_wave(tmp_path / "array_wave.txt"), array_post.SIGNALS)
    with pytest.raises(CalibrationError, match="calibrates no pixel row"):
        xpass_post.slice_records(time, signals, 0.6, array_post.array_samples(time, signals, 0.6))


def test_script_fails_without_input(tmp_path):
    assert refuses_bad_wave("array_post", tmp_path, "array_wave.txt")


def test_script_on_wave_runs_to_records(tmp_path):
    # one calibration strobe a slice is too few, which the script must refuse
    result = post("array_post", synthetic_wave(tmp_path / "array_wave.txt"))
    assert failed(result, "missing strobe")
    assert (tmp_path / "array.txt").read_text().count("\n") == 9
