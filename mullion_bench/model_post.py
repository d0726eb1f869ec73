"""Column model figures."""

import math
from pathlib import Path

import numpy as np

from mullion import calibration as cal
from mullion.calibration import RecordError
from mullion.records import read_lines, to_float, to_int

from .bench import POINTS_A, to_point
from .model_params import CLOCK_S, LAGS, REFERENCE_ROWS, covariance, mean_spectrum
from .sweep_post import FPN_DECADES, HALF_DECADES, REFERENCE_POINTS, ROWS, read_sweep, sweep_figures

POINTS = ("high", "low")
ALL_ROWS = ROWS + len(REFERENCE_ROWS)


def strobe_keys():
    """Every (row, point) that the calibration and the reference phase strobe."""
    keys = [(row, point) for row in range(ROWS) for point in POINTS]
    return keys + [(row, point) for row, (_, point) in REFERENCE_ROWS.items()]


def read_model_strobes(path, draws):
    """Hold times (s), noiseless outputs and draws of every row's strobes, by (row, point)."""
    try:
        data = np.loadtxt(path, dtype=str, ndmin=2)
    except (OSError, ValueError) as error:
        raise RecordError(f"{path}: cannot read strobes ({error})") from None
    if data.shape[1] != 4 + draws:
        raise RecordError(f"{path}: expected {4 + draws} fields a strobe, got {data.shape[1]}")
    try:
        times = data[:, 0].astype(float) * 1e-9
        rows = data[:, 1].astype(int)
        values = data[:, 3:].astype(float)
    except ValueError as error:
        raise RecordError(f"{path}: garbled strobe ({error})") from None
    if not np.all(np.isfinite(values)):
        raise RecordError(f"{path}: non-finite strobe value")

    strobes = {}
    known = np.zeros(len(rows), dtype=bool)
    for row, point in strobe_keys():
        chosen = (rows == row) & (data[:, 2] == point)
        if np.count_nonzero(chosen) != cal.STROBES:
            raise RecordError(f"{path}: row {row} {point} has {np.count_nonzero(chosen)} of {cal.STROBES} strobes")
        strobes[(row, point)] = (times[chosen], values[chosen, 0], values[chosen, 1:])
        known |= chosen
    if not np.all(known):
        unknown = np.flatnonzero(~known)[0]
        raise RecordError(f"{path}: strobe of an unknown row or point ({rows[unknown]} {data[unknown, 2]})")
    return strobes


def read_readout(path):
    """Noiseless readout of every (row, scene)."""
    readout = {}
    for number, (light_word, row_word, out_word) in read_lines(path, 3):
        where = f"{path}:{number}"
        name, _ = to_point(light_word, where)
        key = (to_int(row_word, where, 0, ALL_ROWS - 1), name)
        if key in readout:
            raise RecordError(f"{where}: row {key[0]} at {name}A given twice")
        readout[key] = to_float(out_word, where)
    return readout


def read_calibration_time(path):
    times = {}
    for number, (name, value) in read_lines(path, 2):
        times[name] = to_float(value, f"{path}:{number}")
    if set(times) != {"reset_release_ns", "cal_done_ns"}:
        raise RecordError(f"{path}: expected reset_release_ns and cal_done_ns, got {sorted(times)}")
    return 1e-6 * (times["cal_done_ns"] - times["reset_release_ns"])


def scene_volts(readout, decades):
    missing = [(row, name) for name in decades for row in range(ROWS) if (row, name) not in readout]
    if missing:
        raise RecordError(f"readout: row {missing[0][0]} at {missing[0][1]}A missing")
    return np.array([[readout[(row, name)] for name in decades] for row in range(ROWS)])


def calibrated_fpn(strobes, readout):
    """FPN (%) at each decade for the noiseless calibration and for each noise draw."""
    volts = scene_volts(readout, FPN_DECADES)
    means = {point: np.array([[strobes[(row, point)][1].mean(), *strobes[(row, point)][2].mean(axis=0)]
                              for row in range(ROWS)]) for point in POINTS}

    # fit and invert with each draw's own calibration; draw 0 is the noiseless one
    draws = means["high"].shape[1]
    currents = np.empty((ROWS, len(FPN_DECADES), draws))
    for draw in range(draws):
        fit = cal.fit_pixels(means["high"][:, draw], means["low"][:, draw], range(ROWS))
        currents[:, :, draw] = cal.invert(volts, fit.a[:, None], fit.b[:, None])
    fpn = cal.fpn_pct(currents, axis=0)
    return fpn[:, 0], fpn[:, 1:]


def strobe_mean_variance(strobes, point):
    """Variance (V^2) of a 32-strobe mean over every row and draw, and each row's hold times."""
    deviations = [strobes[(row, point)][2] - strobes[(row, point)][1][:, None] for row in range(ROWS)]
    means = np.concatenate([deviation.mean(axis=0) for deviation in deviations])
    return float(np.mean(means**2)), [strobes[(row, point)][0] for row in range(ROWS)]


