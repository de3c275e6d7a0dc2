#!/usr/bin/env python3
# ==============================================================================
# regulator_loop.py - regulator phase margin and rail noise
# ==============================================================================
"""Usage: regulator_loop.py stability|noise [--out DIR]

stability: loop gain of tutrin_regulator, broken at the vreg gate of its
input pair, with the ring's measured load at a 1.0 and a 1.4 V rail, at tt,
ss and ff and at -40 and 125 C, 1.71 V in.
noise: .noise of the closed regulator at ss, 125 C, 1.71 V, with vctrl at the
window's floor (0.60 of vdd) and the ring's load there.

Prints `name = number` lines and exits non-zero when a run fails.
"""

import argparse
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import run_deck  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
FIGURE = re.compile(r"^([A-Za-z_]\w*) = (\S+)\s*$", re.M)
SUPPLY = 1.71
FLOOR = 0.60 * SUPPLY


class RunError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Runs and their figures
# ------------------------------------------------------------------------------

def figures(text, names):
    """Values printed as `name = number`, for every name asked for."""
    found = {}
    for name, value in FIGURE.findall(text):
        try:
            found[name] = float(value)
        except ValueError:
            raise RunError(f"{name} printed as '{value}'") from None
    missing = [name for name in names if name not in found]
    if missing:
        raise RunError(f"no figure for {', '.join(missing)}")
    return {name: found[name] for name in names}


def simulate(folder, text, names):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.sp").write_text(text)
    with open(folder / "run.log", "w") as log:
        status = subprocess.call(["ngspice", "-b", "run.sp"], cwd=folder,
                                 stdout=log, stderr=subprocess.STDOUT)
    log_text = (folder / "run.log").read_text(errors="replace")
    if status != 0 or re.search(r"^(Error|ERROR)\b|simulation\(s\) aborted|"
                                r"Timestep too small", log_text, re.M):
        raise RunError(f"ngspice failed; see {folder}/run.log")
    return figures(log_text, names)


def deck_text(title, corner, temp, body):
    lines = [title] + run_deck.header(corner, temp, SUPPLY) + [body]
    return "\n".join(lines) + "\n"


def include(name):
    return f".include {ROOT / 'spice' / name}"


# ------------------------------------------------------------------------------
# Ring load
# ------------------------------------------------------------------------------

LOAD_NAMES = ["b31_low_ma", "b31_low_ms", "b31_high_ma", "b31_high_ms",
              "b0_low_ma", "b0_low_ms", "b0_high_ma", "b0_high_ms"]


def ring_load(out, corner, temp):
    deck = (ROOT / "bench" / "ring_load.sp").read_text().splitlines(keepends=True)
    body = run_deck.absolute_includes("".join(deck[1:]), ROOT / "bench")
    text = deck_text(deck[0].rstrip(), corner, temp, body)
    return simulate(out / f"load_{corner}_{temp:g}", text, LOAD_NAMES)


# ------------------------------------------------------------------------------
# Open loop copy of the regulator
# ------------------------------------------------------------------------------

def open_loop_cell(text):
    """The regulator with the vreg gate of its input pair moved to a port fb."""
    pattern = re.compile(r"^(XMN1\s+\S+\s+)vreg(\s)", re.M)
    if len(pattern.findall(text)) != 1:
        raise RunError("tutrin_regulator: no single XMN1 with its gate on vreg")
    header = re.compile(r"^\.subckt\s+tutrin_regulator\s+vdd vss en vctrl ibias vreg\s*$", re.M)
    if len(header.findall(text)) != 1:
        raise RunError("tutrin_regulator: port list not as expected")
    text = pattern.sub(r"\1fb\2", text)
    text = header.sub(".subckt tutrin_regulator_open vdd vss en vctrl ibias vreg fb", text)
    return text.replace(".ends tutrin_regulator", ".ends tutrin_regulator_open")


def load_lines(rail, current_ma, conductance_ms):
    """The ring as a conductance with its mean current at the rail."""
    if current_ma <= 0 or conductance_ms <= 0:
        raise RunError(f"ring load of {current_ma} mA and {conductance_ms} mS")
    resistance = 1e3 / conductance_ms
    source = rail - current_ma / conductance_ms
    return [f"Rload vreg lth {resistance:.6g}",
            f"Vth   lth  0   {source:.6g}"]


COMMON = """
Vdd  vdd  0 {vdd}
Ven  en_s 0 {vdd}
Ren  en_s en 1k
Xbias vdd 0 en ib_reg ib_cp ib_win ib_dcc tutrin_bias
XDCP  ib_cp  ib_cp  0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDWIN ib_win ib_win 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDDCC ib_dcc ib_dcc 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
"""


