# ==============================================================================
# test_regulator_loop.py - figures and open-loop cell of the regulator runs
# ==============================================================================

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench"))
import regulator_loop  # noqa: E402

CELL = """.subckt tutrin_regulator vdd vss en vctrl ibias vreg
XMN1  fr    vreg  tail vss sky130_fd_pr__nfet_01v8 w=10 l=1 m=24
XMN2  fl    vctrl tail vss sky130_fd_pr__nfet_01v8 w=10 l=1 m=24
XMPP  vreg  pgate vdd  vdd sky130_fd_pr__pfet_01v8 w=10 l=0.35 m=200
.ends tutrin_regulator
"""


def test_figures_read_every_name():
    text = "margin_deg = 61.5\ncross_mhz = 4.2e+01\nnoise line\n"
    assert regulator_loop.figures(text, ["margin_deg", "cross_mhz"]) == \
        {"margin_deg": 61.5, "cross_mhz": 42.0}


def test_figures_refuse_a_missing_or_garbled_value():
    with pytest.raises(regulator_loop.RunError):
        regulator_loop.figures("margin_deg = 61.5\n", ["margin_deg", "cross_mhz"])
    with pytest.raises(regulator_loop.RunError):
        regulator_loop.figures("margin_deg = nan-ish\n", ["margin_deg"])


def test_open_loop_cell_moves_only_the_pair_gate():
    text = regulator_loop.open_loop_cell(CELL)
    assert "XMN1  fr    fb  tail" in text
    assert "XMPP  vreg  pgate" in text
    assert ".subckt tutrin_regulator_open vdd vss en vctrl ibias vreg fb" in text
    assert text.rstrip().endswith(".ends tutrin_regulator_open")


def test_open_loop_cell_refuses_a_changed_cell():
    with pytest.raises(regulator_loop.RunError):
        regulator_loop.open_loop_cell(CELL.replace("XMN1  fr    vreg", "XMN1  fr    vctrl"))
    with pytest.raises(regulator_loop.RunError):
        regulator_loop.open_loop_cell(CELL.replace("ibias vreg\n", "ibias vreg extra\n"))


def test_load_is_a_conductance_carrying_its_current():
    lines = regulator_loop.load_lines(1.0, 2.0, 8.0)
    assert lines[0].split()[-1] == "125"
    assert float(lines[1].split()[-1]) == pytest.approx(0.75)
    with pytest.raises(regulator_loop.RunError):
        regulator_loop.load_lines(1.0, -2.0, 8.0)
