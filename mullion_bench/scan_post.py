"""Readout scan against static rows."""

import math
import os
from pathlib import Path
from typing import NamedTuple

import numpy as np

from mullion import calibration as cal
from mullion.records import to_float, to_int

from .bench import print_figures, run
from .strobes import held_samples, read_wave

ROWS = 16
WAVE_SIGNALS = ("strobe", "out", "vddd")


class Difference(NamedTuple):
    scene: str
    frame: int
    row: int
    volts: float
    percent: float


def read_scan_record(path):
    """Photocurrent of every row, the row selected at the start of each scene's scan, and the
    photocurrent of each slope reference: a row held statically with only its own light changed."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise cal.RecordError(f"{path}: cannot read ({error.strerror})") from None

    lights = {}
    starts = {}
    slopes = {}
    for number, line in enumerate(text.splitlines(), start=1):
        words = line.split()
        if not words:
            continue
        where = f"{path}:{number}"
        kind, scene = words[0], words[1] if len(words) > 1 else ""
        if kind == "light" and len(words) == 4:
            row = to_int(words[2], where, 0, ROWS - 1)
            current = to_float(words[3], where)
            if current <= 0:
                raise cal.RecordError(f"{where}: photocurrent {words[3]} is not positive")
            scene_lights = lights.setdefault(scene, {})
            if row in scene_lights:
                raise cal.RecordError(f"{where}: scene {scene}, row {row} lit twice")
            scene_lights[row] = current
        elif kind == "slope" and len(words) == 3:
            row = to_int(words[1], where, 0, ROWS - 1)
            current = to_float(words[2], where)
            if current <= 0:
                raise cal.RecordError(f"{where}: photocurrent {words[2]} is not positive")
            if row in slopes:
                raise cal.RecordError(f"{where}: slope reference of row {row} given twice")
            slopes[row] = current
        elif kind == "scan" and len(words) == 3:
            if scene in starts:
                raise cal.RecordError(f"{where}: scene {scene} scanned twice")
            starts[scene] = to_int(words[2], where, 0, ROWS - 1)
        else:
            raise cal.RecordError(f"{where}: expected 'light SCENE ROW AMPERES', 'slope ROW AMPERES' or "
                                  f"'scan SCENE ROW', got {' '.join(words)!r}")

    if not lights:
        raise cal.RecordError(f"{path}: no scene lit")
    for scene, scene_lights in lights.items():
        missing = sorted(set(range(ROWS)) - set(scene_lights))
        if missing:
            raise cal.RecordError(f"{path}: scene {scene} has no photocurrent for rows {missing}")
        if scene not in starts:
            raise cal.RecordError(f"{path}: scene {scene} was never scanned")
    for scene in starts:
        if scene not in lights:
            raise cal.RecordError(f"{path}: scene {scene} was scanned but never lit")
    lights = {scene: [values[row] for row in range(ROWS)] for scene, values in lights.items()}
    return lights, starts, slopes


def wave_samples(path):
    """Held output at each strobe of one run."""
    time, signals = read_wave(path, WAVE_SIGNALS)
    threshold = 0.5 * float(signals["vddd"][-1])
    return [volts for _, volts in held_samples(time, signals["strobe"], signals["out"], threshold)]


def static_value(path):
    samples = wave_samples(path)
    if len(samples) != 1:
        raise cal.RecordError(f"{path}: {len(samples)} strobes in a static run, expected one")
    return samples[0]


def scan_rows(samples, start, where):
    """(frame, row, volts) of every scan strobe after the first, which holds the start row."""
    reads = len(samples) - 1
    if reads < ROWS or reads % ROWS:
        raise cal.RecordError(f"{where}: {len(samples)} strobes, expected one and whole frames of {ROWS}")
    return [(k // ROWS, (start + 1 + k) % ROWS, volts) for k, volts in enumerate(samples[1:])]


def gain_per_efold(lights, static, slopes, slope_static):
    """Smallest-magnitude slope dV/dln I over rows seen at two photocurrents, in the scenes or in
    a slope reference."""
    gains = []
    for row in range(ROWS):
        points = {lights[scene][row]: static[scene][row] for scene in lights}
        if row in slopes:
            points[slopes[row]] = slope_static[row]
        if len(points) < 2:
            continue
        low, high = min(points), max(points)
        if high / low < 2:
            continue
        gains.append(cal.two_point_gain(points[high], points[low], high, low))
    if not gains:
        raise cal.RecordError("no row is seen at two photocurrents, so the slope is unknown")
    gains = np.array(gains, dtype=float)
    if np.any(gains * cal.RESPONSE_SIGN <= 0):
        raise cal.CalibrationError("a row's output moves the wrong way with photocurrent")
    return float(gains[np.argmin(np.abs(gains))])


def scan_figures(lights, static, scans, slopes, slope_static):
    """Worst difference between a scanned row and the same row held statically."""
    gain = gain_per_efold(lights, static, slopes, slope_static)
    differences = []
    for scene in sorted(scans):
        for frame, row, volts in scans[scene]:
            difference = volts - static[scene][row]
            percent = 100.0 * (math.exp(difference / gain) - 1.0)
            differences.append(Difference(scene, frame, row, difference, percent))

    worst = max(differences, key=lambda difference: abs(difference.percent))
    figures = {
        "error_pct": abs(worst.percent),
        "error_mv": 1000.0 * max(abs(difference.volts) for difference in differences),
        "worst_row": worst.row,
        "worst_frame": worst.frame,
        "slope_mv_dec": float(cal.slope_mv_dec(gain)),
        "frames": min(len(scan) for scan in scans.values()) // ROWS,
    }
    for scene in sorted(scans):
        figures[f"{scene}_error_pct"] = max(abs(difference.percent) for difference in differences
                                            if difference.scene == scene)

    # A frame's worst that still grows at the last frame means the scan has not reached its steady
    # state, because each pd keeps part of the last frame's disturbance.
    by_frame = [max(abs(difference.percent) for difference in differences if difference.frame == frame)
                for frame in range(figures["frames"])]
    return figures, worst, by_frame


def main(argv):
    folder = Path(argv[1]) if len(argv) > 1 else Path(os.environ.get("SIGNOFF_DIR", ""))
    if len(argv) <= 1 and not os.environ.get("SIGNOFF_DIR"):
        raise cal.RecordError("no input: give a folder or set SIGNOFF_DIR to the folder holding scan.txt")

    # read the scenes and their static rows
    lights, starts, slopes = read_scan_record(folder / "scan.txt")
    static = {scene: [static_value(folder / f"reference_{scene}_{row}_wave.txt") for row in range(ROWS)]
              for scene in lights}
    slope_static = {row: static_value(folder / f"slope_{row}_wave.txt") for row in slopes}
    print(f"scan_post: static rows of {len(lights)} scenes and {len(slopes)} slope references from {folder}")

    # read each scan
    scans = {}
    for scene, start in starts.items():
        path = folder / f"scan_{scene}_wave.txt"
        scans[scene] = scan_rows(wave_samples(path), start, path)
        print(f"scan_post: {len(scans[scene])} rows read in the {scene} scan")

    figures, worst, by_frame = scan_figures(lights, static, scans, slopes, slope_static)
    print("scan_post: worst of each frame " + ", ".join(f"{value:.4f}" for value in by_frame) + " %")
    print(f"scan_post: worst in the {worst.scene} scene, frame {worst.frame}, row {worst.row}: "
          f"{1000.0 * worst.volts:+.4f} mV, {worst.percent:+.4f} % of current")
    print_figures(figures)


if __name__ == "__main__":
    run("scan_post", main)
