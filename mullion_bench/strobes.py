"""Held samples from a transient's strobe."""

from pathlib import Path

import numpy as np

from mullion.calibration import RecordError
from mullion.records import to_float, to_int
from mullion.strobes import CAL_ROW, LAST_ROW, MAX_INDEX, REFERENCE_ROWS, read_records

from .bench import input_path, run

# sample the held output this long before the strobe falls
LEAD_S = 2e-9

ROW_BITS = tuple(f"row{bit}" for bit in range(5))

CALROW_SIGNALS = ("strobe", "hi_in", "out", "vddd", "cal_done") + ROW_BITS
COLUMN_SIGNALS = ("strobe", "hi_in", "out", "vddd", "read", "cal_done") + ROW_BITS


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


def row_at(time, signals, when, threshold):
    """Row number on the row bits at WHEN, row0 the least significant."""
    row = sum(level_at(time, signals[name], when, threshold) << bit for bit, name in enumerate(ROW_BITS))
    if row > LAST_ROW:
        raise RecordError(f"strobe at {when:.9g} s names row {row}, past the last row {LAST_ROW}")
    return row


def strobe_records(time, signals, threshold):
    """Record lines of every strobe, and the middle time of each frame's first read."""
    lines = []
    counts = {"hi": 0, "lo": 0, "ref100": 0, "ref1": 0}
    frame_starts = []
    previous = None
    for middle, volts in held_samples(time, signals["strobe"], signals["out"], threshold):
        row = row_at(time, signals, middle, threshold)

        # number the frames read after cal_done
        if level_at(time, signals["cal_done"], middle, threshold):
            if previous is None or row <= previous:
                frame_starts.append(middle)
            previous = row
            lines.append(f"read {len(frame_starts) - 1} {row} {volts:.9g}")
            continue

        # file the calibration and reference strobes
        if row in REFERENCE_ROWS:
            reference = REFERENCE_ROWS[row]
            lines.append(f"base {reference} {counts[reference]} {volts:.9g}")
            counts[reference] += 1
        elif row == CAL_ROW:
            point = "hi" if level_at(time, signals["hi_in"], middle, threshold) else "lo"
            lines.append(f"cal {point} {counts[point]} {volts:.9g}")
            counts[point] += 1
        else:
            raise RecordError(f"calibration strobe at {middle:.9g} s of row {row}, "
                              f"but only row {CAL_ROW} calibrates")
    return lines, frame_starts


def step_frame(frame_starts, step_s):
    """First frame whose every read follows the step, or the frame after the last."""
    later = [frame for frame, start in enumerate(frame_starts) if start > step_s]
    return later[0] if later else len(frame_starts)


def read_step_records(path):
    """Strobes, frames and steps of the column bench's records, each step as (frame, volts)."""
    steps = []

    def read_step_record(where, frame, index, volts):
        # The step can name the frame after the last, when it follows every read.
        to_int(index, where, 0, 0)
        steps.append((to_int(frame, where, 0, MAX_INDEX + 1), to_float(volts, where)))

    strobes, frames = read_records(path, {"step": read_step_record})
    return strobes, frames, steps


def read_step(path):
    """Time and size of the supply step from the line 'seconds volts'."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise RecordError(f"{path}: cannot read ({error.strerror})") from None

    lines = [(number, line.split()) for number, line in enumerate(text.splitlines(), start=1) if line.split()]
    if len(lines) != 1 or len(lines[0][1]) != 2:
        raise RecordError(f"{path}: expected one line 'seconds volts'")
    number, (seconds, volts) = lines[0]
    return to_float(seconds, f"{path}:{number}"), to_float(volts, f"{path}:{number}")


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
        raise RecordError("usage: python3 -m mullion_bench.strobes calrow|column [FOLDER]")
    bench = argv[1]
    folder = Path(argv[2]) if len(argv) > 2 else input_path(f"{bench}_wave.txt", argv[:1]).parent

    signals = CALROW_SIGNALS if bench == "calrow" else COLUMN_SIGNALS
    time, waves = read_wave(folder / f"{bench}_wave.txt", signals)
    threshold = 0.5 * float(waves["vddd"][-1])
    lines, frame_starts = strobe_records(time, waves, threshold)

    # mark the first frame read wholly after the supply step
    if bench == "column":
        step_s, step_v = read_step(folder / "column_step.txt")
        lines.append(f"step {step_frame(frame_starts, step_s)} 0 {step_v:.9g}")

    target = folder / f"{bench}.txt"
    target.write_text("\n".join(lines) + "\n")
    reads = sum(line.startswith("read ") for line in lines)
    print(f"strobes: {len(lines)} records, {reads} of them reads in {len(frame_starts)} frames, "
          f"from {bench}_wave.txt into {target.name}")


if __name__ == "__main__":
    run("strobes", main)
