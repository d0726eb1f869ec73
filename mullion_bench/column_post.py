"""Whole-column readout figures."""

from pathlib import Path

import numpy as np

from mullion import calibration as cal
from mullion import drift

from .bench import input_path, print_figures, run
from .strobes import read_currents, read_step_records

ROWS = 16
CAL_ROW = 0
REFERENCES = {"ref100": 16, "ref1": 17}

# running reference length that the datasheet states
FRAMES_AVERAGED = 4


def read_column(path):
    """Row 0's strobes, the reference strobes, the reads of each frame and the step record."""
    strobes, frames, steps = read_step_records(path)
    if not frames:
        raise cal.RecordError(f"{path}: no rows read")
    if len(steps) != 1:
        raise cal.RecordError(f"{path}: {len(steps)} step records, expected exactly one")
    points = {point: strobes[point] for point in ("hi", "lo")}
    base = {name: strobes[name] for name in REFERENCES}
    return points, base, frames, steps[0]


def frame_errors(frame, fit, currents):
    """Pixel rows of a frame and the error of each read inverted with FIT, in %."""
    rows = sorted(row for row in frame if row < ROWS)
    volts = np.array([frame[row] for row in rows])
    expected = np.array([currents[row] for row in rows])
    return rows, cal.cal_error_pct(cal.invert(volts, fit.a, fit.b), expected)


def worst_read(rows, errors):
    """Signed error of largest magnitude and its row."""
    worst = int(np.argmax(np.abs(errors)))
    return float(errors[worst]), rows[worst]


def reference_frames(frames):
    """Each frame's reference reads as (reference row, volts)."""
    return [[(name, frame[row]) for name, row in REFERENCES.items() if row in frame] for frame in frames]


def column_figures(strobes, base, frames, step, currents):
    step_frame = step[0]
    if step_frame < FRAMES_AVERAGED:
        raise cal.RecordError(f"step at frame {step_frame}, but it must come at frame {FRAMES_AVERAGED} "
                              f"or later to leave a corrected frame before it")
    if step_frame > len(frames) - 1:
        raise cal.RecordError(f"step at frame {step_frame}, after the last frame {len(frames) - 1}")

    v_hi = cal.average_strobes(strobes["hi"], CAL_ROW, "hi")
    v_lo = cal.average_strobes(strobes["lo"], CAL_ROW, "lo")
    fit = cal.fit_pixels(v_hi, v_lo, CAL_ROW)
    baseline = drift.baseline(base["ref100"], base["ref1"])

    # invert frame 0 with row 0's fit alone
    rows, errors = frame_errors(frames[0], fit, currents)
    if not rows:
        raise cal.RecordError("frame 0: no pixel rows read")
    figures = {"cal_error_pct": cal.worst(errors), "rows_read": len(rows)}

    # Pass every frame up to this one to the running reference, so that a bad pair is named
    # by its own frame number. Only the last FRAMES_AVERAGED frames are averaged.
    references = reference_frames(frames)
    worst = {}
    for number in range(FRAMES_AVERAGED - 1, len(frames)):
        running = drift.running(references[: number + 1], FRAMES_AVERAGED)
        rows, corrected = frame_errors(frames[number], drift.correct(fit, baseline, running), currents)
        if not rows:
            raise cal.RecordError(f"frame {number}: no pixel rows read")
        _, uncorrected = frame_errors(frames[number], fit, currents)

        corrected_pct, corrected_row = worst_read(rows, corrected)
        uncorrected_pct, uncorrected_row = worst_read(rows, uncorrected)
        worst[number] = abs(corrected_pct)
        print(f"column_post: frame {number} (step {number - step_frame:+d}): "
              f"corrected {corrected_pct:+.3f} % (row {corrected_row}), "
              f"uncorrected {uncorrected_pct:+.3f} % (row {uncorrected_row})")

    figures["corrected_error_pct"] = max(worst[number] for number in range(FRAMES_AVERAGED - 1, step_frame))
    figures["step_peak_pct"] = max(worst[number] for number in range(step_frame, len(frames)))
    figures["step_final_pct"] = worst[len(frames) - 1]
    return figures


def main(argv):
    path = input_path("column.txt", argv)
    strobes, base, frames, step = read_column(path)
    currents = read_currents(Path(path).parent / "column_light.txt")
    print(f"column_post: row {CAL_ROW} and reference strobes, {len(frames)} frames and a "
          f"{1000 * step[1]:.3g} mV step at frame {step[0]} from {path}")
    print_figures(column_figures(strobes, base, frames, step, currents))


if __name__ == "__main__":
    run("column_post", main)
