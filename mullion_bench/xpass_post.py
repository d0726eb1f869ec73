"""Cross pass figures."""

from pathlib import Path

import numpy as np

from mullion import calibration as cal
from mullion import cross
from mullion.records import read_lines, to_float, to_int
from mullion.strobes import CAL_ROW, LAST_ROW, MAX_INDEX, POINTS, REFERENCE_ROWS

from .bench import input_path, print_figures, run
from .strobes import ROW_BITS, held_samples, level_at, read_wave, rising_edges

SLICES = 4
XREF_ROW = 18
COLUMN_BITS = ("column0", "column1")
SETTLED_STROBES = 16
SIGNALS = (("strobe", "cal_done", "cross_done") + ROW_BITS + COLUMN_BITS
           + tuple(f"hi_in{index}" for index in range(SLICES))
           + ("out0",) + tuple(f"col{index}" for index in range(1, SLICES)) + ("vddd",))


def code_at(time, signals, names, when, threshold):
    return sum(level_at(time, signals[name], when, threshold) << bit for bit, name in enumerate(names))


def xpass_samples(time, signals, threshold):
    """(strobe middle, volts) of every slice: slice 0 at its held output, the other slices, which
    have no readout, at col as the strobe rises and the hold closes."""
    samples = [held_samples(time, signals["strobe"], signals["out0"], threshold)]
    starts = rising_edges(time, signals["strobe"], threshold)
    for index in range(1, SLICES):
        samples.append([(middle, float(np.interp(starts[starts < middle][-1], time, signals[f"col{index}"])))
                        for middle, _ in samples[0]])
    return samples


def slice_records(time, signals, threshold, samples, calibrates=False):
    """Record lines of every strobe: calibration, baseline, pass and frame reads.

    SAMPLES holds each slice's (strobe middle, volts); the reference pixel is read through
    slice 0. Row 0 strobes before cal_done are calibration strobes where the bench CALIBRATES.
    """
    lines = []
    counts = {}
    frame = -1
    previous = None

    def count(key):
        counts[key] = counts.get(key, 0) + 1
        return counts[key] - 1

    for strobe in range(len(samples[0])):
        middle = samples[0][strobe][0]
        volts = [samples[index][strobe][1] for index in range(SLICES)]
        row = code_at(time, signals, ROW_BITS, middle, threshold)
        done = level_at(time, signals["cal_done"], middle, threshold)
        passed = level_at(time, signals["cross_done"], middle, threshold)

        # file the reference pixel's strobes by slice and current, read through column 0
        if row == XREF_ROW:
            index = code_at(time, signals, COLUMN_BITS, middle, threshold)
            if not done or passed or index >= SLICES:
                raise cal.RecordError(f"reference pixel strobe at {middle:.9g} s names slice {index}, "
                                      f"cal_done {done:d}, cross_done {passed:d}")
            current = cal.NOMINAL_HI_A if level_at(time, signals[f"hi_in{index}"], middle, threshold) else cal.NOMINAL_LO_A
            lines.append(f"pass {index} {current:g} {count(('pass', index, current))} {volts[0]:.9g}")
        elif row > LAST_ROW:
            raise cal.RecordError(f"strobe at {middle:.9g} s names row {row}, past the last row {LAST_ROW}")

        # file every slice's calibration of row 0 and the baseline of its reference rows
        elif not done:
            if row in REFERENCE_ROWS:
                for index in range(SLICES):
                    name = REFERENCE_ROWS[row]
                    lines.append(f"base {index} {name} {count(('base', index, name))} {volts[index]:.9g}")
            elif row == CAL_ROW and calibrates:
                for index in range(SLICES):
                    point = "hi" if level_at(time, signals[f"hi_in{index}"], middle, threshold) else "lo"
                    lines.append(f"cal {index} {point} {count(('cal', index, point))} {volts[index]:.9g}")
            else:
                raise cal.RecordError(f"strobe at {middle:.9g} s of row {row} before cal_done, "
                                      f"but this bench calibrates {'row 0 alone' if calibrates else 'no pixel row'}")

        # number the frames read after the pass
        elif passed:
            if previous is None or row <= previous:
                frame += 1
            previous = row
            for index in range(SLICES):
                lines.append(f"read {frame} {row} {index} {volts[index]:.9g}")
        else:
            raise cal.RecordError(f"strobe at {middle:.9g} s of row {row} after cal_done and before the pass ended")
    return lines


def wave_records(time, signals, threshold):
    """Record lines of the cross pass bench, which calibrates no pixel row."""
    return slice_records(time, signals, threshold, xpass_samples(time, signals, threshold))


