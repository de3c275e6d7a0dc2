# ==============================================================================
# test_loopbench.py - loop bench figures on synthetic waveforms
# ==============================================================================

from pathlib import Path

import numpy as np
import pytest

from tutrin import loopbench, measure, model

CASES = Path(__file__).resolve().parent / "cases"
VDD = 1.8
PERIOD = 40e-9
EDGE = 100e-12


# ------------------------------------------------------------------------------
# Synthetic waveforms
# ------------------------------------------------------------------------------

def clock_points(rises, high, vdd=VDD):
    """Corner points of a clock with the given rising edges and high time."""
    points = []
    for rise in rises:
        for when, level in ((rise - EDGE / 2, 0.0), (rise + EDGE / 2, vdd),
                            (rise + high - EDGE / 2, vdd), (rise + high + EDGE / 2, 0.0)):
            points.append((when, level))
    return np.array(points)


def wave(signals, stop, extra=None):
    """Waveform on the union of every clock's corner points, as the bench reads it."""
    grid = [np.linspace(0, stop, 2001)]
    grid += [points[:, 0] for points in signals.values()]
    time_axis = np.unique(np.concatenate(grid))
    time_axis = time_axis[(time_axis >= 0) & (time_axis <= stop)]
    columns = {}
    for name, points in signals.items():
        columns[name] = np.interp(time_axis, points[:, 0], points[:, 1], left=0.0, right=0.0)
    for name, function in (extra or {}).items():
        columns[name] = function(time_axis)
    return time_axis, columns


def reference(cycles, first=100e-9, step_at=None, step=0.0):
    edges = first + PERIOD * np.arange(cycles)
    if step_at is not None:
        edges = np.where(edges > step_at, edges + step, edges)
    return edges


def output_rises(ref_edges, ratio, ppm=0.0, offset=0.3e-9):
    period = PERIOD / ratio / (1 + ppm * 1e-6)
    count = int((ref_edges[-1] - ref_edges[0]) / period) + ratio + 2
    return ref_edges[0] + offset + period * np.arange(-ratio, count)


# ------------------------------------------------------------------------------
# Settling-run figures
# ------------------------------------------------------------------------------

def settling_wave(errors, vctrl_slope=0.0, cycles=60, div_high=10e-9, ppm=0.0):
    ref = reference(cycles)
    div = ref + (np.zeros(cycles) if errors is None else np.asarray(errors))
    if ppm:
        div = ref[0] + np.arange(cycles) * PERIOD / (1 + ppm * 1e-6)
    signals = {"v(ref)": clock_points(ref, PERIOD / 2), "v(div)": clock_points(div, div_high)}
    extra = {"v(vctrl)": lambda t: 1.2 + vctrl_slope * (t - ref[0]) / PERIOD}
    return wave(signals, ref[-1] + PERIOD / 2, extra), ref


def alternating(cycles, low, high, early=2e-9):
    """Large errors early, then alternating low and high over the last 20 cycles."""
    errors = np.full(cycles, early)
    errors[-20:] = np.where(np.arange(20) % 2, high, low)
    return errors


@pytest.mark.parametrize("low, high", [(-20e-12, 40e-12), (40e-12, -20e-12)])
def test_lock_pp_and_mean_over_the_last_twenty_cycles(low, high):
    data, ref = settling_wave(alternating(60, low, high))
    figures = loopbench.lock_figures(data, VDD, pump_on=ref[0] - 1e-9)
    assert figures["lock_pp_ps"] == pytest.approx(60, abs=0.5)
    assert figures["phase_mean_s"] == pytest.approx(10e-12, abs=0.5e-12)


def test_phase_mean_is_positive_when_div_lags():
    data, ref = settling_wave(np.full(60, 300e-12))
    figures = loopbench.lock_figures(data, VDD, pump_on=ref[0] - 1e-9)
    assert figures["phase_mean_s"] == pytest.approx(300e-12, abs=1e-12)
    assert figures["lock_pp_ps"] == pytest.approx(0, abs=0.5)


def test_phase_mean_is_negative_when_div_leads():
    data, ref = settling_wave(np.full(60, -300e-12))
    figures = loopbench.lock_figures(data, VDD, pump_on=ref[0] - 1e-9)
    assert figures["phase_mean_s"] == pytest.approx(-300e-12, abs=1e-12)


@pytest.mark.parametrize("ppm", [60.0, -60.0])
def test_frequency_error_from_div(ppm):
    data, ref = settling_wave(None, ppm=ppm)
    figures = loopbench.lock_figures(data, VDD, pump_on=ref[0] - 1e-9)
    assert figures["freq_err_ppm"] == pytest.approx(60, rel=0.02)


def test_frequency_error_from_the_output_counts_the_ratio():
    ref = reference(40)
    out = output_rises(ref, 20, ppm=40.0)
    signals = {"v(ref)": clock_points(ref, PERIOD / 2), "v(div)": clock_points(ref, 10e-9),
               "v(clk_p)": clock_points(out, PERIOD / 40)}
    data = wave(signals, ref[-1] + PERIOD / 2)
    figures = loopbench.lock_figures(data, VDD, ref[0] - 1e-9, out="v(clk_p)", multiple=20)
    assert figures["freq_err_ppm"] == pytest.approx(40, rel=0.05)
    wrong = loopbench.lock_figures(data, VDD, ref[0] - 1e-9, out="v(clk_p)", multiple=16)
    assert wrong["freq_err_ppm"] > 1e5


def test_lock_figures_need_twenty_cycles_after_the_pump():
    data, ref = settling_wave(np.zeros(60))
    with pytest.raises(measure.MeasureError):
        loopbench.lock_figures(data, VDD, pump_on=ref[-15])


