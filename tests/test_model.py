# ==============================================================================
# test_model.py - known answers of the edge model on synthetic plants
# ==============================================================================

import math

import numpy as np
import pytest

from tutrin import model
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
                    **changes):
    """Ring linear in VREG with the same gain in every band, flat pump currents."""
    temps = np.array([-40.0, 125.0])
    bands = np.arange(32.0)
    rails = np.round(np.arange(0.90, 1.5001, 0.05), 3)
    ring = band_hz(bands)[None, :, None] + kvco * (rails[None, None, :] - 1.2) \
        + 0 * temps[:, None, None]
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
