"""Readout scan figures."""

import math
import shutil
from pathlib import Path

import pytest

from post_run import failed, figures, post

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
HIGH = 1.2
EDGE = 0.15e-9
FIRST_HOLD = 0.75e-6
SLOT = 1e-6
STROBE = 0.25e-6
FRAMES = 3
START = 15

# pixels of 46 mV/decade, the same law in every row
GAIN = -0.02
OFFSET = 1.0


def static_volts(current):
    return OFFSET + GAIN * math.log(current)


def write_wave(path, values):
    """Held VALUES at strobes 750 ns apart from the start, with the output elsewhere 50 mV off."""
    time, strobe, out = [0.0], [0.0], [values[0] + 0.05]
    for k, value in enumerate(values):
        hold = FIRST_HOLD + k * SLOT
        for moment, level, volts in ((hold - 1e-9, 0.0, value + 0.05), (hold, 0.0, value),
                                     (hold + EDGE, HIGH, value), (hold + STROBE, HIGH, value),
                                     (hold + STROBE + EDGE, 0.0, value),
                                     (hold + STROBE + 1e-9, 0.0, value - 0.05)):
            time.append(moment)
            strobe.append(level)
            out.append(volts)
    with open(path, "w") as stream:
        for moment, level, volts in zip(time, strobe, out):
            stream.write(f" {moment:.12e} {level:.12e} {moment:.12e} {volts:.12e} {moment:.12e} {HIGH:.12e}\n")


def scenes():
    uniform = [1e-10] * 16
    alternating = [1e-10 if row % 2 == 0 else 1e-6 for row in range(16)]
    return {"uniform": uniform, "alternating": alternating}


def write_run(folder, offsets=None, frames=FRAMES, record=CASES / "scan_record.txt", only=None):
    """A bench folder whose scans read every row at its static value plus OFFSETS[(scene, frame, row)].
    With ONLY, the folder holds that one scene and the slope references of its odd rows at the
    other scene's photocurrent."""
    offsets = offsets or {}
    shutil.copy(record, folder / "scan.txt")
    for scene, lights in scenes().items():
        if only and scene != only:
            continue
        if only:
            other = scenes()["alternating" if scene == "uniform" else "uniform"]
            for row in range(1, 16, 2):
                write_wave(folder / f"slope_{row}_wave.txt", [static_volts(other[row])])
        for row in range(16):
            write_wave(folder / f"reference_{scene}_{row}_wave.txt", [static_volts(lights[row])])
        held = [static_volts(lights[START])]
        for k in range(frames * 16):
            frame, row = divmod(k, 16)
            held.append(static_volts(lights[row]) + offsets.get((scene, frame, row), 0.0))
        write_wave(folder / f"scan_{scene}_wave.txt", held)
    return folder


def post_scan(folder):
    return post("scan_post", folder)


# Known answers

def test_scan_equal_to_static_rows(tmp_path):
    values = figures(post_scan(write_run(tmp_path)))
    assert values["error_pct"] == pytest.approx(0.0, abs=1e-6)
    assert values["frames"] == FRAMES
    assert values["slope_mv_dec"] == pytest.approx(-1000 * GAIN * math.log(10), rel=1e-6)


def test_scan_known_error(tmp_path):
    # 0.2 mV up on a pixel of -20 mV per e-fold reads 1 % less current
    result = post_scan(write_run(tmp_path, {("alternating", 1, 4): 0.2e-3}))
    values = figures(result)
    assert values["error_pct"] == pytest.approx(100 * (1 - math.exp(-0.01)), rel=1e-4)
    assert "worst of each frame 0.0000, 0.9950, 0.0000 %" in result.stdout
    assert values["error_mv"] == pytest.approx(0.2, rel=1e-4)
    assert values["worst_row"] == 4
    assert values["worst_frame"] == 1
    assert values["uniform_error_pct"] == pytest.approx(0.0, abs=1e-6)


def test_scan_known_error_downwards(tmp_path):
    # 0.2 mV down reads 1 % more current, which tells a swapped sign from the case above
    values = figures(post_scan(write_run(tmp_path, {("uniform", 2, 15): -0.2e-3})))
    assert values["error_pct"] == pytest.approx(100 * (math.exp(0.01) - 1), rel=1e-4)
    assert values["worst_row"] == 15
    assert values["worst_frame"] == 2


@pytest.mark.parametrize("first, second", [("uniform", "alternating"), ("alternating", "uniform")])
def test_scan_worst_in_both_orders(tmp_path, first, second):
    values = figures(post_scan(write_run(tmp_path, {(first, 0, 3): 0.3e-3, (second, 2, 9): 0.1e-3})))
    assert values["error_mv"] == pytest.approx(0.3, rel=1e-4)
    assert values["worst_row"] == 3
    assert values["worst_frame"] == 0
    assert values[f"{first}_error_pct"] > values[f"{second}_error_pct"]