# ------------------------------------------------------------------------------
# Settling test
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("sign", [1, -1])
def test_settled_reads_phase_and_vctrl_drift(sign):
    errors = 100e-12 + sign * 2e-12 * np.arange(60)
    data, ref = settling_wave(errors, vctrl_slope=sign * 3e-6)
    phase, vctrl = loopbench.settled(data, VDD, pump_on=ref[0] - 1e-9)
    assert phase == pytest.approx(sign * 2e-12, rel=0.01)
    assert vctrl == pytest.approx(sign * 3e-6, rel=0.01)


def test_drift_of_a_known_line_and_too_few_points():
    assert loopbench.drift([1.0, 3.0, 5.0, 7.0]) == pytest.approx(2.0)
    assert loopbench.drift([7.0, 5.0, 3.0, 1.0]) == pytest.approx(-2.0)
    with pytest.raises(measure.MeasureError):
        loopbench.drift([1.0, 2.0])


def test_settling_limits_are_stated():
    assert loopbench.SETTLE_PHASE == 0.05e-12
    assert loopbench.TRANSISTOR_PHASE == 0.5e-12
    assert loopbench.SETTLE_VCTRL == 2e-6
    assert loopbench.WINDOW == 20
    assert loopbench.SETTLE_MAX * loopbench.T_REF <= 12e-6


# ------------------------------------------------------------------------------
# Transistor-run figures
# ------------------------------------------------------------------------------

COUNTED = loopbench.LOCKED_CYCLES
RUN_IN = loopbench.RUN_IN_CYCLES
AFTER = loopbench.STEP_CYCLES
TAU = 20.0


def transistor_wave(ratio=20, current=-10e-3, response=None, static=40e-12, extra_edge=False,
                    jitter=None, ripple=0.0, vss_ripple=0.0, tail=None):
    """The lock run and the step run of one start: let-go cycles 300 ps off, the
    run-in and counted cycles in lock, and in the step run a 1 ns reference
    delay after LET_GO_CYCLES cycles, then the response.

    tail(k) adds to the phase error of reference edge k in both runs; jitter
    moves every output edge of the lock run by jitter(t); ripple and
    vss_ripple are the 25 MHz amplitudes on its vreg and vss.
    """
    first = 150e-9
    total = RUN_IN + COUNTED + 3
    end_at = first + (RUN_IN + COUNTED + 0.75) * PERIOD
    step_at = first + (loopbench.LET_GO_CYCLES - 1 + 0.75) * PERIOD
    if response is None:
        response = np.exp(-np.arange(AFTER + 2) / 3.0)
    settling = static + (np.zeros(total) if tail is None else tail(np.arange(total)))
    settling[:loopbench.LET_GO_CYCLES] += 300e-12

    # lock run
    ref = reference(total, first=first)
    div = ref + settling
    out = output_rises(ref, ratio)
    if extra_edge:
        out = np.sort(np.append(out, first + (RUN_IN + 6.5) * PERIOD + 1.3e-9))
    if jitter is not None:
        out = out + jitter(out)
    signals = {"v(ref)": clock_points(ref, PERIOD / 2), "v(div)": clock_points(div, 10e-9),
               "v(clk_p)": clock_points(out, PERIOD / ratio / 4)}
    extra = {"i(vdd)": lambda t: np.where(t < first + RUN_IN * PERIOD, 3 * current, current),
             "v(vreg)": lambda t: 1.2 + ripple * np.sin(2 * np.pi * t / PERIOD),
             "v(vss)": lambda t: vss_ripple * np.sin(2 * np.pi * t / PERIOD)}
    lock = {"wave": wave(signals, ref[-1] + PERIOD / 2, extra), "ref_first": first,
            "closed_at": first - 3e-9, "end_at": end_at, "kvco": 1e9}

    # step run, ending its response AFTER + 2 cycles after the step
    count = loopbench.LET_GO_CYCLES + AFTER + 2
    stepped = reference(count, first=first, step_at=step_at, step=1e-9)
    div = stepped + settling[:count]
    after = np.nonzero(stepped > step_at)[0]
    div[after] -= 1e-9 * response[:after.size]
    signals = {"v(ref)": clock_points(stepped, PERIOD / 2), "v(div)": clock_points(div, 10e-9)}
    step = {"wave": wave(signals, stepped[-1] + PERIOD / 2), "closed_at": first - 3e-9,
            "step_at": step_at}
    return {"lock": lock, "step": step}


def figures(runs, ratio=20, tau=TAU):
    return loopbench.transistor_figures(runs["lock"], runs["step"], VDD, ratio, tau)


def test_transistor_figures_known_answers():
    result = figures(transistor_wave())
    assert result["count_error"] == pytest.approx(0, abs=1e-6)
    assert result["power_mw"] == pytest.approx(18.0, rel=1e-3)
    assert result["static_phase_ps"] == pytest.approx(40, abs=0.5)
    assert result["static_phase_counted_ps"] == pytest.approx(40, abs=0.5)
    assert result["static_phase_residual_ps"] == pytest.approx(0, abs=0.5)
    assert result["step_first"] == pytest.approx(1.0, abs=0.01)
    expected = (1 - np.exp(-(AFTER - 1) / 3.0)) * 100
    assert result["step_correction_pct"] == pytest.approx(expected, abs=1)


def test_transistor_figures_power_sign_and_scale():
    result = figures(transistor_wave(current=-5e-3))
    assert result["power_mw"] == pytest.approx(9.0, rel=1e-3)


