# ==============================================================================
# test_model.py - known answers of the edge model on synthetic plants
# ==============================================================================

import json
import math

import numpy as np
import pytest

from standin import StandInController
from tutrin import model
from tutrin.control import DIVN, Controller
from tutrin.plant import Plant, PlantError

F_REF = 25e6
BASE_HZ = 350e6
BAND_RATIO = 1.02
KVCO = 1e9
ICP = 10e-6


# ------------------------------------------------------------------------------
# Synthetic plant
# ------------------------------------------------------------------------------

def band_hz(band):
    return BASE_HZ * BAND_RATIO ** band


def synthetic_plant(kvco=KVCO, icp=ICP, up=None, down=None, pole=200e6, offset=0.0,
                    band_ratio=BAND_RATIO, drift_hz_c=0.0, **changes):
    """Ring linear in VREG with the same gain in every band, flat pump currents.

    drift_hz_c moves every band by the same frequency per degree from 27 C.
    """
    temps = np.array([-40.0, 125.0])
    bands = np.arange(32.0)
    rails = np.round(np.arange(0.90, 1.5001, 0.05), 3)
    ring = BASE_HZ * band_ratio ** bands[None, :, None] + kvco * (rails[None, None, :] - 1.2) \
        - drift_hz_c * (temps[:, None, None] - 27)
    arguments = dict(
        corner="tt", vdd=1.71, temps=temps, bands=bands, rails=rails, ring_hz=ring,
        pump_v=np.array([0.9, 1.5]),
        pump_up_a=np.full((2, 2), icp if up is None else up),
        pump_dn_a=np.full((2, 2), icp if down is None else down),
        reg_pole_hz=np.full(2, pole), reg_offset_v=np.full(2, offset),
        rail_min_v=0.92, rail_max_v=1.48, pfd_reset_s=300e-12, div_delay_s=500e-12,
        r_ohm=18e3, c_f=70e-12, c2_f=2.8e-12,
        window_v=np.array([1.026, 1.14, 1.265]), window_hyst_v=0.015,
        noise_f_hz=np.array([1e3, 1e4, 1e5, 1e6, 1e7, 1e8]))
    arguments.update(changes)
    return Plant(**arguments)


def lock_vctrl(divn, band, kvco=KVCO, offset=0.0):
    return 1.2 + (divn * F_REF - band_hz(band)) / kvco - offset


def run(loop, controls, cycles, **keywords):
    return [loop.cycle(controls, **keywords) for _ in range(cycles)]


# ------------------------------------------------------------------------------
# Loop: lock, counts and controls
# ------------------------------------------------------------------------------

def test_loop_locks_at_the_ring_s_own_lock_point():
    plant = synthetic_plant()
    loop = model.Loop(plant, 20, 27, 18, lock_vctrl(20, 18) + 0.02)
    periods = run(loop, model.Controls(band=18), 2000)
    assert [period.pclk_count for period in periods[-100:]] == [4] * 100
    assert abs(periods[-1].phase_error_s) < 1e-13
    assert periods[-1].vctrl == pytest.approx(lock_vctrl(20, 18), abs=1e-5)
    assert periods[-1].vreg == pytest.approx(lock_vctrl(20, 18), abs=1e-5)
    assert sum(period.slips for period in periods) == 0


def test_pclk_edges_follow_the_swallow_count():
    plant = synthetic_plant()
    loop = model.Loop(plant, 18, 27, 14, lock_vctrl(18, 14))
    periods = run(loop, model.Controls(band=14), 300)
    edges = periods[-1].pclk_edges_s
    ring_period = 1 / (18 * F_REF)
    assert edges.size == 4
    assert np.all((edges >= 0) & (edges < 1 / F_REF))
    gaps = np.diff(np.concatenate([periods[-2].pclk_edges_s[-1:] - 1 / F_REF, edges]))
    assert np.sort(gaps / ring_period) == pytest.approx([4, 4, 5, 5], abs=1e-3)


def test_free_ring_counts_its_own_frequency():
    plant = synthetic_plant()
    vreg = 1.25
    expected = (band_hz(10) + KVCO * 0.05) / F_REF * 200 / 5
    loop = model.Loop(plant, 20, 27, 10, vreg)
    periods = run(loop, model.Controls(band=10, en_cp=False), 200)
    assert sum(period.pclk_count for period in periods) == pytest.approx(expected, abs=1.01)


@pytest.mark.parametrize("up, down, expected", [(11e-6, 10e-6, -30e-12),
                                                (10e-6, 11e-6, +30e-12)])
def test_pump_mismatch_sets_the_static_phase_with_its_sign(up, down, expected):
    plant = synthetic_plant(up=up, down=down)
    loop = model.Loop(plant, 20, 27, 18, lock_vctrl(20, 18))
    periods = run(loop, model.Controls(band=18), 3000)
    assert periods[-1].phase_error_s == pytest.approx(expected, rel=0.02)


def test_swapped_pump_sign_does_not_lock():
    plant = synthetic_plant(up=-ICP, down=-ICP)
    loop = model.Loop(plant, 20, 27, 18, lock_vctrl(20, 18) + 0.002)
    periods = run(loop, model.Controls(band=18), 2000)
    assert sum(period.slips for period in periods) > 0
    assert abs(periods[-1].vctrl - lock_vctrl(20, 18)) > 0.05


