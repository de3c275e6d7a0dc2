# ==============================================================================
# test_ringrc.py - ring on both extractions, logs and record
# ==============================================================================

import tomllib
from pathlib import Path

import pytest

from tutrin import ringrc
from tutrin.ringrc import Point, Result, RingRcError

ROOT = Path(__file__).resolve().parent.parent
SUPPLIES = {"tt": 1.8, "ss": 1.71, "ff": 1.89}
FLOOR = Point("floor_hot", "ff", 125, 0, "floor", 240e-9)
BENCH = Point("bench_rail", "ss", 125, 31, 1.4, 100e-9)


def log_text(mhz="345.702", band="0", rail="1.134", end=True, extra=()):
    lines = ["Doing analysis at TEMP = 125.000000 and TNOM = 27.000000",
             "ta                  =  4.270984e-08",
             "rail_v              =  1.126364e+00 from=  4.000000e-08 to=  2.000000e-07",
             f"band = {band}", f"rail_set_v = {rail}"]
    if mhz is not None:
        lines.append(f"f_ring_mhz = {mhz}")
    lines += ["window_drift_pct = 3.44832E-14", "rail_v = 1.12636", *extra]
    if end:
        lines.append("Total analysis time (seconds) = 12.0062")
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------------------
# Rails
# ------------------------------------------------------------------------------

def test_window_rails_follow_the_corner_supply():
    top = Point("top_hot", "ss", 125, 31, "top", 150e-9)
    assert ringrc.rail_volts(top, SUPPLIES) == pytest.approx(0.80 * 1.71)
    assert ringrc.rail_volts(FLOOR, SUPPLIES) == pytest.approx(1.134)
    assert ringrc.rail_volts(BENCH, SUPPLIES) == 1.4


def test_corner_supplies_come_from_the_limits_file():
    supplies = ringrc.corner_supplies(ROOT / "signoff/tutrin_ring.toml")
    assert supplies["ss"] == 1.71 and supplies["ff"] == 1.89


def test_unknown_corner_or_rail_fails():
    with pytest.raises(RingRcError):
        ringrc.rail_volts(Point("x", "sf", 125, 0, "floor", 1e-7), SUPPLIES)
    with pytest.raises(RingRcError):
        ringrc.rail_volts(Point("x", "ss", 125, 0, "middle", 1e-7), SUPPLIES)


# ------------------------------------------------------------------------------
# Run logs
# ------------------------------------------------------------------------------

def test_log_gives_frequency_and_rail():
    mhz, rail = ringrc.parse_log(log_text(), FLOOR, 1.134)
    assert mhz == 345.702
    assert rail == 1.12636


def test_log_without_figure_fails():
    text = log_text(mhz=None, extra=["ERROR: frequency drifts 0.2 % between windows"])
    with pytest.raises(RingRcError, match="drifts"):
        ringrc.parse_log(text, FLOOR, 1.134)
    with pytest.raises(RingRcError, match="f_ring_mhz"):
        ringrc.parse_log(log_text(mhz=None), FLOOR, 1.134)


def test_garbled_log_fails():
    with pytest.raises(RingRcError, match="unreadable"):
        ringrc.parse_log(log_text(mhz="34x.7"), FLOOR, 1.134)
    with pytest.raises(RingRcError, match="not a number"):
        ringrc.parse_log(log_text(mhz="nan"), FLOOR, 1.134)
    with pytest.raises(RingRcError, match="analysis-time"):
        ringrc.parse_log(log_text(end=False), FLOOR, 1.134)
    with pytest.raises(RingRcError):
        ringrc.parse_log("", FLOOR, 1.134)


def test_log_of_another_band_or_rail_fails():
    with pytest.raises(RingRcError, match="band"):
        ringrc.parse_log(log_text(band="31"), FLOOR, 1.134)
    with pytest.raises(RingRcError, match="rail"):
        ringrc.parse_log(log_text(rail="1.4"), FLOOR, 1.134)


