# ==============================================================================
# test_loopgain.py - known answers for the loop-gain table
# ==============================================================================

import numpy as np
import pytest

from tutrin import loopgain
from tutrin.loopgain import LoopGainError

THRESHOLD = 0.8
EXPONENT = 1.3
SCAN = [1.46 - 0.06 * step for step in range(9)]


def ring_text(scale31=1.0e9, scale0=0.6e9, stop_below=None):
    """Figures of a ring with f = scale (V - Vt)^a, so Kvco/f = a/(V - Vt)."""
    lines = []
    for band, scale, first in ((31, scale31, 0), (0, scale0, 9)):
        for index, rail in enumerate(SCAN):
            freq = scale * (rail - THRESHOLD) ** EXPONENT
            if stop_below is not None and rail < stop_below:
                freq = 0.0
            lines.append(f"f_mhz_{first + index} = {freq / 1e6:.9g}")
            lines.append(f"vreg_v_{first + index} = {rail:.6f}")
    return "\n".join(lines) + "\n"


def pump_text(slope=40e-6, zero=0.7):
    lines = [f"icp_ua_at_vreg_{mv} = {slope * (mv / 1e3 - zero) * 1e6:.9g}"
             for mv in range(850, 1551, 25)]
    return "\n".join(lines + ["r_filter_ohm = 9500"]) + "\n"


# ------------------------------------------------------------------------------
# Ring gain
# ------------------------------------------------------------------------------

def test_kvco_per_f_of_power_law_ring():
    curves = loopgain.ring_curves(loopgain.read_figures(ring_text()))
    for rail in (1.05, 1.2, 1.37):
        for band in (0, 31):
            _, kvco_per_f = loopgain.band_frequency(curves, band, rail)
            assert kvco_per_f == pytest.approx(EXPONENT / (rail - THRESHOLD), rel=0.02)


def test_end_bands_give_their_own_frequency():
    curves = loopgain.ring_curves(loopgain.read_figures(ring_text()))
    fast, _ = loopgain.band_frequency(curves, 31, 1.2)
    slow, _ = loopgain.band_frequency(curves, 0, 1.2)
    assert fast == pytest.approx(1.0e9 * 0.4 ** EXPONENT, rel=1e-3)
    assert slow == pytest.approx(0.6e9 * 0.4 ** EXPONENT, rel=1e-3)


def test_middle_band_period_is_halfway():
    curves = loopgain.ring_curves(loopgain.read_figures(ring_text()))
    fast, _ = loopgain.band_frequency(curves, 31, 1.2)
    slow, _ = loopgain.band_frequency(curves, 0, 1.2)
    middle, _ = loopgain.band_frequency(curves, 15.5, 1.2)
    assert 1 / middle == pytest.approx((1 / fast + 1 / slow) / 2, rel=1e-6)


def test_lock_points_pick_lowest_and_highest_rail():
    curves = loopgain.ring_curves(loopgain.read_figures(ring_text()))
    points = loopgain.lock_points(curves, 1.8)
    floor = [p for p in points if p["ratio"] == 16 and p["end"] == "floor"][0]
    top = [p for p in points if p["ratio"] == 16 and p["end"] == "top"][0]
    assert 1.08 <= floor["vreg"] <= top["vreg"] <= loopgain.WINDOW[1] * 1.8
    assert floor["band"] > top["band"]
    freq, _ = loopgain.band_frequency(curves, floor["band"], floor["vreg"])
    assert freq == pytest.approx(400e6, rel=1e-3)


def test_band_pins_at_31_above_the_window():
    # a slow ring: 500 MHz only above the window top at band 31
    # (487 MHz at the 1.44 V top, 500 MHz at 1.453 V)
    curves = loopgain.ring_curves(loopgain.read_figures(ring_text(scale31=0.87e9, scale0=0.5e9)))
    point = [p for p in loopgain.lock_points(curves, 1.8) if p["ratio"] == 20][0]
    assert point["band"] == 31
    assert point["vreg"] > loopgain.WINDOW[1] * 1.8


# ------------------------------------------------------------------------------
# Loop gain and spread
# ------------------------------------------------------------------------------

def test_gain_of_known_pump_and_ring():
    point = {"ratio": 16, "end": "floor", "band": 20, "vreg": 1.2, "kvco_per_f": 3.0}
    pump = loopgain.pump_law(loopgain.read_figures(pump_text()))
    row = loopgain.loop_gain([point], pump, 9500.0)[0]
    assert row["icp"] == pytest.approx(20e-6, rel=1e-6)
    assert row["gain"] == pytest.approx(20e-6 * 3.0 * 25e6, rel=1e-6)
    assert row["gain_r"] == pytest.approx(row["gain"] * 9500.0, rel=1e-9)


@pytest.mark.parametrize("values", [[2.0, 3.0, 2.5], [3.0, 2.0, 2.5], [2.5, 2.0, 3.0]])
def test_spread_in_any_order(values):
    assert loopgain.spread(values) == pytest.approx(1.5)


def test_lock_rail_outside_pump_run_fails():
    point = {"ratio": 16, "end": "floor", "band": 20, "vreg": 1.7, "kvco_per_f": 3.0}
    pump = loopgain.pump_law(loopgain.read_figures(pump_text()))
    with pytest.raises(LoopGainError):
        loopgain.loop_gain([point], pump, 9500.0)


# ------------------------------------------------------------------------------
# Bad input
# ------------------------------------------------------------------------------

def test_missing_step_fails():
    text = "\n".join(line for line in ring_text().splitlines() if not line.startswith("f_mhz_4 "))
    with pytest.raises(LoopGainError):
        loopgain.ring_curves(loopgain.read_figures(text))


def test_garbled_figure_fails():
    with pytest.raises(LoopGainError):
        loopgain.read_figures("f_mhz_0 = 12x4\n")


def test_stopped_ring_fails():
    with pytest.raises(LoopGainError):
        loopgain.ring_curves(loopgain.read_figures(ring_text(stop_below=1.35)))


def test_missing_run_files_fail(tmp_path):
    assert loopgain.main([str(tmp_path)]) == 1


def test_spread_of_nothing_fails():
    with pytest.raises(LoopGainError):
        loopgain.spread([])
