# ==============================================================================
# test_rcloop.py - configuration and header of the resistive-ring runs
# ==============================================================================

import tomllib
from pathlib import Path

import pytest

from tutrin import rcloop
from tutrin.ringrc import RingRcError

ROOT = Path(__file__).resolve().parents[1]


# ------------------------------------------------------------------------------
# Configuration
# ------------------------------------------------------------------------------

def test_config_takes_the_resistive_ring_on_klu():
    source = (ROOT / "signoff/tutrin.toml").read_text()
    data = tomllib.loads(rcloop.make_config(source))
    original = tomllib.loads(source)
    [ring] = [cell for cell in data["cell"] if cell["name"] == "tutrin_ring"]
    assert ring["parasitics"] == "rc" and ring["extracted"] == ""
    assert data["spice"]["options"] == "klu"
    assert "fault" not in data
    assert data["include"] == original["include"]
    [model] = [bench for bench in original["bench"] if bench["name"] == "model"]
    [plant] = [bench for bench in data["bench"] if bench["name"] == "rc_plant"]
    assert plant["cell"] == model["cell"]
    [ring] = [bench for bench in data["bench"] if bench["name"] == "ring"]
    assert ring["minutes"] == rcloop.RING_MINUTES
    assert [bench["name"] for bench in data["bench"]][:-1] == \
        [bench["name"] for bench in original["bench"]]


def test_config_keeps_other_solver_options():
    source = (ROOT / "signoff/tutrin.toml").read_text() + '\n[spice]\noptions = "reltol=1e-4"\n'
    data = tomllib.loads(rcloop.make_config(source))
    assert data["spice"]["options"] == "reltol=1e-4 klu"


def test_garbled_or_wrong_source_fails():
    with pytest.raises(RingRcError):
        rcloop.make_config("include = ")
    with pytest.raises(RingRcError, match="tutrin_ring"):
        rcloop.make_config('include = "x"\n[[bench]]\nname = "model"\ncommand = "x"\n')
    with pytest.raises(RingRcError, match="model"):
        rcloop.make_config('include = "x"\n[[cell]]\nname = "tutrin_ring"\n')


# ------------------------------------------------------------------------------
# Header
# ------------------------------------------------------------------------------

def test_header_loses_klu_and_keeps_the_rest():
    text = ".include models.spice\n.option seed=1 klu\n.temp 125\n"
    header, found = rcloop.header_without_klu(text)
    assert found
    assert header == ".include models.spice\n.option seed=1\n.temp 125\n"


def test_header_with_klu_alone_keeps_no_empty_option():
    header, found = rcloop.header_without_klu(".OPTIONS KLU\n.temp 27\n")
    assert found and ".option" not in header.lower() and ".temp 27" in header


def test_header_without_klu_is_reported():
    header, found = rcloop.header_without_klu(".option seed=1\n")
    assert not found and header == ".option seed=1\n"


def test_bench_without_its_environment_fails(monkeypatch):
    for name in rcloop.ENVIRONMENT:
        monkeypatch.delenv(name, raising=False)
    assert rcloop.main(["plant"]) == 2


# ------------------------------------------------------------------------------
# Divider delay of the capacitance-only plant
# ------------------------------------------------------------------------------

def test_delay_comes_from_the_corner_plant(tmp_path):
    from test_model import synthetic_plant

    synthetic_plant(div_delay_s=321e-12).to_json(tmp_path / "plant_ss.json", generator="test")
    synthetic_plant(div_delay_s=654e-12).to_json(tmp_path / "plant_ff.json", generator="test")
    delay, source = rcloop.capacitance_only_delay("ss", tmp_path)
    assert delay == pytest.approx(321e-12) and "plant_ss.json" in source
    assert rcloop.capacitance_only_delay("ff", tmp_path)[0] == pytest.approx(654e-12)


def test_missing_or_garbled_plant_fails(tmp_path):
    with pytest.raises(RingRcError):
        rcloop.capacitance_only_delay("ss", tmp_path)
    (tmp_path / "plant_ss.json").write_text("{ not json")
    with pytest.raises(RingRcError):
        rcloop.capacitance_only_delay("ss", tmp_path)
