#!/usr/bin/env python3
"""Datasheet plots from the typical-corner runs."""

import csv
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

RUNS = Path("build/signoff")
SWEEP = RUNS / "mullion.sim.sweep/spec/sweep/tt"
CALROW = RUNS / "mullion.sim.calrow/spec/calrow/tt"
DOC = Path("doc")


def need(path):
    if not path.exists():
        sys.exit(f"plots: {path} is missing; run 'make typical' first")
    return path


def transfer():
    """Output against photocurrent, every row, and the calibrated error."""
    records = [line.split() for line in need(SWEEP / "sweep.txt").read_text().splitlines() if line.strip()]
    figure, (left, right) = plt.subplots(1, 2, figsize=(9, 3.6))
    for row in range(16):
        points = sorted((float(c), float(v)) for r, kind, c, v in records if int(r) == row and kind == "photo")
        currents, volts = zip(*points)
        left.semilogx(currents, volts, marker=".", linewidth=0.8)
    left.set_xlabel("photocurrent (A)")
    left.set_ylabel("buffer output (V)")
    left.set_title("Transfer, sixteen rows without mismatch")
    left.grid(True, which="both", linewidth=0.3)

    with open(need(SWEEP / "sweep_fit.csv")) as stream:
        rows = list(csv.DictReader(stream))
    scale = {"p": 1e-12, "n": 1e-9, "u": 1e-6}
    decades = [name for name in rows[0] if name.startswith("error_")]
    currents = [float(name[6:-4][:-1]) * scale[name[6:-4][-1]] for name in decades]
    for row in rows:
        right.semilogx(currents, [float(row[name]) for name in decades], marker=".", linewidth=0.8)
    right.axhspan(-10, 10, color="0.92", zorder=0)
    right.set_xlabel("photocurrent (A)")
    right.set_ylabel("calibrated error (%)")
    right.set_title("After two-point calibration")
    right.grid(True, which="both", linewidth=0.3)
    figure.suptitle("signoff sim signoff/mullion.toml sweep --corner tt --samples 0 (extracted core)", fontsize=8)
    figure.tight_layout()
    figure.savefig(DOC / "transfer.png", dpi=90)


def calrow():
    """Held output at each strobe of row 0's calibration."""
    points = {"hi": [], "lo": []}
    for line in need(CALROW / "calrow.txt").read_text().splitlines():
        point, index, volts = line.split()
        points[point].append(float(volts))
    figure, axes = plt.subplots(1, 2, figsize=(9, 3.0))
    for axis, point, label in ((axes[0], "hi", "100 nA"), (axes[1], "lo", "1 nA")):
        values = np.array(points[point])
        axis.plot(1e3 * (values - values[-1]), marker=".")
        axis.set_xlabel("strobe")
        axis.set_ylabel("held output less last strobe (mV)")
        axis.set_title(f"Row 0 at {label}")
        axis.grid(True, linewidth=0.3)
    figure.suptitle("signoff sim signoff/mullion.toml calrow --corner tt (extracted core)", fontsize=8)
    figure.tight_layout()
    figure.savefig(DOC / "calrow.png", dpi=90)


def main():
    transfer()
    calrow()
    print("plots: wrote doc/transfer.png and doc/calrow.png")


if __name__ == "__main__":
    main()
