"""Settling errors computed by the settle deck."""

import math
import re

import pytest

from deck_run import ROOT, run_deck

DECK = ROOT / "tb" / "settle.sp"
BENCH = ROOT / "tb" / "column_bench.sp"
CASES = ROOT / "tests" / "cases"
HOLD = 750e-9
TAU = 125e-9

# The deck's 10 ns step limit lets gear integration decay about 1.4 % fast on a 125 ns time
# constant, which is well inside 2 % and far from the factor of 7 that a 1 us hold would give.
TOLERANCE = 0.02

# Each step of the deck as (figure, row before, row read).
STEPS = [
    ("error_up_long_mv", 0, 1),
    ("error_down_long_mv", 1, 2),
    ("error_down_1n_mv", 2, 0),
    ("error_up_15us_mv", 0, 1),
    ("error_down_100p_mv", 1, 0),
    ("error_up_1n_15us_mv", 0, 2),
    ("error_down_dark_3n_mv", 3, 4),
    ("error_down_dark_5n_mv", 6, 5),
]


def run_settle_deck(tmp_path, stand_in, levels, tau=TAU):
    """Run the deck on a stand-in column and return the printed figures and the log."""
    # swap the cells of the bench for the stand-in
    bench = [line for line in BENCH.read_text().splitlines() if not line.startswith(".include $ROOT/cells/")]
    bench.insert(1, f".include {CASES / stand_in}")
    bench_path = tmp_path / "column_bench.sp"
    bench_path.write_text("\n".join(bench).replace("$ROOT", str(ROOT)) + "\n")

    # give the deck the test's time constant and levels
    params = "".join(f".param level_{row} = {level}\n" for row, level in enumerate(levels))
    print(f"running ngspice on {stand_in} with tau = {tau * 1e9:g} ns")
    header = f".param vdd = 3.3\n.param vddd = 1.2\n.param settle_tau = {tau}\n{params}"
    stand_in_bench = {".include $ROOT/tb/column_bench.sp": f".include {bench_path}"}
    returncode, log = run_deck(tmp_path, DECK, header, stand_in_bench)
    figures = {name: float(value) for name, value in re.findall(r"^(error\w*_mv) = (\S+)$", log, re.M)}
    print(f"exit {returncode}, figures {figures}")
    return figures, returncode, log


def expected_steps(levels, remaining):
    """Error of each step in mV when REMAINING is the fraction of a step left at the hold."""
    return {name: 1000 * abs(levels[read] - levels[before]) * remaining for name, before, read in STEPS}


def padded(levels):
    return list(levels) + [1.5] * (16 - len(levels))


def test_known_error(tmp_path):
    levels = padded([1.0, 2.0, 1.5, 2.6, 1.2, 0.9, 2.4])
    figures, returncode, log = run_settle_deck(tmp_path, "column_settling.sp", levels)
    expected = expected_steps(levels, math.exp(-HOLD / TAU))
    print(f"expected {expected}")
    assert returncode == 0, log
    assert figures["error_mv"] == pytest.approx(1000 * 1.5 * math.exp(-6), rel=TOLERANCE), log
    for name, value in expected.items():
        assert figures[name] == pytest.approx(value, rel=TOLERANCE), f"{name}\n{log}"


@pytest.mark.parametrize("worst", ["error_down_long_mv", "error_down_dark_5n_mv"])
def test_worst_in_either_order(tmp_path, worst):
    if worst == "error_down_long_mv":
        levels = padded([1.5, 1.0, 2.2, 1.6, 1.8, 1.4, 1.7])
    else:
        levels = padded([1.5, 1.0, 2.2, 1.6, 1.8, 1.0, 2.4])
    expected = expected_steps(levels, math.exp(-HOLD / TAU))
    assert max(expected, key=expected.get) == worst
    figures, returncode, log = run_settle_deck(tmp_path, "column_settling.sp", levels)
    assert returncode == 0, log
    assert figures["error_mv"] == pytest.approx(expected[worst], rel=TOLERANCE), log


def test_unsettled_column_reports_whole_step(tmp_path):
    levels = padded([1.5, 1.0, 2.2, 1.6, 1.8, 1.4, 1.7])
    figures, returncode, log = run_settle_deck(tmp_path, "column_settling.sp", levels, tau=1.0)
    # Out stays at row 0's level from the operating point, so every read is off by its row's whole
    # distance from row 0.
    worst = max(1000 * abs(levels[read] - levels[0]) for _, _, read in STEPS)
    assert returncode == 0, log
    assert figures["error_mv"] == pytest.approx(worst, rel=TOLERANCE), log


def test_stuck_out_gives_no_figure(tmp_path):
    figures, returncode, log = run_settle_deck(tmp_path, "column_stuck.sp", padded([]))
    assert "error_mv" not in figures, log
    assert returncode != 0 and "error:" in log, log


def test_aborted_run_gives_no_figure(tmp_path):
    levels = padded([1.0, 2.0, 1.5, 2.6, 1.2, 0.9, 2.4])
    figures, returncode, log = run_settle_deck(tmp_path, "column_abort.sp", levels)
    assert "simulation(s) aborted" in log, log
    assert "error_mv" not in figures, log
    assert returncode != 0 and "error:" in log, log