def test_hold_stops_the_ring_and_preset_ties_the_filter_to_vmid():
    plant = synthetic_plant()
    loop = model.Loop(plant, 20, 27, 18, 1.3)
    held = run(loop, model.Controls(band=18, hold=True, preset=True), 5)
    assert [period.pclk_count for period in held] == [0] * 5
    assert held[-1].vctrl == pytest.approx(1.14)
    released = run(loop, model.Controls(band=18, preset=True), 40)
    assert released[-1].pclk_count in (3, 4)
    assert released[-1].vreg == pytest.approx(1.14, abs=1e-4)


def test_regulator_follows_its_offset_and_stops_when_disabled():
    plant = synthetic_plant(offset=0.02, pole=5e6)
    loop = model.Loop(plant, 20, 27, 18, 1.1, vreg=0.0)
    periods = run(loop, model.Controls(band=18, hold=True, preset=True), 40)
    assert periods[-1].vreg == pytest.approx(1.16, abs=1e-4)

    # one pole: 1 - exp(-2 pi 5 MHz 40 ns) of the way after one period
    loop = model.Loop(plant, 20, 27, 18, 1.1, vreg=0.0)
    first = loop.cycle(model.Controls(band=18, hold=True, preset=True))
    assert first.vreg == pytest.approx(1.16 * (1 - math.exp(-2 * math.pi * 5e6 / F_REF)),
                                       rel=1e-6)
    off = run(loop, model.Controls(band=18, hold=True, preset=True, en_reg=False), 40)
    assert off[-1].vreg < 0.01


def test_window_comparator_flags_with_hysteresis():
    plant = synthetic_plant()
    controls = model.Controls(band=18, en_cp=False)
    loop = model.Loop(plant, 20, 27, 18, 1.27)
    assert loop.cycle(controls).win_hi and not loop.cycle(controls).win_lo
    loop.state[model.VCTRL] = loop.state[model.VC] = 1.255
    assert loop.cycle(controls).win_hi
    loop.state[model.VCTRL] = loop.state[model.VC] = 1.245
    assert not loop.cycle(controls).win_hi
    loop.state[model.VCTRL] = loop.state[model.VC] = 1.02
    assert loop.cycle(controls).win_lo
    loop.state[model.VCTRL] = loop.state[model.VC] = 1.035
    assert loop.cycle(controls).win_lo
    loop.state[model.VCTRL] = loop.state[model.VC] = 1.045
    assert not loop.cycle(controls).win_lo


def test_reference_phase_step_moves_the_divider_after_it():
    plant = synthetic_plant()
    loop = model.Loop(plant, 20, 27, 18, lock_vctrl(20, 18))
    run(loop, model.Controls(band=18), 100)
    first = loop.cycle(model.Controls(band=18), ref_phase_s=2e-9)
    assert abs(first.phase_error_s) < 1e-13
    second = loop.cycle(model.Controls(band=18), ref_phase_s=2e-9)
    assert second.phase_error_s == pytest.approx(-2e-9, rel=0.05)


def test_copy_runs_on_its_own():
    plant = synthetic_plant()
    loop = model.Loop(plant, 20, 27, 18, lock_vctrl(20, 18) + 0.01)
    run(loop, model.Controls(band=18), 50)
    twin = loop.copy()
    a = run(loop, model.Controls(band=18), 20)
    b = run(twin, model.Controls(band=18), 20)
    assert [x.phase_error_s for x in a] == [x.phase_error_s for x in b]


# ------------------------------------------------------------------------------
# Loop: bad input
# ------------------------------------------------------------------------------

def test_loop_refuses_bad_input():
    plant = synthetic_plant()
    with pytest.raises(model.ModelError):
        model.Loop(plant, 20, 27, 18, math.nan)
    with pytest.raises(model.ModelError):
        model.Loop(plant, 21, 27, 18, 1.2)
    with pytest.raises(model.ModelError):
        model.Loop(plant, "20", 27, 18, 1.2)
    with pytest.raises(model.ModelError):
        model.Loop(plant, 18.5, 27, 18, 1.2)
    with pytest.raises(model.ModelError):
        model.Loop(noisy(plant, {}, {"white": "loud"}), 20, 27, 18, 1.2)
    with pytest.raises(model.ModelError):
        model.Loop(plant, 20, None, 18, 1.2)
    with pytest.raises(model.ModelError):
        model.Loop(plant, 20, 27, 40, 1.2)
    with pytest.raises(model.ModelError):
        model.Loop("plant", 20, 27, 18, 1.2)
    loop = model.Loop(plant, 20, 27, 18, 1.2)
    with pytest.raises(AttributeError):
        loop.cycle(object())
    with pytest.raises(model.ModelError):
        loop.cycle(model.Controls(band=33))


def test_plant_with_a_nan_or_a_missing_field_is_refused():
    with pytest.raises(PlantError):
        synthetic_plant(r_ohm=math.nan)
    with pytest.raises(TypeError):
        arguments = dict(synthetic_plant().__dict__)
        del arguments["c2_f"]
        Plant(**arguments)


# ------------------------------------------------------------------------------
# Loops of known shape
# ------------------------------------------------------------------------------

def first_order_plant(icp, **changes):
    """C so large and C2 and the regulator's lag so small that L = G R / s."""
    return synthetic_plant(icp=icp, c_f=1.0, c2_f=1e-18, pole=1e13, **changes)


