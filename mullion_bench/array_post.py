"""Whole-array frame figures: row 0 of every slice, lit alike, with and without the cross correction."""

from pathlib import Path

import numpy as np

from mullion import calibration as cal
from mullion import cross
from mullion.strobes import CAL_ROW

from .bench import input_path, print_figures, run
from .strobes import ROW_BITS, held_samples, level_at, read_wave
from .xpass_post import COLUMN_BITS, code_at, SLICES, in_order, pass_turns, read_xpass, slice_records, xpass_figures

LIGHTS = tuple(f"light{index}" for index in range(SLICES))
SIGNALS = (("strobe", "cal_done", "cross_done") + ROW_BITS + COLUMN_BITS
           + tuple(f"hi_in{index}" for index in range(SLICES))
           + tuple(f"out{index}" for index in range(SLICES)) + LIGHTS + ("vddd",))


def array_samples(time, signals, threshold):
    """(strobe middle, held output) of every slice's own readout."""
    return [held_samples(time, signals["strobe"], signals[f"out{index}"], threshold) for index in range(SLICES)]


def lights_at_row0(time, signals, threshold):
    """Each slice's photocurrent in amperes, the deck's light node, at the first row 0 strobe
    after the pass."""
    for middle, _ in held_samples(time, signals["strobe"], signals["out0"], threshold):
        if level_at(time, signals["cross_done"], middle, threshold) and \
                code_at(time, signals, ROW_BITS, middle, threshold) == CAL_ROW:
            return [float(np.interp(middle, time, signals[name])) for name in LIGHTS]
    raise cal.RecordError(f"row {CAL_ROW} not read after the pass")


def array_figures(strobes, frames, lights):
    """Spread and error of row 0 between the slices in the first frame after the pass, calibrated
    with each slice's generator taken as nominal and with the cross correction."""
    lights = np.asarray(lights, dtype=float)
    if lights.shape != (SLICES,) or not np.all(lights > 0):
        raise cal.CalibrationError(f"photocurrents {lights!r}: one positive current a slice needed")

    # each slice's row 0 calibration points
    points = {}
    for point in ("hi", "lo"):
        points[point] = np.array([
            cal.average_strobes(in_order(strobes.get(("cal", index, point), {}), f"slice {index}, {point}"),
                                CAL_ROW, f"{point} of slice {index}")
            for index in range(SLICES)])

    # row 0 of every slice in the first frame after the pass
    if not frames:
        raise cal.RecordError("no frame read after the pass")
    missing = [index for index in range(SLICES) if (CAL_ROW, index) not in frames[0]]
    if missing:
        raise cal.RecordError(f"slice {missing[0]}: row {CAL_ROW} not read in the frame after the pass")
    volts = np.array([frames[0][(CAL_ROW, index)] for index in range(SLICES)])

    # calibrated without and with the cross correction
    plain = cal.fit_pixels(points["hi"], points["lo"], rows=range(SLICES))
    reads, _ = pass_turns(strobes)
    generators = cross.cross_correct(reads, SLICES, count=len(reads[0][2]))
    crossed = cross.fit_slices(points["hi"][:, None], points["lo"][:, None], generators)
    uncorrected = cal.invert(volts, plain.a, plain.b)
    corrected = cal.invert(volts, crossed.a[:, 0], crossed.b[:, 0])

    figures = {
        "array_spread_pct": float(cal.fpn_pct(corrected / lights)),
        "array_spread_uncorrected_pct": float(cal.fpn_pct(uncorrected / lights)),
        "array_error_pct": cal.worst(list(cal.cal_error_pct(corrected, lights))),
        "array_error_uncorrected_pct": cal.worst(list(cal.cal_error_pct(uncorrected, lights))),
    }
    figures.update(xpass_figures(strobes, frames))
    return figures


def main(argv):
    wave = input_path("array_wave.txt", argv)
    time, signals = read_wave(wave, SIGNALS)
    threshold = 0.5 * signals["vddd"][-1]
    lines = slice_records(time, signals, threshold, array_samples(time, signals, threshold), calibrates=True)
    records = wave.parent / "array.txt"
    Path(records).write_text("\n".join(lines) + "\n")
    print(f"array_post: {len(lines)} records from {wave} into {records}")

    lights = lights_at_row0(time, signals, threshold)
    strobes, frames = read_xpass(records)
    print(f"array_post: {len(frames)} frames after the pass, row 0 lit with "
          + ", ".join(f"{1e12 * light:.4g} pA" for light in lights))
    print_figures(array_figures(strobes, frames, lights))


if __name__ == "__main__":
    run("array_post", main)