def test_run_folder_needs_exactly_one_log(tmp_path):
    with pytest.raises(RingRcError, match="0 ring_band"):
        ringrc.read_run(tmp_path, FLOOR, 1.134)
    run = tmp_path / "spec/ring_band/ff_band_0.0/run.log"
    run.parent.mkdir(parents=True)
    run.write_text(log_text())
    assert ringrc.read_run(tmp_path, FLOOR, 1.134)[0] == 345.702
    second = tmp_path / "spec/ring_band/ff_band_1.0/run.log"
    second.parent.mkdir(parents=True)
    second.write_text(log_text())
    with pytest.raises(RingRcError, match="2 ring_band"):
        ringrc.read_run(tmp_path, FLOOR, 1.134)


# ------------------------------------------------------------------------------
# Ratio and record
# ------------------------------------------------------------------------------

def test_ratio_is_resistive_over_capacitance_only():
    assert ringrc.ratio(654.5, 477.7) == pytest.approx(0.72987, abs=1e-5)
    assert ringrc.ratio(477.7, 654.5) == pytest.approx(1.37010, abs=1e-5)
    assert ringrc.ratio(None, 477.7) is None
    with pytest.raises(RingRcError):
        ringrc.ratio(0.0, 477.7)


def test_record_row_holds_both_frequencies_and_ratio():
    results = {("bench_rail", "c"): Result(mhz=654.5, cpu_s=41.2),
               ("bench_rail", "rc"): Result(mhz=477.7, cpu_s=540.6)}
    lines, passed = ringrc.record_lines(results, SUPPLIES, points=(BENCH,))
    assert passed
    assert lines[0].split() == list(ringrc.COLUMNS)
    assert lines[1].split() == ["bench_rail", "ss", "125", "31", "1.4000", "654.50", "477.70",
                                "0.7299", "41", "541"]


def test_missing_or_failed_point_is_written_as_failed():
    results = {("bench_rail", "c"): Result(mhz=654.5, cpu_s=41.2),
               ("bench_rail", "rc"): Result(cpu_s=12.0, error="ERROR: drifts")}
    lines, passed = ringrc.record_lines(results, SUPPLIES, points=(BENCH, FLOOR))
    assert not passed
    assert lines[1].split()[5:8] == ["654.50", "failed", "failed"]
    assert lines[2].split()[5:8] == ["failed", "failed", "failed"]
    assert "# failed: bench_rail on rc: ERROR: drifts" in lines
    assert "# failed: floor_hot on c: not run" in lines
    assert "# failed: floor_hot on rc: not run" in lines


# ------------------------------------------------------------------------------
# Configurations
# ------------------------------------------------------------------------------

def test_resistive_config_has_no_fault_and_magic_netlist():
    source = (ROOT / "signoff/tutrin_ring.toml").read_text()
    data = tomllib.loads(ringrc.make_config(source, "rc"))
    original = tomllib.loads(source)
    assert "fault" not in data
    assert data["include"] == original["include"]
    assert data["cell"][0]["parasitics"] == "rc"
    assert data["vars"]["extracted"] == ""
    assert [bench["name"] for bench in data["bench"]] == ["ring_alone", "ring_band"]
    assert data["spice"]["options"] == "klu"


def test_capacitance_config_keeps_merged_netlist():
    source = (ROOT / "signoff/tutrin_ring.toml").read_text()
    data = tomllib.loads(ringrc.make_config(source, "c"))
    original = tomllib.loads(source)
    assert "parasitics" not in data["cell"][0]
    assert data["vars"]["extracted"] == original["vars"]["extracted"]
    assert data["library"] == original["library"]
    assert data["spice"]["options"] == "klu"


def test_garbled_or_wrong_source_fails():
    with pytest.raises(RingRcError):
        ringrc.make_config("include = ", "rc")
    with pytest.raises(RingRcError, match="cell"):
        ringrc.make_config('include = "x"\n[vars]\nextracted = ""\n', "rc")
    source = (ROOT / "signoff/tutrin_ring.toml").read_text()
    with pytest.raises(RingRcError, match="extraction"):
        ringrc.make_config(source, "rcc")


def test_command_sets_band_rail_stop_and_temperature():
    words = ringrc.command(FLOOR, "rc", 1.134, Path("build/x"))
    assert words[:4] == ["signoff", "sim", "build/ring_rc.toml", "ring_band"]
    assert words[words.index("--corner") + 1] == "ff"
    settings = [words[index + 1] for index, word in enumerate(words) if word == "--at"]
    assert settings == ["temp=125", "band=0", "rail=1.1340", "stop=2.4e-07"]
