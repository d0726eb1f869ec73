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


# parameters that choose a test scene rather than an operating condition: a row holds at the
# worst of its scenes, so each corner shows that worst
SCENES = ("scene",)


def worst_of_scenes(entries, row):
    """(where, value) with the scene parameters taken out, keeping the worst scene at each place."""
    places = {}
    for where, value in entries:
        place = " ".join(word for word in where.split() if word.split("=")[0] not in SCENES)
        places.setdefault(place, []).append(value)
    pick = max if "max" in row else min
    return [(place, pick(found)) for place, found in places.items()]


def typical(entries):
    """The value at tt alone, else the median of the tt samples."""
    plain = [value for where, value in entries if where == "tt"]
    if plain:
        return plain[0]
    samples = [value for where, value in entries if where.split()[0] == "tt"]
    return statistics.median(samples) if samples else None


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
        entries = worst_of_scenes(entries, row)
        numbers = [value for _, value in entries]
        middle = typical(entries)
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
