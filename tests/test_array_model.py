"""Array model parameters."""

import math

import numpy as np
import pytest

from mullion.calibration import CalibrationError, RecordError
from mullion_bench import array_model

COLUMN = """readout -3.5e-03 1.0003
settle 0.003
scene 1e-10
pixel 0 1.0766 -2.22e-02 3.05e-14 3.05e-15
generator 0 9.9e-08 9.8e-10
noise 0 high 1.4e-05 2.6e-05 4.7e-06 1.7e-04
noise 0 low 0.0e+00 1.6e-04 3.1e-06 1.4e-04
pixel 1 1.0777 -2.21e-02 3.00e-14 3.05e-15
generator 1 9.8e-08 9.7e-10
noise 1 high 1.4e-05 2.6e-05 4.7e-06 1.7e-04
noise 1 low 0.0e+00 1.6e-04 3.1e-06 1.4e-04
reference 16 1.2 -2.3e-02 9.9e-08 3.0e-15
noise 16 high 1.4e-05 2.6e-05 4.7e-06 1.7e-04
reference 17 1.2 -2.3e-02 9.8e-10 3.0e-15
noise 17 low 0.0e+00 1.6e-04 3.1e-06 1.4e-04
"""
XREF_A, XREF_B = 1.3, -0.024
OFFSET, GAIN = -3.5e-03, 1.0003


def readings(ratios=(1.01, 0.99, 1.02, 0.98)):
    """Cross calibration readings of four generators, each RATIO of nominal, read on a known law."""
    values = {}
    for index, ratio in enumerate(ratios):
        for current in (1e-7, 1e-9):
            values[(index, "pixel", current)] = ratio * current
            values[(index, "moved", current)] = ratio * current
            values[(index, "xref", current)] = OFFSET + GAIN * (XREF_A + XREF_B * math.log(ratio * current))
    return values


def test_seeds_follow_the_sample():
    header = "* tt sample 7\n.option seed=7 method=gear reltol=1e-4\n"
    assert array_model.seeds_for(header, 4) == [7]
    assert array_model.seeds_for(header, 16) == [7, 8, 9, 10]
    assert array_model.seeds_for(header, 5) == [7, 8]
    assert "seed=9 method" in array_model.seeded_header(header, 9)
    assert "seed=7" not in array_model.seeded_header(header, 9)


@pytest.mark.parametrize("header", ["* tt\n.option method=gear\n", ".option seed=1\n.option seed=2\n"])
def test_header_without_one_seed_fails(header):
    with pytest.raises(RecordError, match="mismatch seed"):
        array_model.seeds_for(header, 4)


def test_slice_takes_its_generator():
    column = array_model.column_lines(COLUMN)
    ratios = array_model.generator_ratios([readings()], 4, column)
    # slice 2's generator is 1.02 of nominal, against the column's 0.99 and 0.98 into row 0
    np.testing.assert_allclose(ratios[2], [1.02e-7 / 9.9e-8, 1.02e-9 / 9.8e-10], rtol=1e-12)

    text = array_model.slice_text(COLUMN, ratios[2], False)
    lines = {tuple(line.split()[:2]): line.split() for line in text.splitlines()}
    assert float(lines[("generator", "0")][2]) == pytest.approx(1.02e-7, rel=1e-9)
    assert float(lines[("generator", "1")][3]) == pytest.approx(9.7e-10 * 1.02e-9 / 9.8e-10, rel=1e-9)
    assert float(lines[("reference", "16")][4]) == pytest.approx(9.9e-08 * 1.02e-7 / 9.9e-8, rel=1e-9)
    assert float(lines[("reference", "17")][4]) == pytest.approx(9.8e-10 * 1.02e-9 / 9.8e-10, rel=1e-9)
    assert "noise 18" not in text


def test_slice_zero_reads_the_reference_pixel_with_row_zero_noise():
    text = array_model.slice_text(COLUMN, (1.0, 1.0), True)
    assert "noise 18 high 1.4e-05 2.6e-05 4.7e-06 1.7e-04" in text
    assert "noise 18 low 0.0e+00 1.6e-04 3.1e-06 1.4e-04" in text


def test_sixteen_slices_take_four_runs():
    column = array_model.column_lines(COLUMN)
    groups = [readings(), readings((1.0, 1.0, 1.0, 1.05))]
    ratios = array_model.generator_ratios(groups, 8, column)
    assert ratios[7][0] == pytest.approx(1.05e-7 / 9.9e-8, rel=1e-12)
    with pytest.raises(IndexError):
        array_model.generator_ratios(groups, 9, column)


@pytest.mark.parametrize("ratios", [(1.01, 0.99, 1.02, 0.98), (0.98, 1.02, 0.99, 1.01)])
def test_reference_pixel_law_known_answer(ratios):
    column = array_model.column_lines(COLUMN)
    a, b = array_model.xref_law(readings(ratios), column)
    assert a == pytest.approx(XREF_A, rel=1e-9)
    assert b == pytest.approx(XREF_B, rel=1e-9)
    text = array_model.xref_text([readings(ratios)], 4, column)
    assert text.splitlines()[0].split()[:3] == ["xref", f"{a:.10e}", f"{b:.10e}"]
    assert text.splitlines()[2].split()[0:2] == ["cross", "1"]
    assert float(text.splitlines()[2].split()[2]) == pytest.approx(ratios[1] * 1e-7, rel=1e-9)


def test_swapped_reference_reads_fail():
    values = readings()
    for index in range(4):
        values[(index, "xref", 1e-7)], values[(index, "xref", 1e-9)] = values[(index, "xref", 1e-9)], values[(index, "xref", 1e-7)]
    with pytest.raises(CalibrationError, match="not negative"):
        array_model.xref_law(values, array_model.column_lines(COLUMN))


def test_missing_column_line_fails():
    with pytest.raises(RecordError, match="generator 0"):
        array_model.column_lines(COLUMN.replace("generator 0 9.9e-08 9.8e-10\n", ""))


def test_corner_slices():
    assert array_model.corner_slices("tt") == (4, 16)
    assert array_model.corner_slices("ff_hot") == (4,)


def test_sixteen_slices_read_only_the_frames_the_correction_needs():
    assert array_model.stripe_frames(4) == array_model.STRIPE_FRAMES == 256
    assert array_model.stripe_frames(16) == 4