def second_order_plant(icp, r_ohm, c_f, **changes):
    """C2 and the regulator's lag so small that L = G (R + 1/sC) / s."""
    return synthetic_plant(icp=icp, r_ohm=r_ohm, c_f=c_f, c2_f=1e-15, pole=1e11, **changes)


def test_step_response_of_a_first_order_loop_is_geometric():
    # G R T = 0.25: each pump pulse takes a quarter of the error away
    icp = 0.25 / (18e3 / F_REF) * 20 / KVCO
    plant = first_order_plant(icp)
    series = model.step_response(plant, 20, 27, 18, lock_vctrl(20, 18), 20e-12, 12)
    assert series == pytest.approx(-20e-12 * 0.75 ** np.arange(12), rel=2e-3, abs=1e-16)
    doubled = model.step_response(first_order_plant(2 * icp), 20, 27, 18, lock_vctrl(20, 18),
                                  20e-12, 4)
    assert doubled == pytest.approx(-20e-12 * 0.5 ** np.arange(4), rel=2e-3, abs=1e-16)
    late = model.step_response(plant, 20, 27, 18, lock_vctrl(20, 18), -20e-12, 3)
    assert late == pytest.approx(20e-12 * 0.75 ** np.arange(3), rel=2e-3)


def test_step_response_refuses_bad_input():
    plant = first_order_plant(5e-6)
    with pytest.raises(model.ModelError):
        model.step_response(plant, 20, 27, 18, lock_vctrl(20, 18), math.nan, 10)
    with pytest.raises(model.ModelError):
        model.step_response(plant, 20, 27, 18, lock_vctrl(20, 18), 20e-12, 0)


def test_model_err_pct_known_answers():
    transistor = -np.exp(-np.arange(41) / 8.0)
    rms = math.sqrt(np.mean(transistor[1:] ** 2))
    assert model.model_err_pct(transistor, transistor) == 0
    assert model.model_err_pct(transistor + 0.1, transistor) == pytest.approx(10 / rms)
    assert model.model_err_pct(1.2 * transistor, transistor) == pytest.approx(20.0)
    assert model.model_err_pct(-transistor, transistor) == pytest.approx(200.0)
    assert model.model_err_pct(transistor[:21], transistor) == pytest.approx(0.0)
    half = model.model_err_pct(transistor + 0.1, 2 * transistor)
    assert half == pytest.approx(100 * math.sqrt(np.mean((transistor[1:] - 0.1) ** 2))
                                 / (2 * rms))


def test_model_err_pct_leaves_the_step_itself_out():
    transistor = -np.exp(-np.arange(21) / 8.0)
    moved = transistor.copy()
    moved[0] = 5.0
    assert model.model_err_pct(moved, transistor) == 0
    moved[20] += 0.1
    assert model.model_err_pct(moved, transistor) > 0
    assert model.model_err_pct(moved, transistor, cycles=20) > 0


def test_model_err_pct_refuses_bad_input():
    series = -np.exp(-np.arange(40) / 8.0)
    with pytest.raises(model.ModelError):
        model.model_err_pct(series, np.append(-1.0, np.zeros(39)))
    with pytest.raises(model.ModelError):
        model.model_err_pct(series[:5], series)
    with pytest.raises(model.ModelError):
        model.model_err_pct(series[:20], series[:20])
    with pytest.raises(model.ModelError):
        model.model_err_pct(series, series, cycles=19)
    with pytest.raises(model.ModelError):
        model.model_err_pct(series, series, cycles=40)
    garbled = series.copy()
    garbled[3] = math.nan
    with pytest.raises(model.ModelError):
        model.model_err_pct(series, garbled)
    with pytest.raises(model.ModelError):
        model.model_err_pct(series.reshape(4, 10), series.reshape(4, 10))


# loop bench at ss: filter, pump, Kvco and regulator pole of its characterisation, N = 20
BENCH_SS = dict(r_ohm=11.36e3, c_f=122.85e-12, c2_f=3.143e-12, pole=62.9e6)
BENCH_SS_ICP = 13.47e-6
BENCH_SS_KVCO = 0.801e9


def bench_ss_series(gain=1.0, capacitance=1.0, cycles=21):
    changes = dict(BENCH_SS, c_f=BENCH_SS["c_f"] * capacitance)
    plant = synthetic_plant(kvco=BENCH_SS_KVCO, icp=gain * BENCH_SS_ICP, **changes)
    return model.step_response(plant, 20, 27, 18, lock_vctrl(20, 18, kvco=BENCH_SS_KVCO),
                               1e-9, cycles)


@pytest.mark.parametrize("gain", [1.5, 0.67])
def test_model_err_pct_fails_a_loop_gain_off_by_half(gain):
    same = bench_ss_series()
    other = bench_ss_series(gain)
    assert model.model_err_pct(same, same) == 0
    assert model.model_err_pct(other, same) > 25
    assert model.model_err_pct(same, other) > 25


def test_model_err_pct_reads_a_few_percent_for_a_near_gain():
    same = bench_ss_series()
    near = bench_ss_series(1.02)
    for error in (model.model_err_pct(near, same), model.model_err_pct(same, near)):
        assert 0.5 < error < 5


@pytest.mark.parametrize("capacitance", [0.5, 2.0])
def test_model_err_pct_sees_the_capacitor_off_by_two(capacitance):
    same = bench_ss_series()
    other = bench_ss_series(capacitance=capacitance)
    assert model.model_err_pct(other, same) > 8
    assert model.model_err_pct(same, other) > 8


