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
MODEL = RUNS / "mullion.sim.model/spec/model/tt_sample_1"
ARRAY_MODEL = Path("build/array_model/spec/array_model/tt_sample_1")
CALROW = RUNS / "mullion.sim.calrow/spec/calrow/tt"
SWEEP = RUNS / "mullion.sim.sweep/spec/sweep/tt"
STAB = RUNS / "mullion.sim.stab/spec/stab/tt"
DOC = Path("doc")


def need(path):
    if not path.exists():
        sys.exit(f"plots: {path} is missing; run 'make typical' and 'make array' first")
    return path


def transfer():
    """Output against photocurrent, every row with mismatch, and the calibrated error."""
    sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
    from mullion import calibration
    from mullion_bench.sweep_post import read_sweep

    points = read_sweep(need(MODEL / "sweep.txt"))
    rows = range(16)
    fit = calibration.fit_pixels([points[(row, "cal", "100n")][1] for row in rows],
                                 [points[(row, "cal", "1n")][1] for row in rows], rows)
    figure, (left, right) = plt.subplots(1, 2, figsize=(9, 3.6))
    for row in rows:
        photo = sorted(value for key, value in points.items() if key[0] == row and key[1] == "photo")
        currents = np.array([current for current, _ in photo])
        volts = np.array([volt for _, volt in photo])
        left.semilogx(currents, volts, marker=".", linewidth=0.8)
        error = 100 * (calibration.invert(volts, fit.a[row], fit.b[row]) / currents - 1)
        right.semilogx(currents, error, marker=".", linewidth=0.8)
    left.set_xlabel("photocurrent (A)")
    left.set_ylabel("buffer output (V)")
    left.set_title("Before calibration, sixteen rows")
    left.grid(True, which="both", linewidth=0.3)
    right.axhspan(-10, 10, color="0.92", zorder=0)
    right.set_xlabel("photocurrent (A)")
    right.set_ylabel("calibrated error (%)")
    right.set_title("After two-point calibration")
    right.grid(True, which="both", linewidth=0.3)
    figure.suptitle("signoff sim signoff/mullion.toml model --corner tt --samples 2, sample 1 "
                    "(extracted blocks with mismatch)", fontsize=8)
    figure.tight_layout()
    figure.savefig(DOC / "transfer.png", dpi=90)


def fpn():
    """FPN at each decade, extracted without noise and on the model with noise."""
    with open(need(MODEL / "model_fpn.csv")) as stream:
        table = list(csv.DictReader(stream))
    currents = [float(entry["decade_a"]) for entry in table]
    figure, axis = plt.subplots(figsize=(6, 3.6))
    for column, label, style in (
            ("sweep_pct", "extracted sweep, no noise", "o-"),
            ("model_noiseless_pct", "model, no noise", "x--"),
            ("model_median_draw_pct", "model, median of 200 noise draws", "s-"),
            ("model_worst_draw_pct", "model, worst of 200 noise draws", "^-")):
        axis.loglog(currents, [float(entry[column]) for entry in table], style, label=label, linewidth=0.8)
    axis.axhline(2.0, color="0.5", linewidth=0.8)
    axis.axhline(1.5, color="0.7", linewidth=0.8, linestyle=":")
    axis.set_xlabel("photocurrent (A)")
    axis.set_ylabel("residual FPN (%)")
    axis.grid(True, which="both", linewidth=0.3)
    axis.legend(fontsize=7)
    figure.suptitle("signoff sim signoff/mullion.toml model --corner tt --samples 2, sample 1", fontsize=8)
    figure.tight_layout()
    figure.savefig(DOC / "fpn.png", dpi=90)


def loop():
    """Buffer loop gain and phase into 1 pF at an input of 1.3 V."""
    data = np.loadtxt(need(STAB / "loop_1.3.txt"))
    frequency, gain, phase = data[:, 0], data[:, 1], data[:, 3]
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6, 4.2), sharex=True)
    top.semilogx(frequency, gain, linewidth=0.9)
    top.axhline(0, color="0.5", linewidth=0.6)
    top.set_ylabel("loop gain (dB)")
    top.grid(True, which="both", linewidth=0.3)
    bottom.semilogx(frequency, phase, linewidth=0.9)
    bottom.set_ylabel("loop phase (deg)")
    bottom.set_xlabel("frequency (Hz)")
    bottom.grid(True, which="both", linewidth=0.3)
    figure.suptitle("signoff sim signoff/mullion.toml stab --corner tt (extracted blocks), input 1.3 V", fontsize=8)
    figure.tight_layout()
    figure.savefig(DOC / "loop.png", dpi=90)


