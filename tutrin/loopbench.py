# ==============================================================================
# loopbench.py - closed loop in the two-run form
# ==============================================================================
"""Signoff command bench `loop`: characterisation, settling run, transistor
run and the edge model's step response.

The characterisation is the model bench's less its noise runs, at the
corner's temperature alone: the settling run's ring and divider are fitted
to its ring table, rail current and divider delay, and the model's step
response is taken from it. Where it fails, a ring scan of the bench's own
picks the band and stands in for it, and model_err_pct is not printed.

With TUTRIN_LOOP=whole the closed loop runs on transistors alone from the
preset until it has settled (make loop-full), in place of the two runs. With
TUTRIN_LOOP=held only the transistor run's deck runs, its filter held at the
voltages of TUTRIN_HELD_START, to read the held ring (make loop-held).
"""

import argparse
import os
import re
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from tutrin import characterise, measure, model

ROOT = Path(__file__).resolve().parent.parent
F_REF = 25e6
T_REF = 1 / F_REF
RATIO = {"tt": 20, "ss": 20, "ff": 16}

# ------------------------------------------------------------------------------
# Run plan
# ------------------------------------------------------------------------------

T_RELEASE = 5e-9            # ring hold released
T_RECOVERY = 100e-9         # rail recovery after release
BAND_SCAN = (31, 23, 15, 7, 0)
T_BAND = 60e-9              # one band of the band scan
T_BAND_SETTLE = 30e-9
RING_GAIN = 2.0             # d ln(f) / d vreg, for the first guess
VCTRL_SPAN = 0.03           # first scan levels either side of the guess
VCTRL_LEVELS = 5
VCTRL_LIMITS = (0.9, 1.5)
T_VCTRL = 110e-9            # one vctrl level of the scan
T_VCTRL_SETTLE = 60e-9

T_ALIGN = 300e-9            # settling run: rail settled from its operating point
RAIL_STEP = 100e-9          # preset run: rail judged over this interval
RAIL_SETTLED = 0.5e-3       # preset run: largest rail move over one interval
RAIL_STEPS = 12             # preset run fails past T_ALIGN + RAIL_STEPS intervals
T_ALIGN_TRANSISTOR = 150e-9 # whole run: ring and rail settled after release
REF_DELAY = 1e-9            # reference behind the divider at the start
PUMP_DELAY = 2e-9           # pump enabled after the first reference edge

SETTLE_FIRST = 40           # cycles before the settling test is first applied
SETTLE_CHUNK = 20           # cycles between tests
SETTLE_MAX = 300            # the settling run fails past this
SETTLE_PHASE = 0.05e-12     # phase error drift, s a cycle
SETTLE_VCTRL = 2e-6         # vctrl drift, V a cycle
WINDOW = 20                 # cycles of the lock figures
TAIL_FROM = 30              # settling run: first cycle of the fit of its slowest time constant

HOLD_RESISTANCE = 1.0       # transistor run: bench hold on each filter node, Ohm
OPEN_RESISTANCE = 1e12      # the hold let go
HOLD_SETTLED = 100e-6       # held ring: largest move between two reference periods
HOLD_TOLERANCE = 100e-6     # held ring: largest error left when the filter is let go
HOLD_CHUNKS = 12            # held ring: reference periods before the run fails
HOLD_CORRECTIONS = 3        # moves of the held filter voltages
QUIET_GAP = 2e-9            # reference moved only where both trains stay low this long
LET_GO_DELAY = 3e-9         # filter let go after a reference edge, once the pump is off
RELTOL_CONVERGED = 1e-4     # held ring within 0.05% of its 10 ps value (make loop-held)
RELTOL_TRANSISTOR = RELTOL_CONVERGED  # of the transistor runs; None is ngspice's default
HELD_PERIODS = 7            # held ring alone: reference periods after the release

LET_GO_CYCLES = 5           # transistor run: cycles after the let-go left out of every fit
STEP_RUN_CYCLES = LET_GO_CYCLES  # step run: cycles after the let-go before its step
PREFIX_TOLERANCE = 0.1e-12  # step run against the lock run before the step, s
RUN_IN_CYCLES = 15          # transistor run: cycles after the let-go before any count
FASTEST_TAIL = 0.5          # transistor run: shortest time constant of the let-go's transient, cycles
LOCKED_CYCLES = WINDOW      # transistor run: counted cycles, drift-tested, before the step
SPUR_CYCLES = LOCKED_CYCLES // 2  # transistor run: each of two spur windows in the counted cycles
TRANSISTOR_CHUNK = 5        # cycles between drift tests of the transistor run
TRANSISTOR_MAX = 60         # the transistor run fails past this many cycles after the let-go
TRANSISTOR_PHASE = 0.5e-12  # transistor run: phase error drift, s a cycle
PHASE_STEP = 1e-9           # reference delayed by this
STEP_CYCLES = model.COMPARED_CYCLES + 1  # cycles after the step, the step's own included

STEP_OWN = {"scan": 40e-12, "settling": 40e-12, "transistor": 40e-12}
STEP = dict(STEP_OWN)       # of this run: STEP_OWN times the step scale
RING_EDGE = 100e-12         # behavioural divider edge

# package of the transistor runs
PACKAGE_L = 0.5e-9          # two 1 nH bond wires in parallel, each rail
PACKAGE_R = 0.05            # their resistance, 0.1 Ohm each
DECAP_C = 300e-12           # on-chip decoupling, vdd to vss
DECAP_R = 0.5               # its series resistance

VECTORS_SCAN = ["v(clk)", "v(div)", "v(vctrl)", "v(vreg)", "i(vsense)"]
VECTORS_LOOP = ["v(ref)", "v(div)", "v(vctrl)", "v(vreg)", "v(xlpf.rc)", "i(vdd)"]
VECTORS_TOP = ["v(ref)", "v(div)", "v(clk_p)", "v(vctrl)", "v(vreg)", "v(xdut.xlpf.rc)",
               "v(vss)", "i(vdd)"]


class BenchError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# ngspice session
# ------------------------------------------------------------------------------

ERRORS = re.compile(r"^(Error|ERROR)\b|Timestep too small|simulation\(s\) aborted|"
                    r"singular matrix|run simulation\(s\) aborted", re.M)


def read_wave(path, vectors):
    time_axis, columns = measure.read_wrdata(path, vectors)
    if np.any(np.diff(time_axis) < 0):
        raise measure.MeasureError(f"{path}: time goes backwards")
    return time_axis, columns


class Session:
    """ngspice in pipe mode, advanced from stop to stop so that the bench can act between."""

    def __init__(self, folder, text, vectors):
        self.folder = Path(folder)
        self.folder.mkdir(parents=True, exist_ok=True)
        (self.folder / "run.sp").write_text(text)
        for old in self.folder.glob("stop_*.done"):
            old.unlink()
        self.vectors = vectors
        self.log = open(self.folder / "run.log", "w")
        self.process = subprocess.Popen(["ngspice", "-p", "run.sp"], cwd=self.folder,
                                        stdin=subprocess.PIPE, stdout=self.log,
                                        stderr=subprocess.STDOUT, text=True)
        self.started = False
        self.stops = 0
        self.send("set num_threads=1", "set wr_singlescale", "set wr_vecnames")

    def send(self, *commands):
        try:
            self.process.stdin.write("\n".join(commands) + "\n")
            self.process.stdin.flush()
        except BrokenPipeError:
            raise BenchError(f"ngspice ended early in {self.folder}; see run.log") from None

    def advance(self, until, collect=True):
        """Run on to the first time point past until; with collect, return the waveform."""
        self.send("delete all", f"stop when time > {until:.12g}",
                  "resume" if self.started else "run")
        self.started = True
        self.stops += 1
        marker = self.folder / f"stop_{self.stops}.done"
        if collect:
            self.send("wrdata wave.txt " + " ".join(self.vectors))
        self.send(f"shell touch {marker.name}")
        while not marker.exists():
            if self.process.poll() is not None:
                raise BenchError(f"ngspice ended early in {self.folder}; see run.log")
            time.sleep(0.1)
        marker.unlink()
        self.check_log()
        if not collect:
            return None
        wave = read_wave(self.folder / "wave.txt", self.vectors)
        if wave[0][-1] < until:
            raise BenchError(f"simulation stopped at {wave[0][-1]:.4e} s, before "
                             f"{until:.4e} s, in {self.folder}")
        return wave

    def alter(self, *lines):
        self.send(*lines)

    def check_log(self):
        if not self.log.closed:
            self.log.flush()
        text = (self.folder / "run.log").read_text(errors="replace")
        found = ERRORS.search(text)
        if found:
            raise BenchError(f"ngspice reported '{found.group(0)}' in {self.folder}/run.log")

    def close(self):
        if self.process.poll() is None:
            self.send("quit")
            status = self.process.wait()
        else:
            status = self.process.returncode
        self.log.close()
        self.check_log()
        if status != 0:
            raise BenchError(f"ngspice exited with {status} in {self.folder}")


