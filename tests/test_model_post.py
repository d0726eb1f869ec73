"""Column model parameters and figures."""

import math

import numpy as np
import pytest

from mullion.calibration import CalibrationError, RecordError
from mullion_bench import model_params as params
from mullion_bench import model_post as post
from mullion_bench.bench import POINTS_A

ROWS = 16
KNOT_A = [1e-11, 1e-10, 1e-9, 1e-8, 1e-7, 1e-6]
HALF_A = [3.16227766e-10, 3.16227766e-9, 3.16227766e-8, 3.16227766e-7]


def law_levels(a, b, leak, bend=lambda current: 0.0):
    return {name: a + b * math.log(current + leak) + bend(current) for name, current in POINTS_A.items()}


# Pixel law

def test_law_recovers_offset_slope_and_leak():
    levels = law_levels(1.07, -0.022, 2e-13)
    law = params.fit_law(levels)
    print(f"a {law.a:.6f} V, b {law.b:.6f} V, leak {law.leak:.3e} A")
    assert law.a == pytest.approx(1.07, abs=1e-9)
    assert law.b == pytest.approx(-0.022, rel=1e-9)
    assert law.leak == pytest.approx(2e-13, rel=1e-6)
    assert np.allclose(law.deviations, 0.0, atol=1e-12)


def test_law_keeps_the_bend_as_deviation():
    bend = lambda current: 4e-3 * (current / 1e-6)
    law = params.fit_law(law_levels(1.07, -0.022, 2e-13, bend))
    # the two-point law goes through 1 nA and 100 nA, so the bend shows at the other decades
    assert law.deviations[2] == pytest.approx(0.0, abs=1e-12)
    assert law.deviations[4] == pytest.approx(0.0, abs=1e-12)
    assert law.deviations[5] > 3e-3
    assert law.level(1e-6) == pytest.approx(1.07 - 0.022 * math.log(1e-6 + 2e-13) + 4e-3, abs=1e-9)


def test_law_with_no_leak_to_find_takes_the_least():
    # 10 pA reads above the law, as less than 10 pA would, which no leakage explains
    levels = law_levels(1.07, -0.022, 0.0)
    levels["10p"] += 1e-3
    law = params.fit_law(levels)
    assert law.leak == params.LEAST_LEAK_A
    assert law.deviations[0] == pytest.approx(1e-3, rel=1e-2)


def test_law_refuses_a_rising_pixel():
    with pytest.raises(CalibrationError, match="not negative"):
        params.fit_law(law_levels(0.2, 0.022, 1e-13))


def test_deviation_is_exact_on_a_quadratic_inside():
    quadratic = lambda current: 1e-3 * (math.log(current / 1e-11) / math.log(10)) ** 2
    deviations = [quadratic(current) for current in KNOT_A]
    for current in HALF_A:
        # the end intervals take one-sided tangents; the inner ones are exact
        if 1e-10 < current < 1e-7:
            assert params.deviation_at(deviations, current) == pytest.approx(quadratic(current), abs=1e-12)
    assert params.deviation_at(deviations, 1e-13) == deviations[0]
    assert params.deviation_at(deviations, 1e-5) == deviations[-1]


def test_generator_current_from_its_level():
    law = params.PixelLaw(1.07, -0.022, 1e-13, [0, 0, 0, 1e-4, 0, 2e-3])
    for nominal in (1e-9, 1e-7):
        current = nominal * 1.013
        assert law.current(law.level(current), nominal) == pytest.approx(current, rel=1e-9)
    # a generator ten times too weak is still found
    assert law.current(law.level(1e-10), 1e-9) == pytest.approx(1e-10, rel=1e-9)
    with pytest.raises(CalibrationError, match="three decades"):
        law.current(law.level(1e-9) + 1.0, 1e-9)


# Reference law

def reference_points(v100, v1):
    return {("ref100", "base", "100n"): (1e-7, v100), ("ref1", "base", "1n"): (1e-9, v1)}


def test_reference_law_through_both_records():
    # outputs of a law with a = 1.1 V and b = -22 mV on the column, behind an offset and gain
    offset, gain = 0.01, 0.98
    currents = {"ref100": 0.987e-7, "ref1": 0.984e-9}
    column = {name: 1.1 - 0.022 * math.log(current) for name, current in currents.items()}
    points = reference_points(offset + gain * column["ref100"], offset + gain * column["ref1"])
    law = params.fit_reference_law(points, offset, gain, currents)
    print(f"reference law a {law.a:.6f} V, b {law.b:.6f} V")
    assert law.a == pytest.approx(1.1, abs=1e-9)
    assert law.b == pytest.approx(-0.022, rel=1e-9)
    for name, current in currents.items():
        assert offset + gain * law.level(current) == pytest.approx(points[(name, "base", params.REFERENCE_POINTS[name])][1],
                                                                    abs=1e-12)


