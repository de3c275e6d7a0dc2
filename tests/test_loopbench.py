# ==============================================================================
# test_loopbench.py - band choice, preset and deck text of the loop bench
# ==============================================================================

import numpy as np
import pytest

from tutrin import loopbench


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


def test_solve_vctrl_on_a_known_line():
    volts = [1.15, 1.25]
    freqs = [480e6, 530e6]
    preset, kvco = loopbench.solve_vctrl(volts, freqs, 500e6)
    assert kvco == pytest.approx(0.5e9)
    assert preset == pytest.approx(1.19)
    preset, _ = loopbench.solve_vctrl(volts[::-1], freqs[::-1], 500e6)
    assert preset == pytest.approx(1.19)


def test_solve_vctrl_uses_the_bracketing_pair():
    volts = [1.1, 1.2, 1.3]
    freqs = [400e6, 450e6, 550e6]
    assert loopbench.solve_vctrl(volts, freqs, 500e6) == pytest.approx((1.25, 1e9))
    assert loopbench.solve_vctrl(volts, freqs, 425e6) == pytest.approx((1.15, 0.5e9))
    assert loopbench.solve_vctrl(volts[::-1], freqs[::-1], 500e6) == pytest.approx((1.25, 1e9))
    assert loopbench.solve_vctrl(volts, freqs, 600e6) == pytest.approx((1.35, 1e9))


def test_solve_vctrl_refuses_a_falling_curve():
    with pytest.raises(loopbench.BenchError):
        loopbench.solve_vctrl([1.15, 1.25], [530e6, 480e6], 500e6)


def test_pwl_steps_hold_each_value_from_its_time():
    text = loopbench.pwl_steps([0, 5e-9, 20e-9], [1.8, 0.0, 1.8], edge=1e-10)
    assert text == "pwl(0 1.8 5e-09 1.8 5.1e-09 0 2e-08 0 2.01e-08 1.8)"


def test_deck_sets_swallow_pins_and_presets(monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", "/h.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "/n.spice")
    text = loopbench.deck("tt", 1.8, 19, 1e-6, [(0.0, 5)], [(0.0, 1.2)], forced=False,
                          ref_first=200e-9, en_cp=202e-9)
    assert "Vs0 s0_src 0 1.8" in text and "Vs1 s1_src 0 1.8" in text
    assert "Vs2 s2_src 0 0" in text
    assert "Vb0 b0_src 0 pwl(0 1.8)" in text and "Vb1 b1_src 0 pwl(0 0)" in text
    assert ".ic v(vctrl)=1.200000 v(xdut.xlpf.rc)=1.200000" in text
    assert "Vforce" not in text
    forced = loopbench.deck("tt", 1.8, 20, 1e-6, [(0.0, 5)], [(0.0, 1.2)], forced=True)
    assert "Vforce vctrl 0" in forced and ".ic v(vctrl)" not in forced
    assert ".ic v(vreg)=1.200000" in forced
