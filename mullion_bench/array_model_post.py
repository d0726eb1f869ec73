"""Array model figures."""

import math
from pathlib import Path

import numpy as np

from mullion import calibration as cal
from mullion import cross, drift
from mullion.calibration import RecordError
from mullion.records import read_lines, to_float, to_int

from .bench import POINTS_A, to_point
from .sweep_post import FPN_DECADES, ROWS

POINTS = {"high": cal.NOMINAL_HI_A, "low": cal.NOMINAL_LO_A}
REFERENCE_ROWS = {16: ("ref100", "high"), 17: ("ref1", "low")}
XREF_ROW = 18
FRAMES_AVERAGED = 4
STRIPE_LIGHT_A = 100e-12
SETTLED_STROBES = 16


class ArrayStrobes:
    """Every slice's calibration and baseline strobes, the pass and the stripe frames, draws last.

    cal[(slice, row, point)] and passes[(slice, point)] hold (noiseless outputs, draws) of the
    strobes in time order; frames[(frame, slice, row)] holds the draws of one reference read."""

    def __init__(self):
        self.cal = {}
        self.passes = {}
        self.frames = {}


def read_array_strobes(path, slices, draws):
    """Strobes of the array model's run, refused if garbled or incomplete."""
    strobes = ArrayStrobes()
    fields = {"cal": 6, "pass": 6, "frame": 7}
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise RecordError(f"{path}: cannot read ({error.strerror})") from None

    for number, line in enumerate(text.splitlines(), start=1):
        words = line.split()
        if not words:
            continue
        where = f"{path}:{number}"
        kind = words[0]
        if kind not in fields:
            raise RecordError(f"{where}: record {kind!r} is neither cal, pass nor frame")
        if len(words) != fields[kind] + draws:
            raise RecordError(f"{where}: expected {fields[kind] + draws} fields, got {len(words)}")
        head = words[:fields[kind]]
        try:
            values = np.array(words[fields[kind] - 1:], dtype=float)
        except ValueError:
            raise RecordError(f"{where}: garbled strobe value") from None
        if not np.all(np.isfinite(values)):
            raise RecordError(f"{where}: non-finite strobe value")

        # file each strobe by slice, row and point
        if kind == "frame":
            frame = to_int(head[1], where, 0, 1 << 20)
            head = head[1:]
        index = to_int(head[1], where, 0, slices - 1)
        row = to_int(head[3], where, 0, XREF_ROW)
        point = head[4]
        if point not in POINTS:
            raise RecordError(f"{where}: point {point!r} is neither high nor low")
        if kind == "pass":
            if row != XREF_ROW:
                raise RecordError(f"{where}: pass strobe of row {row}, not the reference pixel's {XREF_ROW}")
            strobes.passes.setdefault((index, point), []).append(values)
        elif kind == "cal":
            if row == XREF_ROW or (row in REFERENCE_ROWS and REFERENCE_ROWS[row][1] != point):
                raise RecordError(f"{where}: calibration strobe of row {row} at {point}")
            strobes.cal.setdefault((index, row, point), []).append(values)
        else:
            if row not in REFERENCE_ROWS:
                raise RecordError(f"{where}: stripe frame read of row {row}, not a reference row")
            key = (frame, index, row)
            if key in strobes.frames:
                raise RecordError(f"{where}: frame {frame}, slice {index}, row {row} given twice")
            strobes.frames[key] = values[1:]

    # check every slice's strobe counts
    for index in range(slices):
        for row in range(ROWS):
            for point in POINTS:
                count_of(strobes.cal, (index, row, point), cal.STROBES, f"slice {index}, row {row} {point}")
        for row, (_, point) in REFERENCE_ROWS.items():
            count_of(strobes.cal, (index, row, point), cal.STROBES, f"slice {index}, reference row {row}")
        for point in POINTS:
            count_of(strobes.passes, (index, point), cal.STROBES, f"slice {index}, pass at {point}")
    for key, series in list(strobes.cal.items()) + list(strobes.passes.items()):
        strobes_array = np.array(series)
        (strobes.cal if key in strobes.cal else strobes.passes)[key] = (strobes_array[:, 0], strobes_array[:, 1:])
    return strobes


def count_of(table, key, count, what):
    found = len(table.get(key, []))
    if found != count:
        raise RecordError(f"strobes: {what} has {found} of {count} strobes")


def read_array_readout(path, slices):
    """Noiseless readout of every (slice, row, scene)."""
    readout = {}
    for number, (light_word, row_word, slice_word, out_word) in read_lines(path, 4):
        where = f"{path}:{number}"
        name, _ = to_point(light_word, where)
        key = (to_int(slice_word, where, 0, slices - 1), to_int(row_word, where, 0, ROWS + 1), name)
        if key in readout:
            raise RecordError(f"{where}: slice {key[0]}, row {key[1]} at {name}A given twice")
        readout[key] = to_float(out_word, where)
    return readout


