# ==============================================================================
# test_characterise.py - known answers for the characterisation measurements
# ==============================================================================

import math
import os
import stat
import threading
import time
from functools import partial

import numpy as np
import pytest

from tutrin import characterise as ch
from tutrin.measure import MeasureError

FAILS = (ch.CharacteriseError, MeasureError)


# ------------------------------------------------------------------------------
# Frequency, rails and bank
# ------------------------------------------------------------------------------

def test_window_frequency_known_answer():
    edges = 1e-9 + np.arange(40) / 450e6
    assert ch.window_frequency(edges, 5e-9, 60e-9) == pytest.approx(450e6, rel=1e-9)


def test_window_frequency_too_few_edges_fails():
    with pytest.raises(FAILS):
        ch.window_frequency(np.array([1e-9, 3e-9]), 0, 10e-9)


def test_period_samples_pair_each_period_with_its_rail():
    time = np.linspace(0, 100e-9, 20001)
    rail = 1.0 + 1e6 * time                      # 1 mV/ns
    rises = 5e-9 + np.arange(40) * 2.2e-9
    edges = np.concatenate([rises + 1.1e-9, rises])
    levels, freqs, changes = ch.period_samples(edges, time, rail, 20e-9, 60e-9)
    assert freqs == pytest.approx(np.full(freqs.size, 1 / 2.2e-9))
    first = np.sort(edges)[np.sort(edges) >= 20e-9][0]
    assert levels[0] == pytest.approx(1.0 + 1e6 * (first + 1.1e-9), abs=1e-6)
    assert changes == pytest.approx(np.full(changes.size, 2.2e-3), rel=1e-3)


def test_pairing_error_known_answer():
    assert ch.pairing_error([0.01, -0.02], [5.0, 5.0], [-10.0, -10.0]) == \
        pytest.approx(0.02 ** 2 * 15 / 24)


def ring_curve(volts):
    return 400e6 * (np.maximum(volts - 0.62, 0.01) / 0.58) ** 1.6


def test_fit_rails_follows_a_near_threshold_curve():
    rng = np.random.default_rng(1)
    volts = np.sort(rng.uniform(0.90, ch.RAILS[-1], 300))
    freqs = ring_curve(volts)
    table, residual, slope, reached = ch.fit_rails(volts, freqs, ch.RAILS)
    assert table == pytest.approx(ring_curve(ch.RAILS), rel=2e-3)
    assert slope == pytest.approx(1.6 / (ch.RAILS - 0.62), rel=0.02)
    assert residual < 1e-3
    assert reached == pytest.approx((volts.min(), volts.max()))


@pytest.mark.parametrize("low, high", [(1.01, 1.50), (0.90, 1.40)])
def test_fit_rails_continues_ln_f_beyond_the_samples(low, high):
    volts = np.linspace(low, high, 300)
    table, _, slope, reached = ch.fit_rails(volts, ring_curve(volts), ch.RAILS)
    assert reached == pytest.approx((low, high))
    inside = (ch.RAILS >= low) & (ch.RAILS <= high)
    assert table[inside] == pytest.approx(ring_curve(ch.RAILS[inside]), rel=2e-3)
    beyond = ch.RAILS > high + ch.REACH_MAX
    if beyond.any():
        edge = high + ch.REACH_MAX
        expected = ring_curve(edge) * np.exp(1.6 / (edge - 0.62) * (ch.RAILS[beyond] - edge))
        assert table[beyond] == pytest.approx(expected, rel=0.01)
    assert np.all(np.diff(table) > 0)


def test_fit_rails_narrow_coverage_fails():
    volts = np.linspace(1.1, 1.3, 200)
    with pytest.raises(FAILS):
        ch.fit_rails(volts, ring_curve(volts), ch.RAILS)


def test_fit_rails_garbled_input_fails():
    volts = np.linspace(0.9, 1.5, 200)
    freqs = ring_curve(volts)
    freqs[7] = np.nan
    with pytest.raises(FAILS):
        ch.fit_rails(volts, freqs, ch.RAILS)


def periods_of(codes, base=2.0e-9, weights=(11e-12, 23e-12, 47e-12, 95e-12, 190e-12)):
    return np.array([base + sum(w for bit, w in enumerate(weights) if not (c >> bit) & 1)
                     for c in codes])


def test_bank_fractions_recover_every_band():
    fractions, residual = ch.bank_fractions(ch.WEIGHT_CODES, periods_of(ch.WEIGHT_CODES))
    expected = (periods_of(ch.BANDS) - periods_of([31])[0]) / \
        (periods_of([0])[0] - periods_of([31])[0])
    assert fractions == pytest.approx(expected, abs=1e-9)
    assert residual < 1e-9


def test_bank_fractions_residual_reports_a_misfit():
    periods = periods_of(ch.WEIGHT_CODES)
    periods[3] += 20e-12
    _, residual = ch.bank_fractions(ch.WEIGHT_CODES, periods)
    assert 1e-3 < residual < 20e-12 / periods.max()


