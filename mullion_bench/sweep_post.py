"""Sixteen-row sweep figures."""

import csv

import numpy as np

from mullion import calibration as cal
from mullion import drift
from mullion.records import read_lines, to_float, to_int

from .bench import input_path, print_figures, run, to_point

ROWS = 16
CAL_POINTS = ("1n", "100n")
DECADES = ("10p", "100p", "1n", "10n", "100n", "1u")
HALF_DECADES = ("316p", "3.16n", "31.6n", "316n")
PHOTO_POINTS = DECADES + HALF_DECADES
FPN_DECADES = DECADES[1:]
REFERENCE_POINTS = {"ref100": "100n", "ref1": "1n"}
REFERENCE_KINDS = ("base", "moved")


def read_sweep(path, moved=False):
    """Output voltage and current of every (row, kind, decade), each given once.

    The moved points and the reference rows are checked wherever they are
    given, and required with MOVED.
    """
    points = {}
    for number, (row_word, kind, current_word, vout_word) in read_lines(path, 4):
        where = f"{path}:{number}"
        if row_word in REFERENCE_POINTS:
            row = row_word
            if kind not in REFERENCE_KINDS:
                raise cal.RecordError(f"{where}: reference row {row} has kind {kind!r}, neither base nor moved")
            allowed = (REFERENCE_POINTS[row],)
        else:
            row = to_int(row_word, where, 0, ROWS - 1)
            if kind not in ("cal", "photo", "moved"):
                raise cal.RecordError(f"{where}: kind {kind!r} is not cal, photo or moved")
            allowed = CAL_POINTS if kind == "cal" else PHOTO_POINTS
        decade, current = to_point(current_word, where)
        if decade not in allowed:
            raise cal.RecordError(f"{where}: row {row} has no {kind} point at {current_word} A")
        key = (row, kind, decade)
        if key in points:
            raise cal.RecordError(f"{where}: row {row}, {kind} {decade}A given twice")
        points[key] = (current, to_float(vout_word, where))

    # check every row for every point
    kinds = [("cal", CAL_POINTS), ("photo", PHOTO_POINTS)] + ([("moved", PHOTO_POINTS)] if moved else [])
    for row in range(ROWS):
        for kind, decades in kinds:
            for decade in decades:
                if (row, kind, decade) not in points:
                    raise cal.RecordError(f"{path}: row {row}, {kind} {decade}A missing")

    # check both reference rows before and after the move
    if moved:
        for row, decade in REFERENCE_POINTS.items():
            for kind in REFERENCE_KINDS:
                if (row, kind, decade) not in points:
                    raise cal.RecordError(f"{path}: row {row}, {kind} {decade}A missing")
    return points


def pixel_fit(points):
    """Each pixel's fit from its two calibration points."""
    rows = range(ROWS)
    return cal.fit_pixels(
        [points[(row, "cal", "100n")][1] for row in rows],
        [points[(row, "cal", "1n")][1] for row in rows],
        rows,
    )


def sweep_figures(points):
    """Figures of the sweep, and a table of each pixel's fit and errors."""
    rows = np.arange(ROWS)

    def volts(kind, decade):
        return np.array([points[(row, kind, decade)][1] for row in rows])

    def injected(decade):
        return np.array([points[(row, "photo", decade)][0] for row in rows])

    # fit each pixel from its two calibration points
    fit = pixel_fit(points)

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


def drift_figures(points):
    """Figures of the moved points, and each pixel's corrected errors."""
    rows = range(ROWS)
    fit = pixel_fit(points)

    # correct the fits with the reference rows
    def references(kind):
        v100 = points[("ref100", kind, "100n")][1]
        v1 = points[("ref1", kind, "1n")][1]
        return drift.reference_pair(v100, v1, f"{kind} reference rows")

    corrected_fit = drift.correct(fit, references("base"), references("moved"))

    # invert the moved points with and without the correction
    corrected, errors, uncorrected = {}, {}, {}
    for decade in FPN_DECADES:
        volts = np.array([points[(row, "moved", decade)][1] for row in rows])
        injected = np.array([points[(row, "moved", decade)][0] for row in rows])
        corrected[decade] = cal.invert(volts, corrected_fit.a, corrected_fit.b)
        errors[decade] = cal.cal_error_pct(corrected[decade], injected)
        uncorrected[decade] = cal.cal_error_pct(cal.invert(volts, fit.a, fit.b), injected)

    figures = {
        "drift_error_pct": cal.worst(list(errors.values())),
        "drift_uncorrected_pct": cal.worst(list(uncorrected.values())),
        "drift_fpn_pct": cal.worst([cal.fpn_pct(corrected[decade]) for decade in FPN_DECADES]),
    }
    table = [{f"drift_error_{decade}_pct": float(errors[decade][row]) for decade in FPN_DECADES} for row in rows]
    return figures, table


def write_table(path, table):
    with open(path, "w", newline="") as stream:
        writer = csv.DictWriter(stream, fieldnames=list(table[0]))
        writer.writeheader()
        for entry in table:
            writer.writerow({name: f"{value:.9g}" if isinstance(value, float) else value for name, value in entry.items()})


def main(argv):
    path = input_path("sweep.txt", argv)
    points = read_sweep(path, moved=True)
    print(f"sweep_post: {len(points)} points of {ROWS} rows and the reference rows from {path}")

    # add the drift figures and columns
    figures, table = sweep_figures(points)
    moved_figures, moved_table = drift_figures(points)
    figures.update(moved_figures)
    for entry, columns in zip(table, moved_table):
        entry.update(columns)
    table_path = path.parent / "sweep_fit.csv"
    write_table(table_path, table)
    print(f"sweep_post: pixel fits written to {table_path}")
    print_figures(figures)


if __name__ == "__main__":
    run("sweep_post", main)