def test_bandwidth_peaking_of_a_known_second_order_response():
    freqs = np.geomspace(1e4, 1e8, 4000)
    natural = 1e6
    for damping in (0.3, 1 / math.sqrt(2), 1.0):
        s = 1j * freqs / natural
        response = 1 / (s ** 2 + 2 * damping * s + 1)
        bandwidth, peaking = model.bandwidth_peaking(freqs, response)
        expected = natural * math.sqrt(1 - 2 * damping ** 2
                                       + math.sqrt(4 * damping ** 4 - 4 * damping ** 2 + 2))
        assert bandwidth == pytest.approx(expected, rel=1e-3)
        if damping < 1 / math.sqrt(2):
            assert peaking == pytest.approx(
                -20 * math.log10(2 * damping * math.sqrt(1 - damping ** 2)), abs=0.01)
        else:
            assert peaking == pytest.approx(0.0, abs=1e-6)


def test_bandwidth_peaking_refuses_bad_input():
    freqs = np.geomspace(1e4, 1e7, 100)
    response = 1 / (1 + 1j * freqs / 1e6)
    with pytest.raises(model.ModelError):
        model.bandwidth_peaking(freqs[::-1], response[::-1])
    with pytest.raises(model.ModelError):
        model.bandwidth_peaking(freqs, 2 * response)
    with pytest.raises(model.ModelError):
        model.bandwidth_peaking(freqs[:50], response[:50] * 0 + 1)
    garbled = response.copy()
    garbled[10] = math.nan
    with pytest.raises(model.ModelError):
        model.bandwidth_peaking(freqs, garbled)


def test_model_bandwidth_agrees_with_the_linear_loop():
    # near 1 MHz, a twenty-fifth of the reference, where sampling adds little
    plant = synthetic_plant(icp=5e-6)
    point = model.operating_point(plant, 20, 27, 18)
    case = model.loop_case(plant, point)
    assert case["g"] == pytest.approx(5e-6 * KVCO / 20)
    assert case["bw_mhz"] == pytest.approx(case["linear_bw_mhz"], rel=0.04)
    assert case["peaking_db"] == pytest.approx(case["linear_peaking_db"], abs=0.1)
    assert 0.9 < case["bw_mhz"] < 1.1

    # twice the pump current moves it as the formula does
    doubled = model.loop_case(synthetic_plant(icp=10e-6), point.__class__(
        **{**point.__dict__, "icp_a": 10e-6}))
    assert doubled["bw_mhz"] / case["bw_mhz"] == pytest.approx(
        doubled["linear_bw_mhz"] / case["linear_bw_mhz"], rel=0.04)
    assert doubled["bw_mhz"] > 1.8 * case["bw_mhz"]


def test_operating_point_finds_the_lock_rail_and_gain():
    plant = synthetic_plant(offset=0.01)
    point = model.operating_point(plant, 19, 27, 12)
    assert point.vreg == pytest.approx(lock_vctrl(19, 12), abs=1e-9)
    assert point.vctrl == pytest.approx(point.vreg - 0.01)
    assert point.kvco_hz_v == pytest.approx(KVCO)
    assert point.g == pytest.approx(ICP * KVCO / 19)
    with pytest.raises(model.ModelError):
        model.operating_point(synthetic_plant(kvco=0.2e9), 20, 27, 0)


# ------------------------------------------------------------------------------
# Jitter against closed forms
# ------------------------------------------------------------------------------

def noisy(plant, noise, ring_pn):
    arguments = dict(plant.__dict__)
    arguments["noise"] = {name: np.full(plant.noise_f_hz.size, value)
                          for name, value in noise.items()}
    arguments["ring_pn"] = ring_pn
    return Plant(**arguments)


def first_order_jitter(area_scale, corner_hz, divn=20):
    """rms seconds of a / (f^2 + fc^2) over the jitter band."""
    low, high = model.JITTER_BAND_HZ
    area = area_scale / corner_hz * (math.atan(high / corner_hz) - math.atan(low / corner_hz))
    return math.sqrt(area) / (2 * math.pi * divn * F_REF)


def test_jitter_of_each_source_through_a_first_order_loop():
    rail, resistor, pump, bias, white = 1e-16, 4e-16, 1e-22, 3e-23, 2e3
    plant = noisy(first_order_plant(8e-6),
                  {"rail": rail, "resistor": resistor, "pump": pump, "bias": bias},
                  {"white": white, "flicker": 0.0})
    point = model.operating_point(plant, 20, 27, 18)
    corner = point.g * plant.r_ohm / (2 * math.pi)
    on_time = 0.5e-9
    result = model.jitter_by_source(plant, point, on_time)
    kvco, r = point.kvco_hz_v, plant.r_ohm
    expected = {"ring": white, "rail": kvco ** 2 * rail, "resistor": kvco ** 2 * resistor,
                "pump": (kvco * r) ** 2 * pump * on_time * F_REF,
                "bias": (kvco * r) ** 2 * bias * on_time * F_REF}
    for name, scale in expected.items():
        assert result[name] == pytest.approx(first_order_jitter(scale, corner), rel=1e-3), name
    total = math.sqrt(sum(first_order_jitter(scale, corner) ** 2 for scale in expected.values()))
    assert result["total"] == pytest.approx(total, rel=1e-3)


