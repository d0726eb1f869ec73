"""Column model parameters."""

import math
from pathlib import Path

import numpy as np

from mullion.calibration import NOMINAL_HI_A, NOMINAL_LO_A, CalibrationError, RecordError, slope_mv_dec

from .bench import POINTS_A
from .sweep_post import REFERENCE_POINTS, ROWS, read_sweep

KNOTS = ("10p", "100p", "1n", "10n", "100n", "1u")
KNOT_A = np.array([POINTS_A[name] for name in KNOTS])
SPACING = math.log(10.0)

# Rows whose calibration points get a noise analysis, at both ends and in the middle of calline
NOISE_ROWS = (0, 8, 15)

# Reference rows after the pixel rows, each with its sweep record and calibration point
REFERENCE_ROWS = {16: ("ref100", "high"), 17: ("ref1", "low")}

# Sequencer clock; strobe lags are whole clocks
CLOCK_S = 250e-9
LAGS = 128

# Noise band of the estimate
BAND_LOW_HZ = 1e3
FINE_TOP_HZ = 20e6
FINE_STEP_HZ = 200.0

# Least leakage a pixel law may take, below every photodiode dark current in the corner range
LEAST_LEAK_A = 1e-15

# A generator current is sought within this factor of its nominal value
SEARCH_RANGE = 1e3

SCENES = ("100p", "316p", "1n", "3.16n", "10n", "31.6n", "100n", "316n", "1u")
SETTLE_S = 3e-3


def deviation_at(deviations, photo):
    """Cubic Hermite in ln I through the knot deviations, Catmull-Rom tangents, held outside."""
    deviations = np.asarray(deviations, dtype=float)
    if photo <= KNOT_A[0]:
        return float(deviations[0])
    if photo >= KNOT_A[-1]:
        return float(deviations[-1])

    tangents = np.empty_like(deviations)
    tangents[0] = (deviations[1] - deviations[0]) / SPACING
    tangents[-1] = (deviations[-1] - deviations[-2]) / SPACING
    tangents[1:-1] = (deviations[2:] - deviations[:-2]) / (2.0 * SPACING)

    position = math.log(photo / KNOT_A[0]) / SPACING
    k = min(int(math.floor(position)), len(KNOTS) - 2)
    t = position - k
    return float((2 * t**3 - 3 * t**2 + 1) * deviations[k]
                 + (t**3 - 2 * t**2 + t) * SPACING * tangents[k]
                 + (-2 * t**3 + 3 * t**2) * deviations[k + 1]
                 + (t**3 - t**2) * SPACING * tangents[k + 1])


class PixelLaw:
    """V = a + b ln(I + leak) + deviation(I) of one pixel on the column line."""

    def __init__(self, a, b, leak, deviations):
        self.a, self.b, self.leak = a, b, leak
        self.deviations = np.asarray(deviations, dtype=float)

    def level(self, photo):
        return self.a + self.b * math.log(photo + self.leak) + deviation_at(self.deviations, photo)

    def current(self, volts, nominal):
        """Photocurrent within three decades of NOMINAL that gives VOLTS, by bisection in ln I."""
        low, high = math.log(nominal / SEARCH_RANGE), math.log(nominal * SEARCH_RANGE)
        residual = lambda log_current: self.level(math.exp(log_current)) - volts
        if residual(low) * residual(high) > 0:
            raise CalibrationError(f"no current within three decades of {nominal:g} A gives {volts:.6f} V")
        for _ in range(200):
            middle = 0.5 * (low + high)
            if residual(low) * residual(middle) <= 0:
                high = middle
            else:
                low = middle
        return math.exp(0.5 * (low + high))


def fit_law(levels):
    """Pixel law through 1 nA and 100 nA, leakage from 10 pA, deviations at the decades."""
    v_10p, v_1n, v_100n = levels["10p"], levels["1n"], levels["100n"]

    def law(leak):
        b = (v_100n - v_1n) / math.log((POINTS_A["100n"] + leak) / (POINTS_A["1n"] + leak))
        a = v_1n - b * math.log(POINTS_A["1n"] + leak)
        return a, b

    def residual(leak):
        a, b = law(leak)
        return a + b * math.log(POINTS_A["10p"] + leak) - v_10p

    # find the leakage that puts 10 pA on the law, where one exists
    low, high = 0.0, POINTS_A["100p"]
    if residual(low) > 0 > residual(high):
        for _ in range(200):
            middle = 0.5 * (low + high)
            if residual(middle) > 0:
                low = middle
            else:
                high = middle
        leak = max(0.5 * (low + high), LEAST_LEAK_A)
    else:
        leak = LEAST_LEAK_A

    a, b = law(leak)
    if not b < 0:
        raise CalibrationError(f"pixel law slope {b:g} V per e-fold is not negative")
    deviations = [levels[name] - (a + b * math.log(POINTS_A[name] + leak)) for name in KNOTS]
    return PixelLaw(a, b, leak, deviations)