def pulse(vdd, first, period=T_REF, edge=100e-12):
    """Pulse text for a clock whose first rising edge crosses half supply at first."""
    width = period / 2 - edge
    return f"0 {vdd:.6g} {first - edge / 2:.12g} {edge:.3g} {edge:.3g} {width:.12g} {period:.12g}"


def alter_pulse(source, vdd, first, period=T_REF):
    return f"alter @{source}[pulse] = [ {pulse(vdd, first, period)} ]"


def header_lines(title):
    return [
        title,
        f".include {os.environ['SIGNOFF_HEADER']}",
        f".include {os.environ['SIGNOFF_NETLIST']}",
    ]


def control_pins(statics, vdd):
    lines = []
    for pin, level in statics.items():
        lines.append(f"V{pin} {pin}_src 0 {level:.6g}")
        lines.append(f"R{pin} {pin}_src {pin} 1k")
    return lines


def band_levels(band, vdd):
    return {f"b{bit}": vdd if (band >> bit) & 1 else 0.0 for bit in range(5)}


def swallow_levels(ratio, vdd):
    swallow = ratio - 16
    if not 0 <= swallow <= 4:
        raise BenchError(f"N = {ratio} is outside 16 to 20")
    return {f"s{bit}": vdd if (swallow >> bit) & 1 else 0.0 for bit in range(3)}


def tail(stop, step, options=""):
    # The largest step is given, because ngspice's default for it is the step
    # or the stop time over 50, depending on its version and options.
    return ["", f".options method=trap{options}", f".tran {step:.4g} {stop:.6g} 0 {step:.4g}",
            ".end"]


# ------------------------------------------------------------------------------
# Ring scan at the searched band
# ------------------------------------------------------------------------------

def scan_deck(corner, vdd, ratio, band, vctrl, stop):
    lines = header_lines(f"* tutrin ring scan at {corner}, N = {ratio}")
    lines += [
        "",
        "* supply, bias and regulator",
        f"Vdd vdd 0 {vdd}",
        "xbias vdd 0 en ib_reg ib_cp ib_win ib_dcc tutrin_bias",
        "XMDcp  ib_cp  ib_cp  0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; pump bias input",
        "XMDwin ib_win ib_win 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; window bias input",
        "XMDdcc ib_dcc ib_dcc 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; corrector leg, as in the top level",
        "xreg vdd 0 en vctrl ib_reg vreg tutrin_regulator",
        "",
        "* vctrl through 1 kOhm into the loop filter, held out of preset",
        f"Vvctrl vctrl_src 0 {vctrl:.6f}",
        "Rvctrl vctrl_src vctrl 1k",
        "xlpf 0 vctrl preset presetb vmid_held tutrin_lpf",
        f"Vvmid vmid_held 0 {0.667 * vdd:.6f}",
        "Cw_vctrl vctrl 0 10f ; wire load",
        f".ic v(vctrl)={vctrl:.6f} v(xlpf.rc)={vctrl:.6f} v(vreg)={vctrl:.6f}",
        "",
        "* The 0 V source only reads the ring's rail current for the settling run's load.",
        "Vsense vreg ring_rail 0",
        "xring ring_rail 0 hold b0 b1 b2 b3 b4 p0 n0 p1 n1 p2 n2 p3 n3 tutrin_ring",
        "xls0 vdd 0 vreg p0 n0 clk clkb tutrin_lvshift",
        "xls1 vdd 0 vreg p1 n1 d1p d1n tutrin_lvshift",
        "xls2 vdd 0 vreg p2 n2 bufp bufn tutrin_lvshift",
        "xls3 vdd 0 vreg p3 n3 d3p d3n tutrin_lvshift",
        "xbuf vdd 0 bufp bufn trim trim outp outn tutrin_buffer",
        "Vtrim trim_src 0 {:.6g}".format(vdd / 2),
        "Rtrim trim_src trim 20k",
        "Cout_p outp 0 200f",
        "Cout_n outn 0 200f",
        "",
        "* divider",
        "xpre vdd 0 clk mc pclk tutrin_prescaler",
        "xcnt vdd 0 pclk s0 s1 s2 mc div tutrin_counter",
        "Cw_clk clk 0 4f ; wire load",
        "Cw_clkb clkb 0 6f ; wire load",
        "Cw_pclk pclk 0 5f ; wire load",
        "Cw_mc mc 0 3f ; wire load",
        "Cdiv div 0 8f ; wire load and PFD input",
        "Cw_d1p d1p 0 6f ; wire load",
        "Cw_d1n d1n 0 6f ; wire load",
        "Cw_d3p d3p 0 6f ; wire load",
        "Cw_d3n d3n 0 6f ; wire load",
        "",
        "* control pins through 1 kOhm",
    ]
    statics = {"en": vdd, "preset": 0.0, "presetb": vdd}
    statics.update(swallow_levels(ratio, vdd))
    statics.update(band_levels(band, vdd))
    lines += control_pins(statics, vdd)
    lines.append(f"Vhold hold_src 0 pwl(0 {vdd} {T_RELEASE:.6g} {vdd} "
                 f"{T_RELEASE + 100e-12:.6g} 0)")
    lines.append("Rhold hold_src hold 1k")
    return "\n".join(lines + tail(stop, STEP["scan"])) + "\n"


@dataclass
class Ring:
    """Ring and divider at one band, fitted to the characterisation or to a scan."""

    band: int
    volts: np.ndarray       # vreg of each fitted point (table rail or scan level)
    freqs: np.ndarray       # ring frequency there
    currents: np.ndarray    # rail current there
    offsets: np.ndarray     # vreg - vctrl there
    div_delay: float        # divider clock edge to div edge

    def frequency(self, vreg):
        return np.polyval(np.polyfit(self.volts, self.freqs, 2), vreg)

    def slope(self, vreg):
        """d frequency / d vreg of the fit at vreg."""
        return float(np.polyval(np.polyder(np.polyfit(self.volts, self.freqs, 2)), vreg))

    def coefficients(self, centre):
        """Frequency as a0 + a1 x + a2 x^2 and current as i0 + i1 x, x = vreg - centre."""
        freq = np.polyfit(self.volts - centre, self.freqs, 2)[::-1]
        current = np.polyfit(self.volts - centre, self.currents, 1)[::-1]
        return freq, current

    def locked(self, target):
        """vreg and vctrl at which the ring runs at target."""
        return locked_point(self.volts, self.freqs, self.offsets, target)


def locked_point(volts, freqs, offsets, target):
    """vreg where the quadratic through the scan meets target, and vctrl for it."""
    order = np.argsort(volts)
    volts, freqs, offsets = (np.asarray(a, dtype=float)[order] for a in (volts, freqs, offsets))
    if np.any(np.diff(freqs) <= 0):
        raise BenchError("ring frequency does not rise with vreg")
    fine = np.linspace(volts[0] - 0.1, volts[-1] + 0.1, 4001)
    curve = np.polyval(np.polyfit(volts, freqs, 2), fine)
    if np.any(np.diff(curve) <= 0) or not curve[0] <= target <= curve[-1]:
        raise BenchError(f"{target / 1e6:.2f} MHz is not reached within 0.1 V of the scan")
    vreg = float(np.interp(target, curve, fine))
    return vreg, vreg - float(np.interp(vreg, volts, offsets))


RING_POINTS = 5             # rails of the plant's table about the lock point


def ring_from_plant(plant, temp, band, target, points=RING_POINTS):
    """Ring and divider at the band, fitted to the characterised tables.

    The points are the table's rails nearest the one at which the band runs
    at target; the regulator's offset is the plant's at that temperature.
    """
    matches = np.nonzero(np.isclose(plant.temps, temp, atol=0.01))[0]
    if matches.size == 0:
        raise BenchError(f"the plant was not characterised at {temp:g} C")
    if plant.ring_a.size == 0:
        raise BenchError("the plant holds no ring rail current")
    index = int(matches[0])
    band_index = np.nonzero(plant.bands == band)[0]
    if band_index.size == 0:
        raise BenchError(f"band {band} was not characterised")
    freqs = plant.ring_hz[index, int(band_index[0])]
    if np.any(np.diff(freqs) <= 0):
        raise BenchError(f"band {band} does not rise with vreg at {temp:g} C")
    if not freqs[0] <= target <= freqs[-1]:
        raise BenchError(f"band {band} does not reach {target / 1e6:.2f} MHz at {temp:g} C")
    vreg = float(np.interp(target, freqs, plant.rails))
    nearest = np.sort(np.argsort(np.abs(plant.rails - vreg))[:points])
    offsets = np.full(nearest.size, float(plant.reg_offset_v[index]))
    return Ring(int(band), plant.rails[nearest], freqs[nearest], plant.ring_a[index, nearest],
                offsets, float(plant.div_delay_s))


