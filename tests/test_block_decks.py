"""Figures of the drawn blocks' own decks, on stand-in blocks."""

import math
import re

import pytest

from deck_run import ROOT, run_deck

CASES = ROOT / "tests" / "cases"
LOAD = 1.5e-3 * 25.8e-6 * 25.8e-6
GATE = 0.2e-12


def run_block_deck(tmp_path, deck, stand_in, params, replace=None):
    """Run tb/DECK on a stand-in block and return its printed figures and log."""
    header = "".join(f".param {name} = {value}\n" for name, value in {"vdd": 3.3, **params}.items())
    print(f"running ngspice on {deck} with {stand_in} and {params}")
    code, log = run_deck(tmp_path, ROOT / "tb" / deck, header + f".include {CASES / stand_in}\n", replace)
    figures = {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", log, re.M)}
    return code, figures, log


# Hold pedestal

def pedestal(tmp_path, values, replace=None):
    params = dict(zip(("pedestal_13", "pedestal_16", "pedestal_19"), values))
    return run_block_deck(tmp_path, "sample_hold_pedestal.sp", "sample_hold_law.sp", params, replace)


def test_pedestal_known(tmp_path):
    code, figures, log = pedestal(tmp_path, (-0.3, 0.6, 0.2))
    assert code == 0, log
    assert figures["pedestal_mv"] == pytest.approx(0.6, abs=0.01), log


@pytest.mark.parametrize("values, worst", [((-0.9, 0.4, 0.5), -0.9), ((0.1, -0.2, 0.7), 0.7)])
def test_pedestal_worst_in_either_order_with_its_sign(tmp_path, values, worst):
    code, figures, log = pedestal(tmp_path, values)
    assert code == 0, log
    assert figures["pedestal_mv"] == pytest.approx(worst, abs=0.01), log


def test_pedestal_read_past_the_run_fails(tmp_path):
    code, figures, log = pedestal(tmp_path, (0.1, 0.2, 0.3), {"tran 0.1n 400n": "tran 0.1n 300n"})
    assert code != 0
    assert "pedestal_mv" not in figures
    assert "error:" in log


# Generator outputs

def generator(tmp_path, error_100, error_1):
    return run_block_deck(tmp_path, "calgen.sp", "calgen_law.sp",
                          {"error_100": error_100, "error_1": error_1})


@pytest.mark.parametrize("error_100, error_1, worst", [(0.4, -0.7, -0.7), (-0.9, 0.3, -0.9), (0.2, 0.5, 0.5)])
def test_generator_outputs_worse_of_both_with_its_sign(tmp_path, error_100, error_1, worst):
    code, figures, log = generator(tmp_path, error_100, error_1)
    assert code == 0, log
    assert figures["e100_pct"] == pytest.approx(error_100, abs=1e-3), log
    assert figures["e1_pct"] == pytest.approx(error_1, abs=1e-3), log
    assert figures["outputs_pct"] == pytest.approx(worst, abs=1e-3), log


def test_generator_errors_finer_than_six_digits(tmp_path):
    # 1.2 ppm and -3.4 ppm vanish when the currents are rounded to six digits
    code, figures, log = generator(tmp_path, 0.00012, -0.00034)
    assert code == 0, log
    assert figures["e100_pct"] == pytest.approx(0.00012, abs=1e-7), log
    assert figures["e1_pct"] == pytest.approx(-0.00034, abs=1e-7), log
    assert figures["gen_error_100p_pct"] == pytest.approx(-0.00057, abs=1e-7), log
    assert figures["outputs_pct"] == pytest.approx(-0.00034, abs=1e-7), log


def test_generator_without_operating_point_fails(tmp_path):
    # a current into a node with no DC path leaves the first output without an operating point
    floating = "cline calline 0 55f\nifloat 0 floating 1n\ncfloating floating 0 1p"
    code, figures, log = run_block_deck(tmp_path, "calgen.sp", "calgen_law.sp",
                                        {"error_100": 0.4, "error_1": -0.7},
                                        {"cline calline 0 55f": floating})
    assert code != 0
    assert "outputs_pct" not in figures
    assert "e100_pct" not in figures
    assert "error:" in log


# Column load copy

def column_load(tmp_path, vbn_volts, drain_slope, ibuf_amps=5.1e-6, stand_in="colload_law.sp"):
    params = {"vbn_volts": vbn_volts, "drain_slope": drain_slope, "ibuf_amps": ibuf_amps}
    return run_block_deck(tmp_path, "colload_bias.sp", stand_in, params)


def test_sink_copy_known(tmp_path):
    code, figures, log = column_load(tmp_path, 3.12, 0)
    assert code == 0, log
    assert figures["sink_error_pct"] == pytest.approx(4.0, abs=0.01), log
    assert figures["ibuf_error_pct"] == pytest.approx(2.0, abs=0.01), log


@pytest.mark.parametrize("vbn_volts, worst", [(3.06, 6.0), (2.82, -6.0)])
def test_sink_copy_worse_level_in_either_order(tmp_path, vbn_volts, worst):
    # the sink gains 0.12 uA from 1.3 V to 1.8 V of drain: +2 then +6 %, or -6 then -2 %
    code, figures, log = column_load(tmp_path, vbn_volts, 0.24e-6)
    assert code == 0, log
    assert figures["sink_error_pct"] == pytest.approx(worst, abs=0.01), log


def test_sink_copy_without_operating_point_fails(tmp_path):
    code, figures, log = column_load(tmp_path, 3.0, 0, stand_in="colload_open.sp")
    assert code != 0
    assert "sink_error_pct" not in figures
    assert "error:" in log


# Amplifier phase margin

AMPLIFIER = {"gm1": 1e-4, "r1": 1e6, "c1": 1.59e-9, "gm2": 1e-3, "r2": 1e5, "c2": 0.2e-12}


def expected_margin(extra):
    """Phase margin in degrees of the stand-in's two poles in unity gain."""
    gain = AMPLIFIER["gm1"] * AMPLIFIER["r1"] * AMPLIFIER["gm2"] * AMPLIFIER["r2"]
    first = 1 / (AMPLIFIER["r1"] * AMPLIFIER["c1"])
    # inn sits on out in unity gain, so its gate capacitance loads out too
    second = 1 / (AMPLIFIER["r2"] * (AMPLIFIER["c2"] + LOAD + GATE + extra))
    low, high = first, 1e12
    for _ in range(200):
        omega = math.sqrt(low * high)
        magnitude = gain / math.hypot(1, omega / first) / math.hypot(1, omega / second)
        low, high = (omega, high) if magnitude > 1 else (low, omega)
    return 180 - math.degrees(math.atan(omega / first) + math.atan(omega / second))


def margin(tmp_path, extra_high=0, extra_low=0, **changes):
    params = {**AMPLIFIER, "extra_high": extra_high, "extra_low": extra_low, **changes}
    return run_block_deck(tmp_path, "miller_amp_pm.sp", "miller_amp_law.sp", params)


def test_phase_margin_known(tmp_path):
    code, figures, log = margin(tmp_path)
    assert code == 0, log
    assert figures["pm_deg"] == pytest.approx(expected_margin(0), abs=1.0), log
    assert 50 < expected_margin(0) < 60


@pytest.mark.parametrize("side", ["extra_high", "extra_low"])
def test_phase_margin_worst_level_in_either_order(tmp_path, side):
    code, figures, log = margin(tmp_path, **{side: 1.5e-12})
    assert code == 0, log
    assert figures["pm_deg"] == pytest.approx(expected_margin(1.5e-12), abs=1.0), log
    assert expected_margin(1.5e-12) < expected_margin(0) - 10


def test_phase_margin_without_crossover_fails(tmp_path):
    code, figures, log = margin(tmp_path, gm2=1e-9)
    assert code != 0
    assert "pm_deg" not in figures
    assert "error:" in log
