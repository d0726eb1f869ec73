"""Row calibration strobe figures."""

from mullion import calibration as cal
from mullion.strobes import POINTS, read_records

from .bench import input_path, print_figures, run

REFERENCES = {"ref100": 16, "ref1": 17}


def read_calrow(path):
    """Strobes of each point and reference row in strobe order, and the reads of each frame."""
    strobes, frames = read_records(path)
    for name, values in strobes.items():
        if not values:
            kind = "point" if name in POINTS else "reference"
            raise cal.RecordError(f"{path}: {kind} {name} has no strobes")
    ordered = {name: [values[index] for index in sorted(values)] for name, values in strobes.items()}
    return ordered, frames


def reference_reads(frames, number, which):
    """Reads of both reference rows in frame NUMBER."""
    missing = [name for name, row in REFERENCES.items() if row not in frames[number]]
    if missing:
        name = missing[0]
        raise cal.RecordError(f"frame {number}, the {which}: no read of {name} (row {REFERENCES[name]})")
    return {name: frames[number][row] for name, row in REFERENCES.items()}


def calrow_figures(strobes, frames):
    if len(frames) < 2:
        raise cal.RecordError(f"{len(frames)} frames read, at least 2 needed")

    # The strobe count is judged by its own row, so a wrong count is printed, not refused.
    hi = cal.strobe_stats(strobes["hi"])
    lo = cal.strobe_stats(strobes["lo"])
    gain = cal.two_point_gain(hi.mean_v, lo.mean_v)
    references = {name: cal.strobe_stats(strobes[name]) for name in REFERENCES}

    # compare the reference strobes with the first and last frames
    first = reference_reads(frames, 0, "first")
    last = reference_reads(frames, len(frames) - 1, "last")
    first_change = [first[name] - references[name].mean_v for name in REFERENCES]
    hold_change = [strobe - last[name] for name in REFERENCES for strobe in strobes[name]]

    return {
        "strobes": min(hi.count, lo.count),
        "slope_mv_dec": float(cal.slope_mv_dec(gain)),
        "drift_mv": max(hi.drift_mv, lo.drift_mv),
        "scatter_hi_mv": hi.scatter_mv,
        "scatter_lo_mv": lo.scatter_mv,
        "ref_strobes": min(stats.count for stats in references.values()),
        "ref_drift_mv": max(stats.drift_mv for stats in references.values()),
        "ref_scatter_mv": max(stats.scatter_mv for stats in references.values()),
        "ref_first_frame_mv": 1000.0 * cal.worst(first_change),
        "ref_hold_mv": 1000.0 * cal.worst(hold_change),
        "frames": len(frames),
    }


def main(argv):
    path = input_path("calrow.txt", argv)
    strobes, frames = read_calrow(path)
    print(f"calrow_post: {len(strobes['hi'])} hi and {len(strobes['lo'])} lo strobes, "
          f"{len(strobes['ref100'])} ref100 and {len(strobes['ref1'])} ref1 strobes "
          f"and {len(frames)} frames from {path}")
    print_figures(calrow_figures(strobes, frames))


if __name__ == "__main__":
    run("calrow_post", main)
