# ==============================================================================
# test_lvshift_duty.py - known answers for the shifter duty measurement
# ==============================================================================

import re
import shutil
import subprocess
from pathlib import Path

import pytest

DECK = Path(__file__).resolve().parent.parent / "bench" / "lvshift_duty.sp"
NODES = ["div_clk", "div_clkb", "buf_inp", "buf_inn"]


def measurement_block():
    text = DECK.read_text()
    start = text.index(".csparam")
    return text[start:]


def run_measurement(tmp_path, sources):
    """Run the bench's own measurement on ideal pulses of known duty."""
    if shutil.which("ngspice") is None:
        raise RuntimeError("ngspice is not installed")
    lines = ["known-duty pulses for the shifter duty measurement",
             ".param vdd=1.8 per=2.5n edge=100p vring=1.0"]
    lines += sources
    lines.append(measurement_block())
    deck = tmp_path / "duty.sp"
    deck.write_text("\n".join(lines))
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path,
                            capture_output=True, text=True, timeout=300)
    log = result.stdout + result.stderr
    if re.search(r"^Error", log, re.M):
        raise RuntimeError(log)
    figures = dict(re.findall(r"^(duty_m\w+_pct) = (\S+)", log, re.M))
    return float(figures["duty_min_pct"]), float(figures["duty_max_pct"])


def pulse(node, duty, delay="0.3n"):
    return (f"V{node} {node} 0 pulse(0 {{vdd}} {delay} 20p 20p "
            f"{{{duty}*per-20p}} {{per}})\nR{node} {node} 0 1meg")


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------

def test_lowest_and_highest_duty_are_found(tmp_path):
    low, high = run_measurement(tmp_path, [pulse("div_clk", 0.35), pulse("div_clkb", 0.45),
                                           pulse("buf_inp", 0.52), pulse("buf_inn", 0.55)])
    assert low == pytest.approx(35.0, abs=0.3)
    assert high == pytest.approx(55.0, abs=0.3)


def test_worst_is_found_in_either_order(tmp_path):
    low, high = run_measurement(tmp_path, [pulse("div_clk", 0.55), pulse("div_clkb", 0.52),
                                           pulse("buf_inp", 0.45), pulse("buf_inn", 0.35)])
    assert low == pytest.approx(35.0, abs=0.3)
    assert high == pytest.approx(55.0, abs=0.3)


def test_delayed_edges_do_not_move_the_duty(tmp_path):
    sources = [pulse(node, 0.4, delay="0.9n") for node in NODES]
    low, high = run_measurement(tmp_path, sources)
    assert low == pytest.approx(40.0, abs=0.3)
    assert high == pytest.approx(40.0, abs=0.3)


# ------------------------------------------------------------------------------
# Missing and garbled inputs
# ------------------------------------------------------------------------------

def test_stuck_output_fails(tmp_path):
    sources = [pulse(node, 0.5) for node in NODES[:3]]
    sources.append("Vbuf_inn buf_inn 0 {vdd}")
    with pytest.raises(RuntimeError):
        run_measurement(tmp_path, sources)


def test_missing_output_fails(tmp_path):
    with pytest.raises(RuntimeError):
        run_measurement(tmp_path, [pulse(node, 0.5) for node in NODES[:3]])