def divider_delay(clock_edges, div_edges, period):
    """Median delay from the divider clock's rising edge to the div edge that it makes."""
    clock_edges = np.asarray(clock_edges, dtype=float)
    delays = []
    for edge in np.asarray(div_edges, dtype=float):
        before = clock_edges[clock_edges < edge]
        if before.size:
            delays.append(edge - before[-1])
    if not delays:
        raise BenchError("no divider edge follows a clock edge")
    delay = float(np.median(delays))
    if not 0 < delay < period:
        raise BenchError(f"divider delay {delay:.3e} s is outside one clock period")
    return delay


def scan(work, corner, vdd, ratio, band, guess, log):
    """Ring and divider at the band, fitted over vctrl levels around the guess.

    Two levels either side of the guess, one at their secant's answer, and
    up to two more while the target is not yet bracketed. With no band, a
    band scan at vmid picks the band and the guess first.
    """
    target = ratio * F_REF
    vmid = 0.667 * vdd
    levels_from = T_RELEASE + T_RECOVERY + (0 if band is not None else len(BAND_SCAN) * T_BAND)
    stop = levels_from + VCTRL_LEVELS * T_VCTRL
    start_band = band if band is not None else BAND_SCAN[0]
    start_vctrl = vmid if band is None else float(np.clip(guess - VCTRL_SPAN, *VCTRL_LIMITS))
    text = scan_deck(corner, vdd, ratio, start_band, start_vctrl, stop)
    session = Session(work / "scan", text, VECTORS_SCAN)
    points = []
    try:
        if band is None:
            band, guess = band_scan(session, vdd, target, log)
        level = float(np.clip(guess - VCTRL_SPAN, *VCTRL_LIMITS))
        for index in range(VCTRL_LEVELS):
            session.alter(f"alter vvctrl dc = {level:.6f}")
            start = levels_from + index * T_VCTRL
            wave = session.advance(start + T_VCTRL)
            points.append((level,) + level_figures(wave, vdd, start + T_VCTRL_SETTLE,
                                                    start + T_VCTRL))
            freqs = [point[2] for point in points]
            if len(points) >= 3 and min(freqs) < target < max(freqs):
                break
            if len(points) == 1:
                level = guess + VCTRL_SPAN
            else:
                level = secant(points, target)
                if len(points) >= 3:
                    level += VCTRL_SPAN if target > max(freqs) else -VCTRL_SPAN
            level = float(np.clip(level, *VCTRL_LIMITS))
    finally:
        session.close()

    log("vctrl scan at band " + str(band) + ": " + ", ".join(
        f"vctrl {v:.4f} V vreg {r:.4f} V {f / 1e6:.2f} MHz {i * 1e3:.2f} mA"
        for v, r, f, i, _ in points))
    freqs = [point[2] for point in points]
    if not min(freqs) < target < max(freqs):
        raise BenchError(f"the vctrl scan did not bracket {target / 1e6:.1f} MHz")
    time_axis, columns = wave
    nearest = sorted(points, key=lambda point: abs(point[2] - target))[:3]
    volts, freqs, currents, offsets = (np.array([point[i] for point in nearest])
                                       for i in (1, 2, 3, 4))
    edges = measure.crossings(time_axis, columns["v(clk)"], vdd / 2, "rise")
    div_edges = measure.crossings(time_axis, columns["v(div)"], vdd / 2, "rise")
    last = levels_from + (len(points) - 1) * T_VCTRL + T_VCTRL_SETTLE
    delay = divider_delay(measure.window(edges, last, time_axis[-1]),
                          measure.window(div_edges, last + 2e-9, time_axis[-1]),
                          1 / points[-1][2])
    ring = Ring(band, volts, freqs, currents, offsets, delay)
    ring.locked(target)
    return ring


def band_scan(session, vdd, target, log):
    """Band whose frequency at vmid is nearest the target, and a first vctrl guess."""
    vmid = 0.667 * vdd
    for index, band in enumerate(BAND_SCAN[1:], start=1):
        session.advance(T_RELEASE + T_RECOVERY + index * T_BAND, collect=False)
        session.alter(*(f"alter vb{bit[1]} dc = {level:.6g}"
                        for bit, level in band_levels(band, vdd).items()))
    end = T_RELEASE + T_RECOVERY + len(BAND_SCAN) * T_BAND
    time_axis, columns = session.advance(end)
    edges = measure.crossings(time_axis, columns["v(clk)"], vdd / 2, "rise")
    freqs = []
    for index in range(len(BAND_SCAN)):
        start = T_RELEASE + T_RECOVERY + index * T_BAND
        freqs.append(measure.mean_frequency(
            measure.window(edges, start + T_BAND_SETTLE, start + T_BAND)))
    band, predicted = pick_band(BAND_SCAN, freqs, target)
    session.alter(*(f"alter vb{bit[1]} dc = {level:.6g}"
                    for bit, level in band_levels(band, vdd).items()))
    log(f"band scan at vctrl {vmid:.3f} V: "
        + ", ".join(f"band {b} {f / 1e6:.1f} MHz" for b, f in zip(BAND_SCAN, freqs))
        + f"; band {band} chosen")
    return band, float(vmid + np.log(target / predicted[band]) / RING_GAIN)


def pick_band(bands, freqs, target):
    """Band whose period, linear in the switched-in capacitance, is nearest the target."""
    slope, offset = np.polyfit(31 - np.array(bands), 1 / np.asarray(freqs), 1)
    every = np.arange(32)
    predicted = 1 / (offset + slope * (31 - every))
    return int(every[np.argmin(np.abs(predicted - target))]), predicted


def secant(points, target):
    """vctrl at which the line through the last two levels meets the target."""
    (v1, _, f1, *_), (v2, _, f2, *_) = points[-2:]
    if f2 == f1:
        raise BenchError("the ring frequency did not move with vctrl")
    return v2 + (target - f2) * (v2 - v1) / (f2 - f1)


def level_figures(wave, vdd, start, stop):
    """vreg, ring frequency, rail current and vreg - vctrl over one scan level."""
    time_axis, columns = wave
    edges = measure.crossings(time_axis, columns["v(clk)"], vdd / 2, "rise")
    freq = measure.mean_frequency(measure.window(edges, start, stop))
    vreg = measure.mean_value(time_axis, columns["v(vreg)"], start, stop)
    vctrl = measure.mean_value(time_axis, columns["v(vctrl)"], start, stop)
    current = measure.mean_value(time_axis, columns["i(vsense)"], start, stop)
    return vreg, freq, current, vreg - vctrl


# ------------------------------------------------------------------------------
# Settling run: ring and divider behavioural, other blocks transistors
# ------------------------------------------------------------------------------