class ReferenceLaw:
    """V = a + b ln I shared by the reference rows, through their two sweep records."""

    def __init__(self, a, b):
        self.a, self.b = a, b

    def level(self, current):
        return self.a + self.b * math.log(current)


def fit_reference_law(points, offset, gain, currents):
    """Reference law on the column line from the rows' outputs at CURRENTS (ref100, ref1)."""
    levels = {}
    for name in ("ref100", "ref1"):
        key = (name, "base", REFERENCE_POINTS[name])
        if key not in points:
            raise RecordError(f"sweep: no {name} base record at {REFERENCE_POINTS[name]}A")
        levels[name] = (points[key][1] - offset) / gain

    b = (levels["ref100"] - levels["ref1"]) / math.log(currents["ref100"] / currents["ref1"])
    if not b < 0:
        raise CalibrationError(f"reference law slope {b:g} V per e-fold is not negative, rows swapped or stuck")
    return ReferenceLaw(levels["ref1"] - b * math.log(currents["ref1"]), b)


def read_spectrum(path):
    """Frequencies (Hz) and output noise density (V^2/Hz) written by wrdata."""
    try:
        text = Path(path).read_text()
        data = np.loadtxt(text.splitlines(), ndmin=2) if text.strip() else np.empty((0, 2))
    except (OSError, ValueError) as error:
        raise RecordError(f"{path}: cannot read a spectrum ({error})") from None
    if data.shape[1] != 2 or data.shape[0] < 100:
        raise RecordError(f"{path}: expected at least 100 rows of frequency and density, got {data.shape}")
    frequency, density = data[:, 0], data[:, 1]
    if not (np.all(np.isfinite(data)) and np.all(np.diff(frequency) > 0) and np.all(density > 0)):
        raise RecordError(f"{path}: frequencies not rising or a density not positive and finite")
    if frequency[0] > BAND_LOW_HZ * 1.001 or frequency[-1] < FINE_TOP_HZ:
        raise RecordError(f"{path}: spectrum from {frequency[0]:g} to {frequency[-1]:g} Hz misses the band")
    return frequency, density**2


def covariance(frequency, power, lags_s):
    """Covariance of the output at each lag, from the spectrum over the band above 1 kHz."""
    fine = np.arange(BAND_LOW_HZ, FINE_TOP_HZ, FINE_STEP_HZ)
    fine_power = np.exp(np.interp(np.log(fine), np.log(frequency), np.log(power)))

    # the band above the fine grid adds to the variance only, its cosines averaging out at every lag
    above = frequency >= FINE_TOP_HZ
    tail = np.trapezoid(power[above], frequency[above]) if np.count_nonzero(above) > 1 else 0.0
    values = []
    for lag in np.atleast_1d(lags_s):
        weight = np.cos(2.0 * math.pi * fine * lag)
        values.append(np.trapezoid(fine_power * weight, fine) + (tail if lag == 0 else 0.0))
    return np.array(values)


def fit_noise(lag_covariance):
    """Offset, first-order and white parts whose covariance fits the strobe lags.

    lag_covariance[k] is the covariance at k clocks. Returns the three sigmas (V) and the
    first-order part's time constant (s)."""
    lag_covariance = np.asarray(lag_covariance, dtype=float)
    lags = np.arange(1, lag_covariance.size) * CLOCK_S
    target = lag_covariance[1:]
    best = None
    for tau in np.geomspace(0.05 * CLOCK_S, 400 * CLOCK_S, 600):
        decay = np.exp(-lags / tau)
        basis = np.column_stack([np.ones_like(lags), decay])
        weights, *_ = np.linalg.lstsq(basis, target, rcond=None)
        if weights.min() < 0:
            # drop the part that came out negative
            candidates = []
            for column in (0, 1):
                single = basis[:, column]
                weight = max(float(single @ target / (single @ single)), 0.0)
                trial = np.zeros(2)
                trial[column] = weight
                candidates.append(trial)
            weights = min(candidates, key=lambda trial: np.sum((basis @ trial - target) ** 2))
        error = float(np.sum((basis @ weights - target) ** 2))
        if best is None or error < best[0]:
            best = (error, tau, weights)

    _, tau, (offset_var, pole_var) = best
    white_var = max(lag_covariance[0] - offset_var - pole_var, 0.0)
    return math.sqrt(offset_var), math.sqrt(pole_var), tau, math.sqrt(white_var)


