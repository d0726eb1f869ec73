"""Readout record files."""

import math
import operator
from pathlib import Path

from .calibration import RecordError

CURRENT_TOLERANCE = 1e-3


def read_lines(path, fields):
    """(line number, words) of every record line, each with exactly FIELDS words."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise RecordError(f"{path}: cannot read ({error.strerror})") from None

    records = []
    for number, line in enumerate(text.splitlines(), start=1):
        words = line.split()
        if not words or words[0].startswith("#"):
            continue
        if len(words) != fields:
            raise RecordError(f"{path}:{number}: expected {fields} fields, got {line.strip()!r}")
        records.append((number, words))
    if not records:
        raise RecordError(f"{path}: no records")
    return records


def to_int(word, where, low, high):
    try:
        value = int(word)
    except ValueError:
        raise RecordError(f"{where}: {word!r} is not an integer") from None
    if not low <= value <= high:
        raise RecordError(f"{where}: {value} outside {low} to {high}")
    return value


def to_float(word, where):
    try:
        value = float(word)
    except (TypeError, ValueError):
        raise RecordError(f"{where}: {word!r} is not a number") from None
    if not math.isfinite(value):
        raise RecordError(f"{where}: non-finite value {word!r}")
    return value


def slice_read(read, names, where):
    """One read as a tuple of the values NAMES, the first a slice number."""
    try:
        values = tuple(read)
    except TypeError:
        values = ()
    if len(values) != len(names):
        raise RecordError(f"{where}: expected ({', '.join(names)}), got {read!r}")
    try:
        number = operator.index(values[0])
    except TypeError:
        raise RecordError(f"{where}: slice {values[0]!r} is not a slice number") from None
    return (number,) + values[1:]
