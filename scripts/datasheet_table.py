#!/usr/bin/env python3
"""Datasheet characteristics from a sign-off run's values."""

import csv
import statistics
import sys
from pathlib import Path

from results import limit_text, rows_of, sources

VALUES = Path("build/signoff/mullion/spec/values.csv")
DATASHEET = Path("doc/datasheet.md")
BEGIN = "<!-- characteristics: written by scripts/datasheet_table.py from build/signoff/mullion/spec/values.csv -->"
END = "<!-- end of characteristics -->"
CORNERS = ("tt", "ss_cold", "ff_hot")


def read_values(path):
    """Every (row, where, value) of the run."""
    values = {}
    with open(path, newline="") as stream:
        for entry in csv.DictReader(stream):
            if not entry["value"]:
                continue
            values.setdefault(entry["row"], []).append((entry["where"], float(entry["value"])))
    return values


def typical(entries, row):
    """The value at tt alone, else the median of the tt samples, else the worst of the row's
    conditions at tt (a row that sets a parameter must hold at each of its values)."""
    plain = [value for where, value in entries if where == "tt"]
    if plain:
        return plain[0]
    samples = [value for where, value in entries if where.split()[:2] == ["tt", "sample"]]
    if samples:
        return statistics.median(samples)
    conditions = [value for where, value in entries if where.split()[0] == "tt"]
    if not conditions:
        return None
    return max(conditions) if "max" in row else min(conditions) if "min" in row else None


def main():
    path = Path(sys.argv[1]) if len(sys.argv) > 1 else VALUES
    if not path.exists():
        sys.exit(f"datasheet_table: {path} is missing; run 'make test' first")
    values = read_values(path)
    simulated = sources("signoff/mullion.toml")

    lines = [BEGIN, "", "| Parameter | Row | Min | Typ | Max | Limit | Unit | Simulated |",
             "|---|---|---|---|---|---|---|---|"]
    for row in rows_of("signoff/mullion.toml"):
        entries = values.get(row["name"])
        if not entries:
            continue
        numbers = [value for _, value in entries]
        middle = typical(entries, row)
        shown = [f"{min(numbers):.4g}", f"{middle:.4g}" if middle is not None else "", f"{max(numbers):.4g}"]
        source = simulated.get(row["figure"].split(".")[0], "")
        about = row.get("about", row["name"])
        lines.append(f"| {about} | {row['name']} | {' | '.join(shown)} | {limit_text(row)} | {row.get('unit', '')} | {source} |")
    lines += ["", END]

    # replace the table between its markers
    text = DATASHEET.read_text()
    start, stop = text.index(BEGIN), text.index(END) + len(END)
    DATASHEET.write_text(text[:start] + "\n".join(lines) + text[stop:])
    print(f"datasheet_table: {len(lines) - 6} rows written to {DATASHEET} from {path}")


if __name__ == "__main__":
    main()