def read_times(path):
    """Calibration time and the pass's own time, in ms."""
    names = {"reset_release_ns", "cal_done_ns", "cross_request_ns", "cross_done_ns"}
    times = {}
    for number, (name, value) in read_lines(path, 2):
        if name in times:
            raise RecordError(f"{path}:{number}: {name} given twice")
        times[name] = to_float(value, f"{path}:{number}")
    if set(times) != names:
        raise RecordError(f"{path}: expected {', '.join(sorted(names))}, got {sorted(times)}")
    return (1e-6 * (times["cal_done_ns"] - times["reset_release_ns"]),
            1e-6 * (times["cross_done_ns"] - times["cross_request_ns"]))


def point_means(strobes, slices):
    """Strobe means of every draw, shaped (draws + 1, slices, rows) at each point, draw 0 noiseless."""
    means = {}
    for point in POINTS:
        means[point] = np.array([[np.concatenate([[strobes.cal[(index, row, point)][0].mean()],
                                                  strobes.cal[(index, row, point)][1].mean(axis=0)])
                                  for row in range(ROWS)] for index in range(slices)]).transpose(2, 0, 1)
    return means


def pass_means(strobes, slices):
    """xref means of every draw at 100 nA and 1 nA, shaped (draws + 1, slices), draw 0 noiseless."""
    result = []
    for point in POINTS:
        result.append(np.array([np.concatenate([[strobes.passes[(index, point)][0].mean()],
                                                strobes.passes[(index, point)][1].mean(axis=0)])
                                for index in range(slices)]).T)
    return result


def scene_volts(readout, slices):
    missing = [(index, row, name) for name in FPN_DECADES for index in range(slices) for row in range(ROWS)
               if (index, row, name) not in readout]
    if missing:
        raise RecordError(f"readout: slice {missing[0][0]}, row {missing[0][1]} at {missing[0][2]}A missing")
    return np.array([[[readout[(index, row, name)] for row in range(ROWS)] for index in range(slices)]
                     for name in FPN_DECADES])


def calibrated_currents(volts, v_hi, v_lo, y100, y1, crossed):
    """Every pixel's current at each decade, shaped (decades, slices, rows), for one draw."""
    if crossed:
        generators = cross.generator_currents(y100, y1)
        fit = cross.fit_slices(v_hi, v_lo, generators)
    else:
        flat = cal.fit_pixels(v_hi.ravel(), v_lo.ravel())
        fit = cal.Fit(flat.a.reshape(v_hi.shape), flat.b.reshape(v_hi.shape))
    return cal.invert(volts, fit.a[None], fit.b[None])


def fpn_figures(strobes, readout, slices):
    """Worst FPN over all pixels with and without the cross correction, and the worst slice's error
    against the array, each the worst decade of the worst noise draw."""
    volts = scene_volts(readout, slices)
    lights = np.array([POINTS_A[name] for name in FPN_DECADES])
    means = point_means(strobes, slices)
    y100, y1 = pass_means(strobes, slices)

    draws = means["high"].shape[0]
    fpn = {True: np.empty((draws, len(FPN_DECADES))), False: np.empty((draws, len(FPN_DECADES)))}
    slice_means = {True: np.empty((draws, len(FPN_DECADES), slices)), False: np.empty((draws, len(FPN_DECADES), slices))}
    for draw in range(draws):
        for crossed in (True, False):
            currents = calibrated_currents(volts, means["high"][draw], means["low"][draw], y100[draw], y1[draw], crossed)
            fpn[crossed][draw] = cal.fpn_pct(currents.reshape(len(FPN_DECADES), -1), axis=1)
            slice_means[crossed][draw] = 100.0 * np.log(currents / lights[:, None, None]).mean(axis=2)

    # take each slice's mean error against the array's
    slice_error = np.abs(slice_means[True] - slice_means[True].mean(axis=2, keepdims=True)).max(axis=2)
    figures = {
        "fpn_pct": cal.worst(fpn[True][1:]),
        "fpn_noiseless_pct": cal.worst(fpn[True][0]),
        "fpn_uncorrected_pct": cal.worst(fpn[False][1:]),
        "fpn_typical_draw_pct": float(np.median(np.max(fpn[True][1:], axis=1))),
        "slice_error_pct": cal.worst(slice_error[1:]),
    }
    return figures, slice_means