def read_xpass(path):
    """Calibration, baseline and pass strobes as {(kind, slice, name): {index: volts}}, frames as
    [{(row, slice): volts}]."""
    strobes = {}
    frames = {}
    for number, (kind, first, second, third, volts_word) in read_lines(path, 5):
        where = f"{path}:{number}"
        volts = to_float(volts_word, where)
        if kind in ("cal", "base", "pass"):
            index = to_int(first, where, 0, SLICES - 1)
            if kind == "cal":
                if second not in POINTS:
                    raise cal.RecordError(f"{where}: point {second!r} is neither hi nor lo")
                name = second
            elif kind == "base":
                if second not in REFERENCE_ROWS.values():
                    raise cal.RecordError(f"{where}: reference {second!r} is neither ref100 nor ref1")
                name = second
            else:
                name = cross.nominal_current(to_float(second, where), where)
            strobe = to_int(third, where, 0, MAX_INDEX)
            series = strobes.setdefault((kind, index, name), {})
            if strobe in series:
                raise cal.RecordError(f"{where}: {kind} of slice {index}, strobe {strobe} given twice")
            series[strobe] = volts
        elif kind == "read":
            reads = frames.setdefault(to_int(first, where, 0, MAX_INDEX), {})
            key = (to_int(second, where, 0, LAST_ROW), to_int(third, where, 0, SLICES - 1))
            if key in reads:
                raise cal.RecordError(f"{where}: frame {first}, row {key[0]} of slice {key[1]} given twice")
            reads[key] = volts
        else:
            raise cal.RecordError(f"{where}: record {kind!r} is neither cal, base, pass nor read")

    # check that no frame is skipped
    skipped = sorted(set(range(len(frames))) - set(frames))
    if skipped:
        raise cal.RecordError(f"{path}: frame {skipped[0]} not read, yet frame {max(frames)} was")
    return strobes, [frames[index] for index in range(len(frames))]


def in_order(series, what):
    """Strobe values by index, refused if an index is skipped."""
    if sorted(series) != list(range(len(series))):
        raise cal.RecordError(f"{what}: strobes {sorted(series)} are not numbered from 0 without a gap")
    return np.array([series[index] for index in range(len(series))])


def pass_turns(strobes):
    """Every turn's strobes as (slice, current, strobes) reads, refused unless every turn took the
    same number, and each turn's last sixteen strobes against its first sixteen in mV."""
    counts = []
    settled = []
    reads = []
    for index in range(SLICES):
        for current, name in cross.CURRENT_NAMES.items():
            series = in_order(strobes.get(("pass", index, current), {}), f"slice {index} at {name}")
            counts.append(len(series))
            if len(series) < SETTLED_STROBES:
                raise cal.RecordError(f"slice {index} at {name}: {len(series)} pass strobes, "
                                      f"{SETTLED_STROBES} needed to judge settling")

            # compare the last sixteen strobes with the first sixteen
            drift = series[-SETTLED_STROBES:].mean() - series[:SETTLED_STROBES].mean()
            settled.append(1000.0 * drift)
            reads.append((index, current, list(series)))

    # check that every turn took the same strobes
    if len(set(counts)) != 1:
        raise cal.RecordError(f"pass strobes differ between turns: {counts} by slice and current")
    return reads, settled


def xpass_figures(strobes, frames):
    """Strobe count, settling of each turn and the reference rows' return after the pass."""
    reads, settled = pass_turns(strobes)
    count = len(reads[0][2])

    # compare each reference row in the first frame after the pass with its baseline
    if not frames:
        raise cal.RecordError("no frame read after the pass")
    returned = {}
    for index in range(SLICES):
        for row, name in REFERENCE_ROWS.items():
            baseline = in_order(strobes.get(("base", index, name), {}), f"slice {index}, {name} baseline")
            if not len(baseline):
                raise cal.RecordError(f"slice {index}: no {name} baseline strobe")
            if (row, index) not in frames[0]:
                raise cal.RecordError(f"slice {index}: {name} not read in the frame after the pass")
            returned[(index, name)] = 1000.0 * (frames[0][(row, index)] - baseline.mean())

    # cross correction of the pass, as the correction code takes it
    generators = cross.cross_correct(reads, SLICES, count=count)
    ratios = np.concatenate([generators.i100 / cal.NOMINAL_HI_A, generators.i1 / cal.NOMINAL_LO_A])

    return {
        "cross_strobes": count,
        "cross_settled_mv": cal.worst(settled),
        "cross_return_mv": cal.worst([returned[(index, "ref1")] for index in range(SLICES)]),
        "cross_return_ref100_mv": cal.worst([returned[(index, "ref100")] for index in range(SLICES)]),
        "pass_spread_pct": cal.worst(list(100.0 * (ratios - 1.0))),
    }


def main(argv):
    folder = input_path("xpass_wave.txt", argv).parent
    wave = input_path("xpass_wave.txt", argv)
    time, signals = read_wave(wave, SIGNALS)
    threshold = 0.5 * signals["vddd"][-1]
    lines = wave_records(time, signals, threshold)
    records = folder / "xpass.txt"
    Path(records).write_text("\n".join(lines) + "\n")
    print(f"xpass_post: {len(lines)} records from {wave} into {records}")

    strobes, frames = read_xpass(records)
    figures = xpass_figures(strobes, frames)
    print(f"xpass_post: {len(frames)} frames after the pass")
    print_figures(figures)


if __name__ == "__main__":
    run("xpass_post", main)
