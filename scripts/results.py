#!/usr/bin/env python3
"""README table of results from a sign-off report."""

import json
import re
import sys
import tomllib
from pathlib import Path

REPORT = Path("build/signoff/mullion/report.json")
README = Path("README.md")
BEGIN = "<!-- results: written by scripts/results.py from build/signoff/mullion/report.json -->"
END = "<!-- end of results -->"


def rows_of(config):
    """Every [[spec]] row of the configuration and of the files it includes."""
    data = tomllib.loads(Path(config).read_text())
    rows = list(data.get("spec", []))
    if "include" in data:
        rows = rows_of(data["include"]) + rows
    return rows


def sources(config):
    """What each bench simulates: extracted wherever its deck reaches a drawn block."""
    data = tomllib.loads(Path(config).read_text())
    drawn = {cell["name"] for cell in data.get("cell", []) if cell.get("layout")}
    found = {}
    for bench in data.get("bench", []):
        if "deck" not in bench:
            command = bench["command"]
            found[bench["name"]] = ("model" if "model_bench" in command
                                    else "routed sequencer" if "flow/" in command else "RTL")
            continue
        deck = Path(bench["deck"]).read_text()
        reaches = "column_bench.sp" in deck or any(re.search(rf"\b{name}\b", deck) for name in drawn)
        found[bench["name"]] = "extracted" if drawn and reaches else "schematic"
    return found


def limit_text(row):
    if row.get("stretch") and "max" not in row and "min" not in row:
        return "printed only"
    parts = []
    if "min" in row and "max" in row and row["min"] == row["max"]:
        return f"= {row['min']:g}"
    if "min" in row:
        parts.append(f">= {row['min']:g}")
    if "max" in row:
        parts.append(f"<= {row['max']:g}")
    return " and ".join(parts)


def main():
    if not REPORT.exists():
        sys.exit(f"results: {REPORT} is missing; run 'make test' first")
    report = json.loads(REPORT.read_text())
    items = {item["name"]: item for item in report["checks"]["spec"]["items"]}
    pending = {line.split()[0].split(":")[-1] for line in Path("signoff/pending").read_text().splitlines()
               if line.startswith("mullion:spec:")}
    figures = report["figures"]

    corners = "|".join(corner["name"] for corner in tomllib.loads(Path("signoff/mullion.limits.toml").read_text())["corner"])
    simulated = sources("signoff/mullion.toml")
    lines = [BEGIN, "", "| Row | Limit | Worst figure | Unit | Where | Simulated | Status |",
             "|---|---|---|---|---|---|---|"]
    for row in rows_of("signoff/mullion.toml"):
        name = row["name"]
        item = items.get(name)
        value = figures.get(f"spec.{name}")
        where = ""
        if item:
            match = re.search(rf" at ((?:{corners})(?: sample \d+| \w+=[0-9.]+)*)", item["text"])
            where = match.group(1) if match else ""
        status = item["status"] if item else ("stretch" if row.get("stretch") else "not run")
        if status == "fail" and name in pending:
            status = "open, on the pending list"
        shown = f"{value:.4g}" if value is not None else "not measured"
        source = simulated.get(row["figure"].split(".")[0], "not built")
        lines.append(f"| {name} | {limit_text(row)} | {shown} | {row.get('unit', '')} | {where} | {source} | {status} |")
    lines += ["", f"Verdict of that run: {report['verdict']}.", "", END]

    # replace the table between its markers
    text = README.read_text()
    start, stop = text.index(BEGIN), text.index(END) + len(END)
    README.write_text(text[:start] + "\n".join(lines) + text[stop:])
    print(f"results: {len(lines) - 8} rows written to {README}")


if __name__ == "__main__":
    main()