def test_count_error_catches_a_wrong_ratio_and_an_extra_edge():
    assert figures(transistor_wave(ratio=16), 16)["count_error"] == pytest.approx(0)
    wrong = figures(transistor_wave(ratio=16), 20)["count_error"]
    assert wrong == pytest.approx(-4 * COUNTED)
    assert figures(transistor_wave(extra_edge=True))["count_error"] == pytest.approx(
        1, abs=0.3)


def test_static_phase_is_signed_and_counts_the_rising_edge_of_div():
    result = figures(transistor_wave(static=-70e-12))
    assert result["static_phase_ps"] == pytest.approx(-70, abs=0.5)


def slow_and_fast(slow=15e-12, fast=-40e-12, fast_tau=3.0):
    return lambda k: slow * np.exp(-k / TAU) + fast * np.exp(-k / fast_tau)


@pytest.mark.parametrize("slow, fast", [(15e-12, -40e-12), (-15e-12, 40e-12)])
def test_static_phase_is_the_end_of_the_settling_tail(slow, fast):
    result = figures(transistor_wave(static=-50e-12, tail=slow_and_fast(slow, fast)))
    assert result["static_phase_ps"] == pytest.approx(-50, abs=0.2)
    assert result["static_phase_residual_ps"] < 0.2
    assert result["static_phase_fast_cycles"] == pytest.approx(3.0, rel=0.1)
    counted = np.arange(RUN_IN + 1, RUN_IN + COUNTED + 1)
    expected = -50 + 1e12 * slow_and_fast(slow, fast)(counted).mean()
    assert result["static_phase_counted_ps"] == pytest.approx(expected, abs=0.2)
    assert abs(result["static_phase_counted_ps"] + 50) > 1


def test_a_wrong_time_constant_misses_the_end_and_shows_a_residual():
    run = transistor_wave(static=-50e-12, tail=slow_and_fast())
    wrong = figures(run, tau=3 * TAU)
    assert abs(wrong["static_phase_ps"] + 50) > 1
    assert wrong["static_phase_residual_ps"] > figures(run)["static_phase_residual_ps"]


def test_step_response_has_the_settling_tail_taken_out():
    plain = figures(transistor_wave())["series"]
    settling = figures(transistor_wave(tail=slow_and_fast()))["series"]
    assert settling == pytest.approx(plain, abs=0.5e-12)
    large = figures(transistor_wave(tail=slow_and_fast(slow=200e-12, fast=0.0)))["series"]
    assert large == pytest.approx(plain, abs=0.5e-12)
    assert plain == pytest.approx(-1e-9 * np.exp(-np.arange(AFTER) / 3.0), abs=10e-12)


def test_counted_cycles_come_after_the_let_go():
    run = transistor_wave()
    run["lock"]["closed_at"] = run["lock"]["end_at"] - 5 * PERIOD
    with pytest.raises(measure.MeasureError):
        figures(run)


def in_window(start, stop, amplitude):
    """25 MHz edge modulation of the given amplitude between start and stop only."""
    def jitter(t):
        inside = (t >= start) & (t < stop)
        return np.where(inside, amplitude * np.sin(2 * np.pi * t / PERIOD), 0.0)
    return jitter


def spur_of(amplitude):
    return 20 * np.log10(2 * np.pi * amplitude / (PERIOD / 20) / 2)


def test_spur_is_read_over_the_counted_cycles():
    # counted cycles: reference edges RUN_IN to RUN_IN + COUNTED of transistor_wave
    first = 150e-9
    counted = in_window(first + RUN_IN * PERIOD, first + (RUN_IN + COUNTED) * PERIOD, 10e-12)
    result = figures(transistor_wave(jitter=counted))
    for name in ("spur_dbc", "spur_first_dbc", "spur_second_dbc"):
        assert result[name] == pytest.approx(spur_of(10e-12), abs=0.3)
    run_in = in_window(first, first + (RUN_IN - 0.5) * PERIOD, 10e-12)
    clean = figures(transistor_wave(jitter=run_in))
    assert clean["spur_dbc"] < -80


@pytest.mark.parametrize("amplitudes", [(10e-12, 2e-12), (2e-12, 10e-12)])
def test_spur_is_the_worse_of_two_windows_in_either_order(amplitudes):
    first = 150e-9 + RUN_IN * PERIOD
    half = loopbench.SPUR_CYCLES * PERIOD
    one = in_window(first, first + half, amplitudes[0])
    two = in_window(first + half, first + 2 * half, amplitudes[1])
    result = figures(transistor_wave(jitter=lambda t: one(t) + two(t)))
    assert result["spur_first_dbc"] == pytest.approx(spur_of(amplitudes[0]), abs=0.3)
    assert result["spur_second_dbc"] == pytest.approx(spur_of(amplitudes[1]), abs=0.3)
    assert result["spur_dbc"] == pytest.approx(spur_of(10e-12), abs=0.3)


def test_ripple_spur_uses_the_rail_against_the_chip_ground():
    result = figures(transistor_wave(ripple=1e-3))
    assert result["spur_ripple_dbc"] == pytest.approx(20 * np.log10(0.04 / 2), abs=0.1)
    common = figures(transistor_wave(ripple=1e-3, vss_ripple=1e-3))
    assert common["spur_ripple_dbc"] < -80
    run = transistor_wave(ripple=1e-3)
    run["lock"]["kvco"] = 2e9
    doubled = figures(run)
    assert doubled["spur_ripple_dbc"] == pytest.approx(result["spur_ripple_dbc"] + 6.02,
                                                       abs=0.1)


def test_a_correction_of_the_wrong_sense_is_negative():
    wrong = np.linspace(1.0, 1.6, AFTER + 2)
    result = figures(transistor_wave(response=wrong))
    assert result["step_correction_pct"] < -40


