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


# ------------------------------------------------------------------------------
# Ring law and first set point
# ------------------------------------------------------------------------------

VMID  = 0.667 * 1.89
FLOOR = 0.60 * 1.89
FAST = (1.07, 0.873, 2.62e9)  # exponent, threshold (V), scale, near band 31 at ff
SLOW = (1.07, 0.876, 1.92e9)  # near band 0 at ff


def law(curve):
    exponent, threshold, scale = curve
    return lambda rail: scale * (rail - threshold) ** exponent / rail


def band_curve(fast, slow, share):
    return lambda rail: 1 / (1 / fast(rail) + share * (1 / slow(rail) - 1 / fast(rail)))


def fixed_points(fast, slow, floor=FLOOR):
    return {"band0_1v0": {"vset_v": 1.0, "mhz": slow(1.0) / 1e6},
            "band31_1v4": {"vset_v": 1.4, "mhz": fast(1.4) / 1e6},
            "band31_floor": {"vset_v": floor, "mhz": fast(floor) / 1e6}}


def measured_laws(fast, slow, vmid=VMID, floor=FLOOR):
    """Laws fitted to the points the bench has, three of band 31 and two of band 0."""
    frequencies = band_curve(fast, slow, np.linspace(1, 0, 32))(vmid)
    return supplybench.fit_laws(vmid, frequencies, fixed_points(fast, slow, floor))


def test_law_through_three_points_returns_its_curve():
    curve = law(FAST)
    fitted = supplybench.ring_law([(1.4, curve(1.4)), (FLOOR, curve(FLOOR)), (VMID, curve(VMID))])
    assert fitted == pytest.approx(FAST, rel=1e-6)


def test_law_through_two_points_solves_the_threshold():
    curve = law(SLOW)
    fitted = supplybench.ring_law([(1.0, curve(1.0)), (VMID, curve(VMID))], SLOW[0])
    assert fitted == pytest.approx(SLOW, rel=1e-6)
    assert supplybench.law_frequency(fitted, 1.15) == pytest.approx(curve(1.15), rel=1e-6)
    assert supplybench.law_frequency(fitted, 0.85) == 0.0


@pytest.mark.parametrize("share", [0.0, 0.4, 1.0])
@pytest.mark.parametrize("target", [400e6, 500e6, 600e6])
def test_first_set_point_lands_on_a_ring_curve(share, target):
    fast, slow = law(FAST), law(SLOW)
    band = band_curve(fast, slow, share)
    rail = supplybench.band_rail(target, share, *measured_laws(fast, slow))
    assert band(rail) == pytest.approx(target, rel=1e-5)


@pytest.mark.parametrize("band", [0, 5, 26, 31])
@pytest.mark.parametrize("target", [400e6, 500e6])
def test_first_set_point_lands_on_an_exponential_ring(band, target):
    vmid, floor = 0.667 * 1.8, 0.60 * 1.8
    fast = lambda rail: 535e6 * np.exp(2.0 * (rail - vmid))
    slow = lambda rail: 380e6 * np.exp(2.0 * (rail - vmid))
    share = (31 - band) / 31
    frequencies = band_curve(fast, slow, np.linspace(1, 0, 32))(vmid)
    assert supplybench.bank_share(frequencies, band) == pytest.approx(share, rel=1e-9)
    rail = supplybench.band_rail(target, share, *measured_laws(fast, slow, vmid, floor))
    assert band_curve(fast, slow, share)(rail) == pytest.approx(target, rel=0.002)


def test_first_set_point_far_from_the_search_rail():
    # band 0 at ff runs 548 MHz at the search rail, 37% above the N = 16 target
    fast, slow = law(FAST), law(SLOW)
    expected = {400e6: 1.13608, 500e6: 1.21791}
    laws = measured_laws(fast, slow)
    for target, rail in expected.items():
        assert supplybench.band_rail(target, 1.0, *laws) == pytest.approx(rail, abs=1e-4)
    assert slow(VMID) == pytest.approx(548e6, rel=1e-3)


def test_first_set_point_holds_to_the_regulator_limits():
    laws = measured_laws(law(FAST), law(SLOW))
    assert supplybench.band_rail(20e6, 1.0, *laws) == supplybench.RAIL_MIN
    assert supplybench.band_rail(5e9, 0.0, *laws) == supplybench.RAIL_MAX


@pytest.mark.parametrize("points", [[(1.0, 200e6), (1.2, np.nan), (1.4, 900e6)],
                                    [(1.0, 200e6), (1.2, 0.0), (1.4, 900e6)],
                                    [(1.0, 200e6), (1.2, None), (1.4, 900e6)],
                                    [(1.0, 200e6), (1.2,), (1.4, 900e6)],
                                    [(1.0, 200e6), (1.4, 900e6)],
                                    [(1.0, 200e6), (1.2, 600e6), (1.2, 900e6)],
                                    [(1.0, 200e6), (1.2, 600e6), (1.4, 500e6)]])
def test_law_refuses_garbled_points(points):
    with pytest.raises(MeasureError):
        supplybench.ring_law(points)


def test_laws_refuse_a_garbled_fixed_point():
    fast, slow = law(FAST), law(SLOW)
    frequencies = band_curve(fast, slow, np.linspace(1, 0, 32))(VMID)
    for name in ("band0_1v0", "band31_1v4", "band31_floor"):
        for value in (np.nan, 0.0):
            fixed = fixed_points(fast, slow)
            fixed[name]["mhz"] = value
            with pytest.raises(MeasureError):
                supplybench.fit_laws(VMID, frequencies, fixed)


def test_law_refuses_a_curve_that_bends_the_wrong_way():
    curve = lambda rail: 100e6 * np.exp(8.0 * rail ** 2)
    with pytest.raises(MeasureError):
        supplybench.ring_law([(1.0, curve(1.0)), (1.2, curve(1.2)), (1.4, curve(1.4))])


def test_law_refuses_a_missing_or_bad_exponent():
    with pytest.raises(MeasureError):
        supplybench.ring_law([(1.0, 200e6), (1.2, 400e6)], np.nan)
    with pytest.raises(MeasureError):
        supplybench.ring_law([(1.0, 200e6), (1.2, 400e6)], -1.0)
    with pytest.raises(MeasureError):
        supplybench.ring_law([(1.0, 200e6), (1.2, 400e6), (1.4, 500e6)], 1.2)


@pytest.mark.parametrize("frequencies", [bank()[:31], np.append(bank()[:31], np.nan),
                                         np.append(bank()[:31], 0.0), bank()[::-1]])
def test_share_refuses_a_garbled_bank(frequencies):
    with pytest.raises(MeasureError):
        supplybench.bank_share(frequencies, 5)
