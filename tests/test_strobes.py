"""Held samples taken from a transient's strobe."""

import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from mullion.calibration import RecordError
from mullion_bench.strobes import (falling_edges, held_samples, read_currents, read_step, read_wave, step_frame,
                             strobe_records)

ROOT = Path(__file__).resolve().parents[1]
HIGH = 1.2
THRESHOLD = 0.6
WIDTH = 0.25e-6

# column order of each bench's wrdata line
CALROW_WAVE = ("strobe", "hi_in", "out", "vddd", "cal_done", "row0", "row1", "row2", "row3", "row4")
COLUMN_WAVE = ("strobe", "hi_in", "out", "vddd", "read", "cal_done", "row0", "row1", "row2", "row3", "row4")


def pulse_train(time, starts, width):
    """Logic level that is high for WIDTH after each start, with 1 ns edges."""
    level = np.zeros_like(time)
    for start in starts:
        level += np.clip((time - start) / 1e-9, 0, 1) - np.clip((time - start - width) / 1e-9, 0, 1)
    return HIGH * level


def bench_signals(time, slots, done_at, hi_until=0.0):
    """Signals of a strobe at each (start, row, volts) of SLOTS, with cal_done rising at DONE_AT.

    The row bits and the held output change 100 ns before each strobe rises.
    """
    starts = np.array([start for start, _, _ in slots])
    slot = np.maximum(np.searchsorted(starts - 0.1e-6, time, side="right") - 1, 0)
    rows = np.array([row for _, row, _ in slots])[slot]
    signals = {
        "strobe": pulse_train(time, starts, WIDTH),
        "hi_in": HIGH * (time < hi_until),
        "out": np.array([volts for _, _, volts in slots])[slot],
        "vddd": np.full_like(time, HIGH),
        "read": HIGH * (time >= done_at),
        "cal_done": HIGH * (time >= done_at),
    }
    for bit in range(5):
        signals[f"row{bit}"] = HIGH * ((rows >> bit) & 1)
    return signals


def frames_of(rows, first_start, gap_after=None, gap=20e-6):
    """Readout slots 1 us apart for ROWS, with an idle GAP after slot GAP_AFTER."""
    slots = []
    start = first_start
    for number, row in enumerate(rows):
        slots.append((start, row, 0.5 + 0.01 * number))
        start += 1e-6 + (gap if number == gap_after else 0.0)
    return slots


def write_wave(path, time, signals, names):
    with open(path, "w") as stream:
        for k, moment in enumerate(time):
            stream.write(" ".join(f"{moment:.12e} {signals[name][k]:.12e}" for name in names) + "\n")


# Edges and held samples

def test_falling_edges_are_interpolated():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    signal = np.array([0.0, 1.2, 0.0, 0.0])
    edges = falling_edges(time, signal, THRESHOLD)
    assert edges == pytest.approx([1.5])


def test_held_sample_is_taken_before_the_strobe_falls():
    # the output ramps, so the sample time is known from its value
    time = np.linspace(0, 10e-6, 100001)
    strobe = pulse_train(time, [2e-6, 6e-6], 0.25e-6)
    out = 1.0 + 1e3 * time
    samples = held_samples(time, strobe, out, THRESHOLD)
    assert len(samples) == 2
    # 1 V/ms ramp: each value names the fall time less the lead
    assert samples[0][1] == pytest.approx(1.0 + 1e3 * (2.25e-6 + 0.5e-9 - 2e-9), abs=1e-7)
    assert samples[1][1] == pytest.approx(1.0 + 1e3 * (6.25e-6 + 0.5e-9 - 2e-9), abs=1e-7)


def test_strobe_cut_at_the_start_is_not_counted():
    time = np.linspace(0, 4e-6, 4001)
    strobe = HIGH * (time < 1e-6)
    out = np.ones_like(time)
    assert held_samples(time, strobe, out, THRESHOLD) == []


# Records