def test_resistor_jitter_defaults_to_thermal_noise():
    plant = noisy(first_order_plant(8e-6), {"rail": 0.0, "pump": 0.0},
                  {"white": 0.0, "flicker": 0.0})
    point = model.operating_point(plant, 20, 125, 18)
    corner = point.g * plant.r_ohm / (2 * math.pi)
    thermal = 4 * 1.380649e-23 * 398.15 * plant.r_ohm
    result = model.jitter_by_source(plant, point, 0.3e-9)
    assert result["resistor"] == pytest.approx(
        first_order_jitter(point.kvco_hz_v ** 2 * thermal, corner), rel=1e-3)
    assert result["total"] == pytest.approx(result["resistor"])


def test_ring_jitter_through_a_second_order_loop():
    white = 5e3
    plant = noisy(second_order_plant(8e-6, 8e3, 70e-12), {"rail": 0.0, "pump": 0.0},
                  {"white": white, "flicker": 0.0, "f_hz": 250e6})
    point = model.operating_point(plant, 20, 27, 18)
    natural = math.sqrt(point.g / plant.c_f) / (2 * math.pi)
    damping = point.g * plant.r_ohm / (2 * 2 * math.pi * natural)
    # whole-axis integral less the tail above the band, where |1 - H| is 1
    scaled = white * 4
    area = scaled / natural * math.pi / (4 * damping) - scaled / model.JITTER_BAND_HZ[1]
    expected = math.sqrt(area) / (2 * math.pi * 500e6)
    result = model.jitter_by_source(plant, point, 0.3e-9)
    assert result["ring"] == pytest.approx(expected, rel=2e-3)


def test_jitter_refuses_missing_or_bad_noise():
    base = first_order_plant(8e-6)
    point = model.operating_point(base, 20, 27, 18)
    good = {"rail": 1e-16, "pump": 1e-22}
    with pytest.raises(model.ModelError):
        model.jitter_by_source(noisy(base, good, {"white": 1.0}), point, 1e-10)
    with pytest.raises(model.ModelError):
        model.jitter_by_source(noisy(base, {"rail": 1e-16}, {"white": 1.0, "flicker": 0.0}),
                               point, 1e-10)
    with pytest.raises(model.ModelError):
        model.jitter_by_source(noisy(base, {**good, "divider": 1e-22},
                                     {"white": 1.0, "flicker": 0.0}), point, 1e-10)
    with pytest.raises(model.ModelError):
        model.jitter_by_source(noisy(base, good, {"white": math.nan, "flicker": 0.0}),
                               point, 1e-10)
    with pytest.raises(model.ModelError):
        model.jitter_by_source(noisy(base, good, {"white": 1.0, "flicker": 0.0}), point, 0.0)
    narrow = noisy(synthetic_plant(noise_f_hz=np.array([1e5, 1e6, 1e7, 1e8, 1e9, 1e10])),
                   good, {"white": 1.0, "flicker": 0.0})
    with pytest.raises(model.ModelError):
        model.jitter_by_source(narrow, point, 1e-10)


# ------------------------------------------------------------------------------
# Temperature ramp and cold start
# ------------------------------------------------------------------------------

def ramp_plant(band_ratio=BAND_RATIO):
    """Bands drift 0.9 MHz/C, so the tracker must step through the ramp."""
    return second_order_plant(5e-6, 8e3, 70e-12, kvco=0.5e9, band_ratio=band_ratio,
                              drift_hz_c=0.9e6)


def standin_factory(plant, divn):
    return lambda: StandInController(model.search_band(plant, divn, -40.0))


class BandByN(StandInController):
    """Stand-in that starts on the band given for the N written to it."""

    def __init__(self, bands, lock_after=None):
        super().__init__(bands.get(20, 18), lock_after)
        self.bands = bands

    def write(self, address, data):
        super().write(address, data)
        if address == DIVN:
            self.band = self.bands[data]


def test_ramp_peak_matches_the_band_step_response():
    plant = ramp_plant()
    result = model.temperature_ramp(plant, 20, standin_factory(plant, 20), ramp_s=0.5e-3)
    assert result["slips"] == 0 and result["unlocked_cycles"] == 0
    assert result["band_steps"] >= 10

    # a band step is a frequency step delta: e(t) = delta/wd exp(-zeta wn t) sin(wd t)
    point = model.operating_point(plant, 20, 27, 18)
    natural = math.sqrt(point.g / plant.c_f)
    damping = point.g * plant.r_ohm / (2 * natural)
    damped = natural * math.sqrt(1 - damping ** 2)
    when = math.atan(damped / (damping * natural)) / damped
    shape = math.exp(-damping * natural * when) * math.sin(damped * when) / damped
    bands = result["bands"]
    delta = max(BASE_HZ * abs(BAND_RATIO ** new - BAND_RATIO ** old)
                for old, new in zip(bands, bands[1:])) / (20 * F_REF)
    assert result["phase_s"] == pytest.approx(delta * shape, rel=0.1)


def test_ramp_counts_slips_of_too_large_a_band_step():
    plant = ramp_plant(band_ratio=1.25)
    result = model.temperature_ramp(plant, 20, standin_factory(plant, 20), ramp_s=0.1e-3)
    assert result["band_steps"] >= 1
    assert result["slips"] > 0
    assert result["phase_s"] > 0.5 / F_REF


def test_cold_start_counts_cycles_to_the_lock_flag():
    plant = synthetic_plant()
    factory = lambda: StandInController(18, lock_after=100)
    assert model.cold_start(plant, 20, 27, factory) == pytest.approx(100 / F_REF)
    never = lambda: StandInController(18, lock_after=10 ** 9)
    with pytest.raises(model.ModelError):
        model.cold_start(plant, 20, 27, never, limit=300)


