"""Real-number column model run by the sequencer in Icarus."""

import math
import subprocess
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
LAW = ROOT / "tests" / "cases" / "model" / "law.txt"
ROWS = 16
FRAME_SLOTS = 18
REFERENCES = {16: "high", 17: "low"}
DRAWS = 200
PERIOD = 250e-9

# Sequencer timing in clocks
ROW_CLOCKS = 424
REFERENCE_CLOCKS = 417
REFERENCE_WAIT = 160
SLOT_CLOCKS = 4
HI_WAIT = 32
KNOTS = [1e-11, 1e-10, 1e-9, 1e-8, 1e-7, 1e-6]
SUMMARY = "model finished with 0 errors"


@pytest.fixture(scope="session")
def model():
    print("compiling the column model (make model)")
    result = subprocess.run(["make", "-s", "model"], cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    return ROOT / "build" / "model" / "column_model.vvp"


def case_lines(path=LAW):
    return [line.split() for line in path.read_text().splitlines() if line.strip()]


def write_case(path, lines):
    path.write_text("".join(" ".join(words) + "\n" for words in lines))
    return path


def replace_lines(lines, keyword, make):
    """Lines with every KEYWORD line replaced by MAKE(words)."""
    return [make(words) if words[0] == keyword else words for words in lines]


def parameters(lines):
    """The values of a parameter file, by keyword and row."""
    values = {"scene": [], "pixel": {}, "deviation": {}, "generator": {}, "reference": {}}
    for words in lines:
        numbers = [float(word) for word in words[1:] if word not in ("high", "low")]
        if words[0] == "readout":
            values["offset"], values["gain"] = numbers
        elif words[0] == "settle":
            values["settle"] = numbers[0]
        elif words[0] == "scene":
            values["scene"].append(numbers[0])
        elif words[0] in ("pixel", "deviation", "generator", "reference"):
            values[words[0]][int(words[1])] = numbers[1:]
    return values


def run_model(vvp, folder, params, *options):
    """Run the model bench; returns the exit code and the log."""
    folder.mkdir(parents=True, exist_ok=True)
    command = ["vvp", "-n", str(vvp), f"+params={params}", f"+out={folder}", *options]
    print(f"running the model on {Path(params).name} {' '.join(options)}")
    result = subprocess.run(command, capture_output=True, text=True, timeout=300)
    log = result.stdout + result.stderr
    verdict = [line for line in log.splitlines() if line.startswith(("FATAL", "ERROR", "model finished"))]
    print(f"exit {result.returncode}: {verdict[0] if verdict else 'no verdict'}")
    return result.returncode, log


def run_passing(vvp, folder, params, *options):
    returncode, log = run_model(vvp, folder, params, *options)
    assert returncode == 0, log
    assert SUMMARY in log.splitlines(), log
    return folder


def read_strobes(folder):
    """Hold times (s), rows, points, noiseless outputs and the draws of every calibration strobe."""
    lines = (folder / "strobes.txt").read_text().split("\n")
    rows = [line.split() for line in lines if line]
    assert all(len(words) == 4 + DRAWS for words in rows)
    time = np.array([float(words[0]) * 1e-9 for words in rows])
    row = np.array([int(words[1]) for words in rows])
    point = np.array([words[2] for words in rows])
    out = np.array([float(words[3]) for words in rows])
    draws = np.array([[float(word) for word in words[4:]] for words in rows])
    return time, row, point, out, draws


def read_readout(folder):
    return [(float(light), int(row), float(out))
            for light, row, out in (line.split() for line in (folder / "readout.txt").read_text().splitlines())]


def law(values, row, current):
    a, b, leak, _ = values["pixel"][row]
    return values["offset"] + values["gain"] * (a + b * math.log(current + leak))


def reference_law(values, row, current=None):
    """Output of a reference row at CURRENT, by default the one that feeds it."""
    a, b, feed, _ = values["reference"][row]
    return values["offset"] + values["gain"] * (a + b * math.log(feed if current is None else current))


def catmull_rom(deviation, current):
    """Catmull-Rom in ln(I) from its control-point form, with mirrored end points."""
    points = [2 * deviation[0] - deviation[1], *deviation, 2 * deviation[-1] - deviation[-2]]
    position = (math.log(min(max(current, KNOTS[0]), KNOTS[-1])) - math.log(KNOTS[0])) / math.log(10)
    k = min(int(position), len(KNOTS) - 2)
    t = position - k
    p0, p1, p2, p3 = points[k:k + 4]
    return 0.5 * (2 * p1 + (p2 - p0) * t + (2 * p0 - 5 * p1 + 4 * p2 - p3) * t ** 2
                  + (3 * p1 - p0 - 3 * p2 + p3) * t ** 3)


def settle_current(start, target, charge, duration):
    inverse = 1 / target + (1 / start - 1 / target) * math.exp(-duration * target / charge)
    return 1 / inverse


@pytest.fixture(scope="session")
def law_run(model, tmp_path_factory):
    return run_passing(model, tmp_path_factory.mktemp("law"), LAW)


def test_calibration_strobes_follow_the_law(law_run):
    values = parameters(case_lines())
    time, row, point, out, _ = read_strobes(law_run)
    assert len(out) == ROWS * 64 + 64
    assert list(row[:ROWS * 64:64]) == list(range(ROWS))
    for r in range(ROWS):
        high, low = values["generator"][r]
        mine = row == r
        assert np.count_nonzero(mine & (point == "high")) == 32
        assert np.count_nonzero(mine & (point == "low")) == 32
        assert out[mine & (point == "high")][-1] == pytest.approx(law(values, r, high), abs=1e-6)
        assert out[mine & (point == "low")][-1] == pytest.approx(law(values, r, low), abs=1e-6)
    print(f"row 0: high {out[31]:.6f} V, low {out[63]:.6f} V")

    # the reference phase reads the 100 nA and 1 nA rows in turn, a readout slot each
    assert list(row[ROWS * 64:]) == [16, 17] * 32
    assert np.allclose(np.diff(time[ROWS * 64:]), SLOT_CLOCKS * PERIOD)
    # the phase starts a clock after the last 1 nA strobe, and its first slot strobes nothing
    assert time[ROWS * 64] - time[ROWS * 64 - 1] == pytest.approx((1 + REFERENCE_WAIT + SLOT_CLOCKS) * PERIOD)
    for r, name in REFERENCES.items():
        mine = row == r
        assert set(point[mine]) == {name}
        assert out[mine] == pytest.approx(np.full(32, reference_law(values, r)), abs=1e-6)
    print(f"reference rows: {out[row == 16][-1]:.6f} V and {out[row == 17][-1]:.6f} V")


def test_readout_follows_the_law_in_row_order(law_run):
    values = parameters(case_lines())
    readout = read_readout(law_run)
    assert len(readout) == FRAME_SLOTS * len(values["scene"])
    for index, (light, row, out) in enumerate(readout):
        assert light == pytest.approx(values["scene"][index // FRAME_SLOTS], rel=1e-9)
        assert row == index % FRAME_SLOTS
        expected = reference_law(values, row) if row in REFERENCES else law(values, row, light)
        assert out == pytest.approx(expected, abs=1e-6), (light, row)
    # offsets of the rows rise and fall along the column, so a wrong row cannot match
    darkest = [out for light, _, out in readout[FRAME_SLOTS:2 * FRAME_SLOTS]]
    assert any(np.diff(darkest) > 0.005) and any(np.diff(darkest) < -0.005)
    # the reference rows stay at their own levels whatever the light
    references = np.array([out for _, row, out in readout if row in REFERENCES]).reshape(-1, 2)
    assert np.ptp(references, axis=0).max() < 1e-9
    assert abs(references[0, 0] - references[0, 1]) > 1e-3
    print(f"{len(readout)} readout values within 1 uV")


def test_calibration_time(law_run):
    lines = dict(line.split() for line in (law_run / "calibration.txt").read_text().splitlines())
    duration = 1e-9 * (float(lines["cal_done_ns"]) - float(lines["reset_release_ns"]))
    print(f"calibration took {duration * 1e3:.4f} ms")

    # reset synchronizer, start and done take three clocks beside the rows and the reference phase
    clocks = ROWS * ROW_CLOCKS + REFERENCE_CLOCKS + 3
    assert duration == pytest.approx(clocks * PERIOD, abs=PERIOD)
    assert duration < 2e-3


def test_lines_in_any_order(model, law_run, tmp_path):
    lines = case_lines()
    scenes = [words for words in lines if words[0] == "scene"]
    others = [words for words in lines if words[0] != "scene"]
    shuffled = write_case(tmp_path / "shuffled.txt", others[::-1][:40] + scenes + others[::-1][40:])
    folder = run_passing(model, tmp_path / "run", shuffled)
    assert (folder / "readout.txt").read_text() == (law_run / "readout.txt").read_text()


def test_deviation_is_catmull_rom(model, tmp_path):
    def deviation(words):
        row = int(words[1])
        return ["deviation", words[1]] + [f"{1e-3 * (k + 1) * (-1) ** k * (1 + 0.1 * row):.6e}" for k in range(6)]

    lines = replace_lines(case_lines(), "deviation", deviation)
    values = parameters(lines)
    folder = run_passing(model, tmp_path / "run", write_case(tmp_path / "deviation.txt", lines))

    checked = 0
    for light, row, out in read_readout(folder):
        if row in REFERENCES:
            assert out == pytest.approx(reference_law(values, row), abs=1e-6)
            continue
        expected = law(values, row, light) + values["gain"] * catmull_rom(values["deviation"][row], light)
        knot = [k for k, current in enumerate(KNOTS) if abs(light / current - 1) < 1e-9]
        if knot:
            assert expected == pytest.approx(law(values, row, light)
                                             + values["gain"] * values["deviation"][row][knot[0]], abs=1e-12)
        assert out == pytest.approx(expected, abs=1e-6), (light, row)
        checked += 1
    print(f"{checked} readout values on the interpolated deviation")

    # the half decades lie off the straight line between knots
    middle = catmull_rom(values["deviation"][5], 10 ** -8.5)
    assert abs(middle - 0.5 * sum(values["deviation"][5][2:4])) > 1e-4

    _, row, point, out, _ = read_strobes(folder)
    for r in range(ROWS):
        high, low = values["generator"][r]
        assert out[(row == r) & (point == "high")][-1] == pytest.approx(
            law(values, r, high) + values["gain"] * values["deviation"][r][4], abs=1e-6)
        assert out[(row == r) & (point == "low")][-1] == pytest.approx(
            law(values, r, low) + values["gain"] * values["deviation"][r][2], abs=1e-6)


def test_low_point_settles_in_closed_form(model, tmp_path):
    charge = 5e-14

    def slow(words):
        return words[:5] + [f"{charge:g}"]

    lines = replace_lines(case_lines(), "pixel", slow)
    lines = [words for words in lines if words[0] != "scene"]
    values = parameters(lines)
    folder = run_passing(model, tmp_path / "run", write_case(tmp_path / "slow.txt", lines))
    time, row, point, out, _ = read_strobes(folder)

    for r in range(ROWS):
        a, b, leak, _ = values["pixel"][r]
        high, low = values["generator"][r]
        high_times = time[(row == r) & (point == "high")]
        low_times = time[(row == r) & (point == "low")]
        low_outs = out[(row == r) & (point == "low")]
        held = (out[(row == r) & (point == "high")][-1] - values["offset"]) / values["gain"]

        # hi falls one clock after the last high hold
        current = math.exp((held - a) / b)
        current = settle_current(current, high + leak, charge, PERIOD)
        current = settle_current(current, low + leak, charge, low_times[0] - high_times[-1] - PERIOD)
        expected = values["offset"] + values["gain"] * (a + b * math.log(current))
        assert low_outs[0] == pytest.approx(expected, abs=1e-6)
        assert low_outs[0] - law(values, r, low) > 5e-3

        # each later strobe from the one before
        for k in range(1, len(low_outs)):
            current = math.exp(((low_outs[k - 1] - values["offset"]) / values["gain"] - a) / b)
            current = settle_current(current, low + leak, charge, low_times[k] - low_times[k - 1])
            assert low_outs[k] == pytest.approx(values["offset"] + values["gain"] * (a + b * math.log(current)),
                                                abs=1e-6)
    print(f"row 0 first low strobe {low_outs[0] - law(values, 0, low):+.4f} V from its settled value")


def reference_current(intervals, feed, charge, when):
    """Node current of a reference row at WHEN, fed at FEED over each (start, end) and starved between."""
    inverse, now = 1 / feed, 0.0
    for start, end in intervals + [(math.inf, math.inf)]:
        if start >= when:
            return 1 / (inverse + (when - now) / charge)
        inverse += (start - now) / charge
        stop = min(end, when)
        inverse = 1 / feed + (inverse - 1 / feed) * math.exp(-(stop - start) * feed / charge)
        now = stop
        if stop == when:
            return 1 / inverse


def test_reference_rows_starve_and_recover_in_closed_form(model, tmp_path):
    # 100 nA row 10 us and 1 nA row 20 us at their own currents, so neither recovers by its strobes
    charges = {16: 1e-12, 17: 2e-14}

    def slow(words):
        return words[:5] + [f"{charges[int(words[1])]:g}"]

    lines = replace_lines(case_lines(), "reference", slow)
    lines = [words for words in lines if words[0] != "scene"]
    values = parameters(lines)
    folder = run_passing(model, tmp_path / "run", write_case(tmp_path / "slow.txt", lines))
    time, row, point, out, _ = read_strobes(folder)

    # hi falls a clock after each row's last high hold and rises a clock after its last low hold
    high_ends = [time[(row == r) & (point == "high")][-1] + PERIOD for r in range(ROWS)]
    low_ends = [time[(row == r) & (point == "low")][-1] + PERIOD for r in range(ROWS)]
    hi_on = [(0.0, high_ends[0])] + [(low_ends[r], high_ends[r + 1]) for r in range(ROWS - 1)]
    hi_on.append((low_ends[-1], math.inf))

    # park falls with row 0's cal, HI_WAIT + 1 clocks before its first high hold
    park_fall = time[(row == 0) & (point == "high")][0] - (HI_WAIT + 1) * PERIOD
    fed = {16: [(0.0, park_fall), (low_ends[-1], math.inf)], 17: hi_on}

    for r in REFERENCES:
        _, _, feed, charge = values["reference"][r]
        times, outs = time[row == r], out[row == r]
        expected = [reference_law(values, r, reference_current(fed[r], feed, charge, when)) for when in times]
        print(f"row {r}: first strobe {outs[0] - reference_law(values, r):+.4f} V from its settled level")
        assert outs == pytest.approx(expected, abs=1e-6)
        assert abs(outs[0] - reference_law(values, r)) > 1e-3
        assert abs(outs[-1] - reference_law(values, r)) < abs(outs[0] - reference_law(values, r))


def noise_case(tmp_path, pole_sigma, pole_tau, white_sigma, offset_sigma=0.0):
    def noise(words):
        return words[:3] + [f"{offset_sigma:g}", f"{pole_sigma:g}", f"{pole_tau:g}", f"{white_sigma:g}"]

    lines = replace_lines(case_lines(), "noise", noise)
    return write_case(tmp_path / "noise.txt", [words for words in lines if words[0] != "scene"])


def test_white_noise(model, tmp_path):
    folder = run_passing(model, tmp_path / "run", noise_case(tmp_path, 0.0, 1e-6, 1e-3))
    _, row, point, out, draws = read_strobes(folder)
    noise = draws - out[:, None]
    for name in ("high", "low"):
        for k in range(32):
            sample = np.concatenate([noise[(row == r) & (point == name)][k] for r in range(ROWS)])
            assert sample.var() == pytest.approx(1e-6, rel=0.1), (name, k)
            assert abs(sample.mean()) < 1e-4
    # strobes of one point are independent
    low = noise[point == "low"]
    correlation = np.mean(low[:-1] * low[1:]) / np.mean(low ** 2)
    print(f"white noise variance {noise.var():.4e} V^2, adjacent correlation {correlation:+.4f}")
    assert abs(correlation) < 0.02


def test_pole_noise_correlation(model, tmp_path):
    tau = 2e-6
    folder = run_passing(model, tmp_path / "run", noise_case(tmp_path, 1e-3, tau, 0.0))
    time, row, point, out, draws = read_strobes(folder)
    noise = draws - out[:, None]
    for name, spacing in (("high", 2 * PERIOD), ("low", 4 * PERIOD)):
        strobes = np.stack([noise[(row == r) & (point == name)] for r in range(ROWS)])
        times = np.stack([time[(row == r) & (point == name)] for r in range(ROWS)])
        assert np.allclose(np.diff(times, axis=1), spacing)
        correlation = np.sum(strobes[:, :-1] * strobes[:, 1:]) / math.sqrt(
            np.sum(strobes[:, :-1] ** 2) * np.sum(strobes[:, 1:] ** 2))
        expected = math.exp(-spacing / tau)
        print(f"{name}: correlation {correlation:.4f}, expected {expected:.4f}")
        assert correlation == pytest.approx(expected, rel=0.03)
        # stationary from the first strobe on
        assert strobes[:, 0].var() == pytest.approx(1e-6, rel=0.1)
        assert strobes.var() == pytest.approx(1e-6, rel=0.1)


def test_offset_noise_holds_within_a_point(model, tmp_path):
    folder = run_passing(model, tmp_path / "run", noise_case(tmp_path, 0.0, 1e-6, 0.0, offset_sigma=2e-3))
    _, row, point, out, draws = read_strobes(folder)
    noise = draws - out[:, None]
    for name in ("high", "low"):
        strobes = np.stack([noise[(row == r) & (point == name)] for r in range(ROWS)])
        # one draw per row and point, the same in each of its strobes
        assert np.allclose(strobes, strobes[:, :1, :], atol=1e-12)
        print(f"{name}: offset variance {strobes[:, 0].var():.4e} V^2")
        assert strobes[:, 0].var() == pytest.approx(4e-6, rel=0.1)
    # the high and low offsets of a row are drawn apart
    high = np.stack([noise[(row == r) & (point == "high")][0] for r in range(ROWS)])
    low = np.stack([noise[(row == r) & (point == "low")][0] for r in range(ROWS)])
    assert abs(np.mean(high * low)) / np.mean(high ** 2) < 0.05


def test_seed_fixes_the_draws(model, tmp_path):
    params = noise_case(tmp_path, 1e-3, 2e-6, 1e-3)
    first = run_passing(model, tmp_path / "default", params)
    again = run_passing(model, tmp_path / "seed1", params, "+seed=1")
    other = run_passing(model, tmp_path / "seed2", params, "+seed=2")
    assert (first / "strobes.txt").read_text() == (again / "strobes.txt").read_text()
    assert (first / "strobes.txt").read_text() != (other / "strobes.txt").read_text()
    assert np.array_equal(read_strobes(first)[3], read_strobes(other)[3])


def drop_row(lines, row):
    return [words for words in lines if words[0] in ("readout", "settle", "scene") or words[1] != str(row)]


def garble(lines, keyword, index, text):
    changed = [list(words) for words in lines]
    next(words for words in changed if words[0] == keyword)[index] = text
    return changed


FAILURES = {
    "missing row": (lambda lines: drop_row(lines, 7), "no pixel line for row 7"),
    "missing low noise": (lambda lines: [words for words in lines if words[:3] != ["noise", "9", "low"]],
                          "no low noise line for row 9"),
    "missing readout": (lambda lines: [words for words in lines if words[0] != "readout"], "no readout line"),
    "second pixel line": (lambda lines: lines + [["pixel", "3", "1.0", "0.02", "1e-13", "1e-17"]],
                          "second pixel line for row 3"),
    "garbled value": (lambda lines: garble(lines, "pixel", 3, "0.02x"), "'0.02x' is not a number"),
    "double point": (lambda lines: garble(lines, "pixel", 2, "1.0.5"), "'1.0.5' is not a number"),
    "word for a value": (lambda lines: garble(lines, "generator", 2, "high"), "'high' is not a number"),
    "extra value": (lambda lines: garble(lines, "deviation", 7, "0 0"), "deviation takes 7 values, found 8"),
    "row out of range": (lambda lines: garble(lines, "generator", 1, "16"), "row 16 is outside"),
    "unknown keyword": (lambda lines: lines + [["gain", "1.0"]], "unknown keyword 'gain'"),
    "zero leak": (lambda lines: garble(lines, "pixel", 4, "0"), "'0' must be positive"),
    "missing reference": (lambda lines: [words for words in lines if words[:2] != ["reference", "17"]],
                          "no reference line for row 17"),
    "missing reference noise": (lambda lines: [words for words in lines if words[:2] != ["noise", "16"]],
                                "no high noise line for row 16"),
    "pixel row as reference": (lambda lines: garble(lines, "reference", 1, "15"), "row 15 is not a reference row"),
    "reference at its other point": (lambda lines: lines + [["noise", "17", "high", "0", "0", "1e-6", "0"]],
                                     "reference row 17 is read at low only"),
    "noise row out of range": (lambda lines: lines + [["noise", "18", "low", "0", "0", "1e-6", "0"]],
                               "row 18 is outside 0 to 17"),
    "zero reference current": (lambda lines: garble(lines, "reference", 4, "0"), "'0' must be positive"),
    "garbled reference slope": (lambda lines: garble(lines, "reference", 3, "0.02,1"), "'0.02,1' is not a number"),
}


@pytest.mark.parametrize("name", FAILURES)
def test_bad_parameter_file_fails(model, tmp_path, name):
    change, message = FAILURES[name]
    params = write_case(tmp_path / "bad.txt", change(case_lines()))
    returncode, log = run_model(model, tmp_path / "run", params)
    assert returncode != 0
    assert "FATAL" in log and message in log and SUMMARY not in log


def test_missing_parameter_file_fails(model, tmp_path):
    returncode, log = run_model(model, tmp_path / "run", tmp_path / "absent.txt")
    assert returncode != 0 and "cannot open" in log and SUMMARY not in log

    result = subprocess.run(["vvp", "-n", str(model), f"+out={tmp_path}"], capture_output=True, text=True)
    print(f"without +params: exit {result.returncode}")
    assert result.returncode != 0 and SUMMARY not in result.stdout


def test_late_calibration_counts_and_fails(model, tmp_path):
    lines = [words for words in case_lines() if words[0] != "scene"]
    params = write_case(tmp_path / "late.txt", lines)
    returncode, log = run_model(model, tmp_path / "run", params, "+cal_limit_ns=1000000")
    assert returncode != 0
    assert "model finished with 1 errors" in log.splitlines()