def calrow():
    """Held output at each strobe of row 0's calibration."""
    points = {"hi": [], "lo": []}
    for line in need(CALROW / "calrow.txt").read_text().splitlines():
        kind, point, index, volts = line.split()
        if kind == "cal":
            points[point].append(float(volts))
    figure, axes = plt.subplots(1, 2, figsize=(9, 3.0))
    for axis, point, label in ((axes[0], "hi", "100 nA"), (axes[1], "lo", "1 nA")):
        values = np.array(points[point])
        axis.plot(1e3 * (values - values[-1]), marker=".")
        axis.set_xlabel("strobe")
        axis.set_ylabel("held output less last strobe (mV)")
        axis.set_title(f"Row 0 at {label}")
        axis.grid(True, linewidth=0.3)
    figure.suptitle("signoff sim signoff/mullion.toml calrow --corner tt (extracted blocks)", fontsize=8)
    figure.tight_layout()
    figure.savefig(DOC / "calrow.png", dpi=90)


def drift():
    """Calibrated error after the temperature and supply move, with and without the reference rows."""
    sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
    from mullion import calibration, drift as tracking
    from mullion_bench.sweep_post import pixel_fit, read_sweep

    points = read_sweep(need(SWEEP / "sweep.txt"), moved=True)
    fit = pixel_fit(points)

    # correct each fit with the reference rows
    def references(kind):
        return tracking.Reference(points[("ref100", kind, "100n")][1], points[("ref1", kind, "1n")][1])

    corrected = tracking.correct(fit, references("base"), references("moved"))
    figure, (left, right) = plt.subplots(1, 2, figsize=(9, 3.4))
    for row in range(16):
        moved = sorted(value for key, value in points.items() if key[0] == row and key[1] == "moved")
        currents = np.array([current for current, _ in moved])
        volts = np.array([volt for _, volt in moved])
        keep = currents >= 1e-10
        for axis, a, b in ((left, fit.a[row], fit.b[row]), (right, corrected.a[row], corrected.b[row])):
            error = 100 * (calibration.invert(volts[keep], a, b) / currents[keep] - 1)
            axis.semilogx(currents[keep], error, marker=".", linewidth=0.8)
    for axis, title in ((left, "Calibration alone"), (right, "Corrected with the reference rows")):
        axis.axhspan(-10, 10, color="0.92", zorder=0)
        axis.set_xlabel("photocurrent (A)")
        axis.set_ylabel("calibrated error (%)")
        axis.set_title(title)
        axis.grid(True, which="both", linewidth=0.3)
    figure.suptitle("signoff sim signoff/mullion.toml sweep --corner tt --samples 0 (extracted blocks): "
                    "calibrated at 27 C and 3.3 V, read at 47 C and 3.4 V", fontsize=8)
    figure.tight_layout()
    figure.savefig(DOC / "drift.png", dpi=90)


def array():
    """Each slice's calibrated current at 100 pA over the noise draws, before and after the cross
    correction."""
    table = np.loadtxt(need(ARRAY_MODEL / "array4" / "array_slices.csv"), delimiter=",", skiprows=1)
    noisy = table[table[:, 0] > 0]
    figure, axis = plt.subplots(figsize=(6, 3.4))
    for index in range(int(table[:, 1].max()) + 1):
        chosen = noisy[noisy[:, 1] == index]
        axis.scatter(np.full(len(chosen), index - 0.15), chosen[:, 2], s=4, color="0.6",
                     label="each slice's generator taken as nominal" if index == 0 else None)
        axis.scatter(np.full(len(chosen), index + 0.15), chosen[:, 3], s=4, color="C0",
                     label="after the cross correction" if index == 0 else None)
    axis.set_xticks(range(int(table[:, 1].max()) + 1))
    axis.set_xlabel("slice")
    axis.set_ylabel("mean calibrated error at 100 pA (%)")
    axis.set_title("Four slices, 200 noise draws")
    axis.grid(True, linewidth=0.3)
    axis.legend(fontsize=7)
    figure.suptitle("make array: signoff sim scripts/array.toml array_model, tt sample 1 "
                    "(extracted blocks with mismatch)", fontsize=8)
    figure.tight_layout()
    figure.savefig(DOC / "array.png", dpi=90)


def main():
    transfer()
    fpn()
    calrow()
    loop()
    drift()
    array()
    print("plots: wrote doc/transfer.png, fpn.png, calrow.png, loop.png, drift.png and array.png")


if __name__ == "__main__":
    main()
