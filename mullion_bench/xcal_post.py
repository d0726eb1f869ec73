"""Cross calibration figures."""

import numpy as np

from mullion import calibration as cal
from mullion import cross
from mullion.records import read_lines, to_float, to_int

from .bench import input_path, print_figures, run

SLICES = 4
KINDS = ("pixel", "xref", "moved")


def read_xcal(path):
    """Value of every (slice, kind, nominal current), each given exactly once."""
    readings = {}
    for number, (slice_word, kind, current_word, value_word) in read_lines(path, 4):
        where = f"{path}:{number}"
        index = to_int(slice_word, where, 0, SLICES - 1)
        if kind not in KINDS:
            raise cal.RecordError(f"{where}: kind {kind!r} is not pixel, xref or moved")
        current = cross.nominal_current(to_float(current_word, where), where)
        value = to_float(value_word, where)
        if kind != "xref" and value <= 0:
            raise cal.RecordError(f"{where}: {kind} current {value_word} A is not positive")

        key = (index, kind, current)
        if key in readings:
            raise cal.RecordError(f"{where}: slice {index}, {kind} at {cross.CURRENT_NAMES[current]} given twice")
        readings[key] = value

    # check every slice for every reading
    for index in range(SLICES):
        for kind in KINDS:
            for current, name in cross.CURRENT_NAMES.items():
                if (index, kind, current) not in readings:
                    raise cal.RecordError(f"{path}: slice {index}, {kind} at {name} missing")
    return readings


def ratios(currents):
    """Each slice's current over the geometric mean of every slice's."""
    logs = np.log(np.asarray(currents, dtype=float))
    return np.exp(logs - logs.mean())


def xcal_figures(readings):
    """Figures of the cross correction, and the worst slice's (slice, current, error in %)."""
    slices = range(SLICES)

    # correct from the xref reads, one strobe each
    reads = [(index, current, [readings[(index, "xref", current)]])
             for index in slices for current in cross.CURRENT_NAMES]
    generators = cross.cross_correct(reads, SLICES, count=1)
    corrected = {cal.NOMINAL_HI_A: generators.i100 / cal.NOMINAL_HI_A,
                 cal.NOMINAL_LO_A: generators.i1 / cal.NOMINAL_LO_A}
    uncorrected = {current: np.ones(SLICES) for current in cross.CURRENT_NAMES}

    def errors(kind, estimate):
        table = {}
        for current in cross.CURRENT_NAMES:
            truth = ratios([readings[(index, kind, current)] for index in slices])
            for index in slices:
                table[(index, current)] = 100.0 * (estimate[current][index] / truth[index] - 1.0)
        return table

    error = errors("pixel", corrected)
    worst_slice, worst_current = max(error, key=lambda key: abs(error[key]))
    figures = {
        "cross_error_pct": cal.worst(list(error.values())),
        "cross_spread_pct": cal.worst(list(errors("pixel", uncorrected).values())),
        "cross_drift_pct": cal.worst(list(errors("moved", corrected).values())),
        "cross_error_slice": worst_slice,
        "cross_error_current_a": worst_current,
        "xref_gain_mv": 1000.0 * generators.gain,
    }
    return figures, (worst_slice, worst_current, error[(worst_slice, worst_current)])


def main(argv):
    path = input_path("xcal.txt", argv)
    readings = read_xcal(path)
    print(f"xcal_post: {len(readings)} readings of {SLICES} slices from {path}")

    figures, (worst_slice, worst_current, error) = xcal_figures(readings)
    print(f"xcal_post: worst after the cross correction in slice {worst_slice} at "
          f"{cross.CURRENT_NAMES[worst_current]}: {error:+.4f} % of its generator ratio")
    print_figures(figures)


if __name__ == "__main__":
    run("xcal_post", main)