def difference(runs, **changes):
    step_at = changes.pop("step_at") if "step_at" in changes else runs["step"]["step_at"]
    step = changes.pop("step", 1e-9)
    return loopbench.step_difference(runs["lock"]["wave"], runs["step"]["wave"], step_at,
                                     step, VDD, **changes)


def test_step_response_is_one_at_the_step_and_falls():
    response = difference(transistor_wave())
    assert response == pytest.approx(np.exp(-np.arange(AFTER) / 3.0), abs=0.01)
    doubled = np.exp(-np.arange(AFTER + 2) / 6.0)
    slower = difference(transistor_wave(response=doubled))
    assert slower == pytest.approx(doubled[:AFTER], abs=0.01)


def test_step_response_of_swapped_runs_fails():
    runs = transistor_wave()
    with pytest.raises(measure.MeasureError):
        difference({"lock": runs["step"], "step": runs["lock"]},
                   step_at=runs["step"]["step_at"])


def test_step_response_allows_rounded_times_after_the_step():
    runs = transistor_wave()
    time_axis, columns = runs["step"]["wave"]
    late = time_axis > runs["step"]["step_at"]
    shifted = np.where(late, time_axis + 0.3e-12, time_axis)
    runs["step"]["wave"] = (shifted, columns)
    assert difference(runs) == pytest.approx(np.exp(-np.arange(AFTER) / 3.0), abs=0.01)


def test_step_run_that_left_the_lock_run_before_the_step_fails():
    runs = transistor_wave()
    time_axis, columns = runs["step"]["wave"]
    early = time_axis < runs["step"]["step_at"] - 2 * PERIOD
    moved = np.interp(time_axis + 2e-12, time_axis, columns["v(div)"])
    columns = dict(columns, **{"v(div)": np.where(early, moved, columns["v(div)"])})
    runs["step"]["wave"] = (time_axis, columns)
    with pytest.raises(measure.MeasureError, match="before the step"):
        difference(runs)


def test_step_response_needs_both_runs_long_enough():
    runs = transistor_wave()
    with pytest.raises(measure.MeasureError):
        difference(runs, cycles=AFTER + 5)
    with pytest.raises(measure.MeasureError):
        difference(runs, step=0.0)
    with pytest.raises(measure.MeasureError):
        difference(runs, step_at=runs["step"]["step_at"] - 3 * PERIOD)


def test_count_error_over_the_counted_cycles():
    ref = reference(COUNTED + 2)
    assert loopbench.count_error(output_rises(ref, 20), ref, 20) == pytest.approx(0)
    assert loopbench.count_error(output_rises(ref, 16), ref, 16) == pytest.approx(0)
    assert loopbench.count_error(output_rises(ref, 16), ref, 20) == pytest.approx(-4 * COUNTED)
    fast = output_rises(ref, 20, ppm=5000)
    assert loopbench.count_error(fast, ref, 20) == pytest.approx(0.1 * COUNTED, abs=0.01)
    with pytest.raises(measure.MeasureError):
        loopbench.count_error(output_rises(ref, 20), ref[:5], 20)
    with pytest.raises(measure.MeasureError):
        loopbench.count_error(output_rises(ref, 20)[100:], ref, 20)


def test_count_error_ignores_an_edge_wandering_across_the_reference():
    ref = reference(COUNTED + 2)
    out = output_rises(ref, 20, offset=0.0)
    out[::20] -= np.linspace(-30e-12, 30e-12, out[::20].size)
    assert loopbench.count_error(out, ref, 20) == pytest.approx(0, abs=0.05)


def test_transistor_series_against_a_known_model_response():
    series = figures(transistor_wave())["series"]
    assert series == pytest.approx(-1e-9 * np.exp(-np.arange(AFTER) / 3.0), abs=10e-12)
    assert model.model_err_pct(series, series) == pytest.approx(0, abs=1e-9)
    rms = np.sqrt(np.mean(series[1:] ** 2))
    shifted = series.copy()
    shifted[2] += 0.2e-9
    expected = 100 * np.sqrt(0.04e-18 / (AFTER - 1)) / rms
    assert model.model_err_pct(shifted, series) == pytest.approx(expected, rel=0.02)
    assert model.model_err_pct(-series, series) == pytest.approx(200, rel=0.02)
    with pytest.raises(model.ModelError):
        model.model_err_pct(series[:AFTER - 1], series[:AFTER - 1])


def test_settling_tail_of_a_known_settling_run():
    ref = reference(120)
    errors = 5e-12 + 30e-12 * np.exp(-np.arange(1, 120) / 25.0)
    errors = np.append(0.0, errors)
    (time_axis, columns), _ = settling_wave(errors, cycles=120)
    tau, fit = loopbench.settling_tail((time_axis, columns), VDD, ref[0] + 2e-9)
    assert tau == pytest.approx(25.0, rel=0.02)
    assert fit["end"] == pytest.approx(5e-12, abs=0.05e-12)


def test_settling_tail_of_a_settled_run_fails():
    ref = reference(120)
    (time_axis, columns), _ = settling_wave(np.full(120, 5e-12), cycles=120)
    with pytest.raises(measure.MeasureError):
        loopbench.settling_tail((time_axis, columns), VDD, ref[0] + 2e-9)


# ------------------------------------------------------------------------------
# Ring scan, prediction and alignment
# ------------------------------------------------------------------------------

def synthetic_band_law(band, base=2.0e-9, unit=0.03e-9):
    """Period linear in the switched-in capacitance, band 31 the fastest."""
    return 1 / (base + unit * (31 - np.asarray(band)))