def settling_deck(corner, vdd, ratio, ring, preset, vreg, stop):
    target = ratio * F_REF
    freq, current = ring.coefficients(vreg)
    delay_cycles = ring.div_delay * target
    width = RING_EDGE * target / ratio
    phase = (f"(v(phase) + {target:.10g}*time - {delay_cycles:.6g})/{ratio}")
    lines = header_lines(f"* tutrin settling run at {corner}, N = {ratio}, band {ring.band}")
    lines += [
        "",
        "* supply, bias, regulator and window",
        f"Vdd vdd 0 {vdd}",
        "xbias vdd 0 en_bias ib_reg ib_cp ib_win ib_dcc tutrin_bias",
        "xreg vdd 0 en_reg vctrl ib_reg vreg tutrin_regulator",
        "xwin vdd 0 en_win ib_win vreg win_hi win_lo vmid tutrin_window",
        "XMdcc ib_dcc ib_dcc 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; corrector leg, as in the top level",
        "Cwin_hi win_hi 0 5f",
        "Cwin_lo win_lo 0 5f",
        "",
        "* phase detector, pump and filter",
        "xpfd vdd 0 ref div up upb dn dnb tutrin_pfd",
        "xcp vdd 0 en_cp up upb dn dnb vreg ib_cp vctrl tutrin_cp",
        "xlpf 0 vctrl preset presetb vmid tutrin_lpf",
        "Cw_vctrl vctrl 0 10f ; wire load",
        "Cw_vmid vmid 0 10f ; wire load",
        "",
        f"* ring and divider fitted to their measurement at {corner}: frequency and",
        "* rail current against vreg. The phase node holds output cycles less",
        "* the nominal count, so that it stays small.",
        f"Bload vreg 0 i = {current[0]:.6g} + {current[1]:.6g}*(v(vreg) - {vreg:.6f})",
        f"Bring 0 phase i = {freq[0] - target:.6g} + {freq[1]:.6g}*(v(vreg) - {vreg:.6f})"
        f" + {freq[2]:.6g}*(v(vreg) - {vreg:.6f})^2",
        "Cphase phase 0 1",
        "Rphase phase 0 1e12",
        f".func divlevel(u) {{max(0, min(1, min(u/{width:.6g}, (0.5 + {width:.6g} - u)/{width:.6g})))}}",
        f"Bdiv div_src 0 v = {vdd}*divlevel({phase} - floor({phase}))",
        "Rdiv div_src div 200",
        "Cdiv div 0 8f ; wire load, counter to PFD",
        "",
        "* reference through 200 Ohm with 100 ps edges, placed once the divider runs",
        f"Vref ref_src 0 pulse({pulse(vdd, 1.0)})",
        "Rref ref_src ref 200",
        "Cref ref 0 5f",
        "",
        "* control pins through 1 kOhm",
    ]
    statics = {"en_bias": vdd, "en_reg": vdd, "en_win": vdd, "preset": 0.0, "presetb": vdd}
    lines += control_pins(statics, vdd)
    lines += [
        f"Ven_cp en_cp_src 0 pulse({pulse(vdd, 1.0, period=4.0)})",
        "Ren_cp en_cp_src en_cp 1k",
        "",
        "* filter preset to the predicted lock, rail at its set point",
        f".ic v(vctrl)={preset:.6f} v(xlpf.rc)={preset:.6f} v(vreg)={vreg:.6f} v(phase)=0",
    ]
    # The default reltol leaves vctrl jumping by 20 uV now and then, which
    # the loop then corrects over ten cycles. The settling run can afford 1e-4.
    return "\n".join(lines + tail(stop, STEP["settling"], f" reltol={RELTOL_CONVERGED:g}")) + "\n"


def align(wave, vdd, after, lag):
    """Time of the first reference edge: lag behind the first div edge past after.

    The divider's next edge is extrapolated from its last two, so that the
    reference can be placed before the simulation reaches it.
    """
    time_axis, columns = wave
    edges = measure.crossings(time_axis, columns["v(div)"], vdd / 2, "rise")
    if edges.size < 2:
        raise BenchError("the divider gave fewer than two edges before the reference")
    period = edges[-1] - edges[-2]
    if not 0.5 * T_REF < period < 2 * T_REF:
        raise BenchError(f"divider period {period:.3e} s is far from the reference's")
    following = edges[-1] + period
    while following + lag < after:
        following += period
    return float(following + lag)


def drift(values):
    """Slope of a straight-line fit, per sample."""
    values = np.asarray(values, dtype=float)
    if values.size < 3:
        raise measure.MeasureError("too few cycles for a drift")
    return float(np.polyfit(np.arange(values.size), values, 1)[0])


def cycle_means(time_axis, value, ref_edges):
    return np.array([measure.mean_value(time_axis, value, start, stop)
                     for start, stop in zip(ref_edges[:-1], ref_edges[1:])])


def settled(wave, vdd, pump_on, cycles=WINDOW):
    """Phase drift (s a cycle) and vctrl drift (V a cycle) over the last cycles."""
    time_axis, columns = wave
    ref = measure.crossings(time_axis, columns["v(ref)"], vdd / 2, "rise")
    div = measure.crossings(time_axis, columns["v(div)"], vdd / 2, "rise")
    ref = ref[ref > pump_on]
    if ref.size < cycles + 1:
        raise measure.MeasureError(f"{ref.size} reference edges, {cycles + 1} needed")
    errors = measure.phase_errors(ref[-cycles:], div, T_REF)
    vctrl = cycle_means(time_axis, columns["v(vctrl)"], ref[-(cycles + 1):])
    return drift(errors), drift(vctrl)


def run_until_settled(session, vdd, edge, since, first, chunk, last, window, phase_limit,
                      label, log):
    """Advance cycle by cycle chunk until the drift test passes or last is reached.

    edge(cycles) is the reference edge that ends the counted cycles; the run
    goes half a period past it. Returns the wave, the cycles run, whether the
    test passed, and the two drifts.
    """
    cycles = first
    while True:
        wave = session.advance(edge(cycles) + T_REF / 2)
        phase_drift, vctrl_drift = settled(wave, vdd, since, window)
        log(f"{label} run, cycle {cycles}: phase drift {phase_drift * 1e12:.3f} ps "
            f"a cycle, vctrl drift {vctrl_drift * 1e6:.3f} uV a cycle")
        done = abs(phase_drift) < phase_limit and abs(vctrl_drift) < SETTLE_VCTRL
        if done or cycles >= last:
            return wave, cycles, done, phase_drift, vctrl_drift
        cycles += chunk


def regulator_preset(work, corner, vdd, ratio, ring, preset, vreg, log):
    """vctrl that holds the rail at vreg, and the time by which the rail has settled.

    Both are read from the settling deck with the pump off. The fitted
    ring's regulator offset comes from a DC run with a resistor load (or,
    from a scan, from vctrl levels still creeping through the filter), and a
    preset 0.5 mV off doubles the settling run's length.
    The rail starts from an operating point that does not carry the ring's
    load, so it dips on release and is judged settled before it is read.
    """
    text = settling_deck(corner, vdd, ratio, ring, preset, vreg,
                         T_ALIGN + RAIL_STEPS * RAIL_STEP)
    session = Session(work / "settling_preset", text, VECTORS_LOOP)
    until, previous = T_ALIGN - RAIL_STEP, None
    try:
        for _ in range(RAIL_STEPS + 1):
            until += RAIL_STEP
            time_axis, columns = session.advance(until)
            rail = measure.mean_value(time_axis, columns["v(vreg)"], until - 50e-9, until)
            if previous is not None and abs(rail - previous) < RAIL_SETTLED:
                break
            previous = rail
        else:
            raise BenchError(f"the rail moved {(rail - previous) * 1e3:.2f} mV in the last "
                             f"{RAIL_STEP * 1e9:.0f} ns of the preset run")
    finally:
        session.close()
    held = measure.mean_value(time_axis, columns["v(vctrl)"], until - 50e-9, until)
    log(f"regulator offset {(rail - held) * 1e3:+.2f} mV at vreg {rail:.4f} V with the "
        f"pump off, settled by {until * 1e9:.0f} ns; preset from the ring fit {preset:.4f} V")
    return vreg - (rail - held), until


def settling_run(work, corner, vdd, ratio, ring, log, offset=0.0, deck=None,
                 vectors=VECTORS_LOOP, folder="settling", align_at=T_ALIGN):
    target = ratio * F_REF
    vreg, preset = ring.locked(target)
    if deck is None:
        preset, align_at = regulator_preset(work, corner, vdd, ratio, ring, preset, vreg, log)
    preset += offset
    log(f"{folder} run: preset vctrl {preset:.4f} V for vreg {vreg:.4f} V at band {ring.band}"
        + (f", moved by {offset * 1e3:+.1f} mV" if offset else ""))
    last = align_at + 2 * T_REF + SETTLE_MAX * T_REF
    text = deck(last) if deck else settling_deck(corner, vdd, ratio, ring, preset, vreg, last)
    session = Session(work / folder, text, vectors)
    try:
        wave = session.advance(align_at)
        ref_first = align(wave, vdd, align_at + 5e-9, REF_DELAY)
        log(f"{folder} run: vctrl {wave[1]['v(vctrl)'][-1]:.4f} V and vreg "
            f"{wave[1]['v(vreg)'][-1]:.4f} V when the reference is placed")
        pump_on = ref_first + PUMP_DELAY
        session.alter(alter_pulse("vref", vdd, ref_first),
                      alter_pulse("ven_cp", vdd, pump_on, period=4.0))
        wave, cycles, done, phase_drift, vctrl_drift = run_until_settled(
            session, vdd, lambda count: ref_first + count * T_REF, pump_on, SETTLE_FIRST,
            SETTLE_CHUNK, SETTLE_MAX, WINDOW, SETTLE_PHASE, folder, log)
    finally:
        session.close()
    return {"wave": wave, "pump_on": pump_on, "ref_first": ref_first, "cycles": cycles,
            "settled": done, "phase_drift": phase_drift, "vctrl_drift": vctrl_drift,
            "preset": preset, "vreg": vreg}


