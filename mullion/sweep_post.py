"""Sixteen-row sweep figures."""

import csv

import numpy as np

from . import calibration as cal
from .records import input_path, print_figures, read_lines, run, to_float, to_int, to_point

ROWS = 16
CAL_POINTS = ("1n", "100n")
DECADES = ("10p", "100p", "1n", "10n", "100n", "1u")
HALF_DECADES = ("316p", "3.16n", "31.6n", "316n")
PHOTO_POINTS = DECADES + HALF_DECADES
FPN_DECADES = DECADES[1:]


def read_sweep(path):
    """Output voltage and current of every (row, kind, decade), each given once."""
    points = {}
    for number, (row_word, kind, current_word, vout_word) in read_lines(path, 4):
        where = f"{path}:{number}"
        row = to_int(row_word, where, 0, ROWS - 1)
        if kind not in ("cal", "photo"):
            raise cal.RecordError(f"{where}: kind {kind!r} is neither cal nor photo")
        decade, current = to_point(current_word, where)
        if decade not in (CAL_POINTS if kind == "cal" else PHOTO_POINTS):
            raise cal.RecordError(f"{where}: row {row} has no {kind} point at {current_word} A")
        key = (row, kind, decade)
        if key in points:
            raise cal.RecordError(f"{where}: row {row}, {kind} {decade}A given twice")
        points[key] = (current, to_float(vout_word, where))

    # check every row for every point
    for row in range(ROWS):
        for kind, decades in (("cal", CAL_POINTS), ("photo", PHOTO_POINTS)):
            for decade in decades:
                if (row, kind, decade) not in points:
                    raise cal.RecordError(f"{path}: row {row}, {kind} {decade}A missing")
    return points


def sweep_figures(points):
    """Figures of the sweep, and a table of each pixel's fit and errors."""
    rows = np.arange(ROWS)

    def volts(kind, decade):
        return np.array([points[(row, kind, decade)][1] for row in rows])

    def injected(decade):
        return np.array([points[(row, "photo", decade)][0] for row in rows])

    # fit each pixel from its two calibration points
    fit = cal.fit_pixels(volts("cal", "100n"), volts("cal", "1n"), rows)

    # invert every photocurrent point
    calibrated = {decade: cal.invert(volts("photo", decade), fit.a, fit.b) for decade in DECADES}
    errors = {decade: cal.cal_error_pct(calibrated[decade], injected(decade)) for decade in DECADES}

    # fit each pixel's slope over the four decades
    fitted = np.array(
        [
            cal.fitted_slope_mv_dec(
                [points[(row, "photo", decade)][0] for decade in FPN_DECADES],
                [points[(row, "photo", decade)][1] for decade in FPN_DECADES],
            )
            for row in rows
        ]
    )

    fpn = {decade: float(cal.fpn_pct(calibrated[decade])) for decade in FPN_DECADES}
    raw = {decade: float(cal.raw_fpn_pct(volts("photo", decade), fit.b)) for decade in FPN_DECADES}
    figures = {
        "fpn_pct": cal.worst(list(fpn.values())),
        "fpn_raw_pct": cal.worst(list(raw.values())),
        "slope_mv_dec": cal.least(fitted),
        "cal_error_pct": cal.worst([errors[decade] for decade in FPN_DECADES]),
        "error_1u_pct": cal.worst(errors["1u"]),
        "error_100p_pct": cal.worst(errors["100p"]),
        "law_error_10p_pct": cal.worst(errors["10p"]),
    }
    figures.update({f"fpn_{decade}_pct": fpn[decade] for decade in FPN_DECADES})

    table = []
    for row in rows:
        entry = {
            "row": int(row),
            "a_v": float(fit.a[row]),
            "b_v": float(fit.b[row]),
            "slope_mv_dec": float(cal.slope_mv_dec(fit.b[row])),
            "fitted_slope_mv_dec": float(fitted[row]),
        }
        entry.update({f"error_{decade}_pct": float(errors[decade][row]) for decade in DECADES})
        table.append(entry)
    return figures, table


def write_table(path, table):
    with open(path, "w", newline="") as stream:
        writer = csv.DictWriter(stream, fieldnames=list(table[0]))
        writer.writeheader()
        for entry in table:
            writer.writerow({name: f"{value:.9g}" if isinstance(value, float) else value for name, value in entry.items()})


def main(argv):
    path = input_path("sweep.txt", argv)
    points = read_sweep(path)
    print(f"sweep_post: {len(points)} points of {ROWS} rows from {path}")

    figures, table = sweep_figures(points)
    table_path = path.parent / "sweep_fit.csv"
    write_table(table_path, table)
    print(f"sweep_post: pixel fits written to {table_path}")
    print_figures(figures)


if __name__ == "__main__":
    run("sweep_post", main)