def test_pick_band_finds_the_band_nearest_the_target():
    scan = [31, 23, 15, 7, 0]
    freqs = synthetic_band_law(scan)
    for wanted in (3, 12, 20, 29):
        band, predicted = loopbench.pick_band(scan, freqs, float(synthetic_band_law(wanted)))
        assert band == wanted
        assert predicted[wanted] == pytest.approx(synthetic_band_law(wanted), rel=1e-9)


def test_pick_band_does_not_depend_on_scan_order():
    scan = [0, 7, 15, 23, 31]
    target = float(synthetic_band_law(18))
    assert loopbench.pick_band(scan, synthetic_band_law(scan), target)[0] == 18
    assert loopbench.pick_band(scan[::-1], synthetic_band_law(scan[::-1]), target)[0] == 18


def test_secant_meets_the_target_on_a_line():
    points = [(1.1, 0, 450e6, 0, 0), (1.2, 0, 480e6, 0, 0)]
    assert loopbench.secant(points, 500e6) == pytest.approx(1.2 + 0.02 / 0.03 * 0.1)
    assert loopbench.secant(points[::-1], 500e6) == pytest.approx(1.2 + 0.02 / 0.03 * 0.1)
    with pytest.raises(loopbench.BenchError):
        loopbench.secant([(1.1, 0, 450e6, 0, 0), (1.2, 0, 450e6, 0, 0)], 500e6)


@pytest.mark.parametrize("order", [slice(None), slice(None, None, -1)])
def test_locked_point_on_a_known_curve(order):
    volts = np.array([1.16, 1.20, 1.24])
    freqs = 500e6 + 1e9 * (volts - 1.20)
    offsets = np.full(3, 0.012)
    vreg, vctrl = loopbench.locked_point(volts[order], freqs[order], offsets[order], 510e6)
    assert vreg == pytest.approx(1.21, abs=1e-4)
    assert vctrl == pytest.approx(1.198, abs=1e-4)
    vreg, _ = loopbench.locked_point(volts[order], freqs[order], offsets[order], 490e6)
    assert vreg == pytest.approx(1.19, abs=1e-4)


def test_locked_point_refuses_a_falling_curve_and_a_far_target():
    volts = np.array([1.16, 1.20, 1.24])
    with pytest.raises(loopbench.BenchError):
        loopbench.locked_point(volts, [540e6, 500e6, 460e6], np.zeros(3), 500e6)
    with pytest.raises(loopbench.BenchError):
        loopbench.locked_point(volts, [460e6, 500e6, 540e6], np.zeros(3), 700e6)


def test_ring_fit_coefficients_about_the_lock_point():
    ring = loopbench.Ring(band=20, volts=np.array([1.1, 1.2, 1.3]),
                          freqs=np.array([450e6, 500e6, 560e6]),
                          currents=np.array([3e-3, 4e-3, 5e-3]), offsets=np.zeros(3),
                          div_delay=0.5e-9)
    freq, current = ring.coefficients(1.2)
    assert freq[0] == pytest.approx(500e6)
    assert freq[1] == pytest.approx(0.55e9)
    assert freq[2] == pytest.approx(0.5e9)
    assert current == pytest.approx([4e-3, 10e-3])


def example_plant(temps=(27.0,), currents=True):
    """The example plant with band b at 400 MHz + 5 MHz b + 1 GHz/V (vreg - 1.2 V)."""
    plant = model.Plant.from_json(CASES / "plant_example.json")
    rails = plant.rails
    table = np.array([[400e6 + 5e6 * b + 1e9 * (rails - 1.2) for b in plant.bands]
                      for _ in temps])
    plant.temps = np.array(temps)
    plant.ring_hz = table
    plant.pump_up_a = np.repeat(plant.pump_up_a[:1], len(temps), axis=0)
    plant.pump_dn_a = np.repeat(plant.pump_dn_a[:1], len(temps), axis=0)
    plant.reg_pole_hz = np.full(len(temps), plant.reg_pole_hz[0])
    plant.reg_offset_v = np.arange(len(temps)) * 1e-3 + 2e-3
    plant.ring_a = np.array([3e-3 + 5e-3 * (rails - 1.2) + 1e-4 * k for k in range(len(temps))]) \
        if currents else np.zeros((0, 0))
    plant.check()
    return plant


@pytest.mark.parametrize("temps", [(27.0, 125.0), (-40.0, 27.0)])
def test_ring_from_plant_at_the_lock_point(temps):
    plant = example_plant(temps)
    ring = loopbench.ring_from_plant(plant, 27.0, 20, 500e6 + 1e6, points=5)
    assert ring.band == 20
    assert ring.volts.size == 5 and np.all(np.diff(ring.volts) > 0)
    vreg, vctrl = ring.locked(501e6)
    assert vreg == pytest.approx(1.201, abs=1e-4)
    offset = 2e-3 + 1e-3 * temps.index(27.0)
    assert vctrl == pytest.approx(1.201 - offset, abs=1e-5)
    _, current = ring.coefficients(1.2)
    assert current[0] == pytest.approx(3e-3 + 1e-4 * temps.index(27.0), rel=1e-6)
    assert current[1] == pytest.approx(5e-3, rel=1e-6)
    assert ring.div_delay == plant.div_delay_s
    assert ring.volts.min() < vreg < ring.volts.max()


def test_ring_from_plant_refuses_what_it_cannot_fit():
    plant = example_plant()
    with pytest.raises(loopbench.BenchError):
        loopbench.ring_from_plant(plant, 125.0, 20, 500e6)
    with pytest.raises(loopbench.BenchError):
        loopbench.ring_from_plant(plant, 27.0, 40, 500e6)
    with pytest.raises(loopbench.BenchError):
        loopbench.ring_from_plant(plant, 27.0, 20, 2e9)
    with pytest.raises(loopbench.BenchError):
        loopbench.ring_from_plant(example_plant(currents=False), 27.0, 20, 500e6)
    falling = example_plant()
    falling.ring_hz = falling.ring_hz[:, :, ::-1].copy()
    with pytest.raises(loopbench.BenchError):
        loopbench.ring_from_plant(falling, 27.0, 20, 500e6)