def settling_tail(wave, vdd, pump_on, first=TAIL_FROM):
    """Slowest time constant of the settling run in cycles, and the tail fitted with it.

    The phase error of every cycle from first to the run's end is fitted
    with a + b exp(-k / tau), tau free. By cycle first the loop's faster
    modes have died away.
    """
    time_axis, columns = wave
    ref = measure.crossings(time_axis, columns["v(ref)"], vdd / 2, "rise")
    div = measure.crossings(time_axis, columns["v(div)"], vdd / 2, "rise")
    errors = measure.phase_errors(ref[ref > pump_on], div, T_REF)[first:]
    tau = measure.time_constant(errors)
    return tau, measure.exponential_fit(errors, (tau,), first)


def lock_figures(wave, vdd, pump_on, out="v(div)", multiple=1, f_ref=F_REF):
    """Lock figures over the last WINDOW reference cycles.

    The frequency error is counted on out, which runs at multiple times the
    reference (div, or the ring's output with the divide ratio).
    """
    time_axis, columns = wave
    ref = measure.crossings(time_axis, columns["v(ref)"], vdd / 2, "rise")
    div = measure.crossings(time_axis, columns["v(div)"], vdd / 2, "rise")
    ref = ref[ref > pump_on]
    lock = measure.lock_figures(ref, div, 1 / f_ref, cycles=WINDOW)
    edges = measure.crossings(time_axis, columns[out], vdd / 2, "rise")
    ppm = measure.frequency_error_ppm(edges, ref, multiple, cycles=WINDOW)
    return {"lock_pp_ps": lock["pk_pk"] * 1e12, "freq_err_ppm": abs(ppm),
            "phase_mean_s": lock["mean"]}


# ------------------------------------------------------------------------------
# Transistor run: every block transistors, started in lock
# ------------------------------------------------------------------------------

def top_deck(corner, vdd, ratio, band, vctrl, rc, vreg, stop, pump_first=False, held=False,
             reltol=None):
    """Whole top level behind a package. With pump_first the pump is on from the
    operating point; with held both filter nodes are held by bench sources."""
    lines = header_lines(f"* tutrin loop on transistors at {corner}, N = {ratio}, band {band}")
    lines += [
        f".include {ROOT / 'spice' / 'tutrin_top.spice'}",
        "",
        "xdut vdd vss ref en_bias en_reg en_cp en_win hold preset presetb",
        "+ b0 b1 b2 b3 b4 s0 s1 s2 clk_p clk_n pclk div win_hi win_lo vctrl vreg vmid tutrin_top",
        "",
        "* Supply through the package. Bench sources stay on board ground, and the",
        "* IP's vss is the chip's own node behind the wires.",
        f"Vdd vdd_board 0 {vdd}",
        f"Lvdd vdd_board vdd_wire {PACKAGE_L:g} ; two 1 nH bond wires and pins in parallel",
        f"Rvdd vdd_wire vdd {PACKAGE_R:g} ; their resistance, 0.1 Ohm each",
        f"Lvss vss vss_wire {PACKAGE_L:g} ; as on vdd",
        f"Rvss vss_wire 0 {PACKAGE_R:g} ; as on vdd",
        f"Cdecap vdd decap {DECAP_C:g} ; chip decoupling beside the IP, carries the ring's edges",
        f"Rdecap decap vss {DECAP_R:g} ; damps the wires' resonance with it, near 290 MHz",
        "",
        "* loads",
        "Cclk_p clk_p vss 200f",
        "Cclk_n clk_n vss 200f",
        "Cpclk pclk vss 5f",
        "Cwin_hi win_hi vss 5f",
        "Cwin_lo win_lo vss 5f",
        "",
        "* reference through 200 Ohm with 100 ps edges, idle until placed",
        f"Vref ref_src 0 pulse({pulse(vdd, 1.0)})",
        "Rref ref_src ref 200",
        "Cref ref vss 5f",
        "",
        "* control pins through 1 kOhm",
    ]
    statics = {"en_bias": vdd, "en_reg": vdd, "en_win": vdd, "preset": 0.0, "presetb": vdd}
    statics.update(swallow_levels(ratio, vdd))
    statics.update(band_levels(band, vdd))
    if pump_first:
        statics["en_cp"] = vdd
    lines += control_pins(statics, vdd)
    lines += [
        f"Vhold hold_src 0 pwl(0 {vdd} {T_RELEASE:.6g} {vdd} {T_RELEASE + 100e-12:.6g} 0)",
        "Rhold hold_src hold 1k",
    ]
    if not pump_first:
        lines += [f"Ven_cp en_cp_src 0 pulse({pulse(vdd, 1.0, period=4.0)})",
                  "Ren_cp en_cp_src en_cp 1k"]
    if held:
        lines += [
            "",
            "* Bench hold on both filter nodes. The IP's own preset ties them to vmid,",
            "* not to the lock voltage, so these sources hold them instead while the",
            "* rail recovers from the ring's release. They are referred to the chip's",
            "* vss, as the filter's capacitors are, because a hold on board ground",
            "* charges the capacitors with the package's ground bounce. The bench alters",
            f"* both resistors to {OPEN_RESISTANCE:g} Ohm between two stops to let the filter go.",
            f"Vfilter_vctrl filter_vctrl_src vss {vctrl:.6f}",
            f"Rfilter_vctrl filter_vctrl_src vctrl {HOLD_RESISTANCE:g}",
            f"Vfilter_rc filter_rc_src vss {rc:.6f}",
            f"Rfilter_rc filter_rc_src xdut.xlpf.rc {HOLD_RESISTANCE:g}",
        ]
    lines += [
        "",
        "* The regulator's folded stage has a second, unstable DC solution with the",
        "* rail near vdd. The rail is held at its set point while the operating",
        "* point is found, and released at t = 0.",
        f".ic v(vctrl)={vctrl:.6f} v(xdut.xlpf.rc)={rc:.6f} v(vreg)={vreg:.6f}",
    ]
    options = "" if reltol is None else f" reltol={reltol:g}"
    return "\n".join(lines + tail(stop, STEP["transistor"], options)) + "\n"


def held_frequency(wave, vdd, start, stop):
    """Output frequency from the rising edges of clk_p within [start, stop]."""
    time_axis, columns = wave
    edges = measure.crossings(time_axis, columns["v(clk_p)"], vdd / 2, "rise")
    return measure.mean_frequency(measure.window(edges, start, stop))


def hold_correction(freq, target, kvco):
    """Move of the held filter voltages that brings the ring from freq to target."""
    for name, value in (("frequency", freq), ("target", target), ("Kvco", kvco)):
        if not (np.isfinite(value) and value > 0):
            raise BenchError(f"the {name} of the held ring is {value!r}")
    return (target - freq) / kvco


def quiet_instant(old_first, new_first, after, period=T_REF):
    """First time past after at which a reference train at old_first and one at
    new_first are both low, so that the source can be moved without an edge."""
    shift = (new_first - old_first + period / 2) % period - period / 2
    gap = period / 2 - abs(shift)
    if gap < QUIET_GAP:
        raise BenchError(f"the reference would move by {shift * 1e9:.2f} ns, too near half "
                         "a period to move it between two edges")
    instant = old_first + period / 2 + max(shift, 0.0) + gap / 2
    instant += np.ceil((after - instant) / period) * period
    return float(instant)


def hold_rail(session, vdd, target, since, log, chunk=T_REF):
    """Run the held loop on in chunks until the ring's frequency has settled.

    Returns the time reached, the waveform and the settled frequency.
    """
    until, previous = since, None
    for _ in range(HOLD_CHUNKS):
        until += chunk
        wave = session.advance(until)
        freq = held_frequency(wave, vdd, until - chunk, until)
        log(f"held ring {freq / 1e6:.3f} MHz ({(freq / target - 1) * 1e6:+.0f} ppm) "
            f"from {(until - chunk) * 1e9:.0f} to {until * 1e9:.0f} ns")
        if previous is not None and abs(freq - previous) < HOLD_SETTLED * target:
            return until, wave, freq
        previous = freq
    raise BenchError(f"the held ring still moved {(freq - previous) / target * 1e6:.0f} ppm "
                     f"in {chunk * 1e9:.0f} ns after {HOLD_CHUNKS} chunks")


def transistor_stop(corrections=HOLD_CORRECTIONS):
    """Stop time of the transistor run's deck."""
    periods = (corrections + 1) * HOLD_CHUNKS + TRANSISTOR_MAX + STEP_CYCLES + 4
    return T_RELEASE + periods * T_REF


