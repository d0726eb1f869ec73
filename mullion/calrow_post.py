"""Row calibration strobe figures."""

from . import calibration as cal
from .records import input_path, print_figures, read_lines, run, to_float, to_int

POINTS = ("hi", "lo")
MAX_INDEX = 1023


def read_strobes(path):
    """Strobe values of each point in strobe order, whatever their count."""
    strobes = {point: {} for point in POINTS}
    for number, (point, index_word, vout_word) in read_lines(path, 3):
        where = f"{path}:{number}"
        if point not in POINTS:
            raise cal.RecordError(f"{where}: point {point!r} is neither hi nor lo")
        index = to_int(index_word, where, 0, MAX_INDEX)
        if index in strobes[point]:
            raise cal.RecordError(f"{where}: point {point}, strobe {index} given twice")
        strobes[point][index] = to_float(vout_word, where)

    for point in POINTS:
        if not strobes[point]:
            raise cal.RecordError(f"{path}: point {point} has no strobes")
    return {point: [values[index] for index in sorted(values)] for point, values in strobes.items()}


def calrow_figures(strobes):
    # The strobe count is judged by its own row, so a wrong count is printed, not refused.
    hi = cal.strobe_stats(strobes["hi"])
    lo = cal.strobe_stats(strobes["lo"])
    gain = cal.two_point_gain(hi.mean_v, lo.mean_v)
    return {
        "strobes": min(hi.count, lo.count),
        "slope_mv_dec": float(cal.slope_mv_dec(gain)),
        "drift_mv": max(hi.drift_mv, lo.drift_mv),
        "scatter_hi_mv": hi.scatter_mv,
        "scatter_lo_mv": lo.scatter_mv,
    }


def main(argv):
    path = input_path("calrow.txt", argv)
    strobes = read_strobes(path)
    print(f"calrow_post: {len(strobes['hi'])} hi and {len(strobes['lo'])} lo strobes from {path}")
    print_figures(calrow_figures(strobes))


if __name__ == "__main__":
    run("calrow_post", main)