def test_divider_delay_from_the_clock_edge_before():
    clock = 2e-9 * np.arange(100)
    div = clock[[20, 40, 60]] + 0.8e-9
    assert loopbench.divider_delay(clock, div, 2e-9) == pytest.approx(0.8e-9)
    with pytest.raises(loopbench.BenchError):
        loopbench.divider_delay(clock[50:], div[:1], 2e-9)


@pytest.mark.parametrize("lag", [1e-9, -60e-12])
def test_align_places_the_reference_after_the_next_div_edge(lag):
    div = 30e-9 + PERIOD * np.arange(3)
    data = wave({"v(div)": clock_points(div, 10e-9)}, 115e-9)
    first = loopbench.align(data, VDD, after=115e-9, lag=lag)
    assert first == pytest.approx(150e-9 + lag, abs=1e-12)


def test_align_refuses_a_divider_far_from_the_reference():
    div = 30e-9 + 10e-9 * np.arange(3)
    data = wave({"v(div)": clock_points(div, 4e-9)}, 60e-9)
    with pytest.raises(loopbench.BenchError):
        loopbench.align(data, VDD, after=60e-9, lag=1e-9)


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

def test_ratio_and_reference_of_each_corner():
    assert loopbench.RATIO == {"tt": 20, "ss": 20, "ff": 16}
    assert loopbench.F_REF == 25e6
    assert loopbench.T_REF == pytest.approx(40e-9)


def test_settling_deck_runs_the_ring_at_n_times_the_reference(monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", "/h.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "/n.spice")
    ring = loopbench.Ring(band=20, volts=np.array([1.1, 1.2, 1.3]),
                          freqs=np.array([450e6, 500e6, 560e6]),
                          currents=np.array([3e-3, 4e-3, 5e-3]), offsets=np.zeros(3),
                          div_delay=0.5e-9)
    text = loopbench.settling_deck("tt", 1.8, 20, ring, 1.19, 1.2, 1e-6)
    assert "+ 500000000*time - 0.25)/20" in text
    assert "Bring 0 phase i = 0 + 5.5e+08*(v(vreg) - 1.200000)" in text
    assert "Bload vreg 0 i = 0.004 + 0.01*(v(vreg) - 1.200000)" in text
    assert " 4e-08)" in text
    assert "bypass" not in text and ".options method=trap reltol=0.0001" in text
    assert ".ic v(vctrl)=1.190000 v(xlpf.rc)=1.190000 v(vreg)=1.200000" in text
    for block in ("tutrin_bias", "tutrin_regulator", "tutrin_window", "tutrin_pfd",
                  "tutrin_cp", "tutrin_lpf"):
        assert block in text
    for block in ("tutrin_ring", "tutrin_prescaler", "tutrin_counter"):
        assert block not in text


@pytest.mark.parametrize("ratio, levels", [(20, ("0", "0", "1.8")), (16, ("0", "0", "0")),
                                           (19, ("1.8", "1.8", "0"))])