def test_cold_start_with_a_swapped_pump_never_locks():
    plant = synthetic_plant(up=-ICP, down=-ICP)
    with pytest.raises(model.ModelError):
        model.cold_start(plant, 20, 27, standin_factory(plant, 20), limit=600)


# ------------------------------------------------------------------------------
# Searched lock point in the window
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("divn, band, vreg, margin_mv", [
    (20, 18, 1.200114, 64.886),     # 499.886 MHz band, top side
    (16, 20, 1.079918, 53.918),     # 520.082 MHz band, floor side
    (16, 26, 1.014304, -11.696),    # below the floor
    (20, 10, 1.273352, -8.352),     # above the top
])
def test_window_case_known_answers(divn, band, vreg, margin_mv):
    # synthetic ring: vreg = 1.2 V + (N 25 MHz - 350 MHz 1.02^band) / 1 GHz/V
    case = model.window_case(synthetic_plant(), divn, 27, lambda: BandByN({divn: band}))
    assert case["band"] == band and case["divn"] == divn and case["temp_c"] == 27.0
    assert case["vreg_v"] == pytest.approx(vreg, abs=1e-6)
    assert case["margin_mv"] == pytest.approx(margin_mv, abs=1e-3)


CENTRED = {16: 14, 17: 16, 18: 18, 19: 20, 20: 22}


@pytest.mark.parametrize("changed, worst", [
    ({16: 20}, (47.218, 16, -40.0)),   # floor side, 53.918 mV less 67 C x 0.1 mV/C
    ({20: 18}, (55.086, 20, 125.0)),   # top side, 64.886 mV less 98 C x 0.1 mV/C
])
def test_window_margin_picks_the_worst_wherever_it_sits(changed, worst):
    # bands slow by 0.1 MHz/C, so the rail climbs 0.1 mV/C at 1 GHz/V
    plant = synthetic_plant(drift_hz_c=0.1e6)
    margin, cases = model.window_margin(plant, lambda: BandByN({**CENTRED, **changed}))
    assert len(cases) == 10
    assert {(case["divn"], case["temp_c"]) for case in cases} == {
        (divn, temp) for divn in range(16, 21) for temp in (-40.0, 125.0)}
    assert margin == pytest.approx(worst[0], abs=1e-3)
    lowest = min(cases, key=lambda case: case["margin_mv"])
    assert (lowest["divn"], lowest["temp_c"]) == worst[1:]
    others = [case["margin_mv"] for case in cases if case is not lowest]
    assert min(others) > margin + 5


def test_window_case_of_the_control_logic_s_search():
    plant = synthetic_plant(drift_hz_c=0.5e6)
    case = model.window_case(plant, 18, 125.0, Controller)
    assert abs(case["band"] - model.search_band(plant, 18, 125.0)) <= 1
    assert case["vreg_v"] == pytest.approx(model.lock_rail(plant, 18, 125.0, case["band"]))
    floor, top = plant.window_v[0], plant.window_v[2]
    assert case["margin_mv"] == pytest.approx(
        1e3 * min(case["vreg_v"] - floor, top - case["vreg_v"]))


def test_window_case_refuses_a_band_that_cannot_hold_n(tmp_path):
    # band 31 needs 0.707 V at N = 16 with 0.5 GHz/V, below the ring's table
    with pytest.raises(model.ModelError, match="cannot hold"):
        model.window_case(synthetic_plant(kvco=0.5e9), 16, 27,
                          lambda: BandByN({16: 31}, lock_after=100))

    # band 26 needs 1.014 V at N = 16, below the regulator's floor
    with pytest.raises(model.ModelError, match="cannot hold"):
        model.window_case(synthetic_plant(rail_min_v=1.05), 16, 27,
                          lambda: BandByN({16: 26}, lock_after=100))


def test_window_case_refuses_a_missing_or_bad_window(tmp_path):
    plant = synthetic_plant()
    factory = lambda: BandByN(CENTRED)
    with pytest.raises(model.ModelError):
        model.window_case(object(), 18, 27, factory)
    with pytest.raises(model.ModelError, match="not below"):
        model.window_case(synthetic_plant(window_v=np.array([1.265, 1.14, 1.026])), 18, 27,
                          factory)
    plant.window_v = np.array([1.026, math.nan, 1.265])
    with pytest.raises(PlantError):
        model.window_case(plant, 18, 27, factory)

    path = tmp_path / "plant.json"
    synthetic_plant().to_json(path)
    data = json.loads(path.read_text())
    del data["window_v"]
    path.write_text(json.dumps(data))
    with pytest.raises(PlantError, match="window_v"):
        Plant.from_json(path)


# ------------------------------------------------------------------------------
# Figures: choice of cases and of the worst
# ------------------------------------------------------------------------------

def test_tracker_cases_span_the_window():
    plant = synthetic_plant()
    cases = model.tracker_cases(plant, 18, 27)
    floor, top = plant.window_v[0], plant.window_v[2]
    assert floor <= cases["floor"].vreg < floor + 0.02 * 500e6 / KVCO
    assert top - 0.02 * 500e6 / KVCO < cases["top"].vreg <= top
    assert abs(cases["search"].vreg - plant.window_v[1]) < 0.01 * 500e6 / KVCO
    assert cases["floor"].band > cases["search"].band > cases["top"].band


