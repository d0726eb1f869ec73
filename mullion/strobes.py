"""Held samples from a transient's strobe."""

import sys
from pathlib import Path

import numpy as np

from .calibration import RecordError
from .records import input_path, run, to_float, to_int

# sample the held output this long before the strobe falls
LEAD_S = 2e-9


def read_wave(path, signals):
    """Time and SIGNALS columns of an ngspice wrdata file (a time column before each signal)."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise RecordError(f"{path}: cannot read ({error.strerror})") from None

    rows = []
    width = 2 * len(signals)
    for number, line in enumerate(text.splitlines(), start=1):
        words = line.split()
        if not words:
            continue
        if len(words) != width:
            raise RecordError(f"{path}:{number}: expected {width} columns, got {len(words)}")
        rows.append([to_float(word, f"{path}:{number}") for word in words])
    if len(rows) < 2:
        raise RecordError(f"{path}: no waveform")

    table = np.array(rows)
    time = table[:, 0]
    if np.any(np.diff(time) < 0):
        raise RecordError(f"{path}: time runs backwards")
    return time, {name: table[:, 2 * k + 1] for k, name in enumerate(signals)}


def falling_edges(time, signal, threshold):
    """Times at which SIGNAL falls through THRESHOLD, interpolated."""
    above = signal > threshold
    edges = np.nonzero(above[:-1] & ~above[1:])[0]
    fraction = (signal[edges] - threshold) / (signal[edges] - signal[edges + 1])
    return time[edges] + fraction * (time[edges + 1] - time[edges])


def rising_edges(time, signal, threshold):
    return falling_edges(time, -signal, -threshold)


def held_samples(time, strobe, out, threshold, lead=LEAD_S):
    """(strobe middle time, held output) for every strobe that both starts and ends."""
    starts = rising_edges(time, strobe, threshold)
    ends = falling_edges(time, strobe, threshold)
    samples = []
    for end in ends:
        earlier = starts[starts < end]
        if len(earlier):
            middle = 0.5 * (earlier[-1] + end)
            samples.append((middle, float(np.interp(end - lead, time, out))))
    return samples


def level_at(time, signal, when, threshold):
    return bool(np.interp(when, time, signal) > threshold)


def calrow_records(time, signals, threshold):
    """Lines 'point index volts' of one row's calibration strobes."""
    lines = []
    counts = {"hi": 0, "lo": 0}
    for middle, volts in held_samples(time, signals["strobe"], signals["out"], threshold):
        point = "hi" if level_at(time, signals["hi"], middle, threshold) else "lo"
        lines.append(f"{point} {counts[point]} {volts:.9g}")
        counts[point] += 1
    return lines


def column_records(time, signals, threshold, currents):
    """Row 0's calibration strobes, then each readout strobe with its row's photocurrent.

    Readout strobes name the rows in scan order from row 0, starting with the first strobe
    after read rises.
    """
    read_rises = rising_edges(time, signals["read"], threshold)
    if len(read_rises) != 1:
        raise RecordError(f"read rises {len(read_rises)} times, expected once")
    start = read_rises[0]

    lines = []
    counts = {"hi": 0, "lo": 0}
    row = 0
    for middle, volts in held_samples(time, signals["strobe"], signals["out"], threshold):
        if middle < start:
            point = "hi" if level_at(time, signals["hi"], middle, threshold) else "lo"
            lines.append(f"cal {point} {counts[point]} {volts:.9g}")
            counts[point] += 1
        else:
            lines.append(f"read {row} {currents[row]:.6g} {volts:.9g}")
            row = (row + 1) % len(currents)
    return lines


def read_currents(path):
    """Photocurrent of each row from lines 'row amperes'."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise RecordError(f"{path}: cannot read ({error.strerror})") from None

    currents = {}
    for number, line in enumerate(text.splitlines(), start=1):
        words = line.split()
        if not words:
            continue
        where = f"{path}:{number}"
        if len(words) != 2:
            raise RecordError(f"{where}: expected 'row amperes', got {line.strip()!r}")
        row = to_int(words[0], where, 0, 15)
        if row in currents:
            raise RecordError(f"{where}: row {row} given twice")
        currents[row] = to_float(words[1], where)
    missing = sorted(set(range(16)) - set(currents))
    if missing:
        raise RecordError(f"{path}: no photocurrent for rows {missing}")
    return [currents[row] for row in range(16)]


def main(argv):
    if len(argv) < 2 or argv[1] not in ("calrow", "column"):
        raise RecordError("usage: python3 -m mullion.strobes calrow|column [FOLDER]")
    bench = argv[1]
    folder = Path(argv[2]) if len(argv) > 2 else input_path(f"{bench}_wave.txt", argv[:1]).parent

    if bench == "calrow":
        time, signals = read_wave(folder / "calrow_wave.txt", ("strobe", "hi", "out", "vddd"))
        threshold = 0.5 * float(signals["vddd"][-1])
        lines = calrow_records(time, signals, threshold)
    else:
        time, signals = read_wave(folder / "column_wave.txt", ("strobe", "hi", "out", "vddd", "read"))
        threshold = 0.5 * float(signals["vddd"][-1])
        lines = column_records(time, signals, threshold, read_currents(folder / "column_light.txt"))

    target = folder / f"{bench}.txt"
    target.write_text("\n".join(lines) + "\n")
    print(f"strobes: {len(lines)} held samples from {bench}_wave.txt into {target.name}")


if __name__ == "__main__":
    run("strobes", main)
