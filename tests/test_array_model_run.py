"""Array model run by the sequencer in Icarus."""

import math
import subprocess
from pathlib import Path

import numpy as np
import pytest

from test_column_model import case_lines, law, parameters, replace_lines, write_case

ROOT = Path(__file__).resolve().parents[1]
SOURCES = ["rtl/sequencer.sv", "model/parameter_words.sv", "model/column_model.sv", "model/xref_model.sv",
           "model/array_model_tb.sv"]
COLUMNS = 4
DRAWS = 4
STRIPE_FRAMES = 8
ROWS = 16
REFERENCE_ROWS = (16, 17)
XREF_ROW = 18
PERIOD = 250e-9
SUMMARY = "array model finished with 0 errors"

# Sequencer timing in clocks
ROW_CLOCKS = 424
REFERENCE_CLOCKS = 417
CROSS_WAIT = 160
HI_WAIT = 32
STROBES = 32
SETTLED = 16

# Reference pixel
XREF_A, XREF_B = 1.2, -0.023
XREF_LEAK, XREF_CHARGE = 5e-11, 3e-15
TOLERANCE = 1e-6


@pytest.fixture(scope="module")
def image(tmp_path_factory):
    path = tmp_path_factory.mktemp("image") / "array_model.vvp"
    print(f"compiling the array model with {COLUMNS} slices, {DRAWS} draws and {STRIPE_FRAMES} stripe frames")
    command = ["iverilog", "-g2012", "-Wall", "-s", "array_model_tb",
               f"-Parray_model_tb.COLUMNS={COLUMNS}", f"-Parray_model_tb.DRAWS={DRAWS}",
               f"-Parray_model_tb.STRIPE_FRAMES={STRIPE_FRAMES}", "-o", str(path), *SOURCES]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    return path


def base_lines():
    return [words for words in case_lines() if words[0] != "scene"]


def with_xref_noise(lines):
    """Slice 0's lines, reading the reference pixel with row 0's noise."""
    return lines + [["noise", str(XREF_ROW), *words[2:]] for words in lines if words[:2] == ["noise", "0"]]


def slice_files(folder, lines=None, changes=None):
    """Parameter files of the slices: LINES for each, CHANGES[k] applied to slice k's."""
    folder.mkdir(parents=True, exist_ok=True)
    paths = []
    for k in range(COLUMNS):
        mine = base_lines() if lines is None else lines
        if changes and k in changes:
            mine = changes[k](mine)
        if k == 0:
            mine = with_xref_noise(mine)
        paths.append(write_case(folder / f"slice{k}.txt", mine))
    return paths


def xref_lines(ratios):
    lines = [["xref", f"{XREF_A:g}", f"{XREF_B:g}", f"{XREF_LEAK:g}", f"{XREF_CHARGE:g}"]]
    lines += [["cross", str(k), f"{1e-7 * ratio:.10e}", f"{1e-9 * ratio:.10e}"] for k, ratio in enumerate(ratios)]
    return lines


def run_array(image, folder, params, xref, seeds=(1, 2, 3, 4), with_xref=True):
    """Run the array model; returns the exit code and the log."""
    folder.mkdir(parents=True, exist_ok=True)
    command = ["vvp", "-n", str(image), *(f"+params{k}={path}" for k, path in enumerate(params) if path),
               *(f"+seed{k}={seed}" for k, seed in enumerate(seeds)), f"+out={folder}"]
    if with_xref:
        command.append(f"+xref={xref}")
    print(f"running the array model in {folder.parent.name}/{folder.name}, seeds {' '.join(map(str, seeds))}")
    result = subprocess.run(command, capture_output=True, text=True, timeout=120)
    log = result.stdout + result.stderr
    verdict = [line for line in log.splitlines() if line.startswith(("FATAL", "ERROR", "array model finished"))]
    print(f"exit {result.returncode}: {verdict[0] if verdict else 'no verdict'}")
    return result.returncode, log