def test_reference_law_refuses_swapped_or_missing_records():
    currents = {"ref100": 1e-7, "ref1": 1e-9}
    with pytest.raises(CalibrationError, match="not negative"):
        params.fit_reference_law(reference_points(0.8, 0.7), 0.0, 1.0, currents)
    points = reference_points(0.7, 0.8)
    del points[("ref1", "base", "1n")]
    with pytest.raises(RecordError, match="no ref1 base record"):
        params.fit_reference_law(points, 0.0, 1.0, currents)


# Noise

def lorentzian(frequency, sigma, tau):
    corner = 1.0 / (2 * math.pi * tau)
    return 4 * tau * sigma**2 / (1 + (frequency / corner) ** 2)


def test_covariance_of_one_pole():
    frequency = np.geomspace(1e3, 1e9, 121)
    power = lorentzian(frequency, 100e-6, 3e-6)
    lags = np.array([0, 1e-6, 3e-6])
    values = params.covariance(frequency, power, lags)
    # the band starts at 1 kHz, which takes 2 % of this pole's variance away
    below = 2 / math.pi * math.atan(2 * math.pi * 3e-6 * 1e3)
    expected = (100e-6) ** 2 * (np.exp(-lags / 3e-6) - below)
    print("covariance", values, "expected", expected)
    assert values == pytest.approx(expected, rel=0.02)


def test_noise_fit_splits_pole_and_white():
    frequency = np.geomspace(1e3, 1e9, 121)
    power = lorentzian(frequency, 150e-6, 3e-6) + lorentzian(frequency, 100e-6, 5e-9)
    lag_covariance = params.covariance(frequency, power, np.arange(params.LAGS + 1) * params.CLOCK_S)
    offset, pole, tau, white = params.fit_noise(lag_covariance)
    print(f"offset {offset:.3e} pole {pole:.3e} tau {tau:.3e} white {white:.3e}")
    assert tau == pytest.approx(3e-6, rel=0.05)
    assert pole == pytest.approx(150e-6, rel=0.03)
    assert white == pytest.approx(100e-6, rel=0.05)
    assert offset < 20e-6


@pytest.mark.parametrize("text, words", [
    ("", "at least 100"),
    ("1e3 1e-7\n2e3 1e-7\n", "at least 100"),
    ("\n".join(f"{1e3 * 10 ** (k / 20):g} x" for k in range(121)), "cannot read"),
    ("\n".join(f"{1e3 * 10 ** (k / 20):g} {-1e-7 if k == 5 else 1e-7}" for k in range(121)), "not positive"),
    ("\n".join(f"{1e3 * 10 ** (k / 20):g} 1e-7" for k in range(80)), "at least 100"),
])
def test_spectrum_refuses_bad_files(tmp_path, text, words):
    path = tmp_path / "spectrum.txt"
    path.write_text(text)
    with pytest.raises(RecordError, match=words):
        params.read_spectrum(path)


def test_spectrum_missing_file(tmp_path):
    with pytest.raises(RecordError, match="cannot read"):
        params.read_spectrum(tmp_path / "absent.txt")


# Figures

def ideal_strobes(offsets, slopes, shift=None):
    """Strobes of pixels on their laws; SHIFT[row, draw] moves the low point of a draw."""
    draws = 3 if shift is None else shift.shape[1]
    shift = np.zeros((ROWS, draws)) if shift is None else shift
    strobes = {}
    for row in range(ROWS):
        for point, current, spacing in (("high", 1e-7, 500e-9), ("low", 1e-9, 1e-6)):
            out = np.full(32, offsets[row] + slopes[row] * math.log(current))
            noise = np.zeros((32, draws)) + (shift[row] if point == "low" else 0.0)
            strobes[(row, point)] = (np.arange(32) * spacing, out, out[:, None] + noise)
    return strobes


def ideal_readout(offsets, slopes, names):
    return {(row, name): offsets[row] + slopes[row] * math.log(POINTS_A[name]) for row in range(ROWS) for name in names}