def test_top_deck_sets_swallow_pins_and_band(monkeypatch, ratio, levels):
    monkeypatch.setenv("SIGNOFF_HEADER", "/h.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "/n.spice")
    text = loopbench.top_deck("tt", 1.8, ratio, 5, 1.2, 1.21, 1.22, 1e-6)
    for bit, level in enumerate(levels):
        assert f"Vs{bit} s{bit}_src 0 {level}\n" in text
    assert "Vb0 b0_src 0 1.8\n" in text and "Vb1 b1_src 0 0\n" in text
    assert "Vb2 b2_src 0 1.8\n" in text
    assert ".ic v(vctrl)=1.200000 v(xdut.xlpf.rc)=1.210000 v(vreg)=1.220000" in text
    assert "bypass" not in text


def test_swallow_refuses_a_ratio_outside_the_range():
    with pytest.raises(loopbench.BenchError):
        loopbench.swallow_levels(21, 1.8)


def test_pulse_crosses_half_supply_at_the_given_time():
    assert loopbench.pulse(1.8, 100e-9) == "0 1.8 9.995e-08 1e-10 1e-10 1.99e-08 4e-08"


# ------------------------------------------------------------------------------
# Waveform files and simulation failures
# ------------------------------------------------------------------------------

def test_missing_waveform_file_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        loopbench.read_wave(tmp_path / "wave.txt", loopbench.VECTORS_LOOP)


@pytest.mark.parametrize("case", ["loop_wave_garbled.txt", "loop_wave_short_row.txt",
                                  "loop_wave_no_vctrl.txt"])
def test_garbled_waveform_file_fails(case):
    with pytest.raises(measure.MeasureError):
        loopbench.read_wave(CASES / case, loopbench.VECTORS_LOOP)


def test_good_waveform_file_reads():
    time_axis, columns = loopbench.read_wave(CASES / "loop_wave_good.txt",
                                             loopbench.VECTORS_LOOP)
    assert time_axis[-1] == pytest.approx(3e-9)
    assert columns["i(vdd)"][0] == pytest.approx(-5e-3)


def test_session_stops_and_resumes(tmp_path):
    text = ("* session test\nV1 a 0 pulse(0 1 0 1n 1n 10n 20n)\nR1 a b 1k\nC1 b 0 1p\n"
            ".tran 10p 100n\n.end\n")
    session = loopbench.Session(tmp_path, text, ["v(a)", "v(b)"])
    first = session.advance(30e-9)
    second = session.advance(60e-9)
    session.close()
    assert 30e-9 <= first[0][-1] < 31e-9
    assert 60e-9 <= second[0][-1] < 61e-9


def test_session_fails_on_a_simulation_error(tmp_path):
    text = "* broken\nV1 a 0 1\nX1 a b nosuchcell\n.tran 10p 100n\n.end\n"
    with pytest.raises(loopbench.BenchError):
        session = loopbench.Session(tmp_path, text, ["v(a)"])
        try:
            session.advance(30e-9)
        finally:
            session.close()


def test_scan_deck_senses_the_ring_rail_at_the_band(monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", "/h.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "/n.spice")
    text = loopbench.scan_deck("ss", 1.71, 20, 25, 1.3, 1e-6)
    for bit, level in enumerate(("1.71", "0", "0", "1.71", "1.71")):
        assert f"Vb{bit} b{bit}_src 0 {level}\n" in text
    assert "Vsense vreg ring_rail 0" in text
    assert "xring ring_rail 0 hold" in text
    assert "Vvctrl vctrl_src 0 1.300000" in text
    assert "bypass" not in text


def test_top_deck_with_the_pump_on_from_the_start(monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", "/h.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "/n.spice")
    text = loopbench.top_deck("ff", 1.89, 16, 3, 1.2, 1.2, 1.2, 1e-6, pump_first=True)
    assert "Ven_cp en_cp_src 0 1.89\n" in text and "Ven_cp en_cp_src 0 pulse" not in text
    assert "Vref ref_src 0 pulse(0 1.89 0.99999999995 1e-10 1e-10 1.99e-08 4e-08)" in text
    for bit in range(3):
        assert f"Vs{bit} s{bit}_src 0 0\n" in text


def test_top_deck_puts_the_ip_behind_a_package(monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", "/h.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "/n.spice")
    text = loopbench.top_deck("tt", 1.8, 20, 3, 1.2, 1.2, 1.2, 1e-6)
    assert "xdut vdd vss ref" in text
    assert "Vdd vdd_board 0 1.8\n" in text
    assert "Lvdd vdd_board vdd_wire 5e-10 " in text and "Rvdd vdd_wire vdd 0.05 " in text
    assert "Lvss vss vss_wire 5e-10 " in text and "Rvss vss_wire 0 0.05 " in text
    assert "Cdecap vdd decap 3e-10 " in text and "Rdecap decap vss 0.5 " in text
    assert "Cclk_p clk_p vss 200f" in text
    assert "Vfilter" not in text and "reltol" not in text


def test_top_deck_holds_both_filter_nodes(monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", "/h.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "/n.spice")
    text = loopbench.top_deck("tt", 1.8, 20, 3, 1.2, 1.21, 1.22, 1e-6, pump_first=True,
                              held=True, reltol=1e-4)
    assert "Vfilter_vctrl filter_vctrl_src vss 1.200000\n" in text
    assert "Rfilter_vctrl filter_vctrl_src vctrl 1\n" in text
    assert "Vfilter_rc filter_rc_src vss 1.210000\n" in text
    assert "Rfilter_rc filter_rc_src xdut.xlpf.rc 1\n" in text
    assert ".options method=trap reltol=0.0001" in text


# ------------------------------------------------------------------------------
# Held start of the transistor run
# ------------------------------------------------------------------------------

def clock_wave(period, stop=200e-9):
    rises = np.arange(1e-9, stop - period, period)
    return wave({"v(clk_p)": clock_points(rises, period / 2)}, stop)


@pytest.mark.parametrize("period", [2e-9, 1.9e-9])
def test_held_frequency_of_a_known_clock(period):
    data = clock_wave(period)
    assert loopbench.held_frequency(data, VDD, 40e-9, 160e-9) == pytest.approx(1 / period,
                                                                               rel=1e-4)


def test_held_frequency_fails_without_edges():
    time_axis = np.linspace(0, 200e-9, 1001)
    flat = (time_axis, {"v(clk_p)": np.zeros_like(time_axis)})
    with pytest.raises(measure.MeasureError):
        loopbench.held_frequency(flat, VDD, 40e-9, 160e-9)


def test_hold_correction_moves_towards_the_target():
    assert loopbench.hold_correction(490e6, 500e6, 1e9) == pytest.approx(10e-3)
    assert loopbench.hold_correction(510e6, 500e6, 1e9) == pytest.approx(-10e-3)
    assert loopbench.hold_correction(510e6, 500e6, 2e9) == pytest.approx(-5e-3)
    for bad in (0.0, -1e9, float("nan")):
        with pytest.raises(loopbench.BenchError):
            loopbench.hold_correction(510e6, 500e6, bad)
    with pytest.raises(loopbench.BenchError):
        loopbench.hold_correction(float("nan"), 500e6, 1e9)


def train_level(first, t, period=PERIOD):
    return ((t - first) % period) < period / 2


@pytest.mark.parametrize("shift", [3e-9, -3e-9, 15e-9, -15e-9, 0.0])
def test_quiet_instant_lies_where_both_trains_are_low(shift):
    old, after = 10e-9, 200e-9
    instant = loopbench.quiet_instant(old, old + shift + 5 * PERIOD, after)
    assert after <= instant < after + PERIOD
    for near in (instant - 0.9e-9, instant, instant + 0.9e-9):
        assert not train_level(old, near) and not train_level(old + shift, near)


def test_quiet_instant_refuses_a_move_near_half_a_period():
    with pytest.raises(loopbench.BenchError):
        loopbench.quiet_instant(10e-9, 10e-9 + PERIOD / 2 - 0.5e-9, 100e-9)


def test_ring_slope_of_a_known_quadratic():
    volts = np.array([1.1, 1.2, 1.3])
    ring = loopbench.Ring(band=3, volts=volts, freqs=4e8 + 1e9 * volts + 2e8 * volts ** 2,
                          currents=np.ones(3), offsets=np.zeros(3), div_delay=0.5e-9)
    assert ring.slope(1.2) == pytest.approx(1e9 + 4e8 * 1.2, rel=1e-6)
    assert ring.slope(1.0) < ring.slope(1.3)


class FakeSession:
    """Session stand-in whose clk_p runs at frequencies[k] in its k-th reference period."""

    def __init__(self, frequencies):
        self.frequencies = list(frequencies)

    def advance(self, until, collect=True):
        index = int(round(until / PERIOD)) - 1
        freq = self.frequencies[min(index, len(self.frequencies) - 1)]
        rises = np.arange(until - PERIOD + 0.3e-9, until, 1 / freq)
        return wave({"v(clk_p)": clock_points(rises, 0.5 / freq)}, until)


def test_hold_rail_waits_for_two_periods_that_agree():
    frequencies = [505e6, 502e6, 500.5e6, 500.04e6, 500.03e6, 490e6]
    until, _, freq = loopbench.hold_rail(FakeSession(frequencies), VDD, 500e6, 0.0,
                                         lambda text: None)
    assert until == pytest.approx(5 * PERIOD)
    assert freq == pytest.approx(500.03e6, rel=2e-5)


def test_hold_rail_fails_when_the_ring_keeps_moving():
    frequencies = 500e6 * (1 + 1e-3 * np.arange(20))
    with pytest.raises(loopbench.BenchError):
        loopbench.hold_rail(FakeSession(frequencies), VDD, 500e6, 0.0, lambda text: None)


# ------------------------------------------------------------------------------
# Drift-tested advance
# ------------------------------------------------------------------------------

class StopSession:
    def __init__(self):
        self.stops = []

    def advance(self, until):
        self.stops.append(until)
        return ("wave", until)


def drifts(monkeypatch, values):
    queue = list(values)
    monkeypatch.setattr(loopbench, "settled", lambda wave, vdd, since, window: queue.pop(0))


def test_run_until_settled_stops_at_the_first_passing_test(monkeypatch):
    drifts(monkeypatch, [(2e-12, 0.0), (0.1e-12, 5e-6), (0.1e-12, 1e-6), (0.0, 0.0)])
    session = StopSession()
    wave, cycles, done, phase, vctrl = loopbench.run_until_settled(
        session, 1.8, lambda count: count * loopbench.T_REF, 0.0, 15, 5, 60, 10, 0.5e-12,
        "test", lambda text: None)
    assert done and cycles == 25
    assert (phase, vctrl) == (0.1e-12, 1e-6)
    assert session.stops == pytest.approx([(count + 0.5) * loopbench.T_REF
                                           for count in (15, 20, 25)])
    assert wave == ("wave", session.stops[-1])


def test_run_until_settled_gives_up_at_the_last_cycle(monkeypatch):
    drifts(monkeypatch, [(-1e-12, 0.0)] * 3 + [(0.0, -3e-6)])
    wave, cycles, done, phase, vctrl = loopbench.run_until_settled(
        StopSession(), 1.8, lambda count: count * loopbench.T_REF, 0.0, 40, 20, 100, 20,
        0.5e-12, "test", lambda text: None)
    assert not done and cycles == 100 and vctrl == -3e-6


def test_run_until_settled_applies_its_own_phase_limit(monkeypatch):
    drifts(monkeypatch, [(0.1e-12, 0.0), (0.1e-12, 0.0), (0.04e-12, 0.0)])
    wave, cycles, done, phase, vctrl = loopbench.run_until_settled(
        StopSession(), 1.8, lambda count: count * loopbench.T_REF, 0.0, 40, 20, 300, 20,
        loopbench.SETTLE_PHASE, "test", lambda text: None)
    assert done and cycles == 80 and phase == 0.04e-12


def test_transistor_reltol_defaults_to_the_converged_value_on_every_call(monkeypatch):
    monkeypatch.setattr(loopbench, "RELTOL_TRANSISTOR", loopbench.RELTOL_TRANSISTOR)
    monkeypatch.delenv("TUTRIN_RELTOL", raising=False)
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    # each call stops at the missing signoff environment, after the reltol is set
    assert loopbench.main(["--reltol", "default"]) == 2
    assert loopbench.RELTOL_TRANSISTOR is None
    assert loopbench.main([]) == 2
    assert loopbench.RELTOL_TRANSISTOR == 1e-4
    assert loopbench.main(["--reltol", "1e-3"]) == 2
    assert loopbench.RELTOL_TRANSISTOR == 1e-3


@pytest.mark.parametrize("text", ["fast", "0", "0.5"])
def test_a_garbled_or_out_of_range_reltol_fails(monkeypatch, text):
    monkeypatch.setattr(loopbench, "RELTOL_TRANSISTOR", loopbench.RELTOL_TRANSISTOR)
    assert loopbench.main(["--reltol", text]) == 2


def test_the_step_scale_applies_to_the_own_steps_on_every_call(monkeypatch):
    monkeypatch.setattr(loopbench, "STEP", dict(loopbench.STEP_OWN))
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    assert loopbench.main(["--step-scale", "0.5"]) == 2
    assert loopbench.main(["--step-scale", "0.5"]) == 2
    assert loopbench.STEP["transistor"] == pytest.approx(20e-12)
    assert loopbench.main([]) == 2
    assert loopbench.STEP == loopbench.STEP_OWN
