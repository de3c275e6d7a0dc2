# ==============================================================================
# test_measure.py - known answers for the waveform measurements
# ==============================================================================

import numpy as np
import pytest

from tutrin import measure
from tutrin.measure import MeasureError

T_REF = 40e-9


def sine_clock(freq, stop, delay=1e-9, points=200):
    """A sampled 0 to 1.8 V sine whose mid-level crossings are known."""
    time = np.linspace(0.0, stop, int(stop * freq * points) + 1)
    return time, 0.9 + 0.9 * np.sin(2 * np.pi * freq * (time - delay))


# ------------------------------------------------------------------------------
# Edges
# ------------------------------------------------------------------------------

def test_rising_crossings_of_sine_are_at_whole_periods():
    time, value = sine_clock(100e6, 50e-9)
    edges = measure.crossings(time, value, 0.9, "rise")
    assert np.allclose(edges, np.arange(0, 5) * 10e-9 + 1e-9, atol=1e-12)


def test_falling_crossings_are_half_a_period_later():
    time, value = sine_clock(100e6, 50e-9)
    edges = measure.crossings(time, value, 0.9, "fall")
    assert np.allclose(edges, np.arange(0, 5) * 10e-9 + 6e-9, atol=1e-12)


def test_repeated_time_points_are_merged():
    edges = measure.crossings([0.0, 1.0, 1.0, 2.0], [0.0, 0.2, 0.2, 1.0], 0.6)
    assert np.allclose(edges, [1.5])


def test_crossings_refuse_garbled_input():
    with pytest.raises(MeasureError):
        measure.crossings([0.0, 1.0, 0.5], [0.0, 1.0, 2.0], 0.5)
    with pytest.raises(MeasureError):
        measure.crossings([0.0, 1.0], [0.0, float("nan")], 0.5)
    with pytest.raises(MeasureError):
        measure.crossings([1.0, 1.0], [0.0, 1.0], 0.5)
    with pytest.raises(MeasureError):
        measure.crossings([0.0, 1.0], [0.0, 1.0, 2.0], 0.5)
    with pytest.raises(MeasureError):
        measure.crossings([0.0, 1.0], [0.0, 1.0], 0.5, edge="both")


# ------------------------------------------------------------------------------
# Divided phase error
# ------------------------------------------------------------------------------

def test_phase_error_is_positive_when_divider_lags():
    ref = np.arange(30) * T_REF
    assert np.allclose(measure.phase_errors(ref, ref + 300e-12, T_REF), 300e-12)
    assert np.allclose(measure.phase_errors(ref, ref - 300e-12, T_REF), -300e-12)


def test_lock_figures_pick_peak_to_peak_in_either_order():
    ref = np.arange(40) * T_REF
    offsets = np.linspace(-30e-12, 50e-12, 40)
    for order in (offsets, offsets[::-1]):
        result = measure.lock_figures(ref, ref + order, T_REF, cycles=20)
        last = order[-20:]
        assert result["pk_pk"] == pytest.approx(last.max() - last.min(), rel=1e-9)
        assert result["mean"] == pytest.approx(last.mean(), rel=1e-9)


def test_lock_figures_use_only_the_last_cycles():
    ref = np.arange(40) * T_REF
    div = ref.copy()
    div[:20] += 2e-9
    div[25] += 40e-12
    assert measure.lock_figures(ref, div, T_REF)["pk_pk"] == pytest.approx(40e-12)


def test_lock_figures_fail_without_enough_edges():
    with pytest.raises(MeasureError):
        measure.lock_figures(np.arange(10) * T_REF, np.arange(10) * T_REF, T_REF)
    with pytest.raises(MeasureError):
        measure.phase_errors(np.arange(10) * T_REF, [], T_REF)
    with pytest.raises(MeasureError):
        measure.phase_errors(np.arange(10) * T_REF, np.arange(10) * T_REF + 25e-9, T_REF)