def test_noiseless_calibration_has_no_fpn():
    offsets = 1.0 + 0.01 * np.arange(ROWS)
    slopes = -0.022 * (1 + 0.02 * np.cos(np.arange(ROWS)))
    strobes = ideal_strobes(offsets, slopes)
    noiseless, noisy = post.calibrated_fpn(strobes, ideal_readout(offsets, slopes, post.FPN_DECADES))
    assert np.max(noiseless) < 1e-9
    assert np.max(noisy) < 1e-9


@pytest.mark.parametrize("order", [1, -1])
def test_one_shifted_low_point_gives_its_fpn(order):
    offsets = (1.0 + 0.01 * np.arange(ROWS))[::order]
    slopes = np.full(ROWS, -0.022)
    # draw 1 moves row 3's low point by a tenth of an e-fold, draw 0 by half that
    shift = np.zeros((ROWS, 2))
    shift[3, 0], shift[3, 1] = 0.05 * 0.022, 0.1 * 0.022
    _, noisy = post.calibrated_fpn(ideal_strobes(offsets, slopes, shift), ideal_readout(offsets, slopes, post.FPN_DECADES))

    # row 3's error in ln I at decade I is shift / fitted slope times ln(100n / I) / ln(100),
    # and one pixel of sixteen off by e gives a spread of e / 4
    for index, name in enumerate(post.FPN_DECADES):
        weight = math.log(1e-7 / POINTS_A[name]) / math.log(100)
        for draw in (0, 1):
            fitted = -0.022 - shift[3, draw] / math.log(100)
            expected = 100 * abs(weight * shift[3, draw] / fitted) / 4
            assert noisy[index, draw] == pytest.approx(expected, rel=1e-6, abs=1e-9)
    fitted = -0.022 - shift[3, 1] / math.log(100)
    assert post.cal.worst(noisy) == pytest.approx(100 * 1.5 * shift[3, 1] / abs(fitted) / 4, rel=1e-6)


def test_strobe_mean_variance_of_white_draws():
    rng = np.random.default_rng(5)
    strobes = {}
    for row in range(ROWS):
        for point in post.POINTS:
            out = np.zeros(32)
            strobes[(row, point)] = (np.arange(32) * 1e-6, out, rng.normal(0, 1e-3, (32, 400)))
    variance, times = post.strobe_mean_variance(strobes, "low")
    assert variance == pytest.approx(1e-6 / 32, rel=0.1)
    # white covariance: only the zero lag counts
    lag_covariance = np.zeros(params.LAGS + 1)
    lag_covariance[0] = 1e-6
    assert post.spectrum_mean_variance(lag_covariance, times) == pytest.approx(1e-6 / 32, rel=1e-9)
    # a full correlation keeps the whole variance
    assert post.spectrum_mean_variance(np.full(params.LAGS + 1, 1e-6), times) == pytest.approx(1e-6, rel=1e-9)


def test_strobe_lags_off_the_clock_fail():
    with pytest.raises(RecordError, match="whole clocks"):
        post.spectrum_mean_variance(np.ones(params.LAGS + 1), [np.arange(32) * 0.3e-6])


def strobe_file(path, lines):
    path.write_text("\n".join(lines) + "\n")
    return path


def strobe_lines(draws=2):
    keys = [(row, point) for row in range(ROWS) for point in post.POINTS] + [(16, "high"), (17, "low")]
    lines = []
    for row, point in keys:
        for k in range(32):
            lines.append(f"{1000.0 * k:.3f} {row} {point} 1.0 " + " ".join(["1.0"] * draws))
    return lines


def test_strobe_file_reads(tmp_path):
    strobes = post.read_model_strobes(strobe_file(tmp_path / "strobes.txt", strobe_lines()), 2)
    assert strobes[(15, "low")][2].shape == (32, 2)
    assert strobes[(17, "low")][2].shape == (32, 2)
    assert (16, "low") not in strobes and (17, "high") not in strobes


@pytest.mark.parametrize("change, words", [
    (lambda lines: lines[:-1], "31 of 32"),
    (lambda lines: lines + lines[-1:], "33 of 32"),
    (lambda lines: [line.replace(" 7 low ", " 7 middle ") for line in lines], "32 strobes"),
    (lambda lines: lines[:5] + [lines[5] + " 1.0"] + lines[6:], "cannot read"),
    (lambda lines: lines[:5] + [lines[5].replace("1.0", "nan", 1)] + lines[6:], "non-finite"),
    (lambda lines: [line for line in lines if " 17 low " not in line], "row 17 low has 0 of 32"),
    (lambda lines: lines + [lines[-1].replace(" 17 low ", " 16 low ")], r"unknown row or point \(16 low\)"),
    (lambda lines: lines + [lines[-1].replace(" 17 low ", " 18 low ")], r"unknown row or point \(18 low\)"),
])
def test_strobe_file_refuses(tmp_path, change, words):
    path = strobe_file(tmp_path / "strobes.txt", change(strobe_lines()))
    with pytest.raises(RecordError, match=words):
        post.read_model_strobes(path, 2)


