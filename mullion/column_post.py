"""Whole-column readout figures."""

import numpy as np

from . import calibration as cal
from .records import input_path, print_figures, read_lines, run, to_float, to_int

ROWS = 16
CAL_ROW = 0
MAX_INDEX = 1023


def read_column(path):
    """Row 0's strobes by point and index, and every readout as (row, current, volts)."""
    strobes = {"hi": {}, "lo": {}}
    reads = []
    for number, words in read_lines(path, 4):
        where = f"{path}:{number}"
        kind = words[0]
        if kind == "cal":
            point = words[1]
            if point not in strobes:
                raise cal.RecordError(f"{where}: point {point!r} is neither hi nor lo")
            index = to_int(words[2], where, 0, MAX_INDEX)
            if index in strobes[point]:
                raise cal.RecordError(f"{where}: row {CAL_ROW}, point {point}: strobe {index} given twice")
            strobes[point][index] = to_float(words[3], where)
        elif kind == "read":
            row = to_int(words[1], where, 0, ROWS - 1)
            current = to_float(words[2], where)
            if current <= 0:
                raise cal.RecordError(f"{where}: photocurrent {words[2]} is not positive")
            reads.append((row, current, to_float(words[3], where)))
        else:
            raise cal.RecordError(f"{where}: record {kind!r} is neither cal nor read")

    if not reads:
        raise cal.RecordError(f"{path}: no rows read")
    return strobes, reads


def column_figures(strobes, reads):
    v_hi = cal.average_strobes(strobes["hi"], CAL_ROW, "hi")
    v_lo = cal.average_strobes(strobes["lo"], CAL_ROW, "lo")
    fit = cal.fit_pixels(v_hi, v_lo, CAL_ROW)

    # invert every row with row 0's fit
    rows, currents, volts = (np.array(column) for column in zip(*reads))
    errors = cal.cal_error_pct(cal.invert(volts, fit.a, fit.b), currents)
    return {
        "cal_error_pct": cal.worst(errors),
        "rows_read": len(set(rows.tolist())),
    }


def main(argv):
    path = input_path("column.txt", argv)
    strobes, reads = read_column(path)
    print(f"column_post: row {CAL_ROW} strobes and {len(reads)} readouts from {path}")
    print_figures(column_figures(strobes, reads))


if __name__ == "__main__":
    run("column_post", main)
