# ==============================================================================
# test_measure.py - known answers for the waveform measurements
# ==============================================================================

import math

import numpy as np
import pytest

from tutrin import measure
from tutrin.measure import MeasureError

T_REF = 40e-9


def sine_clock(freq, stop, delay=1e-9, points=200):
    """A sampled 0 to 1.8 V sine whose mid-level crossings are known."""
    time = np.linspace(0.0, stop, int(stop * freq * points) + 1)
    return time, 0.9 + 0.9 * np.sin(2 * np.pi * freq * (time - delay))


def clock_edges(freq, start, stop):
    count = int((stop - start) * freq) + 1
    return start + np.arange(count) / freq


# ------------------------------------------------------------------------------
# Waveform files
# ------------------------------------------------------------------------------

def test_read_wrdata_returns_each_named_column(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text(" time v(ref) v(div) v(clk_p)\n"
                    " 0     0.1 1.1 2.1\n"
                    " 1e-9  0.2 1.2 2.2\n"
                    " 2e-9  0.3 1.3 2.3\n")
    time, columns = measure.read_wrdata(path, ["v(div)", "V(REF)", "v(clk_p)"])
    assert np.allclose(time, [0, 1e-9, 2e-9])
    assert np.allclose(columns["V(REF)"], [0.1, 0.2, 0.3])
    assert np.allclose(columns["v(div)"], [1.1, 1.2, 1.3])
    assert np.allclose(columns["v(clk_p)"], [2.1, 2.2, 2.3])


def test_read_wrdata_fails_on_a_missing_file(tmp_path):
    with pytest.raises(MeasureError, match="no waveform file"):
        measure.read_wrdata(tmp_path / "none.txt", ["v(ref)"])


@pytest.mark.parametrize("text, reason", [
    ("", "no 'time' header"),
    (" 0 0\n 1e-9 1\n", "no 'time' header"),
    (" v(ref) time\n 0 0\n 1e-9 1\n", "no 'time' header"),
    (" time v(ref)\n 0 0\n 1e-9 abc\n", "unreadable"),
    (" time v(ref)\n 0 0\n 1e-9 1 2\n", "unreadable"),
    (" time v(ref)\n 0 0\n", "rows"),
    (" time v(ref)\n", "rows"),
    (" time v(ref) v(div)\n 0 0\n 1e-9 1\n", "columns"),
    (" time v(ref)\n 0 0 0 5\n 1e-9 1 1e-9 6\n", "columns"),
    (" time v(ref)\n 0 0\n 1e-9 nan\n", "not numbers"),
    (" time v(ref)\n 0 0\n 1e-9 inf\n", "not numbers"),
    (" time v(div)\n 0 0\n 1e-9 1\n", "no column for v\\(ref\\)"),
])
def test_read_wrdata_fails_on_garbled_files(tmp_path, text, reason):
    path = tmp_path / "wave.txt"
    path.write_text(text)
    with pytest.raises(MeasureError, match=reason):
        measure.read_wrdata(path, ["v(ref)"])


# ------------------------------------------------------------------------------
# Edges
# ------------------------------------------------------------------------------

def test_rising_crossings_of_sine_are_at_whole_periods():
    time, value = sine_clock(100e6, 50e-9)
    edges = measure.crossings(time, value, 0.9, "rise")
    assert np.allclose(edges, np.arange(0, 5) * 10e-9 + 1e-9, rtol=0, atol=1e-12)


def test_falling_crossings_are_half_a_period_later():
    time, value = sine_clock(100e6, 50e-9)
    edges = measure.crossings(time, value, 0.9, "fall")
    assert np.allclose(edges, np.arange(0, 5) * 10e-9 + 6e-9, rtol=0, atol=1e-12)


def test_crossings_interpolate_between_coarse_samples():
    time = [0.0, 1.0, 2.0, 3.0]
    value = [0.0, 1.0, 1.0, 0.0]
    assert np.allclose(measure.crossings(time, value, 0.25, "rise"), [0.25])
    assert np.allclose(measure.crossings(time, value, 0.75, "rise"), [0.75])
    assert np.allclose(measure.crossings(time, value, 0.25, "fall"), [2.75])
    assert np.allclose(measure.crossings(time, value, 0.75, "fall"), [2.25])


def test_crossings_of_a_flat_trace_are_none():
    assert measure.crossings([0.0, 1.0, 2.0], [0.2, 0.2, 0.2], 0.5).size == 0


def test_repeated_time_point_keeps_the_later_sample():
    edges = measure.crossings([0.0, 1.0, 1.0, 2.0], [0.0, 0.2, 0.8, 1.0], 0.5)
    assert np.allclose(edges, [0.625])


@pytest.mark.parametrize("time, value", [
    ([0.0, 1.0, 0.5], [0.0, 1.0, 2.0]),
    ([0.0, 1.0], [0.0, float("nan")]),
    ([0.0, float("nan")], [0.0, 1.0]),
    ([0.0, 1.0], [0.0, float("inf")]),
    ([1.0, 1.0], [0.0, 1.0]),
    ([0.0, 1.0], [0.0, 1.0, 2.0]),
    ([0.0], [0.0]),
    ([[0.0, 1.0]], [[0.0, 1.0]]),
])
def test_crossings_refuse_garbled_traces(time, value):
    with pytest.raises(MeasureError):
        measure.crossings(time, value, 0.5)


def test_crossings_refuse_an_unknown_edge():
    with pytest.raises(MeasureError):
        measure.crossings([0.0, 1.0], [0.0, 1.0], 0.5, edge="both")


def test_window_keeps_edges_inside_its_bounds():
    edges = [1.0, 2.0, 3.0, 4.0, 5.0]
    assert np.array_equal(measure.window(edges, 2.0, 4.0), [2.0, 3.0, 4.0])
    assert np.array_equal(measure.window(edges, 2.5, 3.5), [3.0])
    assert measure.window(edges, 6.0, 7.0).size == 0


@pytest.mark.parametrize("edges, start, stop", [
    ([1.0, float("nan"), 3.0], 0.0, 4.0),
    ([1.0, 3.0, 2.0], 0.0, 4.0),
    ([[1.0, 2.0]], 0.0, 4.0),
    ([1.0, 2.0], 3.0, 1.0),
    ([1.0, 2.0], float("nan"), 4.0),
])
def test_window_refuses_garbled_edges_or_bounds(edges, start, stop):
    with pytest.raises(MeasureError):
        measure.window(edges, start, stop)


# ------------------------------------------------------------------------------
# Divided phase error
# ------------------------------------------------------------------------------

def test_phase_error_is_positive_when_divider_lags():
    ref = np.arange(30) * T_REF
    assert np.allclose(measure.phase_errors(ref, ref + 300e-12, T_REF), 300e-12,
                       rtol=0, atol=1e-18)
    assert np.allclose(measure.phase_errors(ref, ref - 300e-12, T_REF), -300e-12,
                       rtol=0, atol=1e-18)


def test_phase_error_takes_the_nearer_divider_edge_in_either_order():
    ref = np.array([100e-9])
    lagging_nearer = np.array([100e-9 - 15e-9, 100e-9 + 5e-9])
    leading_nearer = np.array([100e-9 - 5e-9, 100e-9 + 15e-9])
    assert measure.phase_errors(ref, lagging_nearer, T_REF) == pytest.approx([5e-9])
    assert measure.phase_errors(ref, leading_nearer, T_REF) == pytest.approx([-5e-9])


def test_phase_error_uses_every_reference_edge():
    ref = np.arange(5) * T_REF + 10e-9
    offsets = np.array([1e-12, -2e-12, 3e-12, -4e-12, 5e-12])
    div = np.concatenate([[0.5e-9], ref + offsets, [300e-9]])
    assert measure.phase_errors(ref, div, T_REF) == pytest.approx(offsets, abs=1e-18)


def test_phase_error_fails_on_missing_edges_or_period():
    ref = np.arange(10) * T_REF
    with pytest.raises(MeasureError):
        measure.phase_errors(ref, [], T_REF)
    with pytest.raises(MeasureError):
        measure.phase_errors([], ref, T_REF)
    with pytest.raises(MeasureError):
        measure.phase_errors(ref, ref + 25e-9, T_REF)
    with pytest.raises(MeasureError):
        measure.phase_errors(ref, ref, 0.0)
    with pytest.raises(MeasureError):
        measure.phase_errors(ref, ref, -T_REF)
    with pytest.raises(MeasureError):
        measure.phase_errors(ref, ref, float("nan"))


@pytest.mark.parametrize("which", ["ref", "div"])
@pytest.mark.parametrize("damage", ["nan", "order"])
def test_phase_error_refuses_garbled_edges(which, damage):
    ref = np.arange(10) * T_REF
    div = ref + 50e-12
    target = ref if which == "ref" else div
    if damage == "nan":
        target[4] = float("nan")
    else:
        target[[3, 6]] = target[[6, 3]]
    with pytest.raises(MeasureError):
        measure.phase_errors(ref, div, T_REF)


def test_lock_figures_pick_peak_to_peak_in_either_order():
    ref = np.arange(40) * T_REF
    offsets = np.linspace(-30e-12, 50e-12, 40)
    for order in (offsets, offsets[::-1]):
        result = measure.lock_figures(ref, ref + order, T_REF, cycles=20)
        last = order[-20:]
        assert result["pk_pk"] == pytest.approx(last.max() - last.min(), rel=1e-9)
        assert result["mean"] == pytest.approx(last.mean(), rel=1e-9)
        assert result["errors"] == pytest.approx(last, abs=1e-18)


def test_lock_figures_of_a_lagging_offset():
    ref = np.arange(30) * T_REF
    div = ref + 60e-12
    div[-3] += 20e-12
    div[-7] -= 10e-12
    result = measure.lock_figures(ref, div, T_REF, cycles=20)
    assert result["pk_pk"] == pytest.approx(30e-12, rel=1e-6)
    assert result["mean"] == pytest.approx(60.5e-12, rel=1e-6)


def test_lock_figures_use_only_the_last_cycles():
    ref = np.arange(40) * T_REF
    div = ref.copy()
    div[:20] += 2e-9
    div[25] += 40e-12
    result = measure.lock_figures(ref, div, T_REF)
    assert result["pk_pk"] == pytest.approx(40e-12)
    assert result["mean"] == pytest.approx(2e-12)
    assert len(result["errors"]) == 20


def test_lock_figures_fail_without_enough_edges():
    with pytest.raises(MeasureError):
        measure.lock_figures(np.arange(10) * T_REF, np.arange(10) * T_REF, T_REF)


def test_lock_and_count_refuse_a_garbled_early_reference_edge():
    ref = np.arange(60) * T_REF
    div = ref + 50e-12
    out = np.arange(0, 1200) * (T_REF / 20)
    ref[3] = float("nan")
    with pytest.raises(MeasureError):
        measure.lock_figures(ref, div, T_REF)
    with pytest.raises(MeasureError):
        measure.frequency_error_ppm(out, ref, 20)


@pytest.mark.parametrize("cycles", [0, 1, -20, 2.5, True])
def test_lock_figures_refuse_a_bad_cycle_count(cycles):
    ref = np.arange(40) * T_REF
    with pytest.raises(MeasureError):
        measure.lock_figures(ref, ref, T_REF, cycles=cycles)


# ------------------------------------------------------------------------------
# Output frequency
# ------------------------------------------------------------------------------

def test_mean_frequency_of_a_known_clock():
    edges = clock_edges(500e6, 3e-9, 203e-9)
    assert measure.mean_frequency(edges) == pytest.approx(500e6, rel=1e-9)
    assert measure.mean_frequency([0.0, 2.5e-9, 5e-9]) == pytest.approx(400e6, rel=1e-12)


def test_mean_frequency_spans_whole_periods_only():
    edges = [0.0, 1e-9, 3e-9, 4e-9]
    assert measure.mean_frequency(edges) == pytest.approx(0.75e9, rel=1e-12)


@pytest.mark.parametrize("edges", [[], [1e-9], [1e-9, 2e-9], [0.0, 2e-9, 1e-9, 3e-9],
                                   [0.0, 1e-9, 1e-9, 2e-9], [0.0, float("nan"), 2e-9],
                                   [0.0, 1e-9, float("inf")]])
def test_mean_frequency_fails_on_too_few_or_unordered_edges(edges):
    with pytest.raises(MeasureError):
        measure.mean_frequency(edges)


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
    assert measure.frequency_error_ppm(out, ref, 16) == pytest.approx(0.25e6, rel=1e-3)


def test_frequency_error_uses_only_the_last_cycles():
    ref = np.arange(60) * T_REF
    early = clock_edges(20 / T_REF * 1.01, 0.0, 30 * T_REF)
    late = clock_edges(20 / T_REF * (1 + 50e-6), 31 * T_REF + 0.1e-9, ref[-1])
    out = np.concatenate([early, late])
    assert measure.frequency_error_ppm(out, ref, 20, cycles=20) == pytest.approx(50.0, abs=1.0)


def test_frequency_error_fails_on_too_few_edges():
    with pytest.raises(MeasureError):
        measure.frequency_error_ppm(np.arange(5) * 2e-9, np.arange(10) * T_REF, 20)
    with pytest.raises(MeasureError):
        measure.frequency_error_ppm([1e-9, 2e-9], np.arange(60) * T_REF, 20)
    with pytest.raises(MeasureError):
        measure.frequency_error_ppm([], np.arange(60) * T_REF, 20)


@pytest.mark.parametrize("ratio, cycles", [(0, 20), (-20, 20), (float("nan"), 20), (20, 0),
                                           (20, -5), (20, 1.5)])
def test_frequency_error_refuses_a_bad_ratio_or_cycle_count(ratio, cycles):
    ref = np.arange(60) * T_REF
    out = np.arange(0, 1200) * (T_REF / 20)
    with pytest.raises(MeasureError):
        measure.frequency_error_ppm(out, ref, ratio, cycles=cycles)


# ------------------------------------------------------------------------------
# Power
# ------------------------------------------------------------------------------

def test_power_of_steady_and_half_duty_current():
    time = np.linspace(0, 100e-9, 10001)
    steady = np.full_like(time, 2e-3)
    assert measure.mean_power(time, steady, 1.8, 10e-9, 90e-9) == pytest.approx(3.6e-3, rel=1e-6)
    pulsed = np.where((time % 10e-9) < 5e-9, 4e-3, 0.0)
    assert measure.mean_power(time, pulsed, 1.8, 0, 100e-9) == pytest.approx(3.6e-3, rel=2e-3)


def test_power_keeps_the_sign_of_the_current():
    time = np.linspace(0, 100e-9, 101)
    drawn = np.full_like(time, 5e-3)
    assert measure.mean_power(time, drawn, 1.8, 0, 50e-9) == pytest.approx(9e-3, rel=1e-9)
    assert measure.mean_power(time, -drawn, 1.8, 0, 50e-9) == pytest.approx(-9e-3, rel=1e-9)


def test_mean_value_of_a_ramp_is_its_midpoint():
    time = np.linspace(0, 100e-9, 1001)
    ramp = 1.2 + 0.01 * time / 100e-9
    assert measure.mean_value(time, ramp, 20e-9, 60e-9) == pytest.approx(1.204, abs=1e-9)
    assert measure.mean_value(time, -ramp, 20e-9, 60e-9) == pytest.approx(-1.204, abs=1e-9)


def test_mean_value_averages_only_its_window():
    time = np.linspace(0, 100e-9, 1001)
    step = np.where(time > 10.05e-9, 1.0, 0.0)
    assert measure.mean_value(time, step, 0, 20e-9) == pytest.approx(0.4975, abs=1e-4)
    assert measure.mean_value(time, step, 50e-9, 100e-9) == pytest.approx(1.0, abs=1e-12)
    assert measure.mean_value(time, step, 0, 100e-9) == pytest.approx(0.8995, abs=1e-4)


@pytest.mark.parametrize("start, stop", [(50e-9, 150e-9), (-1e-9, 50e-9), (60e-9, 40e-9),
                                         (50e-9, 50e-9)])
def test_power_fails_outside_the_trace(start, stop):
    time = np.linspace(0, 100e-9, 101)
    with pytest.raises(MeasureError):
        measure.mean_power(time, np.ones_like(time), 1.8, start, stop)


def test_power_fails_on_a_garbled_current():
    time = np.linspace(0, 100e-9, 101)
    current = np.ones_like(time)
    current[40] = float("nan")
    with pytest.raises(MeasureError):
        measure.mean_power(time, current, 1.8, 0, 100e-9)
    with pytest.raises(MeasureError):
        measure.mean_power(time, current[:50], 1.8, 0, 40e-9)
    with pytest.raises(MeasureError):
        measure.mean_power(time, np.ones_like(time), float("nan"), 0, 40e-9)


# ------------------------------------------------------------------------------
# Exponential tail
# ------------------------------------------------------------------------------

def settling(count, end=-50.0, slow=30.0, amplitude=20.0, fast=3.0, kick=40.0, first=0):
    samples = first + np.arange(count)
    return end + amplitude * np.exp(-samples / slow) + kick * np.exp(-samples / fast)


@pytest.mark.parametrize("end, amplitude", [(-50.0, 20.0), (12.0, -8.0)])
def test_exponential_fit_reads_end_and_amplitude(end, amplitude):
    values = settling(40, end=end, amplitude=amplitude, kick=0.0)
    fit = measure.exponential_fit(values, (30.0,))
    assert fit["end"] == pytest.approx(end, abs=1e-9)
    assert fit["amplitudes"] == pytest.approx([amplitude], abs=1e-9)
    assert fit["residual"] == pytest.approx(0, abs=1e-9)


def test_exponential_fit_refers_amplitudes_to_sample_zero():
    values = settling(60, first=10)
    fit = measure.exponential_fit(values, (30.0, 3.0), first=10)
    assert fit["end"] == pytest.approx(-50.0, abs=1e-6)
    assert fit["amplitudes"] == pytest.approx([20.0, 40.0], rel=1e-6)


def test_exponential_fit_with_a_wrong_time_constant_leaves_a_residual():
    values = settling(40, kick=0.0)
    assert measure.exponential_fit(values, (15.0,))["residual"] > 0.1
    assert measure.exponential_fit(values, (60.0,))["end"] < -55


@pytest.mark.parametrize("tau", [5.0, 30.0, 120.0])
def test_time_constant_of_a_known_tail(tau):
    values = settling(150, slow=tau, kick=0.0)
    assert measure.time_constant(values) == pytest.approx(tau, rel=0.01)


def test_time_constant_beside_a_known_one():
    values = settling(40)
    fast = measure.time_constant(values, 0.5, 15.0, others=(30.0,))
    assert fast == pytest.approx(3.0, rel=0.01)
    slow = measure.time_constant(values, 5.0, 200.0, others=(3.0,))
    assert slow == pytest.approx(30.0, rel=0.01)


def test_time_constant_refuses_a_line_unless_clamped():
    line = 1.0 + 0.5 * np.arange(40)
    with pytest.raises(MeasureError):
        measure.time_constant(line, 2.0, 50.0)
    assert measure.time_constant(line, 2.0, 50.0, clamp=True) == pytest.approx(50.0)


@pytest.mark.parametrize("values", [settling(5), np.array([[1.0, 2.0], [3.0, 4.0]]),
                                    np.append(settling(20), math.nan)])
def test_tail_fits_refuse_short_or_garbled_series(values):
    with pytest.raises(MeasureError):
        measure.time_constant(values)
    with pytest.raises(MeasureError):
        measure.exponential_fit(values[:3] if values.ndim == 1 else values, (30.0, 3.0))


@pytest.mark.parametrize("tau", [0.0, -3.0, math.nan])
def test_exponential_fit_refuses_a_bad_time_constant(tau):
    with pytest.raises(MeasureError):
        measure.exponential_fit(settling(40), (30.0, tau))


# ------------------------------------------------------------------------------
# Reference spur
# ------------------------------------------------------------------------------

F_REF = 25e6
KVCO = 2e9


def modulated_edges(f_clock, index, f_mod, angle=0.0, stop=2e-6):
    """Rising edges of a clock whose phase carries index sin(2 pi f_mod t + angle)."""
    nominal = np.arange(int(stop * f_clock) + 2) / f_clock
    edges = nominal.copy()

    # fixed point of the edge equation, a contraction of index f_mod / f_clock a pass
    for _ in range(20):
        edges = nominal - index * np.sin(2 * np.pi * f_mod * edges + angle) / (2 * np.pi * f_clock)
    return edges


def uneven_time(stop=2.1e-6, seed=7):
    steps = np.random.default_rng(seed).uniform(0.05e-9, 1e-9, int(stop / 0.5e-9) + 100)
    return np.concatenate([[0.0], np.cumsum(steps)])


def ripple_figure(amplitude):
    return 20 * math.log10(KVCO * amplitude / F_REF / 2)


def test_reference_spur_reads_a_known_index_and_its_double():
    single = measure.reference_spur_dbc(modulated_edges(500e6, 0.02, F_REF), 100e-9, F_REF, 20)
    double = measure.reference_spur_dbc(modulated_edges(500e6, 0.04, F_REF), 100e-9, F_REF, 20)
    assert single == pytest.approx(-40.0, abs=0.1)
    assert double - single == pytest.approx(6.02, abs=0.01)


def drifting(edges, start, tau, amplitude=20e-12):
    """Edges that lag by amplitude exp(-(t - start) / tau), a loop still settling."""
    return edges + amplitude * np.exp(-(edges - start) / tau)


def test_reference_spur_takes_a_settling_tail_out():
    edges = modulated_edges(500e6, 2e-4, F_REF)
    tau = 5 / F_REF
    clean = measure.reference_spur_dbc(edges, 100e-9, F_REF, 10)
    assert clean == pytest.approx(-80.0, abs=0.1)
    settling = drifting(edges, 100e-9, tau)
    assert measure.reference_spur_dbc(settling, 100e-9, F_REF, 10, (tau,)) == pytest.approx(
        -80.0, abs=0.1)
    assert measure.reference_spur_dbc(settling, 100e-9, F_REF, 10) > -77
    plain = drifting(modulated_edges(500e6, 0.0, F_REF), 100e-9, tau)
    assert measure.reference_spur_dbc(plain, 100e-9, F_REF, 10, (tau,)) < -140
    assert measure.reference_spur_dbc(plain, 100e-9, F_REF, 10) > -90
    other = measure.reference_spur_dbc(settling, 100e-9, F_REF, 10, (20 / F_REF, tau))
    assert other == pytest.approx(-80.0, abs=0.1)


@pytest.mark.parametrize("tau", [0.0, -1e-6, math.nan])
def test_reference_spur_refuses_a_bad_tail(tau):
    with pytest.raises(MeasureError):
        measure.reference_spur_dbc(modulated_edges(500e6, 0.02, F_REF), 100e-9, F_REF, 10,
                                   (tau,))


def test_reference_spur_of_a_clean_clock_is_far_down_and_finite():
    figure = measure.reference_spur_dbc(modulated_edges(500e6, 0.0, F_REF), 100e-9, F_REF, 20)
    assert -300.0 <= figure < -200.0


def test_reference_spur_ignores_a_modulation_at_twice_the_reference():
    edges = modulated_edges(500e6, 0.02, 2 * F_REF)
    assert measure.reference_spur_dbc(edges, 100e-9, F_REF, 20) < -80.0


@pytest.mark.parametrize("angle", [0.0, math.pi / 2, 1.0, -2.5])
def test_reference_spur_does_not_depend_on_the_modulation_phase(angle):
    edges = modulated_edges(500e6, 0.02, F_REF, angle)
    assert measure.reference_spur_dbc(edges, 100e-9, F_REF, 20) == pytest.approx(-40.0, abs=0.01)


@pytest.mark.parametrize("start", [100e-9, 100.7e-9, 117.9e-9, 139.99e-9])
def test_reference_spur_window_may_start_anywhere(start):
    edges = modulated_edges(500e6, 0.02, F_REF)
    assert measure.reference_spur_dbc(edges, start, F_REF, 10) == pytest.approx(-40.0, abs=0.1)


def test_reference_spur_of_a_clock_off_the_reference_multiple():
    edges = modulated_edges(501e6, 0.02, F_REF)
    assert measure.reference_spur_dbc(edges, 100e-9, F_REF, 20) == pytest.approx(-40.0, abs=0.2)


@pytest.mark.parametrize("cycles", [9, 10.5, 10.0, 0, -20, True, "20"])
def test_reference_spur_refuses_a_bad_cycle_count(cycles):
    edges = modulated_edges(500e6, 0.02, F_REF)
    with pytest.raises(MeasureError):
        measure.reference_spur_dbc(edges, 100e-9, F_REF, cycles)


def garble(edges, damage):
    edges = edges.copy()
    if damage == "nan":
        edges[300] = float("nan")
    elif damage == "inf":
        edges[300] = float("inf")
    elif damage == "order":
        edges[[300, 301]] = edges[[301, 300]]
    elif damage == "repeat":
        edges[301] = edges[300]
    elif damage == "missing":
        edges = np.delete(edges, 300)
    elif damage == "extra":
        edges = np.insert(edges, 301, edges[300] + 0.2e-9)
    elif damage == "late":
        edges = edges[edges > 150e-9]
    elif damage == "short":
        edges = edges[edges < 850e-9]
    elif damage == "sparse":
        edges = edges[::8]
    elif damage == "empty":
        edges = edges[:0]
    elif damage == "matrix":
        edges = edges.reshape(2, -1)
    return edges


@pytest.mark.parametrize("damage", ["nan", "inf", "order", "repeat", "missing", "extra",
                                    "late", "short", "sparse", "empty", "matrix"])
def test_reference_spur_refuses_garbled_edges(damage):
    edges = garble(modulated_edges(500e6, 0.02, F_REF), damage)
    with pytest.raises(MeasureError):
        measure.reference_spur_dbc(edges, 100e-9, F_REF, 20)


@pytest.mark.parametrize("start, f_ref", [(100e-9, 0.0), (100e-9, -F_REF),
                                          (100e-9, float("nan")), (float("nan"), F_REF),
                                          (float("inf"), F_REF)])
def test_reference_spur_refuses_a_bad_start_or_reference(start, f_ref):
    edges = modulated_edges(500e6, 0.02, F_REF)
    with pytest.raises(MeasureError):
        measure.reference_spur_dbc(edges, start, f_ref, 20)


def test_ripple_spur_reads_a_known_amplitude_and_its_double():
    time = uneven_time()
    single = measure.ripple_spur_dbc(time, 1.2 + 1e-4 * np.cos(2 * np.pi * F_REF * time + 0.3),
                                     KVCO, F_REF, 100e-9, 20)
    double = measure.ripple_spur_dbc(time, 1.2 + 2e-4 * np.sin(2 * np.pi * F_REF * time),
                                     KVCO, F_REF, 100e-9, 20)
    assert single == pytest.approx(ripple_figure(1e-4), abs=0.1)
    assert double - single == pytest.approx(6.02, abs=0.05)


def test_ripple_spur_ignores_twice_the_reference_and_a_flat_rail():
    time = uneven_time()
    harmonic = 1.2 + 1e-3 * np.cos(2 * np.pi * 2 * F_REF * time)
    assert measure.ripple_spur_dbc(time, harmonic, KVCO, F_REF, 100e-9, 20) < -100.0
    flat = np.full_like(time, 1.2)
    assert -300.0 <= measure.ripple_spur_dbc(time, flat, KVCO, F_REF, 100e-9, 20) < -200.0


def test_ripple_spur_is_the_same_on_a_trace_twice_as_dense():
    coarse = uneven_time()
    dense = np.sort(np.concatenate([coarse, (coarse[:-1] + coarse[1:]) / 2]))
    figures = [measure.ripple_spur_dbc(time, 1.2 + 1e-4 * np.cos(2 * np.pi * F_REF * time),
                                       KVCO, F_REF, 100e-9, 20) for time in (coarse, dense)]
    assert figures[1] == pytest.approx(figures[0], abs=0.05)


@pytest.mark.parametrize("damage", ["nan", "backwards", "length", "coarse", "early", "late",
                                    "kvco zero", "kvco negative", "kvco nan", "f_ref zero",
                                    "cycles 9", "cycles 10.5"])
def test_ripple_spur_refuses_garbled_inputs(damage):
    time = uneven_time()
    value = 1.2 + 1e-4 * np.cos(2 * np.pi * F_REF * time)
    kvco, f_ref, start, cycles = KVCO, F_REF, 100e-9, 20
    if damage == "nan":
        value[500] = float("nan")
    elif damage == "backwards":
        time[[500, 501]] = time[[501, 500]]
    elif damage == "length":
        value = value[:-1]
    elif damage == "coarse":
        time, value = time[::12], value[::12]
    elif damage == "early":
        start = -1e-9
    elif damage == "late":
        start = time[-1] - 19 / F_REF
    elif damage == "kvco zero":
        kvco = 0.0
    elif damage == "kvco negative":
        kvco = -KVCO
    elif damage == "kvco nan":
        kvco = float("nan")
    elif damage == "f_ref zero":
        f_ref = 0.0
    elif damage == "cycles 9":
        cycles = 9
    else:
        cycles = 10.5
    with pytest.raises(MeasureError):
        measure.ripple_spur_dbc(time, value, kvco, f_ref, start, cycles)


def test_edge_and_ripple_spurs_agree_on_a_frequency_modulated_clock():
    amplitude, f_clock = 1e-4, 450e6
    count = np.arange(int(2e-6 * f_clock) + 2)

    # edges where f_clock t + kvco A sin(2 pi f_ref t) / (2 pi f_ref) reaches a whole cycle
    edges = count / f_clock
    for _ in range(20):
        swing = KVCO * amplitude * np.sin(2 * np.pi * F_REF * edges) / (2 * np.pi * F_REF)
        edges = (count - swing) / f_clock

    time = uneven_time()
    rail = 1.2 + amplitude * np.cos(2 * np.pi * F_REF * time)
    from_edges = measure.reference_spur_dbc(edges, 100e-9, F_REF, 20)
    from_rail = measure.ripple_spur_dbc(time, rail, KVCO, F_REF, 100e-9, 20)
    assert from_edges == pytest.approx(ripple_figure(amplitude), abs=0.1)
    assert from_rail == pytest.approx(from_edges, abs=0.3)


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def test_format_figure_prints_name_and_value():
    assert measure.format_figure("lock_pp_ps", 12.345678) == "lock_pp_ps = 12.3457"
    assert measure.format_figure("freq_err_ppm", -61.69) == "freq_err_ppm = -61.69"
    assert measure.format_figure("power_mw", 1.163e-2) == "power_mw = 0.01163"


@pytest.mark.parametrize("value", [math.nan, math.inf, -math.inf])
def test_format_figure_refuses_a_value_that_is_not_a_number(value):
    with pytest.raises(MeasureError):
        measure.format_figure("lock_pp_ps", value)