def held_ring(work, corner, vdd, ratio, band, start, log, periods=HELD_PERIODS, stop=None):
    """Frequency of the held transistor ring in each reference period after the release.

    The transistor run's deck, with its own stop time unless another is
    given, the filter held and the reference idle, for showing its simulator
    settings converged (make loop-held).
    """
    stop = transistor_stop() if stop is None else stop
    if not stop > T_RELEASE + periods * T_REF:
        raise BenchError(f"stop time {stop:.4g} s is before the held ring's last period")
    text = top_deck(corner, vdd, ratio, band, start["vctrl"], start["rc"], start["vreg"],
                    stop, pump_first=True, held=True, reltol=RELTOL_TRANSISTOR)
    session = Session(work / "held", text, VECTORS_TOP)
    try:
        wave = session.advance(T_RELEASE + periods * T_REF)
    finally:
        session.close()
    freqs = [held_frequency(wave, vdd, T_RELEASE + index * T_REF,
                            T_RELEASE + (index + 1) * T_REF) for index in range(periods)]
    log("held ring " + ", ".join(f"{freq / 1e6:.3f}" for freq in freqs)
        + f" MHz, deck stopping at {stop * 1e6:.3f} us")
    return freqs


def transistor_run(work, corner, vdd, ratio, ring, start, static_phase, log,
                   corrections=HOLD_CORRECTIONS, step_cycle=None, folder="transistor"):
    """Every block on transistors, started in lock behind a held filter.

    The ring's hold is released with the filter still held, so the rail
    recovers without moving the loop's state. Once the held ring has settled,
    its frequency is brought to N f_ref by moving the held voltages by the
    error over Kvco. The reference is then put on the divider's edges, less
    the settling run's static phase, and the filter let go just after one of
    its edges. Without step_cycle (the lock run) the run goes on until the
    drift test passes over the counted cycles. With it (the step run) the
    reference is delayed by PHASE_STEP step_cycle cycles after the let-go,
    and the run follows the step for STEP_CYCLES cycles. Up to the step the
    two runs are the same simulation.
    """
    def log_run(text):
        log(f"{folder}: {text}")

    target = ratio * F_REF
    vreg, _ = ring.locked(target)
    kvco = ring.slope(vreg)
    held = {"vctrl": start["vctrl"], "rc": start["rc"]}
    stop = transistor_stop(corrections)
    text = top_deck(corner, vdd, ratio, ring.band, start["vctrl"], start["rc"], start["vreg"],
                    stop, pump_first=True, held=True, reltol=RELTOL_TRANSISTOR)
    session = Session(work / folder, text, VECTORS_TOP)
    record = {"held_mhz": [], "moved_mv": []}
    try:
        # first div edge, then a reference on the divider's period
        until = T_RELEASE
        while True:
            until += 10e-9
            time_axis, columns = session.advance(until)
            div = measure.crossings(time_axis, columns["v(div)"], vdd / 2, "rise")
            div = div[div > T_RELEASE]
            if div.size:
                break
            if until > T_RELEASE + 2 * T_REF:
                raise BenchError("no div edge within two reference periods of the release")
        ref_first = float(div[0] + np.ceil((until + 2e-9 - div[0]) / T_REF) * T_REF
                          - static_phase)
        session.alter(alter_pulse("vref", vdd, ref_first))

        # rail recovery and frequency correction, filter held
        until, wave, freq = hold_rail(session, vdd, target, until, log_run)
        record["held_mhz"].append(freq / 1e6)
        for _ in range(corrections):
            if abs(freq / target - 1) < HOLD_TOLERANCE:
                break
            move = hold_correction(freq, target, kvco)
            held = {node: value + move for node, value in held.items()}
            session.alter(f"alter vfilter_vctrl dc = {held['vctrl']:.7f}",
                          f"alter vfilter_rc dc = {held['rc']:.7f}")
            record["moved_mv"].append(move * 1e3)
            log_run(f"held filter moved by {move * 1e3:+.3f} mV (Kvco {kvco / 1e9:.3f} GHz/V)")
            until, wave, freq = hold_rail(session, vdd, target, until, log_run)
            record["held_mhz"].append(freq / 1e6)
        else:
            if abs(freq / target - 1) >= HOLD_TOLERANCE:
                raise BenchError(f"the held ring is {(freq / target - 1) * 1e6:+.0f} ppm off "
                                 f"after {corrections} corrections")

        # reference onto the divider, then the filter let go after its edge
        time_axis, columns = wave
        div = measure.crossings(time_axis, columns["v(div)"], vdd / 2, "rise")
        new_first = float(div[-1] - static_phase)
        instant = quiet_instant(ref_first, new_first, until + 1e-9)
        session.advance(instant, collect=False)
        session.alter(alter_pulse("vref", vdd, new_first))
        ref_first = new_first
        closing_edge = ref_first + np.ceil((instant - ref_first) / T_REF) * T_REF
        closed_at = float(closing_edge + LET_GO_DELAY)
        session.advance(closed_at, collect=False)
        session.alter(f"alter rfilter_vctrl = {OPEN_RESISTANCE:g}",
                      f"alter rfilter_rc = {OPEN_RESISTANCE:g}")

        if step_cycle is None:
            # counted cycles until the drift test passes
            wave, cycles, done, phase_drift, vctrl_drift = run_until_settled(
                session, vdd, lambda count: closing_edge + count * T_REF, closed_at,
                RUN_IN_CYCLES + LOCKED_CYCLES, TRANSISTOR_CHUNK, TRANSISTOR_MAX,
                LOCKED_CYCLES, TRANSISTOR_PHASE, "transistor", log_run)
            record.update({"end_at": float(closing_edge + (cycles + 0.75) * T_REF),
                           "cycles": cycles, "settled": done, "phase_drift": phase_drift,
                           "vctrl_drift": vctrl_drift})
        else:
            # phase step early in the run, then the response
            step_at = float(closing_edge + (step_cycle + 0.75) * T_REF)
            session.advance(step_at, collect=False)
            session.alter(alter_pulse("vref", vdd, ref_first + PHASE_STEP))
            wave = session.advance(step_at + (STEP_CYCLES + 0.75) * T_REF)
            record["step_at"] = step_at
    finally:
        session.close()
    log_run(f"filter let go at {closed_at * 1e9:.2f} ns, reference every "
            f"{T_REF * 1e9:.0f} ns from {ref_first * 1e9:.2f} ns"
            + (f", step of {PHASE_STEP * 1e12:.0f} ps at {record['step_at'] * 1e9:.2f} ns"
               if step_cycle is not None else ""))
    record.update({"wave": wave, "ref_first": ref_first, "closed_at": closed_at,
                   "kvco": kvco})
    return record


def transistor_runs(work, corner, vdd, ratio, ring, start, static_phase, log):
    """The lock run and the step run side by side, one ngspice thread each.

    The step run repeats the lock run up to its step, so the lock run is the
    step response's baseline cycle by cycle, and neither run waits for the
    other.
    """
    with ThreadPoolExecutor(max_workers=2) as pool:
        lock = pool.submit(transistor_run, work, corner, vdd, ratio, ring, start,
                           static_phase, log)
        step = pool.submit(transistor_run, work, corner, vdd, ratio, ring, start,
                           static_phase, log, step_cycle=STEP_RUN_CYCLES,
                           folder="transistor_step")
        return lock.result(), step.result()


def count_error(out_edges, ref_edges, ratio, cycles=LOCKED_CYCLES):
    """Output cycles over the first cycles reference periods, less ratio times cycles.

    The cycles are counted by interpolating the edge index at both ends, so
    an output edge that wanders across a reference edge does not move the
    count by one. A slipped cycle shows as about 1.
    """
    ref_edges = np.asarray(ref_edges, dtype=float)
    out_edges = np.asarray(out_edges, dtype=float)
    if ref_edges.size < cycles + 1:
        raise measure.MeasureError(f"{ref_edges.size} reference edges, {cycles + 1} needed")
    start, stop = ref_edges[0], ref_edges[cycles]
    if out_edges.size < 2 or out_edges[0] > start or out_edges[-1] < stop:
        raise measure.MeasureError("the output edges do not span the counted cycles")
    index = np.arange(out_edges.size)
    elapsed = np.interp(stop, out_edges, index) - np.interp(start, out_edges, index)
    return float(elapsed - ratio * cycles)