def test_tracker_cases_hold_the_end_bands_beyond_the_window():
    # every band too fast: band 0 is held below the window's floor
    plant = synthetic_plant(kvco=0.5e9, drift_hz_c=-1.68e6)
    cases = model.tracker_cases(plant, 16, 125)
    assert cases["floor"].band == cases["top"].band == 0
    assert plant.rail_min_v < cases["floor"].vreg < plant.window_v[0]
    with pytest.raises(model.ModelError):
        model.tracker_cases(synthetic_plant(kvco=0.5e9, drift_hz_c=-1.68e6, rail_min_v=1.0),
                            16, 125)


@pytest.mark.parametrize("order", [1, -1])
def test_figures_pick_the_worst_in_either_order(monkeypatch, order):
    plant = noisy(synthetic_plant(), {"rail": 1e-16, "pump": 1e-22},
                  {"white": 1.0, "flicker": 0.0, "temp_c": 125.0})
    values = iter(np.arange(1, 31)[::order])

    def fake_case(plant, point, label=""):
        value = float(next(values))
        return {"bw_mhz": 1.5 + value / 100, "peaking_db": 1 + value / 100, "divn": point.divn,
                "temp_c": point.temp_c, "case": label,
                "linear_bw_mhz": (1.5 + value / 100) / (1 + value / 1000)}

    def fake_jitter(plant, point, on_time_s):
        total = 10.0 + order * (point.divn - 18)
        return {"ring": total * 0.6e-12, "rail": total * 0.8e-12, "total": total * 1e-12}

    def fake_ramp(plant, divn, factory, ramp_s):
        return {"phase_s": (5 + order * (divn - 18)) * 1e-9, "slips": int(divn == 18 + 2 * order),
                "band_steps": divn - 15}

    monkeypatch.setattr(model, "loop_case", fake_case)
    monkeypatch.setattr(model, "jitter_by_source", fake_jitter)
    monkeypatch.setattr(model, "pump_on_time", lambda plant, point: 1e-10)
    monkeypatch.setattr(model, "temperature_ramp", fake_ramp)
    monkeypatch.setattr(model, "cold_start",
                        lambda plant, divn, temp, factory: (3 + order * (divn - 18)) * 1e-6)
    monkeypatch.setattr(model, "window_case", lambda plant, divn, temp, factory: {
        "divn": divn, "temp_c": temp, "margin_mv": 50.0 + order * (divn - 18 + 5 * (temp > 0))})
    result = model.figures(plant, None)
    assert len(result["cases"]) == 30
    assert len(result["window_cases"]) == 10
    assert result["window_margin_mv"] == pytest.approx(48.0 if order == 1 else 43.0)
    assert result["bw_min_mhz"] == pytest.approx(1.51)
    assert result["bw_max_mhz"] == pytest.approx(1.8)
    assert result["peaking_db"] == pytest.approx(1.3)
    assert result["bw_n_spread_pct"] == pytest.approx(100 * 0.12 / 1.51)
    assert result["bw_linear_dev_pct"] == pytest.approx(3.0)
    assert result["jitter_ps"] == pytest.approx(12.0)
    assert result["jitter_divn"] == 18 + 2 * order
    assert result["jitter_ring_ps"] == pytest.approx(7.2)
    assert result["jitter_rail_ps"] == pytest.approx(9.6)
    assert result["ramp_phase_ns"] == pytest.approx(7.0)
    assert result["ramp_slips"] == 1
    assert result["ramp_band_steps"] == 6
    assert result["cold_start_us"] == pytest.approx(5.0)


def test_figures_need_the_corner_temperature():
    with pytest.raises(model.ModelError):
        model.figures(synthetic_plant(), None)
    with pytest.raises(model.ModelError):
        model.figures(synthetic_plant(), None, temp_c=math.nan)


# ------------------------------------------------------------------------------
# With the control logic's Python copy
# ------------------------------------------------------------------------------

def test_logic_cold_start_locks_on_the_searched_band():
    plant = synthetic_plant()
    seconds = model.cold_start(plant, 18, 27, Controller)
    assert 6e-6 < seconds < 12e-6

    controller = Controller()
    controller.write(DIVN, 18)
    loop = model.Loop(plant, 20, 27, 31, plant.window_v[1], vreg=0.0)
    controls = model._reset_controls(plant)
    for _ in range(int(seconds * F_REF) + 200):
        period = loop.cycle(controls)
        controls = controller.cycle(period.pclk_count, period.win_hi, period.win_lo)
    assert controls.locked and controls.swallow == 2
    assert abs(controls.band - model.search_band(plant, 18, 27)) <= 1
    assert loop.divn == 18 and period.pclk_count == 4
    assert abs(period.phase_error_s) < 1e-9


def test_logic_ramp_matches_the_stand_in_tracker():
    plant = ramp_plant()
    logic = model.temperature_ramp(plant, 20, Controller, ramp_s=0.5e-3)
    standin = model.temperature_ramp(plant, 20, standin_factory(plant, 20), ramp_s=0.5e-3)
    assert logic["slips"] == 0 and logic["unlocked_cycles"] == 0
    assert logic["band_steps"] >= 10
    assert logic["phase_s"] == pytest.approx(standin["phase_s"], rel=0.1)