def write_slice_table(path, slice_means):
    """Each slice's mean calibrated error at 100 pA in every noise draw, with and without the
    cross correction, draw 0 noiseless."""
    decade = FPN_DECADES.index("100p")
    lines = ["draw,slice,uncorrected_pct,corrected_pct"]
    for draw in range(slice_means[True].shape[0]):
        for index in range(slice_means[True].shape[2]):
            lines.append(f"{draw},{index},{slice_means[False][draw, decade, index]:.6g},"
                         f"{slice_means[True][draw, decade, index]:.6g}")
    Path(path).write_text("\n".join(lines) + "\n")


def stripe_frames(strobes, slices):
    """The stripe frames' reference reads, shaped (frames, slices, 2, draws), ref100 first."""
    frames = sorted({frame for frame, _, _ in strobes.frames})
    if frames != list(range(len(frames))) or len(frames) < FRAMES_AVERAGED:
        raise RecordError(f"strobes: stripe frames {frames[:3]}... are not numbered from 0, "
                          f"or fewer than {FRAMES_AVERAGED}")
    reads = []
    for frame in frames:
        per_slice = []
        for index in range(slices):
            pair = []
            for row in REFERENCE_ROWS:
                if (frame, index, row) not in strobes.frames:
                    raise RecordError(f"strobes: stripe frame {frame}, slice {index}, row {row} missing")
                pair.append(strobes.frames[(frame, index, row)])
            per_slice.append(pair)
        reads.append(per_slice)
    return np.array(reads)


def correction_pct(fit, base, now, light=STRIPE_LIGHT_A):
    """Drift correction of a pixel at LIGHT, in % of its current."""
    volts = fit.a + fit.b * math.log(light)
    moved = drift.correct(fit, base, now)
    return 100.0 * ((volts - moved.a) / moved.b - math.log(light))


def stripe_figures(strobes, slices):
    """rms spread of the slices' drift corrections about their mean in the last stripe frame, with
    the array's correction and slice by slice."""
    reads = stripe_frames(strobes, slices)
    means = point_means(strobes, slices)
    frames = reads.shape[0]
    spreads = {"array": [], "slice": []}
    for draw in range(reads.shape[3]):
        baselines = [drift.reference_pair(strobes.cal[(index, 16, "high")][1][:, draw].mean(),
                                          strobes.cal[(index, 17, "low")][1][:, draw].mean(),
                                          f"slice {index} baseline") for index in range(slices)]
        records = [[(index, name, reads[frame, index, point, draw])
                    for index in range(slices) for point, name in enumerate(drift.REFERENCES)]
                   for frame in range(frames)]
        together = drift.array_running(records, baselines, FRAMES_AVERAGED, frames)
        corrections = {"array": [], "slice": []}
        for index in range(slices):
            fit = cal.fit_pixels(means["high"][draw + 1, index].mean(keepdims=True),
                                 means["low"][draw + 1, index].mean(keepdims=True))
            fit = cal.Fit(float(fit.a[0]), float(fit.b[0]))
            alone = drift.running([[(name, volts) for slice_index, name, volts in frame if slice_index == index]
                                   for frame in records[-FRAMES_AVERAGED:]], FRAMES_AVERAGED)
            corrections["array"].append(correction_pct(fit, baselines[index], together[index]))
            corrections["slice"].append(correction_pct(fit, baselines[index], alone))
        for name, values in corrections.items():
            spreads[name].append(float(np.std(values)))
    return {
        "stripes_pct": float(np.sqrt(np.mean(np.square(spreads["array"])))),
        "stripes_slice_pct": float(np.sqrt(np.mean(np.square(spreads["slice"])))),
    }


def agreement_mv(strobes, readings):
    """Largest distance of a settled noiseless pass read of the model from the transistors' read of
    the reference pixel in the cross calibration deck, in mV of column output."""
    gaps = []
    for index in range(4):
        for point, current in POINTS.items():
            model = strobes.passes[(index, point)][0][-SETTLED_STROBES:].mean()
            gaps.append(model - readings[(index, "xref", current)])
    return 1e3 * cal.worst(gaps)


def array_figures(folder, slices, draws, readings=None, stripes=True):
    """Figures of one array model run in FOLDER, named for its slice count."""
    folder = Path(folder)
    strobes = read_array_strobes(folder / "strobes.txt", slices, draws)
    readout = read_array_readout(folder / "readout.txt", slices)
    cal_ms, pass_ms = read_times(folder / "calibration.txt")
    figures = {"cal_ms": cal_ms, "pass_ms": pass_ms}
    fpn, slice_means = fpn_figures(strobes, readout, slices)
    figures.update(fpn)
    write_slice_table(folder / "array_slices.csv", slice_means)
    if stripes:
        figures.update(stripe_figures(strobes, slices))
    if readings is not None:
        figures["agree_mv"] = agreement_mv(strobes, readings)
    return {f"array{slices}_{name}": value for name, value in figures.items()}