def step_difference(lock_wave, step_wave, step_at, step, vdd, cycles=STEP_CYCLES, before=5):
    """Step run's divided phase error less the lock run's, cycle by cycle, over -step.

    1 at the step, falling towards 0 as the loop corrects it. Both runs are
    the same simulation up to step_at, so the lock run carries every part of
    the error that the step did not cause; the last before cycles ahead of
    the step must agree within PREFIX_TOLERANCE.
    """
    if step == 0:
        raise measure.MeasureError("the phase step is zero")
    edges = {}
    for name, (time_axis, columns) in (("lock", lock_wave), ("step", step_wave)):
        ref = measure.crossings(time_axis, columns["v(ref)"], vdd / 2, "rise")
        div = measure.crossings(time_axis, columns["v(div)"], vdd / 2, "rise")
        early, late = ref[ref < step_at], ref[ref > step_at]
        if early.size < before or late.size < cycles:
            raise measure.MeasureError(f"{name} run: {early.size} edges before and "
                                       f"{late.size} after the step, {before} and "
                                       f"{cycles} needed")
        edges[name] = (early[-before:], late[:cycles], div)
    lock_early, lock_late, lock_div = edges["lock"]
    step_early, step_late, step_div = edges["step"]
    # The runs' time axes part after the step, and their printed times are
    # rounded, so a later reference edge is matched to a tenth of the step.
    if np.max(np.abs(step_early - lock_early)) > PREFIX_TOLERANCE or \
            np.max(np.abs(step_late - lock_late - step)) > abs(step) / 10:
        raise measure.MeasureError("the two runs' references are not the same cycles")
    apart = np.max(np.abs(measure.phase_errors(step_early, step_div, T_REF)
                          - measure.phase_errors(lock_early, lock_div, T_REF)))
    if apart > PREFIX_TOLERANCE:
        raise measure.MeasureError(f"the step run differs from the lock run by "
                                   f"{apart * 1e12:.3f} ps before the step")
    after = (measure.phase_errors(step_late, step_div, T_REF)
             - measure.phase_errors(lock_late, lock_div, T_REF))
    return after / -step


def transistor_figures(run, step_run, vdd, ratio, tau_cycles, f_ref=F_REF):
    """Figures over the lock run's drift-tested cycles, and the step response.

    The loop is still settling with its slowest time constant, tau_cycles,
    towards a static phase that the counted cycles cannot reach, and the
    let-go's phase offset adds a faster transient. Every cycle from
    LET_GO_CYCLES to the run's end is fitted with
    a + b exp(-k / tau) + c exp(-k / fast), fast free, and a is the static
    phase. The slow tail is taken out of both spur windows. The step
    response is the step run less the lock run, which takes out every tail.
    """
    time_axis, columns = run["wave"]
    ref = measure.crossings(time_axis, columns["v(ref)"], vdd / 2, "rise")
    div = measure.crossings(time_axis, columns["v(div)"], vdd / 2, "rise")
    out = measure.crossings(time_axis, columns["v(clk_p)"], vdd / 2, "rise")
    ref = ref[ref > run["closed_at"]]
    before = ref[ref < run["end_at"]]
    locked = before[-(LOCKED_CYCLES + 1):]
    if locked.size < LOCKED_CYCLES + 1 or before.size < RUN_IN_CYCLES + LOCKED_CYCLES:
        raise measure.MeasureError(f"{before.size} reference edges in the lock run, "
                                   f"{RUN_IN_CYCLES + LOCKED_CYCLES} needed")
    count = count_error(out, locked, ratio)
    power = measure.mean_power(time_axis, -columns["i(vdd)"], vdd, locked[0], locked[-1])
    rail = columns["v(vreg)"] - columns["v(vss)"]

    # tail of the settling loop, cycle k at before[k]
    errors = measure.phase_errors(before, div, 1 / f_ref)
    fitted = errors[LET_GO_CYCLES:]
    fast = measure.time_constant(fitted, FASTEST_TAIL, tau_cycles / 2, others=(tau_cycles,),
                                 clamp=True)
    fit = measure.exponential_fit(fitted, (tau_cycles, fast), LET_GO_CYCLES)
    response = step_difference(run["wave"], step_run["wave"], step_run["step_at"],
                               PHASE_STEP, vdd)

    spurs = [measure.reference_spur_dbc(out, first, f_ref, SPUR_CYCLES, (tau_cycles / f_ref,))
             for first in (locked[0], locked[SPUR_CYCLES])]
    return {
        "count_error": count,
        "power_mw": power * 1e3,
        "static_phase_ps": fit["end"] * 1e12,
        "static_phase_residual_ps": fit["residual"] * 1e12,
        "static_phase_fast_cycles": fast,
        "static_phase_counted_ps": float(errors[-LOCKED_CYCLES:].mean()) * 1e12,
        "spur_dbc": max(spurs),
        "spur_first_dbc": spurs[0],
        "spur_second_dbc": spurs[1],
        "spur_ripple_dbc": measure.ripple_spur_dbc(time_axis, rail, run["kvco"], f_ref,
                                                   locked[0], LOCKED_CYCLES),
        "step_first": float(response[0]),
        "step_correction_pct": float((response[0] - response[-1]) * 100),
        "series": response * -PHASE_STEP,
    }


# ------------------------------------------------------------------------------
# Whole transistor loop from the preset (make loop-full)
# ------------------------------------------------------------------------------

def whole_run(work, corner, vdd, ratio, ring, log, offset=0.0):
    target = ratio * F_REF
    vreg, preset = ring.locked(target)

    def deck(stop):
        return top_deck(corner, vdd, ratio, ring.band, preset + offset, preset + offset, vreg,
                        stop)

    return settling_run(work, corner, vdd, ratio, ring, log, offset, deck=deck,
                        vectors=VECTORS_TOP,
                        folder="whole", align_at=T_ALIGN_TRANSISTOR)


# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------

def characterised(corner, vdd, temp, ratio, work, log):
    """Plant of the corner's own temperature, and the ring fitted to it at the searched band.

    When the characterisation fails, the bench goes on without a plant: the
    band and the ring come from its own scan and model_err_pct is not
    printed, so that row fails while the lock rows are still judged.
    """
    try:
        plant = characterise.characterise(corner, vdd, [temp], os.environ["SIGNOFF_HEADER"],
                                          os.environ["SIGNOFF_NETLIST"], work / "charac",
                                          log=lambda text: log(f"characterisation: {text}"),
                                          noise=False)
        band = model.search_band(plant, ratio, temp)
        point = model.operating_point(plant, ratio, temp, band)
        ring = ring_from_plant(plant, temp, band, ratio * F_REF)
    except (characterise.CharacteriseError, measure.MeasureError, model.ModelError,
            BenchError, ValueError) as error:
        log(f"characterisation failed ({error}); the band and ring come from the bench's "
            "own scan")
        return None, None
    log(f"model: band {band} from the search, locked at vctrl {point.vctrl:.4f} V, "
        f"Kvco {point.kvco_hz_v / 1e9:.3f} GHz/V, Icp {point.icp_a * 1e6:.2f} uA")
    log(f"ring at band {band} from the characterisation: " + ", ".join(
        f"vreg {v:.3f} V {f / 1e6:.2f} MHz {i * 1e3:.2f} mA"
        for v, f, i in zip(ring.volts, ring.freqs, ring.currents))
        + f"; divider delay {ring.div_delay * 1e12:.0f} ps")
    return plant, ring