def test_rows_are_decoded_from_the_bits():
    time = np.linspace(0, 12e-6, 12001)
    slots = [(1e-6, 0, 1.43), (2e-6, 16, 0.98), (3e-6, 17, 1.07), (4e-6, 16, 0.99),
             (8e-6, 5, 1.21), (9e-6, 6, 1.22), (10e-6, 17, 1.08)]
    signals = bench_signals(time, slots, done_at=7e-6, hi_until=1.5e-6)
    lines, starts = strobe_records(time, signals, THRESHOLD)
    print("records:", lines)
    assert lines == ["cal hi 0 1.43", "base ref100 0 0.98", "base ref1 0 1.07", "base ref100 1 0.99",
                     "read 0 5 1.21", "read 0 6 1.22", "read 0 17 1.08"]
    assert starts == pytest.approx([8e-6 + 0.5 * WIDTH], abs=2e-9)


def test_calibration_points_follow_hi_in_at_the_middle_of_each_strobe():
    time = np.linspace(0, 20e-6, 200001)
    slots = [(1e-6, 0, 1.4), (3e-6, 0, 1.4), (11e-6, 0, 1.5), (15e-6, 0, 1.5)]
    signals = bench_signals(time, slots, done_at=30e-6)
    # hi_in falls exactly where the second strobe ends, as the sequencer does at the last strobe
    signals["hi_in"] = HIGH * (time < 3e-6 + WIDTH)
    lines, _ = strobe_records(time, signals, THRESHOLD)
    assert lines == ["cal hi 0 1.4", "cal hi 1 1.4", "cal lo 0 1.5", "cal lo 1 1.5"]


def test_frames_count_across_an_idle_gap():
    time = np.linspace(0, 60e-6, 60001)
    rows = [0, 1, 16, 17, 0, 1, 16, 17, 0, 1, 3, 3, 2]
    slots = frames_of(rows, 5e-6, gap_after=3)
    lines, starts = strobe_records(time, bench_signals(time, slots, done_at=4e-6), THRESHOLD)
    print("records:", lines)
    frames = [int(line.split()[1]) for line in lines]
    assert frames == [0, 0, 0, 0, 1, 1, 1, 1, 2, 2, 2, 3, 4]
    assert [int(line.split()[2]) for line in lines] == rows

    # each frame starts at its first strobe's middle
    first = [slots[number][0] + 0.5 * WIDTH for number in (0, 4, 8, 11, 12)]
    assert starts == pytest.approx(first, abs=2e-9)


@pytest.mark.parametrize("row", [18, 24, 31])
def test_row_past_the_reference_rows_fails(row):
    time = np.linspace(0, 10e-6, 10001)
    slots = frames_of([0, row, 1], 2e-6)
    with pytest.raises(RecordError, match=f"names row {row}, past the last row 17"):
        strobe_records(time, bench_signals(time, slots, done_at=1e-6), THRESHOLD)


@pytest.mark.parametrize("row", [1, 3, 15])
def test_calibration_of_another_row_fails(row):
    time = np.linspace(0, 10e-6, 10001)
    slots = frames_of([0, row], 2e-6)
    with pytest.raises(RecordError, match=f"of row {row}, but only row 0 calibrates"):
        strobe_records(time, bench_signals(time, slots, done_at=9e-6), THRESHOLD)


# Supply step

def test_step_frame_is_the_first_frame_wholly_after_the_step():
    starts = [10e-6, 30e-6, 50e-6]
    assert step_frame(starts, 5e-6) == 0
    assert step_frame(starts, 29.9e-6) == 1
    assert step_frame(starts, 30.1e-6) == 2
    assert step_frame(starts, 60e-6) == 3


@pytest.mark.parametrize(
    "text, words",
    [
        ("2.5e-05 3e-3\n8e-05 3e-3\n", "expected one line"),
        ("2.5e-05\n", "expected one line"),
        ("", "expected one line"),
        ("2.5e-05 3mV\n", "not a number"),
    ],
)
def test_garbled_step_fails(tmp_path, text, words):
    path = tmp_path / "column_step.txt"
    path.write_text(text)
    with pytest.raises(RecordError, match=words):
        read_step(path)


def test_step_is_read(tmp_path):
    path = tmp_path / "column_step.txt"
    path.write_text("\n2.5e-05 -0.003\n")
    assert read_step(path) == pytest.approx((2.5e-5, -3e-3))


# Input files

