"""Held samples taken from a transient's strobe."""

import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from mullion.calibration import RecordError
from mullion.strobes import calrow_records, column_records, falling_edges, held_samples, read_currents, read_wave

ROOT = Path(__file__).resolve().parents[1]
HIGH = 1.2
THRESHOLD = 0.6


def pulse_train(time, starts, width):
    """Logic level that is high for WIDTH after each start, with 1 ns edges."""
    level = np.zeros_like(time)
    for start in starts:
        level += np.clip((time - start) / 1e-9, 0, 1) - np.clip((time - start - width) / 1e-9, 0, 1)
    return HIGH * level


def write_wave(path, time, columns):
    with open(path, "w") as stream:
        for k, moment in enumerate(time):
            stream.write(" ".join(f"{moment:.12e} {column[k]:.12e}" for column in columns) + "\n")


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


def test_calrow_points_follow_hi_at_the_middle_of_each_strobe():
    time = np.linspace(0, 20e-6, 200001)
    starts = [1e-6, 3e-6, 11e-6, 15e-6]
    strobe = pulse_train(time, starts, 0.5e-6)
    # hi falls exactly where the second strobe ends, as the sequencer does at the last strobe
    hi = HIGH * (time < 3.5e-6)
    out = np.where(time < 8e-6, 1.4, 1.5)
    lines = calrow_records(time, {"strobe": strobe, "hi": hi, "out": out}, THRESHOLD)
    assert lines == ["hi 0 1.4", "hi 1 1.4", "lo 0 1.5", "lo 1 1.5"]


def test_column_reads_rows_in_order_after_read_rises():
    time = np.linspace(0, 30e-6, 300001)
    strobe = pulse_train(time, [2e-6] + [10e-6 + k * 1e-6 for k in range(3)], 0.25e-6)
    read = HIGH * (time > 9e-6)
    hi = np.zeros_like(time)
    out = 1.0 + 1e3 * time
    currents = [1e-6 / (k + 1) for k in range(16)]
    lines = column_records(time, {"strobe": strobe, "hi": hi, "out": out, "read": read}, THRESHOLD, currents)
    assert lines[0].startswith("cal lo 0 ")
    assert [line.split()[:3] for line in lines[1:]] == [
        ["read", "0", "1e-06"], ["read", "1", "5e-07"], ["read", "2", "3.33333e-07"]]


def test_column_refuses_read_that_never_rises():
    time = np.linspace(0, 1e-6, 11)
    flat = np.zeros_like(time)
    with pytest.raises(RecordError, match="read rises 0 times"):
        column_records(time, {"strobe": flat, "hi": flat, "out": flat, "read": flat}, THRESHOLD, [1e-9] * 16)


def test_wave_with_missing_column_fails(tmp_path):
    path = tmp_path / "calrow_wave.txt"
    path.write_text("0 0 0 0 0 1.4\n1e-9 0 1e-9 0\n")
    with pytest.raises(RecordError, match="expected 6 columns"):
        read_wave(path, ("strobe", "hi", "out"))


def test_garbled_wave_fails(tmp_path):
    path = tmp_path / "calrow_wave.txt"
    path.write_text("0 0 0 0 0 1.4\n1e-9 0 1e-9 O 1e-9 1.4\n")
    with pytest.raises(RecordError, match="not a number"):
        read_wave(path, ("strobe", "hi", "out"))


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


def test_script_writes_calrow_records(tmp_path):
    time = np.linspace(0, 10e-6, 10001)
    strobe = pulse_train(time, [2e-6, 6e-6], 0.5e-6)
    hi = HIGH * (time < 4e-6)
    out = np.where(time < 4e-6, 1.43, 1.53)
    write_wave(tmp_path / "calrow_wave.txt", time, [strobe, hi, out, np.full_like(time, HIGH)])
    print("running strobes calrow on a two-strobe wave")
    result = subprocess.run([sys.executable, "-m", "mullion.strobes", "calrow", str(tmp_path)],
                            cwd=ROOT, capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stderr
    assert (tmp_path / "calrow.txt").read_text().split("\n")[:2] == ["hi 0 1.43", "lo 0 1.53"]


def test_script_without_wave_fails(tmp_path):
    result = subprocess.run([sys.executable, "-m", "mullion.strobes", "calrow", str(tmp_path)],
                            cwd=ROOT, capture_output=True, text=True, timeout=60)
    assert result.returncode != 0
    assert "cannot read" in result.stderr