def run_passing(image, folder, params, xref, seeds=(1, 2, 3, 4)):
    returncode, log = run_array(image, folder, params, xref, seeds)
    assert returncode == 0, log
    assert SUMMARY in log.splitlines(), log
    return folder


def read_strobes(folder):
    """Strobes by kind, each as arrays of slice, hold time (s), row, point, noiseless output and draws."""
    strobes = {}
    for line in (folder / "strobes.txt").read_text().splitlines():
        words = line.split()
        kind = words[0]
        assert kind in ("cal", "pass", "frame"), line
        fields = words[2:] if kind == "frame" else words[1:]
        assert len(fields) == 5 + DRAWS, line
        strobes.setdefault(kind, []).append(fields)
    tables = {}
    for kind, rows in strobes.items():
        tables[kind] = {
            "slice": np.array([int(fields[0]) for fields in rows]),
            "time": np.array([float(fields[1]) * 1e-9 for fields in rows]),
            "row": np.array([int(fields[2]) for fields in rows]),
            "point": np.array([fields[3] for fields in rows]),
            "out": np.array([float(fields[4]) for fields in rows]),
            "draws": np.array([[float(word) for word in fields[5:]] for fields in rows]),
        }
    return tables


def read_calibration(folder):
    return {name: 1e-9 * float(value)
            for name, value in (line.split() for line in (folder / "calibration.txt").read_text().splitlines())}


def xref_out(readout, current):
    offset, gain = readout
    return offset + gain * (XREF_A + XREF_B * math.log(current + XREF_LEAK))


def settling_error(start, target, elapsed):
    """Level error of the reference pixel ELAPSED after a step from START to TARGET."""
    residual = (target / start - 1) * math.exp(-elapsed * target / XREF_CHARGE)
    return abs(XREF_B * math.log1p(residual))


def shifted_readout(words):
    return ["readout", "0.31", "0.8"]


@pytest.fixture(scope="module")
def base_run(image, tmp_path_factory):
    folder = tmp_path_factory.mktemp("base")
    params = slice_files(folder / "params")
    xref = write_case(folder / "xref.txt", xref_lines([1.0] * COLUMNS))
    return run_passing(image, folder / "run", params, xref)


@pytest.mark.parametrize("ratios", [(1.1, 0.9, 1.3, 0.7), (0.7, 1.3, 0.9, 1.1)])
def test_pass_settles_on_the_reference_pixel_law(image, tmp_path, ratios):
    # slices 1 to 3 read out apart, so that only slice 0's read of the reference pixel can match
    changes = {k: lambda lines: replace_lines(lines, "readout", shifted_readout) for k in range(1, COLUMNS)}
    params = slice_files(tmp_path / "params", changes=changes)
    xref = write_case(tmp_path / "xref.txt", xref_lines(ratios))
    folder = run_passing(image, tmp_path / "run", params, xref)
    values = parameters(case_lines())
    readout = values["offset"], values["gain"]
    passes = read_strobes(folder)["pass"]

    # a turn a slice in order, its 100 nA point then its 1 nA point, all on row 18
    expected_slices = np.repeat(np.arange(COLUMNS), 2 * STROBES)
    expected_points = np.tile(np.repeat(["high", "low"], STROBES), COLUMNS)
    assert np.array_equal(passes["slice"], expected_slices)
    assert np.array_equal(passes["point"], expected_points)
    assert np.all(passes["row"] == XREF_ROW)
    assert np.allclose(np.diff(passes["time"][passes["slice"] == 0][:STROBES]), 2 * PERIOD)
    assert np.allclose(np.diff(passes["time"][passes["slice"] == 0][STROBES:]), 4 * PERIOD)
    turn_starts = passes["time"][::2 * STROBES]
    assert np.allclose(np.diff(turn_starts), ROW_CLOCKS * PERIOD)
    assert np.array_equal(passes["draws"], np.repeat(passes["out"][:, None], DRAWS, axis=1))

    for k, ratio in enumerate(ratios):
        mine = passes["slice"] == k
        high = passes["time"][mine & (passes["point"] == "high")]
        low = passes["time"][mine & (passes["point"] == "low")]

        # worst settling at the first averaged strobe: high from the leakage alone, low from the high point
        turn_start = high[0] - (HI_WAIT + 1) * PERIOD
        hi_fall = high[-1] + PERIOD
        bound = max(settling_error(XREF_LEAK, 1e-7 * ratio + XREF_LEAK, high[-SETTLED] - turn_start),
                    settling_error(1e-7 * max(ratios) + XREF_LEAK, 1e-9 * ratio + XREF_LEAK, low[-SETTLED] - hi_fall))
        assert readout[1] * bound < TOLERANCE / 10

        settled = {}
        for name, current in (("high", 1e-7), ("low", 1e-9)):
            outs = passes["out"][mine & (passes["point"] == name)]
            assert len(outs) == STROBES
            settled[name] = outs[-SETTLED:].mean()
            assert settled[name] == pytest.approx(xref_out(readout, ratio * current), abs=TOLERANCE), (k, name)
        print(f"slice {k} at {ratio:g} of nominal: {settled['high']:.6f} V and {settled['low']:.6f} V, "
              f"settled within {readout[1] * bound:.1e} V")