def spectrum_mean_variance(lag_covariance, hold_times):
    """Variance (V^2) of a strobe mean from the covariance at whole-clock lags, averaged over rows."""
    variances = []
    for times in hold_times:
        lags = np.abs(times[:, None] - times[None, :]) / CLOCK_S
        clocks = np.rint(lags).astype(int)
        if np.max(np.abs(lags - clocks)) > 1e-3 or clocks.max() >= lag_covariance.size:
            raise RecordError("strobe lags are not whole clocks within the covariance's reach")
        variances.append(float(lag_covariance[clocks].mean()))
    return float(np.mean(variances))


def baseline_noise(strobes):
    """Scatter over the draws of each reference row's strobe mean, and the rms of one strobe (V).

    Each is the worse of the two reference rows."""
    scatter, single = [], []
    for row, (_, point) in REFERENCE_ROWS.items():
        _, out, draws = strobes[(row, point)]
        if draws.shape[1] < 2:
            raise RecordError(f"reference row {row}: {draws.shape[1]} noise draws, at least 2 needed")
        scatter.append(float(np.std(draws.mean(axis=0))))
        single.append(float(np.sqrt(np.mean((draws - out[:, None]) ** 2))))
    return max(scatter), max(single)


def reference_gap(strobes, readout, sweep):
    """Largest distance (V) of a noiseless reference strobe or readout from the sweep's record."""
    gaps = []
    for row, (name, point) in REFERENCE_ROWS.items():
        key = (name, "base", REFERENCE_POINTS[name])
        if key not in sweep:
            raise RecordError(f"sweep: no {name} base record at {REFERENCE_POINTS[name]}A")
        reads = [volts for (read_row, _), volts in readout.items() if read_row == row]
        if not reads:
            raise RecordError(f"readout: reference row {row} never read")
        gaps.append(np.abs(np.concatenate([strobes[(row, point)][1], reads]) - sweep[key][1]))
    return cal.worst(np.concatenate(gaps))


def model_figures(folder, draws):
    folder = Path(folder)
    strobes = read_model_strobes(folder / "strobes.txt", draws)
    readout = read_readout(folder / "readout.txt")
    sweep = read_sweep(folder / "sweep.txt")

    # calibrate with and without noise
    noiseless, noisy = calibrated_fpn(strobes, readout)
    sweep_fpn = np.array([sweep_figures(sweep)[0][f"fpn_{name}_pct"] for name in FPN_DECADES])

    # compare the model with the transistors where it was not set
    half = scene_volts(readout, HALF_DECADES)
    transistors = np.array([[sweep[(row, "photo", name)][1] for name in HALF_DECADES] for row in range(ROWS)])
    decades = scene_volts(readout, FPN_DECADES)
    decade_transistors = np.array([[sweep[(row, "photo", name)][1] for name in FPN_DECADES] for row in range(ROWS)])
    calibration_gap = max(
        abs(strobes[(row, point)][1][-1] - sweep[(row, "cal", name)][1])
        for row in range(ROWS) for point, name in (("high", "100n"), ("low", "1n")))
    scatter, single = baseline_noise(strobes)

    figures = {
        "cal_ms": read_calibration_time(folder / "calibration.txt"),
        "fpn_pct": cal.worst(noisy),
        "fpn_typical_draw_pct": float(np.median(np.max(noisy, axis=0))),
        "fpn_noiseless_pct": cal.worst(noiseless),
        "fpn_sweep_pct": cal.worst(sweep_fpn),
        "fpn_gap_pct": cal.worst(noiseless - sweep_fpn),
        "agree_mv": 1e3 * cal.worst(half - transistors),
        "agree_decades_mv": 1e3 * cal.worst(decades - decade_transistors),
        "calibration_gap_uv": 1e6 * calibration_gap,
        "reference_gap_uv": 1e6 * reference_gap(strobes, readout, sweep),
        "baseline_scatter_mv": 1e3 * scatter,
        "baseline_strobe_mv": 1e3 * single,
    }
    figures.update({f"fpn_{name}_pct": float(np.max(noisy[index])) for index, name in enumerate(FPN_DECADES)})

    # keep the FPN at each decade for the datasheet
    lines = ["decade_a,sweep_pct,model_noiseless_pct,model_median_draw_pct,model_worst_draw_pct"]
    for index, name in enumerate(FPN_DECADES):
        lines.append(f"{POINTS_A[name]:g},{sweep_fpn[index]:.6g},{noiseless[index]:.6g},"
                     f"{np.median(noisy[index]):.6g},{np.max(noisy[index]):.6g}")
    (folder / "model_fpn.csv").write_text("\n".join(lines) + "\n")

    # check the strobe noise against the spectrum
    gaps = []
    for point in POINTS:
        frequency, power = mean_spectrum(folder, point)
        lag_covariance = covariance(frequency, power, np.arange(LAGS + 1) * CLOCK_S)
        model_variance, hold_times = strobe_mean_variance(strobes, point)
        spectrum_variance = spectrum_mean_variance(lag_covariance, hold_times)
        figures[f"mean_noise_{point}_model_uv"] = 1e6 * math.sqrt(model_variance)
        figures[f"mean_noise_{point}_spectrum_uv"] = 1e6 * math.sqrt(spectrum_variance)
        gaps.append(100.0 * (model_variance / spectrum_variance - 1.0))
    figures["noise_gap_pct"] = cal.worst(gaps)
    return figures