def test_bandwidth_at_a_given_rail_away_from_the_lock_point():
    # the ring's gain doubles above 1.2 V, and so does the bandwidth's G
    base = synthetic_plant(icp=5e-6)
    ring = base.ring_hz + KVCO * np.clip(base.rails - 1.2, 0, None)[None, None, :]
    plant = Plant(**{**base.__dict__, "ring_hz": ring})
    low = model.operating_point(plant, 20, 27, 18, vreg=1.1)
    high = model.operating_point(plant, 20, 27, 18, vreg=1.35)
    assert high.kvco_hz_v == pytest.approx(2 * low.kvco_hz_v)
    assert high.f_ref == pytest.approx((band_hz(18) + 0.3e9) / 20)
    slow, fast = model.loop_case(plant, low), model.loop_case(plant, high)
    assert slow["bw_mhz"] == pytest.approx(slow["linear_bw_mhz"], rel=0.04)
    assert fast["bw_mhz"] == pytest.approx(fast["linear_bw_mhz"], rel=0.05)
    assert fast["bw_mhz"] > 1.8 * slow["bw_mhz"]


@pytest.mark.parametrize("offset", [-0.02, 0.02])
def test_first_divider_edge_meets_the_second_reference_edge(offset):
    plant = synthetic_plant()
    loop = model.Loop(plant, 20, 27, 18, lock_vctrl(20, 18) + offset)
    first = loop.cycle(model.Controls(band=18, en_cp=False))
    second = loop.cycle(model.Controls(band=18, en_cp=False))
    assert first.phase_errors_s.size == 0 and first.slips == 0
    assert abs(second.phase_error_s) < 1e-15


def test_ring_white_noise_gives_its_period_jitter():
    # sigma^2 = white / (2 f^3) a ring cycle, 1 ps at 500 MHz for white = 250
    plant = noisy(synthetic_plant(), {"rail": 0.0, "pump": 0.0}, {"white": 250.0, "flicker": 0.0})
    vctrl = lock_vctrl(20, 18)

    def intervals(seed):
        loop = model.Loop(plant, 20, 27, 18, vctrl, seed=seed)
        edges = []
        for index in range(2000):
            period = loop.cycle(model.Controls(band=18, en_cp=False))
            edges.extend(period.pclk_edges_s + index / F_REF)
        return np.diff(edges)

    gaps = intervals(1)
    assert gaps.mean() == pytest.approx(5 / 500e6, rel=1e-4)
    assert gaps.std() == pytest.approx(math.sqrt(5) * 1e-12, rel=0.05)
    assert np.array_equal(gaps, intervals(1))
    assert not np.array_equal(gaps, intervals(2))
    quiet = model.Loop(plant, 20, 27, 18, vctrl, noise=False)
    assert quiet.cycle(model.Controls(band=18, en_cp=False)).pclk_count == 4

    # taken at 250 MHz, the same white term is four times larger at 500 MHz
    lower = noisy(synthetic_plant(), {"rail": 0.0, "pump": 0.0},
                  {"white": 62.5, "flicker": 0.0, "f_hz": 250e6})
    loop = model.Loop(lower, 20, 27, 18, vctrl, seed=1)
    edges = []
    for index in range(2000):
        period = loop.cycle(model.Controls(band=18, en_cp=False))
        edges.extend(period.pclk_edges_s + index / F_REF)
    assert np.diff(edges).std() == pytest.approx(gaps.std(), rel=1e-9)


@pytest.mark.parametrize("low, high", [(1.0, 1.1), (1.1, 1.0)])
def test_n_spread_is_taken_over_the_smaller_in_either_order(low, high):
    cases = [{"temp_c": temp, "case": "floor", "divn": divn, "bw_mhz": bw}
             for temp in (-40.0, 125.0) for divn, bw in ((16, low), (18, 5.0), (20, high))]
    cases[0]["bw_mhz"] = 1.0
    cases[2]["bw_mhz"] = 1.02
    assert model.n_spread(cases) == pytest.approx(10.0)
    with pytest.raises(model.ModelError):
        model.n_spread([case for case in cases if case["divn"] != 20])


def test_figures_of_a_whole_synthetic_corner(monkeypatch):
    monkeypatch.setattr(model, "BANDWIDTH_DIVN", (16, 20))
    monkeypatch.setattr(model, "RAMP_S", 0.2e-3)
    plant = noisy(ramp_plant(), {"rail": 1e-16, "pump": 1e-22},
                  {"white": 100.0, "flicker": 1e8, "temp_c": 125.0})
    result = model.figures(plant)
    cases = result.pop("cases")
    window_cases = result.pop("window_cases")
    assert len(cases) == 12
    assert len(window_cases) == 10
    assert result["window_margin_mv"] == min(case["margin_mv"] for case in window_cases)
    assert 20 < result["window_margin_mv"] < 125
    assert all(math.isfinite(value) for value in result.values())
    assert result["bw_min_mhz"] == min(case["bw_mhz"] for case in cases)
    assert 0.3 < result["bw_min_mhz"] <= result["bw_max_mhz"] < 1.0
    assert result["bw_linear_dev_pct"] < 4
    assert result["jitter_ps"] ** 2 == pytest.approx(sum(
        value ** 2 for name, value in result.items()
        if name.startswith("jitter_") and name.endswith("_ps") and name != "jitter_ps"))
    assert result["ramp_slips"] == 0 and 1 < result["ramp_phase_ns"] < 20
    assert result["ramp_band_steps"] >= 10
    assert 5 < result["cold_start_us"] < 15
