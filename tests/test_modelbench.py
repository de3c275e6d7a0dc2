# ==============================================================================
# test_modelbench.py - model bench figures and failures
# ==============================================================================

import math
import sys
import types
from pathlib import Path

import numpy as np
import pytest

import tutrin
from tutrin import characterise, modelbench
from tutrin.plant import Plant, netlist_hash

EXAMPLE = Path(__file__).parent / "cases" / "plant_example.json"


def example():
    plant = Plant.from_json(EXAMPLE)
    plant.noise = {name: np.full(plant.noise_f_hz.size, value) for name, value in
                   (("rail", 4e-16), ("resistor", 2.5e-17), ("pump", 1e-22), ("bias", 1e-26))}
    plant.ring_pn = {"white": 9.0, "flicker": 2.0e6, "band": 31, "f_hz": 4e8, "temp_c": 27.0}
    return plant


def test_plant_figures_known_answers():
    plant = example()
    values = modelbench.plant_figures(plant)
    assert values["pfd_reset_ps"] == pytest.approx(plant.pfd_reset_s * 1e12)
    assert values["filter_c_pf"] == pytest.approx(plant.c_f * 1e12)
    assert values["rail_noise_nv_1e6"] == pytest.approx(20.0)
    assert values["pump_noise_on_pa_1e6"] == pytest.approx(10.0)
    assert values["ring_pn_dbc_1mhz"] == pytest.approx(10 * math.log10((9e-12 + 2e-12) / 2))
    assert values["ring_pn_flicker_corner_khz"] == pytest.approx(2e6 / 9.0 / 1e3)
    hot = modelbench.temp_name(125.0)
    assert values[f"ring_b31_high_mhz_{hot}"] == pytest.approx(plant.ring_hz[-1, 31, -1] / 1e6)
    assert values[f"ring_b0_low_mhz_{modelbench.temp_name(-40.0)}"] == \
        pytest.approx(plant.ring_hz[0, 0, 0] / 1e6)


def test_temp_names():
    assert modelbench.temp_name(-40.0) == "m40"
    assert modelbench.temp_name(125.0) == "125"


def bench_environment(monkeypatch, tmp_path):
    for name, value in (("SIGNOFF_HEADER", "h"), ("SIGNOFF_NETLIST", "n"),
                        ("SIGNOFF_DIR", str(tmp_path)), ("SIGNOFF_CORNER", "tt"),
                        ("SIGNOFF_VDD", "1.8"), ("SIGNOFF_TEMP", "27")):
        monkeypatch.setenv(name, value)
    monkeypatch.delenv("TUTRIN_PLANT_DIR", raising=False)


def fake_model(monkeypatch, figures):
    fake = types.SimpleNamespace(figures=figures)
    monkeypatch.setitem(sys.modules, "tutrin.model", fake)
    monkeypatch.setattr(tutrin, "model", fake, raising=False)


def test_bench_without_signoff_environment_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    assert modelbench.main() != 0


def test_bench_fails_when_a_simulation_fails(monkeypatch, tmp_path):
    bench_environment(monkeypatch, tmp_path)

    def broken(*args, **kwargs):
        raise characterise.CharacteriseError("ngspice failed")

    monkeypatch.setattr(characterise, "characterise", broken)
    assert modelbench.main() == 1


@pytest.mark.parametrize("result", [{"bw_min_mhz": 1.0}, RuntimeError("model crashed")])
def test_bench_fails_when_the_model_fails(monkeypatch, tmp_path, capsys, result):
    bench_environment(monkeypatch, tmp_path)
    monkeypatch.setattr(characterise, "characterise", lambda *args, **kwargs: example())

    def figures(plant, factory):
        if isinstance(result, Exception):
            raise result
        return dict(result)

    fake_model(monkeypatch, figures)
    assert modelbench.main() == 1
    printed = capsys.readouterr().out
    assert "pfd_reset_ps = " in printed
    assert (tmp_path / "plant.json").is_file()


def test_bench_prints_model_figures_and_cases(monkeypatch, tmp_path, capsys):
    bench_environment(monkeypatch, tmp_path)
    monkeypatch.setattr(characterise, "characterise", lambda *args, **kwargs: example())
    figures = {name: 1.5 for name in modelbench.REQUIRED}
    figures["cases"] = [{"divn": 16, "temp_c": -40.0, "band": 12, "vreg_v": 1.1, "g": 210.0}]
    figures["window_cases"] = [{"case": "window", "divn": 20, "temp_c": 125.0, "band": 30,
                                "vreg_v": 1.25, "margin_mv": 15.0}]
    fake_model(monkeypatch, lambda plant, factory: figures)
    assert modelbench.main() == 0
    printed = capsys.readouterr().out
    assert "info: divn=16 temp_c=-40.0 band=12 vreg_v=1.1 g=210.0" in printed
    assert "info: case=window divn=20 temp_c=125.0 band=30 vreg_v=1.25 margin_mv=15.0" \
        in printed
    assert "jitter_ps = 1.5" in printed
    assert "window_margin_mv = 1.5" in printed


def test_bench_needs_the_window_margin(monkeypatch, tmp_path):
    bench_environment(monkeypatch, tmp_path)
    monkeypatch.setattr(characterise, "characterise", lambda *args, **kwargs: example())
    figures = {name: 1.5 for name in modelbench.REQUIRED if name != "window_margin_mv"}
    fake_model(monkeypatch, lambda plant, factory: figures)
    assert modelbench.main() == 1


def test_bench_writes_the_netlist_hash_into_both_plants(monkeypatch, tmp_path):
    bench_environment(monkeypatch, tmp_path)
    copies = tmp_path / "cases"
    copies.mkdir()
    monkeypatch.setenv("TUTRIN_PLANT_DIR", str(copies))
    monkeypatch.setattr(characterise, "characterise", lambda *args, **kwargs: example())
    fake_model(monkeypatch, lambda plant, factory: {name: 1.5 for name in modelbench.REQUIRED})
    assert modelbench.main() == 0
    tree = netlist_hash(modelbench.ROOT)
    for path in (tmp_path / "plant.json", copies / "plant_tt.json"):
        assert Plant.from_json(path).netlist_sha256 == tree


def test_bench_without_netlists_fails_before_it_simulates(monkeypatch, tmp_path):
    bench_environment(monkeypatch, tmp_path)
    monkeypatch.setattr(modelbench, "ROOT", tmp_path)

    def simulate(*args, **kwargs):
        raise AssertionError("the characterisation must not start")

    monkeypatch.setattr(characterise, "characterise", simulate)
    assert modelbench.main() == 1
