# ==============================================================================
# loopbench.py - whole transistor loop, preset and locked
# ==============================================================================
"""Signoff command bench `loop`: the whole transistor loop at one corner."""

import argparse
import os
import re
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

from tutrin import measure

ROOT = Path(__file__).resolve().parent.parent
F_REF = 25e6
T_REF = 1 / F_REF
RATIO = {"tt": 20, "ss": 20, "ff": 16}

T_HOLD = 5e-9           # ring released
T_SEGMENT = 100e-9      # one band step of the scan
T_SETTLE = 50e-9        # settling inside a band step
T_VSEGMENT = 120e-9     # one vctrl step of the scan
T_VSETTLE = 70e-9       # regulator settling inside a vctrl step
T_VLEAD = 100e-9        # rail recovery after the ring is released
T_OPEN = 260e-9         # open-loop check run
T_COUNT = 170e-9        # open-loop frequency counted from here
REF_DELAY = 1e-9        # reference behind the divider at the start
PRESET_TOLERANCE = 2e-3 # preset against the predicted locked vctrl
RUN_CYCLES = 100        # closed-loop reference cycles
STEP = "40p"            # 50 steps a cycle at 500 MHz


class BenchError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

def pwl_steps(times, values, edge=100e-12):
    """PWL text holding each value from its time, with edges of the given length."""
    points = [f"0 {values[0]:.6g}"]
    for when, old, new in zip(times[1:], values[:-1], values[1:]):
        points.append(f"{when:.6g} {old:.6g} {when + edge:.6g} {new:.6g}")
    return "pwl(" + " ".join(points) + ")"


