"""FPN statistic on synthetic pixels with a known spread."""

import math

import numpy as np
import pytest

import mullion as cal

PIXELS = 16
SIGMA = 0.02
DECADES_A = np.array([1e-10, 1e-9, 1e-8, 1e-7, 1e-6])


def draw(draws, seed):
    rng = np.random.default_rng(seed)
    log_error = rng.normal(0.0, SIGMA, (PIXELS, DECADES_A.size, draws))
    return DECADES_A[None, :, None] * np.exp(log_error)


def c4(samples):
    """Mean of a sample standard deviation, in units of the true one."""
    return math.sqrt(2.0 / (samples - 1)) * math.exp(math.lgamma(samples / 2) - math.lgamma((samples - 1) / 2))


def test_statistic_returns_the_known_spread():
    statistic = cal.fpn_pct(draw(2000, seed=11)).ravel()
    expected_mean = 100 * SIGMA * c4(PIXELS)
    expected_spread = 100 * SIGMA * math.sqrt(1 - c4(PIXELS) ** 2)

    # check the mean, the rms and the spread over 10000 sixteen-pixel draws
    tolerance = 4 * expected_spread / math.sqrt(statistic.size)
    assert abs(statistic.mean() - expected_mean) < tolerance
    assert math.sqrt(np.mean(statistic**2)) == pytest.approx(100 * SIGMA, rel=0.01)
    assert statistic.std() == pytest.approx(expected_spread, rel=0.05)

    # check that single draws scatter as sixteen samples should
    inside = np.mean(np.abs(statistic - expected_mean) < 2 * expected_spread)
    assert 0.93 < inside < 0.97


def test_statistic_scales_with_the_spread():
    currents = draw(200, seed=12)
    halved = DECADES_A[None, :, None] * (currents / DECADES_A[None, :, None]) ** 0.5
    np.testing.assert_allclose(cal.fpn_pct(halved), cal.fpn_pct(currents) / 2, rtol=1e-9)


def test_worst_of_200_draws_exceeds_the_typical_draw():
    currents = draw(200, seed=13)
    typical = np.median(cal.fpn_pct(currents))
    worst = cal.worst_fpn_pct(currents)
    print(f"typical {typical:.3f} %, worst of 200 draws and 5 decades {worst:.3f} %")
    assert typical == pytest.approx(100 * SIGMA, rel=0.05)
    assert 1.3 * typical < worst < 1.9 * typical
