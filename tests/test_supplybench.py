# ==============================================================================
# test_supplybench.py - known answers for the supply bench's measurements
# ==============================================================================

import numpy as np
import pytest

from tutrin import supplybench
from tutrin.measure import MeasureError

PERIOD = 2e-9
OMEGA = 2 * np.pi * 10e6


def modulated_edges(peak_fraction, count=100, phase=0.3, drift=0.0):
    """Edges whose period follows a 10 MHz sine of the given peak share."""
    edges = [200e-9]
    for _ in range(count):
        middle = edges[-1] + PERIOD / 2
        period = PERIOD * (1 + peak_fraction * np.sin(OMEGA * middle + phase)
                           + drift * (middle - 200e-9) / 200e-9)
        edges.append(edges[-1] + period)
    return np.array(edges)


# ------------------------------------------------------------------------------
# Ripple fit
# ------------------------------------------------------------------------------

def test_fit_returns_the_modulation_depth():
    deviation, _ = supplybench.ripple_fit(modulated_edges(1e-3))
    assert deviation == pytest.approx(0.1, rel=0.03)


def test_fit_scales_with_the_modulation():
    small, _ = supplybench.ripple_fit(modulated_edges(0.5e-3))
    large, _ = supplybench.ripple_fit(modulated_edges(1e-3))
    assert large / small == pytest.approx(2.0, rel=0.03)


def test_fit_ignores_a_linear_drift():
    deviation, drift = supplybench.ripple_fit(modulated_edges(0.5e-3, drift=2e-3))
    assert deviation == pytest.approx(0.05, rel=0.05)
    assert drift > 0


def test_fit_of_clean_edges_is_zero():
    deviation, drift = supplybench.ripple_fit(200e-9 + PERIOD * np.arange(100))
    assert deviation < 1e-6 and abs(drift) < 1e-6


@pytest.mark.parametrize("edges", [np.arange(5) * PERIOD, np.array([3, 2, 1, 0, 4, 5, 6, 7, 8.0]),
                                   np.array([0, 1, np.nan, 3, 4, 5, 6, 7, 8.0]) * PERIOD,
                                   200e-9 + PERIOD * np.arange(20)])
def test_fit_refuses_short_unordered_or_garbled_edges(edges):
    with pytest.raises(MeasureError):
        supplybench.ripple_fit(edges)


# ------------------------------------------------------------------------------
# Band search and rail
# ------------------------------------------------------------------------------

def bank(low=300e6, step=0.025):
    return low * (1 + step) ** np.arange(32)


def test_search_picks_the_band_just_below_the_target():
    frequencies = bank()
    band = supplybench.search_band(frequencies, 400e6)
    assert frequencies[band] <= 400e6 * 64.5 / 64 < frequencies[band + 1]
    assert band == 11


def test_search_moves_up_with_the_target():
    assert supplybench.search_band(bank(), 500e6) > supplybench.search_band(bank(), 400e6)


def test_search_ends_at_the_bank_ends():
    assert supplybench.search_band(bank(), 100e6) == 0
    assert supplybench.search_band(bank(), 5e9) == 31


@pytest.mark.parametrize("frequencies", [bank()[:31], np.append(bank()[:31], np.nan),
                                         np.append(bank()[:31], -1.0)])
def test_search_refuses_a_garbled_bank(frequencies):
    with pytest.raises(MeasureError):
        supplybench.search_band(frequencies, 400e6)


def test_rail_solve_hits_an_exponential_curve():
    curve = lambda volts: 400e6 * np.exp(3.0 * (volts - 1.2))
    points = [(1.2, curve(1.2)), (1.25, curve(1.25))]
    assert supplybench.solve_rail(points, 420e6) == pytest.approx(1.2 + np.log(1.05) / 3, abs=1e-9)
    reverse = points[::-1]
    assert supplybench.solve_rail(reverse, 420e6) == pytest.approx(1.2 + np.log(1.05) / 3, abs=1e-9)


def test_rail_solve_refuses_a_falling_or_flat_curve():
    with pytest.raises(MeasureError):
        supplybench.solve_rail([(1.2, 400e6), (1.25, 390e6)], 420e6)
    with pytest.raises(MeasureError):
        supplybench.solve_rail([(1.2, 400e6), (1.2, 410e6)], 420e6)


# ------------------------------------------------------------------------------
# Worst point
# ------------------------------------------------------------------------------

def test_worst_point_in_either_order():
    assert supplybench.worst_point({"a": 0.02, "b": 0.05}) == ("b", 0.05)
    assert supplybench.worst_point({"b": 0.05, "a": 0.02}) == ("b", 0.05)


def test_worst_point_refuses_nothing_or_nan():
    with pytest.raises(MeasureError):
        supplybench.worst_point({})
    with pytest.raises(MeasureError):
        supplybench.worst_point({"a": float("nan"), "b": 0.01})


# ------------------------------------------------------------------------------
# Rail ripple
# ------------------------------------------------------------------------------

def rail(peak, points=3000):
    time = np.linspace(0, 400e-9, points)
    return time, 1.03 + peak * np.sin(OMEGA * time + 1.1) + 0.02 * time / 400e-9


def test_rail_ripple_amplitude_with_drift():
    time, value = rail(0.1e-3)
    assert supplybench.sine_amplitude(time, value, 200e-9, 400e-9) == pytest.approx(0.1e-3, rel=0.01)


def test_rail_ripple_scales_with_amplitude():
    small = supplybench.sine_amplitude(*rail(0.1e-3), 200e-9, 400e-9)
    large = supplybench.sine_amplitude(*rail(0.2e-3), 200e-9, 400e-9)
    assert large / small == pytest.approx(2.0, rel=0.01)


def test_rail_ripple_refuses_a_short_or_garbled_trace():
    time, value = rail(0.1e-3)
    with pytest.raises(MeasureError):
        supplybench.sine_amplitude(time, value, 200e-9, 250e-9)
    with pytest.raises(MeasureError):
        supplybench.sine_amplitude(time, value, 200e-9, 500e-9)
    value[10] = np.nan
    with pytest.raises(MeasureError):
        supplybench.sine_amplitude(time, value, 200e-9, 400e-9)