def test_bank_fractions_need_bands_zero_and_every_bit():
    with pytest.raises(FAILS):
        ch.bank_fractions([31, 30, 29, 27, 23, 15], periods_of([31, 30, 29, 27, 23, 15]))
    with pytest.raises(FAILS):
        ch.bank_fractions([31, 30, 29, 27, 0], periods_of([31, 30, 29, 27, 0]))


def test_ring_table_ends_are_the_measured_bands():
    fractions, _ = ch.bank_fractions(ch.WEIGHT_CODES, periods_of(ch.WEIGHT_CODES))
    table = ch.ring_table([1.6e-9, 1.4e-9], [3.0e-9, 2.6e-9], fractions)
    assert table[31] == pytest.approx([1 / 1.6e-9, 1 / 1.4e-9])
    assert table[0] == pytest.approx([1 / 3.0e-9, 1 / 2.6e-9])
    assert np.all(np.diff(table[:, 0]) > 0)


# ------------------------------------------------------------------------------
# Regulator pole and held range
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("pole", [18e6, 40e6])
def test_pole_from_response_known_answer(pole):
    freqs = np.logspace(5, 9.3, 87)
    response = 0.998 / (1 + 1j * freqs / pole)
    gain, found = ch.pole_from_response(freqs, response)
    assert gain == pytest.approx(0.998, rel=1e-3)
    assert found == pytest.approx(pole, rel=0.01)


def test_pole_from_response_without_a_pole_fails():
    freqs = np.logspace(5, 7, 41)
    with pytest.raises(FAILS):
        ch.pole_from_response(freqs, 1 / (1 + 1j * freqs / 1e9))
    response = 1 / (1 + 1j * freqs / 1e6)
    response[3] = np.nan
    with pytest.raises(FAILS):
        ch.pole_from_response(freqs, response)


def test_held_range_known_answer():
    vctrl = np.arange(0.86, 1.56, 0.005)
    vreg = np.clip(vctrl, 0.915, 1.478) - 0.002
    low, high = ch.held_range(vctrl, vreg, 0.01)
    assert low == pytest.approx(0.905, abs=0.003)
    assert high == pytest.approx(1.485, abs=0.003)


def test_held_range_never_held_fails():
    vctrl = np.arange(0.86, 1.56, 0.005)
    with pytest.raises(FAILS):
        ch.held_range(vctrl, vctrl + 0.2, 0.01)


# ------------------------------------------------------------------------------
# Phase detector, divider and window
# ------------------------------------------------------------------------------

def pulses(time, starts, width):
    value = np.zeros_like(time)
    for start in starts:
        value += np.clip((time - start) / 50e-12, 0, 1) - np.clip((time - start - width) / 50e-12, 0, 1)
    return 1.8 * value


@pytest.mark.parametrize("up, down", [(270e-12, 290e-12), (290e-12, 270e-12)])
def test_reset_delay_known_answer(up, down):
    time = np.arange(0, 90e-9, 5e-12)
    value = ch.reset_delay(time, pulses(time, [5e-9, 45e-9], up),
                           pulses(time, [5e-9, 45e-9], down), 0.9)
    assert value == pytest.approx(280e-12, abs=2e-12)


def test_reset_delay_fails_on_missing_or_lopsided_pulses():
    time = np.arange(0, 90e-9, 5e-12)
    with pytest.raises(FAILS):
        ch.reset_delay(time, pulses(time, [5e-9], 280e-12), pulses(time, [5e-9], 280e-12), 0.9)
    with pytest.raises(FAILS):
        ch.reset_delay(time, pulses(time, [5e-9, 45e-9], 280e-12),
                       pulses(time, [5e-9, 45e-9], 900e-12), 0.9)