def mean_spectrum(folder, point):
    """Spectrum of a calibration point, the power averaged over the noise rows."""
    spectra = [read_spectrum(Path(folder) / f"calnoise_{row}_{point}.txt") for row in NOISE_ROWS]
    frequency = spectra[0][0]
    for other, _ in spectra[1:]:
        if other.shape != frequency.shape or not np.allclose(other, frequency, rtol=1e-6):
            raise RecordError(f"{folder}: noise rows have different frequency grids")
    return frequency, np.mean([power for _, power in spectra], axis=0)


def build(folder):
    """Write model_params.txt in FOLDER from its sweep and noise records. Returns figures."""
    folder = Path(folder)
    out_points = read_sweep(folder / "sweep.txt")
    col_points = read_sweep(folder / "sweep_col.txt")

    # fit the buffer and hold as an offset and gain
    photo = [key for key in out_points if key[1] == "photo"]
    columns = np.array([col_points[key][1] for key in photo])
    outputs = np.array([out_points[key][1] for key in photo])
    gain, offset = np.polyfit(columns, outputs, 1)
    readout_residual = float(np.max(np.abs(offset + gain * columns - outputs)))

    # fit each pixel and the current that the generator gave it
    laws, generator = [], []
    for row in range(ROWS):
        levels = {name: col_points[(row, "photo", name)][1] for name in KNOTS}
        law = fit_law(levels)
        laws.append(law)
        generator.append((law.current(col_points[(row, "cal", "100n")][1], NOMINAL_HI_A),
                          law.current(col_points[(row, "cal", "1n")][1], NOMINAL_LO_A)))

    # fit each calibration point's noise at the strobe lags
    lags = np.arange(LAGS + 1) * CLOCK_S
    noise = {}
    for point in ("high", "low"):
        frequency, power = mean_spectrum(folder, point)
        noise[point] = fit_noise(covariance(frequency, power, lags))

    # scale the pixel time constant at 1 nA by each pixel's own slope
    slopes = np.array([law.b for law in laws])
    low_current = np.array([current for _, current in generator]) + np.array([law.leak for law in laws])
    charge = noise["low"][2] * low_current * slopes / slopes.mean()

    # fit the reference rows on the generator's mean currents
    # They lack the photodiode, but no input gives their own node capacitance, so they take the
    # pixels' mean. The model then recovers them from starving later than the transistors do.
    feed = {"ref100": float(np.mean([high for high, _ in generator])),
            "ref1": float(np.mean([low for _, low in generator]))}
    reference = fit_reference_law(out_points, offset, gain, feed)
    reference_charge = noise["low"][2] * low_current.mean() * reference.b / slopes.mean()

    lines = [f"readout {offset:.10e} {gain:.10e}", f"settle {SETTLE_S:g}"]
    lines += [f"scene {POINTS_A[name]:.9g}" for name in SCENES]
    for row, law in enumerate(laws):
        lines.append(f"pixel {row} {law.a:.10e} {law.b:.10e} {law.leak:.6e} {charge[row]:.6e}")
        lines.append(f"deviation {row} " + " ".join(f"{value:.10e}" for value in law.deviations))
        lines.append(f"generator {row} {generator[row][0]:.10e} {generator[row][1]:.10e}")
        for point in ("high", "low"):
            offset_sigma, pole_sigma, tau, white_sigma = noise[point]
            lines.append(f"noise {row} {point} {offset_sigma:.6e} {pole_sigma:.6e} {tau:.6e} {white_sigma:.6e}")

    # No spectrum is run on the reference rows, so each takes the pixels' noise at its own current.
    for row, (name, point) in REFERENCE_ROWS.items():
        offset_sigma, pole_sigma, tau, white_sigma = noise[point]
        lines.append(f"reference {row} {reference.a:.10e} {reference.b:.10e} {feed[name]:.10e} {reference_charge:.6e}")
        lines.append(f"noise {row} {point} {offset_sigma:.6e} {pole_sigma:.6e} {tau:.6e} {white_sigma:.6e}")
    (folder / "model_params.txt").write_text("\n".join(lines) + "\n")

    generator = np.array(generator)
    return {
        "readout_gain": float(gain),
        "readout_residual_uv": 1e6 * readout_residual,
        "generator_100n_pct": float(100 * (generator[:, 0].mean() / NOMINAL_HI_A - 1)),
        "generator_1n_pct": float(100 * (generator[:, 1].mean() / NOMINAL_LO_A - 1)),
        "leak_max_fa": float(1e15 * max(law.leak for law in laws)),
        "deviation_1u_mv": float(1e3 * max((abs(law.deviations[-1]) for law in laws))),
        "tau_1n_us": float(1e6 * noise["low"][2]),
        "tau_100n_us": float(1e6 * noise["high"][2]),
        "reference_slope_mv_dec": float(slope_mv_dec(gain * reference.b)),
    }