def test_wave_with_missing_column_fails(tmp_path):
    path = tmp_path / "calrow_wave.txt"
    path.write_text("0 0 0 0 0 1.4\n1e-9 0 1e-9 0\n")
    with pytest.raises(RecordError, match="expected 6 columns"):
        read_wave(path, ("strobe", "hi_in", "out"))


def test_garbled_wave_fails(tmp_path):
    path = tmp_path / "calrow_wave.txt"
    path.write_text("0 0 0 0 0 1.4\n1e-9 0 1e-9 O 1e-9 1.4\n")
    with pytest.raises(RecordError, match="not a number"):
        read_wave(path, ("strobe", "hi_in", "out"))


def test_currents_need_every_row(tmp_path):
    path = tmp_path / "column_light.txt"
    path.write_text("".join(f"{row} 1e-9\n" for row in range(15)))
    with pytest.raises(RecordError, match=r"rows \[15\]"):
        read_currents(path)


def test_currents_follow_their_row_numbers(tmp_path):
    path = tmp_path / "column_light.txt"
    path.write_text("".join(f"{row} {row + 1}e-9\n" for row in reversed(range(16))))
    assert read_currents(path)[0] == pytest.approx(1e-9)
    assert read_currents(path)[15] == pytest.approx(16e-9)


# Command line

def run_strobes(bench, folder):
    print(f"running strobes {bench} in {folder}")
    return subprocess.run([sys.executable, "-m", "mullion_bench.strobes", bench, str(folder)],
                          cwd=ROOT, capture_output=True, text=True, timeout=60)


def test_script_writes_calrow_records(tmp_path):
    time = np.linspace(0, 40e-6, 40001)
    slots = [(2e-6, 0, 1.43), (6e-6, 0, 1.53), (10e-6, 16, 0.98), (12e-6, 17, 1.07)]
    slots += frames_of([0, 16, 17], 20e-6, gap_after=2, gap=10e-6)[:3]
    slots += frames_of([0, 16, 17], 35e-6)
    signals = bench_signals(time, slots, done_at=15e-6, hi_until=4e-6)
    write_wave(tmp_path / "calrow_wave.txt", time, signals, CALROW_WAVE)
    result = run_strobes("calrow", tmp_path)
    assert result.returncode == 0, result.stderr
    assert (tmp_path / "calrow.txt").read_text().splitlines() == [
        "cal hi 0 1.43", "cal lo 0 1.53", "base ref100 0 0.98", "base ref1 0 1.07",
        "read 0 0 0.5", "read 0 16 0.51", "read 0 17 0.52", "read 1 0 0.5", "read 1 16 0.51", "read 1 17 0.52"]


def test_script_writes_the_column_step(tmp_path):
    time = np.linspace(0, 30e-6, 30001)
    slots = [(1e-6, 0, 1.43), (2e-6, 16, 0.98), (3e-6, 17, 1.07)]
    slots += frames_of([0, 1, 16, 17] * 4, 5e-6)
    signals = bench_signals(time, slots, done_at=4e-6)
    write_wave(tmp_path / "column_wave.txt", time, signals, COLUMN_WAVE)

    # step inside frame 1, so frame 2 is the first read wholly after it
    (tmp_path / "column_step.txt").write_text("10.5e-6 0.003\n")
    result = run_strobes("column", tmp_path)
    assert result.returncode == 0, result.stderr
    lines = (tmp_path / "column.txt").read_text().splitlines()
    assert lines[:4] == ["cal lo 0 1.43", "base ref100 0 0.98", "base ref1 0 1.07", "read 0 0 0.5"]
    assert [line for line in lines if line.startswith("step ")] == ["step 2 0 0.003"]
    assert lines[-2] == "read 3 17 0.65"


def test_script_without_wave_fails(tmp_path):
    result = run_strobes("calrow", tmp_path)
    assert result.returncode != 0
    assert "cannot read" in result.stderr


def test_column_script_without_step_fails(tmp_path):
    time = np.linspace(0, 10e-6, 10001)
    signals = bench_signals(time, frames_of([0, 1, 16, 17], 2e-6), done_at=1e-6)
    write_wave(tmp_path / "column_wave.txt", time, signals, COLUMN_WAVE)
    result = run_strobes("column", tmp_path)
    assert result.returncode != 0
    assert "column_step.txt" in result.stderr and "cannot read" in result.stderr