def divided(period, delay, count=80, ratio=16, start=0.0):
    clock = start + np.arange(count) * period
    out = clock[ratio // 2::ratio] + delay
    return clock, out


@pytest.mark.parametrize("delay", [0.62e-9, 2.7e-9])
@pytest.mark.parametrize("slow", [2.5e-9, 2.24e-9])
def test_edge_delay_resolves_whole_periods(delay, slow):
    clock_a, out_a = divided(slow, delay)
    clock_b, out_b = divided(2.0e-9, delay, start=300e-9)
    found = ch.edge_delay([clock_a, clock_b], [out_a, out_b], [slow, 2.0e-9])
    assert found == pytest.approx(delay, abs=1e-12)


def test_edge_delay_fails_without_two_periods_or_with_drift():
    clock, out = divided(2.5e-9, 0.6e-9)
    with pytest.raises(FAILS):
        ch.edge_delay([clock, clock], [out, out], [2.5e-9, 2.5e-9])
    clock_c, out_c = divided(2.525e-9, 0.6e-9, start=300e-9)
    with pytest.raises(FAILS):
        ch.edge_delay([clock, clock_c], [out, out_c], [2.5e-9, 2.525e-9])
    clock_b, out_b = divided(2.0e-9, 0.6e-9, start=300e-9)
    out_b = out_b + np.linspace(0, 0.8e-9, out_b.size)
    with pytest.raises(FAILS):
        ch.edge_delay([clock, clock_b], [out, out_b], [2.5e-9, 2.0e-9])


def comparator_run(high_set, high_clear, low_set, low_clear, vdd=1.8):
    points, ramps, stop = ch.window_schedule(vdd)
    time = np.arange(0, stop, 5e-9)
    rail = np.interp(time, *np.array(points).T)
    high, low = np.zeros_like(time), np.zeros_like(time)
    state_high, state_low = False, False
    for k, v in enumerate(rail):
        state_high = v >= high_set or (state_high and v > high_clear)
        state_low = v <= low_set or (state_low and v < low_clear)
        high[k], low[k] = 1.8 * state_high, 1.8 * state_low
    return time, rail, high, low, ramps


def test_window_levels_known_answer():
    time, rail, high, low, ramps = comparator_run(1.4400, 1.4256, 1.0803, 1.0963)
    levels, hysteresis = ch.window_levels(time, rail, high, low, 1.2, ramps, 1.8)
    assert levels == pytest.approx([1.0803, 1.2, 1.4400], abs=0.1e-3)
    assert hysteresis == pytest.approx(0.0152, abs=0.2e-3)


def test_window_levels_swapped_outputs_fail():
    time, rail, high, low, ramps = comparator_run(1.4400, 1.4256, 1.0803, 1.0963)
    with pytest.raises(FAILS):
        ch.window_levels(time, rail, low, high, 1.2, ramps, 1.8)


def test_window_levels_chatter_fails():
    time, rail, high, low, ramps = comparator_run(1.4400, 1.4256, 1.0803, 1.0963)
    start, stop = ramps["high_set"]
    chatter = (time > (start + stop) / 2) & (time < (start + stop) / 2 + 50e-9)
    high[chatter] = 1.8 - high[chatter]
    with pytest.raises(FAILS):
        ch.window_levels(time, rail, high, low, 1.2, ramps, 1.8)


# ------------------------------------------------------------------------------
# Loop filter and noise
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("r, c, c2", [(18e3, 70e-12, 2.8e-12), (9e3, 140e-12, 5.6e-12)])
def test_fit_filter_known_answer(r, c, c2):
    freqs = np.logspace(4, 8.5, 46)
    omega = 2 * math.pi * freqs
    admittance = 1j * omega * c2 + 1 / (r + 1 / (1j * omega * c))
    found = ch.fit_filter(freqs, admittance)
    assert found == pytest.approx((r, c, c2), rel=1e-3)


def test_fit_filter_garbled_input_fails():
    freqs = np.logspace(4, 8.5, 46)
    omega = 2 * math.pi * freqs
    admittance = 1j * omega * 2.8e-12 + 1 / (18e3 + 1 / (1j * omega * 70e-12))
    admittance[10] = np.nan
    with pytest.raises(FAILS):
        ch.fit_filter(freqs, admittance)


def test_fit_white_flicker_known_answer():
    freqs = np.logspace(3, 9, 25)
    white, flicker = ch.fit_white_flicker(freqs, 4e-24 + 2e-17 / freqs)
    assert white == pytest.approx(4e-24, rel=1e-3)
    assert flicker == pytest.approx(2e-17, rel=1e-3)


def test_fit_white_flicker_bad_density_fails():
    with pytest.raises(FAILS):
        ch.fit_white_flicker([1e3, 1e4, 1e5], [1e-20, -1e-21, 1e-22])


def test_on_noise_grid_keeps_a_power_law():
    freqs = np.logspace(3, 9, 25)
    assert ch.on_noise_grid(freqs, 1e-16 / freqs) == pytest.approx(1e-16 / ch.NOISE_F, rel=1e-6)
    with pytest.raises(FAILS):
        ch.on_noise_grid(freqs[3:], 1e-16 / freqs[3:])


# ------------------------------------------------------------------------------
# Ring phase noise
# ------------------------------------------------------------------------------

def kicked_edges(period, kicks, shifts, drift=0.0):
    count = np.arange(400)
    edges = 10e-9 + count * period + drift * count ** 2
    for kick, shift in zip(kicks, shifts):
        edges = edges + np.where(edges > kick, shift, 0.0)
    return edges


@pytest.mark.parametrize("gain", [3e11, -2e11])
def test_kick_sensitivity_known_answer_with_drift(gain):
    period, charge = 2e-9, 20e-15
    kicks = 10e-9 + (20 + 5 * np.arange(10) + np.arange(10) / 10 + 0.05) * period
    charges = charge * np.where(np.arange(10) % 2 == 0, 1, -1)
    shifts = -gain * charges * period / (2 * math.pi)
    edges = kicked_edges(period, kicks, shifts, drift=0.2e-15)
    gains = ch.kick_sensitivity(edges, kicks, charges, period)
    assert gains == pytest.approx(np.full(10, gain), rel=0.02)
    assert ch.kick_phases(edges, kicks) == pytest.approx(np.arange(10) / 10 + 0.05, abs=3e-3)


def test_kick_sensitivity_on_half_periods():
    period, charge, gain = 2e-9, 20e-15, 2.5e11
    kicks = 10e-9 + (20 + 5 * np.arange(6) + 0.3) * period
    charges = np.full(6, charge)
    shifts = -gain * charges * period / (2 * math.pi)
    rising = kicked_edges(period, kicks, shifts)
    both = np.sort(np.concatenate([rising, rising + period / 2]))
    gains = ch.kick_sensitivity(both, kicks, charges, period / 2, before=6.4,
                                after=(3.0, 9.6)) / 2
    assert gains == pytest.approx(np.full(6, gain), rel=0.02)


@pytest.mark.parametrize("first_half", [0.497, 0.503])
def test_kick_sensitivity_on_unequal_half_periods(first_half):
    period, charge, gain = 2e-9, 20e-15, 2.5e11
    kicks = 10e-9 + (20 + 5 * np.arange(6) + np.arange(6) / 6 + 0.05) * period
    charges = charge * np.where(np.arange(6) % 2 == 0, 1, -1)
    shifts = -gain * charges * period / (2 * math.pi)
    rising = kicked_edges(period, kicks, shifts)
    both = np.sort(np.concatenate([rising, rising + first_half * period]))
    gains = ch.kick_sensitivity(both, kicks, charges, period / 2, before=6.4,
                                after=(3.0, 9.6), alternate=True) / 2
    assert gains == pytest.approx(np.full(6, gain), rel=0.02)


def test_period_samples_read_whole_periods_of_unequal_halves():
    time = np.linspace(0, 100e-9, 20001)
    rail = np.full(time.size, 1.2)
    rises = 5e-9 + np.arange(40) * 2.2e-9
    edges = np.concatenate([rises, rises + 0.9e-9])
    levels, freqs, changes = ch.period_samples(edges, time, rail, 20e-9, 60e-9)
    assert freqs == pytest.approx(np.full(freqs.size, 1 / 2.2e-9))
    assert levels == pytest.approx(np.full(levels.size, 1.2))


def test_kick_sensitivity_fails_without_edges():
    with pytest.raises(FAILS):
        ch.kick_sensitivity(np.arange(5) * 2e-9, [3e-9], [20e-15], 2e-9)
    with pytest.raises(FAILS):
        ch.kick_phases(np.arange(5) * 2e-9, [30e-9])


def test_ring_phase_noise_known_answer():
    gain = np.full(24, 2e11)
    white, flicker = ch.ring_phase_noise(gain, np.full(24, 1e-23), np.full((2, 24), 1e-18))
    scale = 8 / (2 * math.pi) ** 2
    assert white == pytest.approx(scale * 4e22 * 1e-23)
    assert flicker == pytest.approx(scale * 2 * 4e22 * 1e-18)


def test_ring_phase_noise_flicker_needs_a_mean_sensitivity():
    gain = 2e11 * np.where(np.arange(24) % 2 == 0, 1.0, -1.0)
    white, flicker = ch.ring_phase_noise(gain, np.full(24, 1e-23), np.full((1, 24), 1e-18))
    assert white > 0
    assert flicker == pytest.approx(0.0, abs=1e-30)
    with pytest.raises(FAILS):
        ch.ring_phase_noise(gain, np.full(20, 1e-23), np.full((1, 24), 1e-18))


def test_reject_spikes_replaces_only_a_spike():
    phases = np.arange(24) / 24
    gains = 5e11 * np.sin(2 * np.pi * phases) + 2e11
    mended, spikes = ch.reject_spikes(phases, gains)
    assert spikes.size == 0
    assert mended == pytest.approx(gains)
    spiked = gains.copy()
    spiked[20] = -6.8e12
    mended, spikes = ch.reject_spikes(phases[::-1], spiked[::-1])
    assert list(spikes) == [3]
    assert mended[3] == pytest.approx(np.median(gains[[18, 19, 21, 22]]))


def test_periodic_interp_wraps():
    values = ch.periodic_interp([0.1, 0.6], [1.0, 3.0], [0.85, 0.35])
    assert values == pytest.approx([2.0, 2.0])


# ------------------------------------------------------------------------------
# ngspice files
# ------------------------------------------------------------------------------

RAW = """Title: * test
Date: today
Plotname: Noise Spectral Density Curves
Flags: real
No. Variables: 5
No. Points: 2
Variables:
\t0\tfrequency\tfrequency grid=3
\t1\tonoise.m.xcp.xm1.msky130_fd_pr__nfet_01v8\tvoltage-density
\t2\tonoise.m.xcp.xm1.msky130_fd_pr__nfet_01v8.id\tvoltage-density
\t3\tonoise_r.xbias.xrs.x0.rbody\tvoltage-density
\t4\tonoise_r.xbias.xrs.x0.rbody_thermal\tvoltage-density
Values:
 0\t1e3
\t3e-9
\t2e-9
\t4e-9
\t4e-9
 1\t1e4
\t1e-9
\t1e-9
\t2e-9
\t2e-9
"""


def test_read_raw_and_device_noise(tmp_path):
    path = tmp_path / "n.raw"
    path.write_text(RAW)
    data = ch.read_raw(path)
    assert data["frequency"] == pytest.approx([1e3, 1e4])
    groups = ch.device_noise(data)
    assert set(groups) == {"xcp", "xbias"}
    assert groups["xcp"] == pytest.approx([9e-18, 1e-18])
    assert groups["xbias"] == pytest.approx([16e-18, 4e-18])


def test_read_raw_complex(tmp_path):
    text = RAW.replace("Flags: real", "Flags: complex").replace("No. Variables: 5",
                                                                "No. Variables: 2")
    lines = text.split("Variables:\n")[0] + "Variables:\n\t0\tfrequency\tfrequency\n" \
        "\t1\tv(vctrl)\tvoltage\nValues:\n 0\t1e3,0\n\t1.5,-2\n 1\t1e4,0\n\t0.5,0.25\n"
    path = tmp_path / "ac.raw"
    path.write_text(lines)
    data = ch.read_raw(path)
    assert data["v(vctrl)"] == pytest.approx([1.5 - 2j, 0.5 + 0.25j])


def test_read_raw_garbled_or_missing_fails(tmp_path):
    path = tmp_path / "n.raw"
    path.write_text(RAW.replace("No. Points: 2", "No. Points: 3"))
    with pytest.raises(FAILS):
        ch.read_raw(path)
    with pytest.raises(FAILS):
        ch.read_raw(tmp_path / "absent.raw")
    path.write_text(RAW.replace("\t3e-9", "\tthree"))
    with pytest.raises(FAILS):
        ch.read_raw(path)


def test_log_values_garbled_fails():
    assert ch.log_values("held_a = 1.5e-3\n") == {"held_a": 1.5e-3}
    with pytest.raises(FAILS):
        ch.log_values("held_a = nonsense\n")


# ------------------------------------------------------------------------------
# Charge pump
# ------------------------------------------------------------------------------

def sweep(current, follow=0.0):
    volts = np.linspace(0.88, 1.60, 37)
    return {"v(vctrl)": volts, "v(vreg)": volts + follow, "i(vvmid)": current(volts)}


def test_pump_currents_known_answer():
    sweeps = {"up": sweep(lambda v: 10e-6 * (v - 0.5) + 1e-9),
              "dn": sweep(lambda v: -9e-6 * (v - 0.5) + 1e-9),
              "off": sweep(lambda v: 1e-9 + 0 * v)}
    up, down = ch.pump_currents(sweeps, ch.PUMP_V)
    assert up == pytest.approx(10e-6 * (ch.PUMP_V - 0.5), rel=1e-6)
    assert down == pytest.approx(9e-6 * (ch.PUMP_V - 0.5), rel=1e-6)


@pytest.mark.parametrize("change", ["swapped", "not_following", "short"])
def test_pump_currents_bad_sweeps_fail(change):
    sweeps = {"up": sweep(lambda v: 10e-6 * (v - 0.5)),
              "dn": sweep(lambda v: -9e-6 * (v - 0.5)),
              "off": sweep(lambda v: 0 * v)}
    if change == "swapped":
        sweeps["up"], sweeps["dn"] = sweeps["dn"], sweeps["up"]
    elif change == "not_following":
        sweeps["up"] = sweep(lambda v: 10e-6 * (v - 0.5), follow=0.2)
    else:
        for key in sweeps:
            sweeps[key] = {name: values[5:-5] for name, values in sweeps[key].items()}
    with pytest.raises(FAILS):
        ch.pump_currents(sweeps, ch.PUMP_V)


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def fake_ngspice(folder, text):
    tool = folder / "ngspice"
    tool.write_text("#!/bin/sh\n" + text)
    tool.chmod(tool.stat().st_mode | stat.S_IEXEC)


def bench_in(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* header\n")
    return ch.Bench("tt", 1.8, 27.0, header, header, tmp_path / "work")


def test_simulate_fails_on_the_wrong_temperature(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, "echo 'Doing analysis at TEMP = 27.000000 and TNOM = 27.0'\n")
    monkeypatch.setenv("PATH", f"{tmp_path}:{os.environ['PATH']}")
    bench = bench_in(tmp_path)
    with pytest.raises(FAILS):
        bench.simulate("deck", -40.0, "", "op")
    bench.simulate("deck", 27.0, "", "op")


def test_simulate_fails_on_an_error_or_a_missing_tool(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, "echo 'Doing analysis at TEMP = 27.0'\necho 'Error: no such vector x'\n")
    monkeypatch.setenv("PATH", f"{tmp_path}:{os.environ['PATH']}")
    with pytest.raises(FAILS):
        bench_in(tmp_path).simulate("deck", 27.0, "", "op")
    monkeypatch.setenv("PATH", str(tmp_path / "empty"))
    with pytest.raises(FAILS):
        bench_in(tmp_path).simulate("deck", 27.0, "", "op")


# ------------------------------------------------------------------------------
# Ring rail current
# ------------------------------------------------------------------------------

def test_rail_current_table_follows_a_known_curve():
    volts = np.linspace(0.9, 1.5, 60)
    amps = 3e-3 + 8e-3 * (volts - 1.2) + 4e-3 * (volts - 1.2) ** 2
    order = np.random.default_rng(1).permutation(volts.size)
    table = ch.rail_current_table(volts[order], amps[order], np.array([1.0, 1.2, 1.4]))
    assert table == pytest.approx([1.56e-3, 3e-3, 4.76e-3], rel=1e-6)


def test_rail_current_table_holds_its_ends():
    volts = np.linspace(1.0, 1.3, 20)
    amps = 2e-3 + 5e-3 * (volts - 1.0)
    table = ch.rail_current_table(volts, amps, np.array([0.9, 1.0, 1.4]))
    assert table == pytest.approx([2e-3, 2e-3, 3.5e-3], rel=1e-6)


@pytest.mark.parametrize("case", ["few", "nan", "narrow", "shape", "negative"])
def test_rail_current_table_garbled_input_fails(case):
    volts = np.linspace(0.9, 1.5, 30)
    amps = 3e-3 + 8e-3 * (volts - 1.2)
    if case == "few":
        volts, amps = volts[:5], amps[:5]
    elif case == "nan":
        amps = amps.copy()
        amps[3] = np.nan
    elif case == "narrow":
        volts = 1.2 + (volts - 1.2) / 10
    elif case == "shape":
        amps = amps[:-1]
    elif case == "negative":
        amps = -amps
    with pytest.raises(ch.CharacteriseError):
        ch.rail_current_table(volts, amps)


# ------------------------------------------------------------------------------
# Solver options of the ring runs
# ------------------------------------------------------------------------------

class Stopped(Exception):
    pass


def decks_of(monkeypatch, tmp_path, options):
    bench = ch.Bench("ss", 1.71, 125.0, tmp_path / "header", tmp_path / "netlist", tmp_path,
                     ring_options=options)
    bodies = {}

    def capture(self, name, temp, body, control):
        bodies[name] = body
        raise Stopped

    monkeypatch.setattr(ch.Bench, "simulate", capture)
    for run in (lambda: ch.run_ring(bench, 125.0), lambda: ch.run_divider(bench, 125.0, 1.2),
                lambda: ch.run_filter(bench, 1.2)):
        with pytest.raises(Stopped):
            run()
    return bodies


def test_ring_options_reach_the_ring_runs_alone(monkeypatch, tmp_path):
    bodies = decks_of(monkeypatch, tmp_path, "klu")
    assert ".options klu" in bodies["ring_125"].splitlines()
    assert ".options klu" in bodies["divider_125"].splitlines()
    assert "klu" not in bodies["filter"]


def test_no_ring_options_add_no_line(monkeypatch, tmp_path):
    bodies = decks_of(monkeypatch, tmp_path, "")
    assert not any(".options" in body for body in bodies.values())


# ------------------------------------------------------------------------------
# Runs side by side
# ------------------------------------------------------------------------------

SLEEPER = """temp=$(sed -n 's/^\\.temp //p' run.sp)
echo "Doing analysis at TEMP = $temp"
grep -q '^\\* fail' run.sp && exit 1
exec sleep $(sed -n 's/^\\* sleep //p' run.sp)
"""


@pytest.fixture
def sleeper(tmp_path, monkeypatch):
    tools = tmp_path / "tools"
    tools.mkdir()
    fake_ngspice(tools, SLEEPER)
    monkeypatch.setenv("PATH", f"{tools}:{os.environ['PATH']}")
    monkeypatch.delenv("TUTRIN_CHARAC_JOBS", raising=False)


def run_in(bench, name, temp, seconds, fail=False):
    bench.simulate(name, temp, f"* sleep {seconds}" + ("\n* fail" if fail else ""), "op")


def test_charac_jobs_from_the_environment(monkeypatch):
    monkeypatch.delenv("TUTRIN_CHARAC_JOBS", raising=False)
    assert 1 <= ch.charac_jobs() <= ch.JOBS_MOST
    monkeypatch.setenv("TUTRIN_CHARAC_JOBS", "2")
    assert ch.charac_jobs() == 2
    for garbled in ("0", "-1", "two", "1.5"):
        monkeypatch.setenv("TUTRIN_CHARAC_JOBS", garbled)
        with pytest.raises(ch.CharacteriseError):
            ch.charac_jobs()


def test_slots_go_to_the_lowest_rank_waiting(tmp_path, sleeper):
    slots = ch.Slots(1)
    started = []

    def run(rank, seconds):
        folder = tmp_path / f"run{rank}"
        folder.mkdir()
        (folder / "run.sp").write_text(f".temp 27\n* sleep {seconds}\n")
        with open(folder / "run.log", "w") as log:
            slots.run(rank, ["ngspice"], folder, log, dict(os.environ))
        started.append(rank)

    first = threading.Thread(target=run, args=(0, 0.5))
    first.start()
    while slots.busy == 0:
        time.sleep(0.01)
    others = [threading.Thread(target=run, args=(rank, 0.05)) for rank in (3, 1, 2)]
    for thread in others:
        thread.start()
    while len(slots.waiting) < 3:
        time.sleep(0.01)
    for thread in [first] + others:
        thread.join()
    assert started == [0, 1, 2, 3]
    assert slots.most == 1


def test_plan_keeps_notes_in_rank_order(tmp_path, sleeper):
    bench = bench_in(tmp_path)
    plan = ch.Plan(bench, 3)
    reports = []

    def step(own, *needs, name, seconds):
        run_in(own, name, 27.0, seconds)
        own.note(name)
        return [name] + [item for need in needs for item in need]

    slow = plan.add(partial(step, name="slow", seconds=0.6), report=reports.append)
    quick = plan.add(partial(step, name="quick", seconds=0.1), report=reports.append)
    both = plan.add(partial(step, name="both", seconds=0.1), quick, slow, report=reports.append)
    plan.run()
    assert bench.log == ["slow", "quick", "both"]
    assert [name for name, _ in bench.runs] == ["slow", "quick", "both"]
    assert reports == [["slow"], ["quick"], ["both", "quick", "slow"]]
    assert both.result == ["both", "quick", "slow"]
    assert plan.slots.most == 2


@pytest.mark.parametrize("failing", [("early",), ("late",), ("early", "late")])
def test_plan_raises_the_first_failure_in_rank_order(tmp_path, sleeper, failing):
    bench = bench_in(tmp_path)
    plan = ch.Plan(bench, 2)
    ran = []

    def step(own, *needs, name, seconds):
        run_in(own, name, 27.0, 0.01)
        time.sleep(seconds)
        if name in failing:
            raise ch.CharacteriseError(name)
        ran.append(name)

    # The late step fails first in time, the early one first in rank. Both
    # fail after their runs, so the stop does not end the early one.
    plan.add(partial(step, name="early", seconds=0.5))
    late = plan.add(partial(step, name="late", seconds=0.05))
    plan.add(partial(step, name="after", seconds=0.05), late)
    with pytest.raises(ch.CharacteriseError, match=f"^{failing[0]}$"):
        plan.run()
    if "late" in failing:
        assert "after" not in ran


def test_plan_failure_ends_the_runs_under_way(tmp_path, sleeper):
    bench = bench_in(tmp_path)
    plan = ch.Plan(bench, 2)
    long = plan.add(lambda own: run_in(own, "long", 27.0, 60))
    plan.add(lambda own: run_in(own, "broken", 27.0, 0.2, fail=True))
    plan.add(lambda own, _: run_in(own, "queued", 27.0, 60), long)
    started = time.time()
    with pytest.raises(ch.CharacteriseError, match="ngspice failed"):
        plan.run()
    assert time.time() - started < 20
    assert not (tmp_path / "work" / "queued").exists()


# ------------------------------------------------------------------------------
# Whole corner with stand-in runs
# ------------------------------------------------------------------------------

def stand_ins(monkeypatch, calls, failing=()):
    """Stand-in runs that sleep in a fake ngspice and return fixed results."""
    def run(bench, name, temp, seconds):
        run_in(bench, name, temp, seconds, fail=name in failing)
        calls.append(name)

    def window(bench):
        run(bench, "window", bench.temp, 0.1)
        return np.array([1.03, 1.14, 1.37]), 0.014

    def loop_filter(bench, vmid):
        assert vmid == 1.14
        run(bench, "filter", bench.temp, 0.3)
        return 11.4e3, 122.9e-12, 3.14e-12, np.full(ch.NOISE_F.size, 1e-16)

    def wave(bench, temp, plateau, lag_s):
        assert lag_s == pytest.approx(ch.RAMP_LAG * 126.04e-12 / ch.LAG_CAP)
        run(bench, f"ring_{temp:g}", temp, 0.8 if plateau else 0.2)
        return ("windows", temp, plateau), None, None

    def analyse(bench, temp, windows, time_, columns, fractions=None):
        assert windows == ("windows", temp, fractions is None)
        if fractions is None:
            fractions = np.linspace(1, 0, 32)
            bench.note(f"ring {temp:g} C: bank")
        else:
            assert fractions == pytest.approx(np.linspace(1, 0, 32))
        bench.note(f"ring {temp:g} C: band 31")
        bench.note(f"ring {temp:g} C: band 0")
        scale = 1 + temp / 1000
        return {"ring_hz": 4e8 * scale * (1 + 0.5 * fractions[:, None]) *
                ch.RAILS[None, :] / ch.RAILS[-1],
                "fractions": fractions,
                "current": (np.linspace(0.9, 1.6, 20), np.linspace(1e-3, 3e-3, 20) * scale),
                "covered": (0.92, 1.5), "top": 1.5}

    def rail(bench, temp, vctrl, current):
        expected = np.interp(1.14, np.linspace(0.9, 1.6, 20), np.linspace(1e-3, 3e-3, 20))
        assert (vctrl, current) == pytest.approx((1.14, expected * (1 + temp / 1000)))
        run(bench, f"rail_{temp:g}", temp, 0.1)
        bench.note(f"regulator {temp:g} C")
        pump = np.full(ch.PUMP_V.size, 1e-5 * (1 + temp / 1000))
        return {"offset": 1e-4, "pole": 6e7, "held": (0.86, 1.6 + temp / 1e4), "pump": (pump, pump)}

    def isf(bench, floor, band, period, step):
        run(bench, "isf", bench.temp, 0.3)
        bench.note("ISF: one kick replaced")
        phases = (np.arange(ch.ISF_KICKS) + 0.5) / ch.ISF_KICKS
        return {"phases": phases, "gains": 1e12 * np.sin(2 * np.pi * phases),
                "snapshots": [{"vreg": floor}] * ch.SNAPSHOTS, "period": period,
                "current": 1.7e-3, "charges": np.zeros(ch.ISF_KICKS)}

    def noise(bench, floor, band, current):
        assert (floor, current) == (1.03, 1.7e-3)
        run(bench, "noise", bench.temp, 0.1)
        bench.note("noise at the floor")
        return {name: np.full(ch.NOISE_F.size, 1e-20) for name in ("pump", "bias", "rail")}

    def ring_noise(bench, band, snapshots):
        run(bench, "ring_noise", bench.temp, 0.2)
        return np.full(ch.SNAPSHOTS, 1e-24), np.full((2, ch.SNAPSHOTS), 1e-20)

    def pfd(bench, vmid, current):
        run(bench, "pfd", bench.temp, 0.1)
        return 3.7e-10

    def divider(bench, temp, vmid):
        run(bench, f"divider_{temp:g}", temp, 1.0)
        bench.note("divider")
        return 8.3e-10

    for name, stand_in in (("run_window", window), ("run_filter", loop_filter),
                           ("simulate_ring", wave), ("analyse_ring", analyse),
                           ("run_rail", rail), ("run_isf", isf), ("run_noise", noise),
                           ("run_ring_noise", ring_noise), ("run_pfd", pfd),
                           ("run_divider", divider)):
        monkeypatch.setattr(ch, name, stand_in)


def characterised(tmp_path, monkeypatch, jobs, noise=True, failing=()):
    calls, lines = [], []
    stand_ins(monkeypatch, calls, failing)
    bench = bench_in(tmp_path)
    plant = ch.characterise("ss", 1.71, [125.0, -40.0] if noise else [125.0], bench.header,
                            bench.header, tmp_path / f"work_{jobs}", log=lines.append,
                            noise=noise, jobs=jobs)
    plant.source.pop("cpu_s")
    return plant, lines, calls


@pytest.mark.parametrize("noise", [True, False])
def test_characterise_side_by_side_equals_one_at_a_time(tmp_path, sleeper, monkeypatch, noise):
    one, one_lines, one_calls = characterised(tmp_path, monkeypatch, 1, noise)
    three, three_lines, _ = characterised(tmp_path, monkeypatch, 3, noise)
    assert one_lines[:-1] == three_lines[:-1]
    one.to_json(tmp_path / "one.json")
    three.to_json(tmp_path / "three.json")
    assert (tmp_path / "one.json").read_text() == (tmp_path / "three.json").read_text()
    runs = ["window", "filter", "ring_125", "rail_125", "ring_-40", "rail_-40", "isf", "noise",
            "ring_noise", "pfd", "divider_125"]
    if not noise:
        runs = [name for name in runs if "40" not in name and "noise" not in name
                and name != "isf"]
    for lines, most in ((one_lines, 1), (three_lines, 3 if noise else 2)):
        summary = lines[-1]
        assert f"up to {most} at a time: " in summary
        assert [part.split()[0] for part in summary.split(": ", 1)[1].split(", ")] == runs
    assert one_lines[2].split(" / ") == ["ring 125 C: bank", "ring 125 C: band 31",
                                         "ring 125 C: band 0", "regulator 125 C"]
    if noise:
        assert one_lines[4].endswith("; ISF: one kick replaced")
        assert one_lines[5] == "noise at the floor"


@pytest.mark.parametrize("failing", [("rail_-40",), ("pfd",), ("ring_-40", "pfd")])
def test_characterise_fails_with_a_failed_run(tmp_path, sleeper, monkeypatch, failing):
    with pytest.raises(ch.CharacteriseError, match=f"{failing[0]}; see run.log"):
        characterised(tmp_path, monkeypatch, 3, failing=failing)
