"""Smallest pixel slope computed by the pixel_slope deck."""

import re

import pytest

from deck_run import ROOT, run_deck

DECK = ROOT / "tb" / "pixel_slope.sp"
CASES = ROOT / "tests" / "cases"


def run_slope_deck(tmp_path, stand_in, slopes):
    """Run the deck on a stand-in core and return the printed figures and the log."""
    params = "".join(f".param slope_{row} = {value}\n" for row, value in enumerate(slopes))
    print(f"running ngspice on {stand_in}")
    _, log = run_deck(tmp_path, DECK, f".param vdd = 3.3\n{params}.include {CASES / stand_in}\n")
    figures = [float(value) for value in re.findall(r"^slope_mv_dec = (\S+)", log, re.M)]
    return figures, log


def test_known_slope(tmp_path):
    slopes = [50.0] * 16
    slopes[6] = 45.0
    figures, log = run_slope_deck(tmp_path, "pixel_column_law.sp", slopes)
    assert figures == pytest.approx([45.0], abs=0.05), log


@pytest.mark.parametrize("worst", [0, 15])
def test_smallest_in_either_order(tmp_path, worst):
    slopes = [48.0 + 0.1 * row for row in range(16)]
    if worst == 15:
        slopes.reverse()
    slopes[worst] = 41.0
    figures, log = run_slope_deck(tmp_path, "pixel_column_law.sp", slopes)
    assert figures == pytest.approx([41.0], abs=0.05), log


def test_undriven_col_gives_no_figure(tmp_path):
    figures, log = run_slope_deck(tmp_path, "pixel_column_open.sp", [50.0] * 16)
    assert figures == [], log
    assert "error:" in log