# ------------------------------------------------------------------------------
# Output frequency
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("ppm", [100.0, -100.0, 37.0])
def test_frequency_error_has_sign_and_size(ppm):
    ref = np.arange(60) * T_REF
    f_out = 20 / T_REF * (1 + ppm * 1e-6)
    out = np.arange(0, int(ref[-1] * f_out) + 1) / f_out + 0.1e-9
    assert measure.frequency_error_ppm(out, ref, 20) == pytest.approx(ppm, abs=1.0)


def test_frequency_error_sees_the_wrong_ratio():
    ref = np.arange(60) * T_REF
    out = np.arange(0, 1300) * (T_REF / 20)
    assert measure.frequency_error_ppm(out, ref, 19) == pytest.approx(1e6 / 19, rel=1e-3)


def test_frequency_error_fails_on_too_few_edges():
    with pytest.raises(MeasureError):
        measure.frequency_error_ppm(np.arange(5) * 2e-9, np.arange(10) * T_REF, 20)
    with pytest.raises(MeasureError):
        measure.frequency_error_ppm([1e-9, 2e-9], np.arange(60) * T_REF, 20)


# ------------------------------------------------------------------------------
# Power
# ------------------------------------------------------------------------------

def test_power_of_steady_and_half_duty_current():
    time = np.linspace(0, 100e-9, 10001)
    steady = np.full_like(time, 2e-3)
    assert measure.mean_power(time, steady, 1.8, 10e-9, 90e-9) == pytest.approx(3.6e-3, rel=1e-6)
    pulsed = np.where((time % 10e-9) < 5e-9, 4e-3, 0.0)
    assert measure.mean_power(time, pulsed, 1.8, 0, 100e-9) == pytest.approx(3.6e-3, rel=2e-3)


def test_mean_value_of_a_ramp_is_its_midpoint():
    time = np.linspace(0, 100e-9, 1001)
    ramp = 1.2 + 0.01 * time / 100e-9
    assert measure.mean_value(time, ramp, 20e-9, 60e-9) == pytest.approx(1.204, abs=1e-9)
    assert measure.mean_value(time, -ramp, 20e-9, 60e-9) == pytest.approx(-1.204, abs=1e-9)


def test_power_fails_outside_the_trace():
    time = np.linspace(0, 100e-9, 101)
    with pytest.raises(MeasureError):
        measure.mean_power(time, np.ones_like(time), 1.8, 50e-9, 150e-9)


# ------------------------------------------------------------------------------
# Waveform files
# ------------------------------------------------------------------------------

def test_read_wrdata_returns_named_columns(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text(" time v(ref) v(div)\n 0 0 1\n 1e-9 1.8 0\n 2e-9 0 1\n")
    time, columns = measure.read_wrdata(path, ["v(ref)", "v(div)"])
    assert np.allclose(time, [0, 1e-9, 2e-9])
    assert np.allclose(columns["v(div)"], [1, 0, 1])


def test_read_wrdata_fails_on_missing_or_garbled_files(tmp_path):
    with pytest.raises(MeasureError):
        measure.read_wrdata(tmp_path / "none.txt", ["v(ref)"])
    garbled = tmp_path / "garbled.txt"
    garbled.write_text(" time v(ref)\n 0 0\n 1e-9 abc\n")
    with pytest.raises(MeasureError):
        measure.read_wrdata(garbled, ["v(ref)"])
    short = tmp_path / "short.txt"
    short.write_text(" time v(ref)\n 0 0\n 1e-9 1\n")
    with pytest.raises(MeasureError):
        measure.read_wrdata(short, ["v(div)"])
    headless = tmp_path / "headless.txt"
    headless.write_text(" 0 0\n 1e-9 1\n")
    with pytest.raises(MeasureError):
        measure.read_wrdata(headless, ["v(ref)"])


def test_format_figure_refuses_nan():
    assert measure.format_figure("lock_pp_ps", 12.345678) == "lock_pp_ps = 12.3457"
    with pytest.raises(MeasureError):
        measure.format_figure("lock_pp_ps", float("nan"))