def deck(corner, vdd, ratio, stop, bands, vctrl, forced, ref_first=None, en_cp=None):
    """Text of one run of the top level.

    bands and vctrl are lists of (time, value) steps. With forced, a source
    holds vctrl; otherwise both loop-filter nodes start at vctrl's first value.
    """
    band_times = [t for t, _ in bands]
    swallow = ratio - 16
    lines = [
        f"* tutrin loop at {corner}, N = {ratio}",
        f".include {os.environ['SIGNOFF_HEADER']}",
        f".include {os.environ['SIGNOFF_NETLIST']}",
        f".include {ROOT / 'spice' / 'tutrin_top.spice'}",
        "",
        "xdut vdd 0 ref en_bias en_reg en_cp en_win hold preset presetb",
        "+ b0 b1 b2 b3 b4 s0 s1 s2 clk_p clk_n pclk div win_hi win_lo vctrl vreg vmid tutrin_top",
        "",
        "* supply and loads",
        f"Vdd vdd 0 {vdd}",
        "Cclk_p clk_p 0 200f",
        "Cclk_n clk_n 0 200f",
        "Cpclk pclk 0 5f",
        "Cwin_hi win_hi 0 5f",
        "Cwin_lo win_lo 0 5f",
        "",
        "* control pins through 1 kOhm",
    ]
    statics = {"en_bias": vdd, "en_reg": vdd, "en_win": vdd, "preset": 0.0, "presetb": vdd}
    for index in range(3):
        statics[f"s{index}"] = vdd if (swallow >> index) & 1 else 0.0
    for pin, level in statics.items():
        lines.append(f"V{pin} {pin}_src 0 {level:.6g}")
        lines.append(f"R{pin} {pin}_src {pin} 1k")
    for bit in range(5):
        levels = [vdd if (band >> bit) & 1 else 0.0 for _, band in bands]
        lines.append(f"Vb{bit} b{bit}_src 0 {pwl_steps(band_times, levels)}")
        lines.append(f"Rb{bit} b{bit}_src b{bit} 1k")
    lines.append(f"Vhold hold_src 0 {pwl_steps([0, T_HOLD], [vdd, 0.0])}")
    lines.append("Rhold hold_src hold 1k")
    if en_cp is None:
        lines.append("Ven_cp en_cp_src 0 0")
    else:
        lines.append(f"Ven_cp en_cp_src 0 {pwl_steps([0, en_cp], [0.0, vdd])}")
    lines.append("Ren_cp en_cp_src en_cp 1k")

    lines.append("")
    lines.append("* reference, 25 MHz through 200 ohm with 100 ps edges")
    if ref_first is None:
        lines.append("Vref ref_src 0 0")
    else:
        width = T_REF / 2 - 100e-12
        lines.append(f"Vref ref_src 0 pulse(0 {vdd} {ref_first - 50e-12:.6g} 100p 100p "
                     f"{width:.6g} {T_REF:.6g})")
    lines.append("Rref ref_src ref 200")
    lines.append("Cref ref 0 5f")

    # The regulator's folded stage has a second, unstable DC solution with the
    # rail near vdd, which a nodeset does not always avoid. The rail is held at
    # its set point while the operating point is found, and released at t = 0.
    lines.append("")
    lines.append(f".ic v(vreg)={vctrl[0][1]:.6f}")
    if forced:
        times = [t for t, _ in vctrl]
        values = [v for _, v in vctrl]
        lines.append(f"Vforce vctrl 0 {pwl_steps(times, values, edge=1e-9)}")
    else:
        start = vctrl[0][1]
        lines.append(f".ic v(vctrl)={start:.6f} v(xdut.xlpf.rc)={start:.6f}")

    lines += [
        "",
        ".options method=trap bypass=1",
        ".save v(ref) v(div) v(clk_p) v(vctrl) v(vreg) v(xdut.xlpf.rc) vdd#branch",
        f".tran {STEP} {stop:.6g}",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "run",
        "wrdata wave.txt v(ref) v(div) v(clk_p) v(vctrl) v(vreg) v(xdut.xlpf.rc) vdd#branch",
        "rusage time",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def simulate(folder, text):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.sp").write_text(text)
    with open(folder / "run.log", "w") as log:
        status = subprocess.call(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log,
                                 stderr=subprocess.STDOUT)
    log_text = (folder / "run.log").read_text(errors="replace")
    if status != 0 or re.search(r"^(Error|ERROR)\b|Timestep too small|simulation\(s\) aborted",
                                log_text, re.M):
        raise BenchError(f"ngspice failed in {folder}; see run.log")
    names = ["v(ref)", "v(div)", "v(clk_p)", "v(vctrl)", "v(vreg)", "v(xdut.xlpf.rc)",
             "vdd#branch"]
    return measure.read_wrdata(folder / "wave.txt", names)


# ------------------------------------------------------------------------------
# Characterisation
# ------------------------------------------------------------------------------

def segment_frequencies(wave, vdd, count, length, settle, lead=0.0):
    time, columns = wave
    edges = measure.crossings(time, columns["v(clk_p)"], vdd / 2, "rise")
    result = []
    for index in range(count):
        start = T_HOLD + lead + index * length
        result.append(measure.mean_frequency(
            measure.window(edges, start + settle, start + length)))
    return np.array(result)


def pick_band(bands, freqs, target):
    """Band whose period, linear in the switched-in capacitance, is nearest the target."""
    slope, offset = np.polyfit(31 - np.array(bands), 1 / freqs, 1)
    every = np.arange(32)
    predicted = 1 / (offset + slope * (31 - every))
    return int(every[np.argmin(np.abs(predicted - target))]), predicted


def solve_vctrl(volts, freqs, target):
    """vctrl giving the target frequency, and the slope there.

    Linear between the two steps that bracket the target, or beyond the
    nearest pair where none does.
    """
    order = np.argsort(volts)
    volts = np.asarray(volts, dtype=float)[order]
    freqs = np.asarray(freqs, dtype=float)[order]
    if np.any(np.diff(freqs) <= 0):
        raise BenchError("frequency does not rise with vctrl")
    index = int(np.clip(np.searchsorted(freqs, target), 1, len(freqs) - 1))
    (v0, v1), (f0, f1) = volts[index - 1:index + 1], freqs[index - 1:index + 1]
    kvco = (f1 - f0) / (v1 - v0)
    return float(v0 + (target - f0) / kvco), float(kvco)


# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------

def run(work, corner, vdd, ratio, preset_offset, log):
    target = ratio * F_REF
    vmid = 0.667 * vdd

    # band scan at vmid
    scan = [31, 23, 15, 7, 0]
    stop = T_HOLD + len(scan) * T_SEGMENT
    bands = [(0.0, scan[0])] + [(T_HOLD + i * T_SEGMENT, b) for i, b in enumerate(scan)][1:]
    wave = simulate(work / "band_scan",
                    deck(corner, vdd, ratio, stop, bands, [(0.0, vmid)], forced=True))
    freqs = segment_frequencies(wave, vdd, len(scan), T_SEGMENT, T_SETTLE)
    band, predicted = pick_band(scan, freqs, target)
    log(f"band scan at {vmid:.3f} V: " +
        ", ".join(f"{b}: {f / 1e6:.1f} MHz" for b, f in zip(scan, freqs)) + f"; band {band}")

    # vctrl steps around a first guess: frequency rises about 2x a volt
    guess = float(np.clip(vmid + np.log(target / predicted[band]) / 2.0, 1.0, 1.42))
    steps = [guess - 0.05, guess, guess + 0.05]
    stop = T_HOLD + T_VLEAD + len(steps) * T_VSEGMENT
    vctrl = [(0.0, steps[0])] + [(T_HOLD + T_VLEAD + i * T_VSEGMENT, v)
                                 for i, v in enumerate(steps)][1:]
    wave = simulate(work / "vctrl_scan",
                    deck(corner, vdd, ratio, stop, [(0.0, band)], vctrl, forced=True))
    freqs = segment_frequencies(wave, vdd, len(steps), T_VSEGMENT, T_VSETTLE, lead=T_VLEAD)
    preset, kvco = solve_vctrl(steps, freqs, target)
    log("vctrl scan: " + ", ".join(f"{v:.3f} V: {f / 1e6:.2f} MHz" for v, f in zip(steps, freqs))
        + f"; vctrl {preset:.4f} V, Kvco {kvco / 1e9:.3f} GHz/V")

    # Open-loop check with the filter preset, which also times the divider.
    # Release disturbs vctrl by a few mV either way, so the locked vctrl is
    # predicted from the frequency and the mean vctrl while it is counted.
    for attempt in range(4):
        wave = simulate(work / f"open_{attempt}",
                        deck(corner, vdd, ratio, T_OPEN, [(0.0, band)], [(0.0, preset)],
                             forced=False))
        time_axis, columns = wave
        edges = measure.crossings(time_axis, columns["v(clk_p)"], vdd / 2, "rise")
        freq = measure.mean_frequency(measure.window(edges, T_COUNT, T_OPEN))
        counted = measure.mean_value(time_axis, columns["v(vctrl)"], T_COUNT, T_OPEN)
        locked = counted + (target - freq) / kvco
        log(f"open loop from {preset:.4f} V: {freq / 1e6:.3f} MHz at {counted:.4f} V, "
            f"locked vctrl {locked:.4f} V")
        if abs(locked - preset) <= PRESET_TOLERANCE:
            break
        preset = locked
    else:
        raise BenchError("the predicted locked vctrl did not settle within 4 runs")

    div_edges = measure.crossings(time_axis, columns["v(div)"], vdd / 2, "rise")
    late = div_edges[div_edges > T_COUNT]
    if late.size == 0:
        raise BenchError("the divider gave no edge in the open-loop run")
    ref_first = float(late[0]) + REF_DELAY
    en_cp = ref_first + 2e-9
    stop = ref_first + RUN_CYCLES * T_REF - 1e-9
    stop = min(stop, 6e-6)

    # closed loop
    started = preset + preset_offset
    wave = simulate(work / "closed",
                    deck(corner, vdd, ratio, stop, [(0.0, band)], [(0.0, started)],
                         forced=False, ref_first=ref_first, en_cp=en_cp))
    return {"band": band, "preset": preset, "started": started, "kvco": kvco, "wave": wave,
            "ratio": ratio, "vdd": vdd, "en_cp": en_cp, "predicted": locked}


def figures(result):
    time_axis, columns = result["wave"]
    vdd, ratio = result["vdd"], result["ratio"]
    ref = measure.crossings(time_axis, columns["v(ref)"], vdd / 2, "rise")
    div = measure.crossings(time_axis, columns["v(div)"], vdd / 2, "rise")
    out = measure.crossings(time_axis, columns["v(clk_p)"], vdd / 2, "rise")
    ref = ref[ref > result["en_cp"]]
    lock = measure.lock_figures(ref, div, T_REF, cycles=20)
    ppm = measure.frequency_error_ppm(out, ref, ratio, cycles=20)
    start, stop = ref[-21], ref[-1]
    power = measure.mean_power(time_axis, -columns["vdd#branch"], vdd, start, stop)
    vctrl_end = float(np.interp(stop, time_axis, columns["v(vctrl)"]))
    return {
        "lock_pp_ps": lock["pk_pk"] * 1e12,
        "freq_err_ppm": abs(ppm),
        "power_mw": power * 1e3,
        "static_phase_ps": abs(lock["mean"]) * 1e12,
        "band": result["band"],
        "ratio": ratio,
        "kvco_ghz_per_v": result["kvco"] / 1e9,
        "vctrl_preset_v": result["started"],
        "vctrl_predicted_v": result["predicted"],
        "vctrl_end_v": vctrl_end,
        "preset_error_mv": (result["started"] - vctrl_end) * 1e3,
        "run_us": stop * 1e6,
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--preset-offset-mv", type=float,
                        default=float(os.environ.get("TUTRIN_PRESET_OFFSET_MV", "0")),
                        help="move both loop-filter presets from the predicted vctrl "
                             "(default $TUTRIN_PRESET_OFFSET_MV, else 0)")
    args = parser.parse_args(argv)
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER",
                 "SIGNOFF_VDD"):
        if not os.environ.get(name):
            sys.stderr.write(f"loopbench: ${name} is not set\n")
            return 2
    corner = os.environ["SIGNOFF_CORNER"]
    if corner not in RATIO:
        sys.stderr.write(f"loopbench: no divide ratio for corner {corner}\n")
        return 2
    vdd = float(os.environ["SIGNOFF_VDD"])
    work = Path(os.environ["SIGNOFF_DIR"])
    started = time.process_time()

    def log(text):
        print(f"loopbench: {text}", flush=True)

    try:
        result = run(work, corner, vdd, RATIO[corner], args.preset_offset_mv / 1e3, log)
        values = figures(result)
    except (BenchError, measure.MeasureError) as error:
        sys.stderr.write(f"loopbench: {error}\n")
        return 1
    cpu = time.process_time() - started + child_cpu()
    for name, value in values.items():
        print(measure.format_figure(name, float(value)))
    print(measure.format_figure("cpu_s", cpu))
    return 0


def child_cpu():
    usage = os.times()
    return usage.children_user + usage.children_system


if __name__ == "__main__":
    sys.exit(main())