def test_calibration_and_cross_pass_time(base_run):
    times = read_calibration(base_run)
    calibration = (times["cal_done_ns"] - times["reset_release_ns"]) / PERIOD
    cross = (times["cross_done_ns"] - times["cross_request_ns"]) / PERIOD
    print(f"calibration took {calibration:.2f} clocks, the cross pass {cross:.2f} clocks")

    # reset synchronizer, start and done take three clocks beside the rows and the reference phase
    assert calibration == pytest.approx(ROWS * ROW_CLOCKS + REFERENCE_CLOCKS + 3, abs=1)
    # the request is taken on the next rising edge and pending on the one after
    assert cross == pytest.approx(COLUMNS * ROW_CLOCKS + CROSS_WAIT, abs=2)
    assert times["cross_request_ns"] > times["cal_done_ns"]


def test_strobe_counts(base_run):
    strobes = read_strobes(base_run)
    cal, frame = strobes["cal"], strobes["frame"]
    assert len(cal["out"]) == COLUMNS * (ROWS * 2 * STROBES + 2 * STROBES)
    assert np.array_equal(cal["slice"], np.tile(np.arange(COLUMNS), len(cal["out"]) // COLUMNS))
    assert len(strobes["pass"]["out"]) == COLUMNS * 2 * STROBES
    assert len(frame["out"]) == COLUMNS * STRIPE_FRAMES * len(REFERENCE_ROWS)
    assert set(frame["row"]) == set(REFERENCE_ROWS)
    values = parameters(base_lines())
    for row in REFERENCE_ROWS:
        a, b, feed, _ = values["reference"][row]
        expected = values["offset"] + values["gain"] * (a + b * math.log(feed))
        assert frame["out"][frame["row"] == row] == pytest.approx(expected, abs=TOLERANCE)


def test_generators_reach_only_their_own_slice(image, tmp_path):
    scale = 1.05

    def scaled(lines):
        return replace_lines(lines, "generator", lambda words: words[:2] + [f"{scale * float(word):.10e}"
                                                                          for word in words[2:]])

    params = slice_files(tmp_path / "params", changes={2: scaled})
    xref = write_case(tmp_path / "xref.txt", xref_lines([1.0] * COLUMNS))
    folder = run_passing(image, tmp_path / "run", params, xref)
    values = parameters(base_lines())
    cal = read_strobes(folder)["cal"]

    def strobes(k, row, point):
        return cal["out"][(cal["slice"] == k) & (cal["row"] == row) & (cal["point"] == point)]

    # untouched slices and the reference rows of slice 2 read alike
    for k in (0, 3):
        assert np.allclose(cal["out"][cal["slice"] == k], cal["out"][cal["slice"] == 1], rtol=0, atol=1e-9)
    for row, point in zip(REFERENCE_ROWS, ("high", "low")):
        assert np.allclose(strobes(2, row, point), strobes(1, row, point), rtol=0, atol=1e-9)

    for row in range(ROWS):
        _, b, leak, _ = values["pixel"][row]
        for point, current in zip(("high", "low"), values["generator"][row]):
            moved = strobes(2, row, point)[-1] - strobes(1, row, point)[-1]
            expected = values["gain"] * b * math.log((scale * current + leak) / (current + leak))
            assert moved == pytest.approx(expected, abs=TOLERANCE), (row, point)
            assert strobes(2, row, point)[-1] == pytest.approx(law(values, row, scale * current), abs=TOLERANCE)
    print(f"slice 2 row {row} moved {moved * 1e3:+.4f} mV at its {point} point, expected {expected * 1e3:+.4f} mV")


def garble(lines, keyword, index, text, row=None):
    changed = [list(words) for words in lines]
    next(words for words in changed if words[0] == keyword and row in (None, words[1]))[index] = text
    return changed


XREF_FAILURES = {
    "garbled slope": (lambda lines: garble(lines, "xref", 2, "-0.023x"),
                      "line 1: '-0.023x' is not a number"),
    "garbled cross current": (lambda lines: garble(lines, "cross", 3, "1e-9e", "2"), "'1e-9e' is not a number"),
    "missing cross line": (lambda lines: [words for words in lines if words[:2] != ["cross", "2"]],
                           "no cross line for slice 2"),
    "second xref line": (lambda lines: lines + [lines[0]], "second xref line"),
    "cross line beyond the slices": (lambda lines: lines + [["cross", "4", "1e-7", "1e-9"]],
                                     "slice 4 is outside 0 to 3"),
    "second cross line": (lambda lines: lines + [lines[2]], "second cross line for slice 1"),
    "zero charge": (lambda lines: garble(lines, "xref", 4, "0"), "'0' must be positive"),
}


def refused(returncode, log, message):
    assert returncode != 0, log
    assert "FATAL" in log and message in log, log
    assert "array model finished" not in log


@pytest.mark.parametrize("name", XREF_FAILURES)
def test_bad_xref_file_fails(image, tmp_path, name):
    change, message = XREF_FAILURES[name]
    params = slice_files(tmp_path / "params")
    xref = write_case(tmp_path / "xref.txt", change(xref_lines([1.0] * COLUMNS)))
    refused(*run_array(image, tmp_path / "run", params, xref), message)


PIXEL_5_LINE = 1 + [words[:2] for words in base_lines()].index(["pixel", "5"])
SLICE_FAILURES = {
    "missing high noise of row 18": (0, lambda lines: [words for words in lines if words[:3] != ["noise", "18", "high"]],
                                     "no high noise line for row 18"),
    "missing low noise of row 18": (0, lambda lines: [words for words in lines if words[:3] != ["noise", "18", "low"]],
                                    "no low noise line for row 18"),
    "garbled slope in slice 3": (3, lambda lines: garble(lines, "pixel", 3, "0.0220e", "5"),
                                 f"slice3.txt line {PIXEL_5_LINE}: '0.0220e' is not a number"),
}


@pytest.mark.parametrize("name", SLICE_FAILURES)
def test_bad_slice_file_fails(image, tmp_path, name):
    slice_number, change, message = SLICE_FAILURES[name]
    params = slice_files(tmp_path / "params")
    lines = case_lines(params[slice_number])
    write_case(params[slice_number], change(lines))
    xref = write_case(tmp_path / "xref.txt", xref_lines([1.0] * COLUMNS))
    refused(*run_array(image, tmp_path / "run", params, xref), message)


def test_missing_arguments_fail(image, tmp_path):
    params = slice_files(tmp_path / "params")
    xref = write_case(tmp_path / "xref.txt", xref_lines([1.0] * COLUMNS))
    refused(*run_array(image, tmp_path / "no_xref", params, xref, with_xref=False),
            "no reference pixel file (+xref=PATH)")
    refused(*run_array(image, tmp_path / "absent_xref", params, tmp_path / "absent.txt"),
            "cannot open reference pixel file")
    refused(*run_array(image, tmp_path / "no_params2", [*params[:2], None, params[3]], xref),
            "no parameter file (+params2=PATH)")


def noisy(words):
    return words[:3] + ["0", "1e-3", "2e-6", "1e-3"]


def test_seeds_fix_each_slice_draws(image, tmp_path):
    params = slice_files(tmp_path / "params", replace_lines(base_lines(), "noise", noisy))
    xref = write_case(tmp_path / "xref.txt", xref_lines([1.0] * COLUMNS))
    first = run_passing(image, tmp_path / "first", params, xref, (1, 2, 3, 4))
    again = run_passing(image, tmp_path / "again", params, xref, (1, 2, 3, 4))
    other = run_passing(image, tmp_path / "other", params, xref, (1, 9, 3, 4))
    assert (first / "strobes.txt").read_text() == (again / "strobes.txt").read_text()

    def owner(words):
        return int(words[2]) if words[0] == "frame" else 0 if words[0] == "pass" else int(words[1])

    lines = [line.split() for line in (first / "strobes.txt").read_text().splitlines()]
    others = [line.split() for line in (other / "strobes.txt").read_text().splitlines()]
    assert len(lines) == len(others)
    changed = 0
    for words, moved in zip(lines, others):
        if owner(words) == 1:
            assert words[:-DRAWS] == moved[:-DRAWS]
            assert all(a != b for a, b in zip(words[-DRAWS:], moved[-DRAWS:])), words
            changed += 1
        else:
            assert words == moved
    assert changed == 2 * STROBES * (ROWS + 1) + len(REFERENCE_ROWS) * STRIPE_FRAMES
    print(f"seed1 changed the draws of {changed} strobes of slice 1 alone")

    # slices of one run draw apart
    cal = read_strobes(first)["cal"]
    noise = cal["draws"] - cal["out"][:, None]
    assert noise[cal["slice"] == 1].std() == pytest.approx(math.sqrt(2) * 1e-3, rel=0.2)
    assert not np.allclose(noise[cal["slice"] == 1], noise[cal["slice"] == 2])


# Planted fault

def test_planted_cross_gate_slip_is_caught(tmp_path):
    # Apply the planted fault to a copy of the model, and check that slice 1's pass reads leave
    # the reference pixel's law while the other slices still follow it.
    copy = tmp_path / "copy"
    for source in SOURCES:
        (copy / source).parent.mkdir(parents=True, exist_ok=True)
        (copy / source).write_text((ROOT / source).read_text())
    patch = ROOT / "tests" / "faults" / "xref_gate_slip.patch"
    print(f"applying {patch.name} to a copy of the model")
    result = subprocess.run(["patch", "-p1", "-i", str(patch)], cwd=copy, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr

    faulty = tmp_path / "faulty.vvp"
    command = ["iverilog", "-g2012", "-Wall", "-s", "array_model_tb", f"-Parray_model_tb.COLUMNS={COLUMNS}",
               f"-Parray_model_tb.DRAWS={DRAWS}", f"-Parray_model_tb.STRIPE_FRAMES={STRIPE_FRAMES}",
               "-o", str(faulty), *SOURCES]
    result = subprocess.run(command, cwd=copy, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr

    ratios = (1.1, 0.9, 1.3, 0.7)
    params = slice_files(tmp_path / "params")
    xref = write_case(tmp_path / "xref.txt", xref_lines(ratios))
    folder = run_passing(faulty, tmp_path / "run", params, xref)
    values = parameters(case_lines())
    readout = values["offset"], values["gain"]
    passes = read_strobes(folder)["pass"]
    gaps = {}
    for k, ratio in enumerate(ratios):
        outs = passes["out"][(passes["slice"] == k) & (passes["point"] == "low")]
        gaps[k] = outs[-SETTLED:].mean() - xref_out(readout, ratio * 1e-9)
    print("1 nA reads against the law by slice, in mV:", {k: round(1e3 * gap, 3) for k, gap in gaps.items()})
    assert gaps[1] > 0.05
    assert all(abs(gaps[k]) < TOLERANCE for k in (0, 2, 3))
