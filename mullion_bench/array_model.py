"""Array model parameters and runs."""

import os
import re
from pathlib import Path

import numpy as np

from mullion import calibration as cal
from mullion.calibration import RecordError

from . import xcal_post

# Slices that one run of the cross calibration deck gives
GROUP = 4
STRIPE_FRAMES = 256
FRAMES_AVERAGED = 4
MODEL_SOURCES = ("rtl/sequencer.sv", "model/parameter_words.sv", "model/column_model.sv", "model/xref_model.sv",
                 "model/array_model_tb.sv")
SEED = re.compile(r"\bseed\s*=\s*(\d+)", re.IGNORECASE)


def seeds_for(header_text, slices):
    """Mismatch seeds of the cross calibration runs that give SLICES generators.

    The run's own sample gives the first four slices; more slices take the samples that follow it,
    as the cross calibration bench numbers them, four generators from each."""
    found = SEED.findall(header_text)
    if len(found) != 1:
        raise RecordError("header: the array model needs one mismatch seed, found "
                          f"{len(found)} 'seed=' settings")
    first = int(found[0])
    return [first + group for group in range(-(-slices // GROUP))]


def seeded_header(header_text, seed):
    return SEED.sub(f"seed={seed}", header_text)


def xcal_deck(root, header, netlist):
    """The cross calibration deck on this corner's netlist."""
    lines = (Path(root) / "tb" / "xcal.sp").read_text().splitlines()
    return "\n".join(["* Cross calibration for the array model", f".include {header}", f".include {netlist}",
                      *lines[1:], ""])


def run_generators(root, folder, header, netlist, slices, run):
    """Readings of the cross calibration deck at every seed that SLICES need, oldest seed first."""
    header_text = Path(header).read_text()
    groups = []
    for seed in seeds_for(header_text, slices):
        work = Path(folder) / f"xcal_seed{seed}"
        work.mkdir(exist_ok=True)
        seeded = work / "header.spice"
        seeded.write_text(seeded_header(header_text, seed))
        deck = work / "xcal.sp"
        deck.write_text(xcal_deck(root, seeded, netlist))
        log = run(["ngspice", "-b", str(deck)], work / "xcal_spice.log", 10, work, root)
        errors = [line for line in log.splitlines()
                  if line.lstrip().lower().startswith(("error", "fatal")) or "aborted" in line]
        if errors:
            raise RecordError(f"ngspice at seed {seed}: {errors[0].strip()}")
        groups.append(xcal_post.read_xcal(work / "xcal.txt"))
    return groups


def column_lines(text):
    """Parameter lines of the column model as lists of words, by (keyword, row or None)."""
    lines = {}
    for words in (line.split() for line in text.splitlines()):
        if not words:
            continue
        key = (words[0], words[1] if words[0] in ("pixel", "deviation", "generator", "reference") else
               " ".join(words[1:3]) if words[0] == "noise" else None)
        if words[0] != "scene":
            lines[key] = words
    for key in (("readout", None), ("pixel", "0"), ("generator", "0"), ("noise", "0 high"), ("noise", "0 low")):
        if key not in lines:
            raise RecordError(f"column parameters: no {' '.join(filter(None, key))} line")
    return lines


def generator_ratios(groups, slices, column):
    """Each slice's generator at 100 nA and at 1 nA against the column model's own, into row 0."""
    own = [float(word) for word in column[("generator", "0")][2:4]]
    ratios = []
    for index in range(slices):
        readings = groups[index // GROUP]
        ratios.append([readings[(index % GROUP, "pixel", current)] / own[point]
                       for point, current in enumerate((cal.NOMINAL_HI_A, cal.NOMINAL_LO_A))])
    return np.array(ratios)


def slice_text(text, ratio, reference_pixel):
    """The column's parameters with this slice's generator, and the reference pixel's noise on slice 0."""
    lines = []
    for line in text.splitlines():
        words = line.split()
        if words and words[0] == "generator":
            words[2:4] = [f"{float(words[2]) * ratio[0]:.10e}", f"{float(words[3]) * ratio[1]:.10e}"]
        elif words and words[0] == "reference":
            point = 0 if words[1] == "16" else 1
            words[4] = f"{float(words[4]) * ratio[point]:.10e}"
        lines.append(" ".join(words))

    # read the reference pixel with the noise of a pixel's calibration point
    if reference_pixel:
        for line in text.splitlines():
            words = line.split()
            if words[:2] == ["noise", "0"]:
                lines.append(" ".join(["noise", "18", *words[2:]]))
    return "\n".join(lines) + "\n"


def xref_law(readings, column):
    """Reference pixel law A + B ln I on the column line, fitted to its eight reads in the cross
    calibration deck against the currents that each generator gives its own row 0."""
    offset, gain = (float(word) for word in column[("readout", None)][1:3])
    currents, levels = [], []
    for index in range(GROUP):
        for current in (cal.NOMINAL_HI_A, cal.NOMINAL_LO_A):
            currents.append(readings[(index, "pixel", current)])
            levels.append((readings[(index, "xref", current)] - offset) / gain)
    slope, intercept = np.polyfit(np.log(currents), levels, 1)
    if not slope < 0:
        raise cal.CalibrationError(f"reference pixel law slope {slope:g} V per e-fold is not negative")
    return float(intercept), float(slope)


def xref_text(groups, slices, column):
    """The reference pixel's law and every slice's current into it."""
    a, b = xref_law(groups[0], column)
    leak, charge = column[("pixel", "0")][4:6]
    lines = [f"xref {a:.10e} {b:.10e} {leak} {charge}"]
    for index in range(slices):
        readings = groups[index // GROUP]
        lines.append(f"cross {index} {readings[(index % GROUP, 'pixel', cal.NOMINAL_HI_A)]:.10e} "
                     f"{readings[(index % GROUP, 'pixel', cal.NOMINAL_LO_A)]:.10e}")
    return "\n".join(lines) + "\n"


def write_parameters(folder, column_text, groups, slices):
    """Write each slice's and the reference pixel's parameter files into FOLDER."""
    folder = Path(folder)
    folder.mkdir(exist_ok=True)
    column = column_lines(column_text)
    ratios = generator_ratios(groups, slices, column)
    for index in range(slices):
        (folder / f"slice{index}.txt").write_text(slice_text(column_text, ratios[index], index == 0))
    (folder / "xref.txt").write_text(xref_text(groups, slices, column))
    return ratios


def run_array(root, folder, slices, noise_seed, run, stripe_frames=STRIPE_FRAMES):
    """Build and run the array model of SLICES slices in FOLDER."""
    folder = Path(folder)
    image = folder / "array_model.vvp"
    run(["iverilog", "-g2012", "-Wall", "-s", "array_model_tb", f"-Parray_model_tb.COLUMNS={slices}",
         f"-Parray_model_tb.STRIPE_FRAMES={stripe_frames}", "-o", str(image),
         *[str(Path(root) / source) for source in MODEL_SOURCES]], folder / "model_build.log", 5, folder)
    arguments = [f"+params{index}={folder / f'slice{index}.txt'}" for index in range(slices)]
    arguments += [f"+seed{index}={noise_seed + index}" for index in range(slices)]
    log = run(["vvp", "-n", str(image), *arguments, f"+xref={folder / 'xref.txt'}", f"+out={folder}"],
              folder / "model_run.log", 15, folder)
    if "array model finished with 0 errors" not in log:
        raise RecordError(f"the array model did not finish cleanly (log {folder / 'model_run.log'})")


def corner_slices(corner):
    """Slice counts that the bench runs at CORNER: four everywhere, sixteen at tt alone."""
    return (4, 16) if corner == "tt" else (4,)


def stripe_frames(slices):
    """Stripe frames of a run: the stripes of four slices, and of sixteen only the frames that the
    drift correction needs, because sixteen slices print no stripes and the frames are over half
    of the model's clocks."""
    return STRIPE_FRAMES if slices == 4 else FRAMES_AVERAGED


def environment_corner():
    corner = os.environ.get("SIGNOFF_CORNER")
    if not corner:
        raise RecordError("SIGNOFF_CORNER is not set; the bench runs under signoff")
    return corner