def stability_deck(corner, temp, rail, current_ma, conductance_ms, cell):
    body = [include("tutrin_bias.spice"), cell, COMMON,
            f"Vctrl vctrl 0 {rail}",
            "Xreg vdd 0 en vctrl ib_reg vreg fb tutrin_regulator_open",
            # loop closed at DC through Lbreak, opened above 1 Hz
            "Lbreak vreg fb 1k",
            "Cinj   fb inj 1",
            "Vinj   inj 0 dc 0 ac 1",
            *load_lines(rail, current_ma, conductance_ms),
            ".control",
            "set num_threads=1",
            "op",
            "let vreg_dc = v(vreg)",
            "ac dec 40 10k 2g",
            "let loop_db = db(-v(vreg)/v(fb))",
            "let loop_deg = 180/pi*cph(-v(vreg)/v(fb))",
            "meas ac cross_hz when loop_db=0 fall=1",
            "meas ac cross_deg find loop_deg at=cross_hz",
            "meas ac dc_db find loop_db at=10k",
            "let margin = 180 + cross_deg",
            "let cross_mhz = cross_hz/1e6",
            "let vreg_v = op1.vreg_dc",
            'echo "vreg_v = $&vreg_v"',
            'echo "dc_gain_db = $&dc_db"',
            'echo "cross_mhz = $&cross_mhz"',
            'echo "margin_deg = $&margin"',
            ".endc",
            ".end"]
    return "\n".join(body)


def noise_deck(current_ma, conductance_ms):
    body = [include("tutrin_bias.spice"), include("tutrin_regulator.spice"), COMMON,
            f"Vctrl vctrl 0 {FLOOR:.4f} ac 1",
            "Xreg vdd 0 en vctrl ib_reg vreg tutrin_regulator",
            *load_lines(FLOOR, current_ma, conductance_ms),
            ".control",
            "set num_threads=1",
            "op",
            "let vreg_dc = v(vreg)",
            "noise v(vreg) Vctrl dec 10 1k 100meg",
            "setplot noise1",
            "let nv = 1e9*onoise_spectrum",
            # ten points a decade from 1 kHz put 10 kHz at index 10
            "let f10k = frequency[10]",
            "let f100k = frequency[20]",
            "let f1m = frequency[30]",
            "let f10m = frequency[40]",
            'echo "freq_check_hz = $&f10k $&f100k $&f1m $&f10m"',
            "let n10k = nv[10]",
            "let n100k = nv[20]",
            "let n1m = nv[30]",
            "let n10m = nv[40]",
            "let vreg_v = op1.vreg_dc",
            'echo "vreg_v = $&vreg_v"',
            'echo "rail_noise_10k_nv = $&n10k"',
            'echo "rail_noise_100k_nv = $&n100k"',
            'echo "rail_noise_1m_nv = $&n1m"',
            'echo "rail_noise_10m_nv = $&n10m"',
            ".endc",
            ".end"]
    return "\n".join(body)


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

STABILITY_POINTS = [("tt", -40), ("tt", 125), ("ss", -40), ("ss", 125), ("ff", -40), ("ff", 125)]
STABILITY_NAMES = ["vreg_v", "dc_gain_db", "cross_mhz", "margin_deg"]
NOISE_NAMES = ["vreg_v", "rail_noise_10k_nv", "rail_noise_100k_nv", "rail_noise_1m_nv",
               "rail_noise_10m_nv"]


def stability(out):
    cell = open_loop_cell((ROOT / "spice" / "tutrin_regulator.spice").read_text())
    worst = None
    for corner, temp in STABILITY_POINTS:
        load = ring_load(out, corner, temp)
        for rail, key in ((1.0, "low"), (1.4, "high")):
            # band 31 and band 0 draw within a few percent of each other
            current = max(load[f"b31_{key}_ma"], load[f"b0_{key}_ma"])
            conductance = max(load[f"b31_{key}_ms"], load[f"b0_{key}_ms"])
            text = deck_text(f"tutrin regulator loop gain, {corner} {temp} C {rail} V",
                             corner, temp, stability_deck(corner, temp, rail, current,
                                                          conductance, cell))
            result = simulate(out / f"ac_{corner}_{temp:g}_{rail:g}", text, STABILITY_NAMES)
            tag = f"{corner}_{'m' if temp < 0 else ''}{abs(temp):g}c_{rail:g}v".replace(".", "p")
            print(f"load_{tag}_ma = {current:.4g}")
            print(f"load_{tag}_ms = {conductance:.4g}")
            for name in STABILITY_NAMES:
                print(f"{name}_{tag} = {result[name]:.4g}")
            if worst is None or result["margin_deg"] < worst:
                worst = result["margin_deg"]
    print(f"margin_min_deg = {worst:.4g}")


def noise(out):
    load = ring_load(out, "ss", 125)
    # the low points of the load deck are at 1.03 V, the window's floor
    current = max(load["b31_low_ma"], load["b0_low_ma"])
    conductance = max(load["b31_low_ms"], load["b0_low_ms"])
    text = deck_text("tutrin regulator rail noise at the window floor", "ss", 125,
                     noise_deck(current, conductance))
    result = simulate(out / "noise_ss_125", text, NOISE_NAMES)
    print(f"vctrl_v = {FLOOR:.4g}")
    print(f"load_ma = {current:.4g}")
    print(f"load_ms = {conductance:.4g}")
    for name in NOISE_NAMES:
        print(f"{name} = {result[name]:.4g}")


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("run", choices=["stability", "noise"])
    parser.add_argument("--out", default="build/runs/regulator_loop")
    args = parser.parse_args(argv)
    out = Path(args.out).resolve()
    try:
        {"stability": stability, "noise": noise}[args.run](out)
    except RunError as error:
        sys.stderr.write(f"regulator_loop: {error}\n")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