def main(argv=None):
    global RELTOL_TRANSISTOR
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--form", choices=("two-run", "whole", "held"),
                        default=os.environ.get("TUTRIN_LOOP", "two-run"),
                        help="two-run (default, or $TUTRIN_LOOP), whole, or held")
    parser.add_argument("--reltol", default=os.environ.get("TUTRIN_RELTOL",
                                                          str(RELTOL_CONVERGED)),
                        help="reltol of the transistor runs, or 'default' for ngspice's "
                             f"(default $TUTRIN_RELTOL, else {RELTOL_CONVERGED})")
    parser.add_argument("--held-start", default=os.environ.get("TUTRIN_HELD_START", ""),
                        help="band,vctrl,rc,vreg of the held ring alone "
                             "(default $TUTRIN_HELD_START)")
    parser.add_argument("--held-stop", type=float,
                        default=float(os.environ.get("TUTRIN_HELD_STOP", "0")),
                        help="stop time in s of the held ring's deck, 0 for the transistor "
                             "run's own (default $TUTRIN_HELD_STOP, else 0)")
    parser.add_argument("--step-scale", type=float,
                        default=float(os.environ.get("TUTRIN_STEP_SCALE", "1")),
                        help="scale every time step (default $TUTRIN_STEP_SCALE, else 1)")
    parser.add_argument("--preset-offset-mv", type=float,
                        default=float(os.environ.get("TUTRIN_PRESET_OFFSET_MV", "0")),
                        help="move both loop-filter presets from the predicted vctrl "
                             "(default $TUTRIN_PRESET_OFFSET_MV, else 0)")
    args = parser.parse_args(argv)
    offset = args.preset_offset_mv / 1e3
    if not 0 < args.step_scale <= 1:
        sys.stderr.write("loopbench: the step scale must lie in (0, 1]\n")
        return 2
    for run, step in STEP_OWN.items():
        STEP[run] = step * args.step_scale
    if args.reltol == "default":
        RELTOL_TRANSISTOR = None
    else:
        try:
            RELTOL_TRANSISTOR = float(args.reltol)
        except ValueError:
            RELTOL_TRANSISTOR = -1.0
        if not 0 < RELTOL_TRANSISTOR < 0.01:
            sys.stderr.write(f"loopbench: reltol '{args.reltol}' is not a number in (0, 0.01)\n")
            return 2
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER",
                 "SIGNOFF_VDD", "SIGNOFF_TEMP"):
        if not os.environ.get(name):
            sys.stderr.write(f"loopbench: ${name} is not set\n")
            return 2
    corner = os.environ["SIGNOFF_CORNER"]
    if corner not in RATIO:
        sys.stderr.write(f"loopbench: no divide ratio for corner {corner}\n")
        return 2
    vdd = float(os.environ["SIGNOFF_VDD"])
    temp = float(os.environ["SIGNOFF_TEMP"])
    ratio = RATIO[corner]
    work = Path(os.environ["SIGNOFF_DIR"])
    started = time.process_time()
    failures = []

    def log(text):
        print(f"loopbench: {text}", flush=True)

    def cpu():
        usage = os.times()
        return time.process_time() - started + usage.children_user + usage.children_system

    def show(values):
        for name, value in values.items():
            print(measure.format_figure(name, float(value)), flush=True)

    try:
        log("time steps " + ", ".join(f"{run} {step * 1e12:.0f} ps"
                                       for run, step in STEP.items())
            + f"; reltol of the transistor runs {RELTOL_TRANSISTOR or 'default'}")
        if args.form == "held":
            try:
                band, *levels = args.held_start.split(",")
                band, (vctrl, rc, vreg) = int(band), (float(level) for level in levels)
            except ValueError:
                sys.stderr.write(f"loopbench: --held-start '{args.held_start}' is not "
                                 "band,vctrl,rc,vreg\n")
                return 2
            freqs = held_ring(work, corner, vdd, ratio, band,
                              {"vctrl": vctrl, "rc": rc, "vreg": vreg}, log,
                              stop=args.held_stop or None)
            show({"held_ring_mhz": freqs[-1] / 1e6, "cpu_s": cpu()})
            return 0
        plant, ring = characterised(corner, vdd, temp, ratio, work, log)
        show({"cpu_charac_s": cpu()})
        if ring is None:
            ring = scan(work, corner, vdd, ratio, None, None, log)
            show({"cpu_scan_s": cpu()})
        band = ring.band
        show({"band": ring.band, "div_delay_ps": ring.div_delay * 1e12})

        if args.form == "whole":
            result = whole_run(work, corner, vdd, ratio, ring, log, offset)
            log(f"figures of the whole transistor loop (every block schematic), N = {ratio}, "
                "from the preset")
            figures = lock_figures(result["wave"], vdd, result["pump_on"], out="v(clk_p)",
                                   multiple=ratio)
            show({"lock_pp_ps": figures["lock_pp_ps"], "freq_err_ppm": figures["freq_err_ppm"],
                  "static_phase_ps": abs(figures["phase_mean_s"]) * 1e12,
                  "settle_cycles": result["cycles"], "cpu_s": cpu()})
            if not result["settled"]:
                failures.append(f"settling test not met within {SETTLE_MAX} cycles")
        else:
            settling = settling_run(work, corner, vdd, ratio, ring, log, offset)
            figures = lock_figures(settling["wave"], vdd, settling["pump_on"])
            log(f"figures of the settling run (ring and divider behavioural, fitted to the "
                f"{'characterisation' if plant else 'ring scan'} at {corner}; other blocks "
                f"schematic), N = {ratio}")
            time_axis, columns = settling["wave"]
            ends = {name: float(np.interp(time_axis[-1], time_axis, columns[f"v({name})"]))
                    for name in ("vctrl", "xlpf.rc", "vreg")}
            tau, tail_fit = settling_tail(settling["wave"], vdd, settling["pump_on"])
            if plant is not None:
                point = model.operating_point(plant, ratio, temp, band)
                predicted = model.step_response(plant, ratio, temp, band, point.vctrl,
                                                PHASE_STEP, TAIL_FROM + 4 * SETTLE_CHUNK)
                log(f"slowest time constant of the edge model's step response "
                    f"{measure.time_constant(predicted[TAIL_FROM:]):.1f} cycles, of the "
                    f"settling run {tau:.1f} cycles")
            show({"lock_pp_ps": figures["lock_pp_ps"], "freq_err_ppm": figures["freq_err_ppm"],
                  "settle_cycles": settling["cycles"],
                  "settle_phase_drift_ps": settling["phase_drift"] * 1e12,
                  "settle_vctrl_drift_uv": settling["vctrl_drift"] * 1e6,
                  "settle_phase_ps": figures["phase_mean_s"] * 1e12,
                  "settle_end_phase_ps": tail_fit["end"] * 1e12,
                  "settle_tau_cycles": tau,
                  "settle_tail_residual_ps": tail_fit["residual"] * 1e12,
                  "vctrl_preset_v": settling["preset"], "vctrl_lock_v": ends["vctrl"],
                  "cpu_settled_s": cpu()})
            if not settling["settled"]:
                failures.append(f"settling test not met within {SETTLE_MAX} cycles")

            start = {"vctrl": ends["vctrl"], "rc": ends["xlpf.rc"], "vreg": ends["vreg"]}
            run, step_run = transistor_runs(work, corner, vdd, ratio, ring, start,
                                            figures["phase_mean_s"], log)
            result = transistor_figures(run, step_run, vdd, ratio, tau)
            log("transistor step response, the lock run taken out "
                + " ".join(f"{value * 1e12:.0f}" for value in result["series"]) + " ps")
            figures = {"count_error": result["count_error"], "power_mw": result["power_mw"],
                       "static_phase_ps": result["static_phase_ps"],
                       "static_phase_residual_ps": result["static_phase_residual_ps"],
                       "static_phase_counted_ps": result["static_phase_counted_ps"],
                       "static_phase_fast_cycles": result["static_phase_fast_cycles"],
                       "spur_dbc": result["spur_dbc"],
                       "spur_first_dbc": result["spur_first_dbc"],
                       "spur_second_dbc": result["spur_second_dbc"],
                       "spur_ripple_dbc": result["spur_ripple_dbc"],
                       "held_error_ppm": (run["held_mhz"][-1] * 1e6 / (ratio * F_REF) - 1) * 1e6,
                       "transistor_cycles": run["cycles"],
                       "transistor_phase_drift_ps": run["phase_drift"] * 1e12,
                       "transistor_vctrl_drift_uv": run["vctrl_drift"] * 1e6,
                       "step_first": result["step_first"],
                       "step_correction_pct": result["step_correction_pct"]}
            if not run["settled"]:
                failures.append(f"drift test of the transistor run not met within "
                                f"{TRANSISTOR_MAX} cycles")
            log(f"transistor run: static phase from a + b exp(-k / {tau:.1f}) + c exp(-k / "
                f"{result['static_phase_fast_cycles']:.2f}) over cycles {LET_GO_CYCLES + 1} to "
                f"{run['cycles']}; spur windows of {SPUR_CYCLES} cycles from cycle "
                f"{run['cycles'] - LOCKED_CYCLES + 1}, the slow tail taken out")
            if plant is None:
                log("model_err_pct is not printed: the characterisation failed, so the edge "
                    "model has no plant")
            else:
                predicted = model.step_response(plant, ratio, temp, band, point.vctrl,
                                                PHASE_STEP, STEP_CYCLES)
                log("model step response "
                    + " ".join(f"{value * 1e12:.0f}" for value in predicted) + " ps")
                figures["model_err_pct"] = model.model_err_pct(predicted, result["series"])
            log(f"figures of the transistor run (every block schematic, started in lock), "
                f"N = {ratio}; model_err_pct against the edge model's step response")
            show(figures)
            if abs(result["count_error"]) >= 0.5:
                failures.append(f"count error {result['count_error']:.2f} in "
                                f"{LOCKED_CYCLES} cycles")
            if result["step_correction_pct"] <= 0:
                failures.append("the phase step was not corrected in the right sense")
            show({"cpu_s": cpu()})
    except (BenchError, measure.MeasureError, characterise.CharacteriseError,
            model.ModelError) as error:
        sys.stderr.write(f"loopbench: {error}\n")
        return 1
    if failures:
        sys.stderr.write("loopbench: " + "; ".join(failures) + "\n")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
