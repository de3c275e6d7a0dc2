# ==============================================================================
# test_fingers.py - merging the fingers of an extracted netlist
# ==============================================================================

import pytest

from tutrin import fingers
from tutrin.fingers import FingerError

PFET = "sky130_fd_pr__pfet_01v8"
NFET = "sky130_fd_pr__nfet_01v8_lvt"


def netlist(*body):
    return "\n".join([".subckt cell a b c vdd vss", *body, ".ends cell"]) + "\n"


def devices(text):
    return [line.split() for line in text.splitlines() if line.startswith("X")]


def values(words):
    return {key: float(value) for key, _, value in (w.partition("=") for w in words[6:])}


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------

def test_two_fingers_with_swapped_ends_become_one_device():
    text = netlist(
        f"X1 a b vdd vdd {PFET} ad=0.5 pd=3 as=0.7 ps=4 w=6 l=0.15",
        f"X2 vdd b a vdd {PFET} ad=0.2 pd=1 as=0.3 ps=2 w=6 l=0.15")
    [device] = devices(fingers.merge(text))
    assert device[1:6] == ["a", "b", "vdd", "vdd", PFET]
    got = values(device)
    assert got["w"] == pytest.approx(12)
    assert got["nf"] == 2
    assert got["l"] == pytest.approx(0.15)
    # the second finger's source is on a, so its as joins ad
    assert got["ad"] == pytest.approx(0.8)
    assert got["as"] == pytest.approx(0.9)
    assert got["pd"] == pytest.approx(5)
    assert got["ps"] == pytest.approx(5)


def test_fingers_on_other_nets_or_sizes_stay_apart():
    text = netlist(
        f"X1 a b vss vss {NFET} ad=1 pd=1 as=1 ps=1 w=3 l=0.25",
        f"X2 a c vss vss {NFET} ad=1 pd=1 as=1 ps=1 w=3 l=0.25",
        f"X3 a b vss vss {NFET} ad=1 pd=1 as=1 ps=1 w=3 l=0.15",
        f"X4 a b vss vss {NFET} ad=1 pd=1 as=1 ps=1 w=2 l=0.25",
        f"X5 a b c vss {NFET} ad=1 pd=1 as=1 ps=1 w=3 l=0.25",
        f"X6 a b vss vdd {NFET} ad=1 pd=1 as=1 ps=1 w=3 l=0.25")
    merged = devices(fingers.merge(text))
    assert len(merged) == 6
    assert all(values(device)["nf"] == 1 for device in merged)


def test_three_fingers_and_passives():
    text = netlist(
        f"X1 a b vss vss {NFET} ad=1 pd=2 as=3 ps=4 w=6 l=0.25",
        "X2 a c sky130_fd_pr__cap_mim_m3_1 l=3.95 w=3.95",
        f"X3 vss b a vss {NFET} ad=3 pd=4 as=1 ps=2 w=6 l=0.25",
        "Cw0 a b 1.5e-17",
        f"X4 a b vss vss {NFET} ad=1 pd=2 as=3 ps=4 w=6 l=0.25")
    out = fingers.merge(text)
    assert "X2 a c sky130_fd_pr__cap_mim_m3_1 l=3.95 w=3.95" in out
    assert "Cw0 a b 1.5e-17" in out
    [mos] = [d for d in devices(out) if d[5] == NFET]
    got = values(mos)
    assert got["nf"] == 3 and got["w"] == pytest.approx(18)
    assert got["ad"] == pytest.approx(3) and got["as"] == pytest.approx(9)


def test_poly_resistor_passes_unchanged():
    line = "X40 vreg bleed vss sky130_fd_pr__res_high_po_1p41 l=4.6"
    out = fingers.merge(netlist(line, f"X1 a b vss vss {NFET} ad=1 pd=2 as=3 ps=4 w=6 l=0.25"))
    assert line in out
    assert len(devices(out)) == 2


def test_shorted_dummy_is_kept_as_written():
    line = f"X1 vss b vss vss {NFET} ad=1 pd=1 as=1 ps=1 w=3 l=0.25"
    assert line in fingers.merge(netlist(line))


# ------------------------------------------------------------------------------
# Bad input
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("body", [
    f"X1 a b vss vss {NFET} ad=1 pd=1 as=1 w=3 l=0.25",
    f"X1 a b vss vss {NFET} ad=1 pd=1 as=1 ps=x w=3 l=0.25",
    f"X1 a b vss vss {NFET} ad=1 pd=1 as=1 ps=1 w=3 l",
    "X1 a b vss vss sky130_fd_pr__nfet_g5v0d10v5 ad=1 pd=1 as=1 ps=1 w=3 l=0.5",
    "R1 a b 1k",
    "X40 vreg bleed vss sky130_fd_pr__res_generic_po l=4.6",
])
def test_garbled_lines_fail(body):
    with pytest.raises(FingerError):
        fingers.merge(netlist(body))


def test_missing_subcircuit_fails():
    with pytest.raises(FingerError):
        fingers.merge("")


def test_command_writes_the_merged_netlist(tmp_path):
    source = tmp_path / "in.spice"
    source.write_text(netlist(
        f"X1 a b vdd vdd {PFET} ad=0.5 pd=3 as=0.7 ps=4 w=6 l=0.15",
        f"X2 vdd b a vdd {PFET} ad=0.2 pd=1 as=0.3 ps=2 w=6 l=0.15"))
    target = tmp_path / "out.spice"
    assert fingers.main(["fingers", str(source), str(target)]) == 0
    assert "nf=2" in target.read_text()
    assert fingers.main(["fingers", str(tmp_path / "missing.spice"), str(target)]) != 0