def test_scan_worst_of_frames_in_both_orders(tmp_path):
    early = figures(post_scan(write_run(tmp_path, {("uniform", 0, 6): -0.4e-3, ("uniform", 2, 6): 0.1e-3})))
    assert early["worst_frame"] == 0
    late = figures(post_scan(write_run(tmp_path, {("uniform", 0, 6): 0.1e-3, ("uniform", 2, 6): -0.4e-3})))
    assert late["worst_frame"] == 2
    assert early["error_pct"] == pytest.approx(late["error_pct"], rel=1e-9)


@pytest.mark.parametrize("scene", ["uniform", "alternating"])
def test_one_scene_with_slope_references(tmp_path, scene):
    # each scene runs on its own, with its slope from odd rows held at the other scene's light
    record = CASES / f"scan_record_{scene}.txt"
    (tmp_path / "equal").mkdir()
    equal = figures(post_scan(write_run(tmp_path / "equal", record=record, only=scene)))
    assert equal["error_pct"] == pytest.approx(0.0, abs=1e-6)
    assert equal["slope_mv_dec"] == pytest.approx(-1000 * GAIN * math.log(10), rel=1e-6)
    (tmp_path / "known").mkdir()
    values = figures(post_scan(write_run(tmp_path / "known", {(scene, 1, 4): 0.2e-3}, record=record, only=scene)))
    assert values["error_pct"] == pytest.approx(100 * (1 - math.exp(-0.01)), rel=1e-4)
    assert values["worst_row"] == 4
    assert values[f"{scene}_error_pct"] == pytest.approx(values["error_pct"], rel=1e-9)


def test_slope_reference_sets_the_gain(tmp_path):
    # the slope references alone give the gain: one at twice the light bends it by a known factor
    folder = write_run(tmp_path, {("uniform", 0, 2): 0.2e-3}, record=CASES / "scan_record_uniform.txt",
                       only="uniform")
    for row in range(1, 16, 2):
        write_wave(folder / f"slope_{row}_wave.txt", [OFFSET + 2 * GAIN * math.log(1e-6)
                                                       - GAIN * math.log(1e-10)])
    values = figures(post_scan(folder))
    assert values["slope_mv_dec"] == pytest.approx(-2000 * GAIN * math.log(10), rel=1e-6)
    assert values["error_pct"] == pytest.approx(100 * (1 - math.exp(-0.005)), rel=1e-4)


# Bad input

def test_scan_missing_record(tmp_path):
    write_run(tmp_path)
    (tmp_path / "scan.txt").unlink()
    assert failed(post_scan(tmp_path), "scan.txt")


def test_scan_garbled_record(tmp_path):
    assert failed(post_scan(write_run(tmp_path, record=CASES / "scan_record_garbled.txt")), "not a number")


def test_scan_record_missing_row(tmp_path):
    assert failed(post_scan(write_run(tmp_path, record=CASES / "scan_record_missing_row.txt")), "rows [7]")


def test_scan_record_never_scanned(tmp_path):
    assert failed(post_scan(write_run(tmp_path, record=CASES / "scan_record_no_scan.txt")), "never scanned")


def test_scan_missing_reference(tmp_path):
    write_run(tmp_path)
    (tmp_path / "reference_alternating_5_wave.txt").unlink()
    assert failed(post_scan(tmp_path), "reference_alternating_5_wave.txt")


def test_scan_missing_strobe(tmp_path):
    write_run(tmp_path)
    lights = scenes()["uniform"]
    write_wave(tmp_path / "scan_uniform_wave.txt", [static_volts(lights[0])] * (FRAMES * 16))
    assert failed(post_scan(tmp_path), "whole frames")


def test_scan_truncated_wave(tmp_path):
    write_run(tmp_path)
    path = tmp_path / "scan_alternating_wave.txt"
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:-1] + [lines[-1].rsplit(" ", 2)[0]]) + "\n")
    assert failed(post_scan(tmp_path), "columns")


def test_scan_without_a_second_light(tmp_path):
    assert failed(post_scan(write_run(tmp_path, record=CASES / "scan_record_one_light.txt")), "two photocurrents")


def test_scan_missing_slope_reference(tmp_path):
    write_run(tmp_path, record=CASES / "scan_record_uniform.txt", only="uniform")
    (tmp_path / "slope_9_wave.txt").unlink()
    assert failed(post_scan(tmp_path), "slope_9_wave.txt")


def test_scan_garbled_slope_record(tmp_path):
    assert failed(post_scan(write_run(tmp_path, record=CASES / "scan_record_slope_garbled.txt", only="uniform")),
                  "not a number")


def test_one_scene_without_slope_references(tmp_path):
    # one scene alone sees each row at one photocurrent, so it has no slope
    record = CASES / "scan_record_uniform_no_slope.txt"
    assert failed(post_scan(write_run(tmp_path, record=record, only="uniform")), "two photocurrents")
