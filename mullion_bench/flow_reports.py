"""Sequencer flow figures."""

import json
import math
import re
import sys
from pathlib import Path

from mullion.calibration import RecordError

from .bench import print_figures, run

CORNERS = ("slow", "fast")
ROUTE_METRICS = "5_2_route.json"
SLACK_REPORT = "6_corner_slack.rpt"
POWER_REPORT = "6_typical_power.rpt"
DRC_KEY = "detailedroute__route__drc_errors"
ANTENNA_KEY = "detailedroute__antenna__violating__nets"

# Rounding of four printed digits, twice
SLACK_TOLERANCE_NS = 2e-4
# Three printed digits in each power column
POWER_TOLERANCE = 2e-3

CORNER_LINE = re.compile(r"Corner: (\S+)")
GROUP_LINE = re.compile(r"(max_delay/setup|min_delay/hold) group (\S+)")
ENDPOINT_LINE = re.compile(
    r"(\S.*?)\s+(-?\d+\.\d+)\s+(-?\d+\.\d+)\s+(-?\d+\.\d+) \((MET|VIOLATED)\)")
HEADER_LINES = (
    re.compile(r"Required\s+Actual"),
    re.compile(r"Endpoint\s+Delay\s+Delay\s+Slack"),
    re.compile(r"-+"),
)
NUMBER = r"(-?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?)"
POWER_TOTAL = re.compile(rf"Total\s+{NUMBER}\s+{NUMBER}\s+{NUMBER}\s+{NUMBER}\s+100\.0%")


def read_text(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise RecordError(f"{path}: cannot read ({error.strerror})") from None


def read_violations(path):
    """Detailed-routing and antenna violations left after the flow's repair."""
    try:
        metrics = json.loads(read_text(path))
    except json.JSONDecodeError as error:
        raise RecordError(f"{path}: not JSON ({error.msg})") from None
    if not isinstance(metrics, dict):
        raise RecordError(f"{path}: not a table of metrics")

    counts = []
    for key in (DRC_KEY, ANTENNA_KEY):
        value = metrics.get(key)
        if not isinstance(value, int) or isinstance(value, bool) or value < 0:
            raise RecordError(f"{path}: {key} is {value!r}, not a count")
        counts.append(value)
    return sum(counts)


def endpoint_slack(match, check, where):
    """Slack of one endpoint line, checked against its own delays and verdict."""
    required, actual, slack = (float(word) for word in match.group(2, 3, 4))
    expected = required - actual if check == "setup" else actual - required
    if abs(slack - expected) > SLACK_TOLERANCE_NS:
        raise RecordError(f"{where}: slack {slack} does not follow from {required} and {actual}")
    if (slack < 0) != (match.group(5) == "VIOLATED"):
        raise RecordError(f"{where}: slack {slack} marked {match.group(5)}")
    return slack


def read_slack(path):
    """Worst setup and hold slack in ns of each corner, from report_checks -format end."""
    slack = {}
    corner = None
    check = None
    for number, line in enumerate(read_text(path).splitlines(), start=1):
        where = f"{path}:{number}"
        text = line.strip()
        if not text:
            continue

        # Start a corner or a path group
        if match := CORNER_LINE.fullmatch(text):
            corner = match.group(1)
            if corner not in CORNERS:
                raise RecordError(f"{where}: unknown corner {corner!r}")
            if corner in slack:
                raise RecordError(f"{where}: corner {corner} given twice")
            slack[corner] = {"setup": [], "hold": []}
            check = None
            continue
        if match := GROUP_LINE.fullmatch(text):
            if corner is None:
                raise RecordError(f"{where}: path group before any corner")
            check = "setup" if match.group(1).startswith("max") else "hold"
            continue
        if any(header.fullmatch(text) for header in HEADER_LINES):
            continue

        # Take the group's worst endpoint
        match = ENDPOINT_LINE.fullmatch(text)
        if match is None:
            raise RecordError(f"{where}: cannot read {text!r}")
        if check is None:
            raise RecordError(f"{where}: endpoint outside a path group")
        slack[corner][check].append(endpoint_slack(match, check, where))
        check = None

    for corner in CORNERS:
        for name in ("setup", "hold"):
            if not slack.get(corner, {}).get(name):
                raise RecordError(f"{path}: no {name} slack at the {corner} corner")
    return {corner: {name: min(values) for name, values in checks.items()}
            for corner, checks in slack.items()}


def read_power(path):
    """Total power in W from report_power."""
    totals = [POWER_TOTAL.fullmatch(line.strip()) for line in read_text(path).splitlines()
              if line.strip().startswith("Total")]
    if len(totals) != 1 or totals[0] is None:
        raise RecordError(f"{path}: expected one Total line of four powers")
    internal, switching, leakage, total = (float(word) for word in totals[0].groups())
    if not all(math.isfinite(value) and value >= 0 for value in (internal, switching, leakage)):
        raise RecordError(f"{path}: negative or non-finite power")
    if total <= 0 or abs(internal + switching + leakage - total) > POWER_TOLERANCE * total:
        raise RecordError(f"{path}: total {total} is not the sum of its parts")
    return total


def flow_figures(reports, logs):
    slack = read_slack(Path(reports) / SLACK_REPORT)
    for corner in CORNERS:
        print(f"flow_reports: {corner} corner, setup {slack[corner]['setup']:.4f} ns, "
              f"hold {slack[corner]['hold']:.4f} ns")
    return {
        "violations": read_violations(Path(logs) / ROUTE_METRICS),
        "setup_slack_ns": min(slack[corner]["setup"] for corner in CORNERS),
        "hold_slack_ns": min(slack[corner]["hold"] for corner in CORNERS),
        "power_uw": 1e6 * read_power(Path(reports) / POWER_REPORT),
    }


def main(argv):
    if len(argv) != 3:
        raise RecordError("usage: python3 -m mullion_bench.flow_reports REPORTS_DIR LOGS_DIR")
    print_figures(flow_figures(argv[1], argv[2]))


if __name__ == "__main__":
    run("flow_reports", main)