def test_calibration_time(tmp_path):
    path = tmp_path / "calibration.txt"
    path.write_text("reset_release_ns 937.5\ncal_done_ns 1697625.0\n")
    assert post.read_calibration_time(path) == pytest.approx(1.6966875, rel=1e-9)
    path.write_text("reset_release_ns 937.5\n")
    with pytest.raises(RecordError, match="cal_done_ns"):
        post.read_calibration_time(path)


# Reference rows

def reference_strobes(scatter, spread, draws=4, level=0.8):
    """Strobes whose 32-strobe means sit SCATTER either side of LEVEL, each strobe SPREAD about its mean."""
    means = scatter * np.resize([1.0, -1.0], draws)
    wiggle = spread * np.resize([1.0, -1.0], 32)
    out = np.full(32, level)
    return np.arange(32) * 1e-6, out, out[:, None] + means[None, :] + wiggle[:, None]


def test_baseline_noise_known_spread():
    strobes = {(16, "high"): reference_strobes(0.3e-3, 0.4e-3), (17, "low"): reference_strobes(0.1e-3, 0.2e-3)}
    scatter, single = post.baseline_noise(strobes)
    print(f"scatter {scatter * 1e3:.4f} mV, one strobe {single * 1e3:.4f} mV")
    assert scatter == pytest.approx(0.3e-3, rel=1e-9)
    assert single == pytest.approx(0.5e-3, rel=1e-9)


@pytest.mark.parametrize("order", [1, -1])
def test_baseline_noise_takes_the_worse_row(order):
    # one row scatters more in its mean, the other more strobe by strobe
    first, second = reference_strobes(0.3e-3, 0.1e-3), reference_strobes(0.1e-3, 0.6e-3)
    if order < 0:
        first, second = second, first
    scatter, single = post.baseline_noise({(16, "high"): first, (17, "low"): second})
    assert scatter == pytest.approx(0.3e-3, rel=1e-9)
    assert single == pytest.approx(math.hypot(0.1e-3, 0.6e-3), rel=1e-9)


def test_baseline_noise_needs_draws():
    strobes = {(16, "high"): reference_strobes(0.3e-3, 0.1e-3), (17, "low"): reference_strobes(0.1e-3, 0.1e-3, draws=1)}
    with pytest.raises(RecordError, match="reference row 17: 1 noise draws"):
        post.baseline_noise(strobes)


@pytest.mark.parametrize("order", [1, -1])
def test_reference_gap_is_the_worst_read(order):
    sweep = reference_points(0.80, 0.90)
    shifts = [2e-6, -5e-6][::order]
    strobes = {(16, "high"): reference_strobes(0.0, 0.0, level=0.80 + shifts[0]),
               (17, "low"): reference_strobes(0.0, 0.0, level=0.90)}
    readout = {(16, "1n"): 0.80, (17, "1n"): 0.90 + shifts[1], (3, "1n"): 0.5}
    assert post.reference_gap(strobes, readout, sweep) == pytest.approx(5e-6, rel=1e-6)

    # a reference row never read, or a sweep without its record, fails
    with pytest.raises(RecordError, match="reference row 17 never read"):
        post.reference_gap(strobes, {(16, "1n"): 0.80}, sweep)
    del sweep[("ref100", "base", "100n")]
    with pytest.raises(RecordError, match="no ref100 base record"):
        post.reference_gap(strobes, readout, sweep)


def test_readout_of_every_slot(tmp_path):
    path = tmp_path / "readout.txt"
    path.write_text("1e-09 16 0.81\n1e-09 17 0.91\n")
    assert post.read_readout(path) == {(16, "1n"): 0.81, (17, "1n"): 0.91}
    path.write_text("1e-09 18 0.81\n")
    with pytest.raises(RecordError, match="outside 0 to 17"):
        post.read_readout(path)


def test_readout_refuses_a_second_value(tmp_path):
    path = tmp_path / "readout.txt"
    path.write_text("1e-09 3 0.5\n1e-09 3 0.6\n")
    with pytest.raises(RecordError, match="given twice"):
        post.read_readout(path)
    path.write_text("1e-09 3 0.5\n")
    with pytest.raises(RecordError, match="row 0"):
        post.scene_volts(post.read_readout(path), ("1n",))
