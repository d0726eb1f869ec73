"""Strobe records of the readout."""

from .calibration import RecordError
from .records import read_lines, to_float, to_int

CAL_ROW = 0
REFERENCE_ROWS = {16: "ref100", 17: "ref1"}
LAST_ROW = 17
POINTS = ("hi", "lo")
KINDS = ("cal", "base", "read")
MAX_INDEX = 1023


def read_records(path, others=None):
    """Strobes by point and reference row, and each frame's reads by row.

    Strobes are given as {index: volts}, frames as a list of {row: volts}. OTHERS maps a further
    record kind to a reader, called in line order as reader(where, name, index, volts) with the
    record's words.
    """
    others = others or {}
    kinds = KINDS + tuple(others)
    strobes = {name: {} for name in POINTS + tuple(REFERENCE_ROWS.values())}
    frames = {}
    for number, (kind, name, index_word, volts_word) in read_lines(path, 4):
        where = f"{path}:{number}"
        if kind not in kinds:
            raise RecordError(f"{where}: record {kind!r} is neither {', '.join(kinds[:-1])} nor {kinds[-1]}")
        if kind == "cal" and name not in POINTS:
            raise RecordError(f"{where}: point {name!r} is neither hi nor lo")
        if kind == "base" and name not in REFERENCE_ROWS.values():
            raise RecordError(f"{where}: reference {name!r} is neither ref100 nor ref1")

        # file strobes by point, reads by frame and row
        if kind in ("cal", "base"):
            index = to_int(index_word, where, 0, MAX_INDEX)
            if index in strobes[name]:
                raise RecordError(f"{where}: {kind} {name}, strobe {index} given twice")
            strobes[name][index] = to_float(volts_word, where)
        elif kind == "read":
            frame = frames.setdefault(to_int(name, where, 0, MAX_INDEX), {})
            row = to_int(index_word, where, 0, LAST_ROW)
            if row in frame:
                raise RecordError(f"{where}: frame {name}, row {row} given twice")
            frame[row] = to_float(volts_word, where)
        else:
            others[kind](where, name, index_word, volts_word)

    # check that no frame is skipped
    skipped = sorted(set(range(len(frames))) - set(frames))
    if skipped:
        raise RecordError(f"{path}: frame {skipped[0]} not read, yet frame {max(frames)} was")
    return strobes, [frames[frame] for frame in range(len(frames))]
