# ==============================================================================
# characterise.py - block characterisation for the edge model
# ==============================================================================
"""Measures every block of one corner through $SIGNOFF_HEADER and
$SIGNOFF_NETLIST and returns a Plant.

    python3 -m tutrin.characterise CORNER OUT.json [--work DIR]

runs outside signoff with the header and netlist that signoff left in
build/signoff (or $SIGNOFF_HEADER and $SIGNOFF_NETLIST when set).

Runs that do not need each other's results go side by side, one ngspice
thread and one folder each, at most $TUTRIN_CHARAC_JOBS at a time (by
default half the cores, at most 3). Notes, logs and results come out in the
same order and with the same values as with one run at a time.
"""

import argparse
import math
import os
import re
import signal
import subprocess
import sys
import threading
import time
from dataclasses import dataclass, field, replace
from functools import partial
from pathlib import Path

import numpy as np

from tutrin import measure
from tutrin.loopgain import WINDOW
from tutrin.plant import Plant

BOLTZMANN = 1.380649e-23

# ------------------------------------------------------------------------------
# Grids and bench settings
# ------------------------------------------------------------------------------

RAILS       = np.round(np.arange(0.92, 1.5601, 0.02), 3)   # 0.92 to 1.56 V, 50 mV past the top at 1.89 V
PUMP_V      = np.round(np.arange(0.92, 1.5601, 0.04), 3)
NOISE_F     = np.logspace(3, 9, 25)
BANDS       = np.arange(32)
WEIGHT_CODES = (31, 30, 29, 27, 23, 15, 0)
TEMP_ENDS   = (-40.0, 125.0)

T_RELEASE   = 1e-9                  # hold released
T_START     = 60e-9                 # ring start and rail recovery before any window
T_BAND      = 20e-9                 # one band window
T_BAND_SETTLE = 6e-9                # switch gates settle inside a window
RAMP_FROM   = 0.86                  # vmid source at the operating point
RAMP_TOP    = 1.60                  # rail at the turn of the ramp
RAMP_RATE   = 2.0e6                 # V/s of the vmid source
RAMP_LAG    = 80e-9                 # the filter's lag of vctrl behind the source, with
LAG_CAP     = 72.9e-12              # this much filter capacitance (C + C2, tt, first cut)
PLATEAU     = 7                     # windows of the bank run, source held
DIVIDER_CODES = (31, 15, 0)         # bands of the divider run, no two periods near 1:2
T_DIVIDER   = 75e-9                 # one band of the divider run, two div edges or more
PAIRING_MAX = 5e-3                  # estimated error of pairing a period with its mean rail
SETTLE_MAX  = 4e-3                  # first period against the window's fit
FIT_RMS_MAX = 2e-3                  # ln f residual of a band's rail fit
REACH_MAX   = 30e-3                 # extrapolation beyond the rails reached
HELD_ERROR  = 10e-3                 # rail within this of vctrl counts as held
STEP_RING   = 40e-12                # 50 steps a 500 MHz period
STEP_ISF    = 25e-12

ISF_SETTLE  = 100e-9                # ring start and rail recovery before the kicks
ISF_KICKS   = 24
ISF_SPACING = 5                     # ring periods from kick to kick
ISF_CHARGE  = 20e-15
ISF_TARGET  = 500e6                 # band of the ISF run: nearest this at the floor
SNAPSHOTS   = 24
HOLD_OHMS   = 10.0                  # noiseless holds of the ring nodes in the noise run

F_REF       = 25e6
RING_NODES  = ("p0", "n0", "p1", "n1", "p2", "n2", "p3", "n3")


class CharacteriseError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Waveform and spectrum measurements
# ------------------------------------------------------------------------------

def window_frequency(edges, start, stop, least=3):
    """Mean frequency from the edges inside [start, stop]."""
    inside = measure.window(edges, start, stop)
    if inside.size < least:
        raise CharacteriseError(f"{inside.size} edges in {start * 1e9:.1f} to "
                                f"{stop * 1e9:.1f} ns, {least} needed")
    return measure.mean_frequency(inside)


def time_average(time, value, start, stop):
    return measure.mean_value(time, value, start, stop)


def period_samples(edges, time, rail, start, stop):
    """(rail, frequency, rail change) of every period inside [start, stop].

    edges holds the rising and falling zero crossings of a differential
    phase. Each period runs from one crossing to the next of the same
    direction, one starting at every crossing, and is paired with the mean
    rail over it. The halves of the extracted ring's period differ by about
    0.6% at band 31 (ss, 125 C), so half periods alone alternate about the
    ring's frequency.
    """
    edges = measure.window(np.sort(edges), start, stop)
    if edges.size < 3:
        return np.zeros(0), np.zeros(0), np.zeros(0)
    levels, changes = [], []
    for first, last in zip(edges[:-2], edges[2:]):
        levels.append(measure.mean_value(time, rail, first, last))
        changes.append(float(np.interp(last, time, rail) - np.interp(first, time, rail)))
    return np.array(levels), 1.0 / (edges[2:] - edges[:-2]), np.array(changes)


def pairing_error(changes, slope, curvature):
    """Largest relative error of pairing a period with its mean rail.

    Over a period in which the rail moves by dV, the frequency read is
    the mean of f over time, which differs from f at the mean rail by about
    dV^2 (slope^2 + curvature)/24, slope and curvature being those of ln f.
    """
    changes, slope, curvature = (np.asarray(v, dtype=float) for v in (changes, slope, curvature))
    return float(np.max(np.abs(changes ** 2 * (slope ** 2 + curvature) / 24)))


def local_fit(volts, values, at, width, curvature=False):
    """Value and slope (and curvature) at each point of a quadratic fitted to
    the samples within width of it, weighted by a tricube of the distance."""
    results, slopes, bends = [], [], []
    for point in np.atleast_1d(at):
        distance = np.abs(volts - point)
        reach = max(width, np.sort(distance)[min(8, distance.size - 1)] * 1.01)
        weight = np.clip(1 - (distance / reach) ** 3, 0, None) ** 3
        used = weight > 0
        if used.sum() < 4:
            raise CharacteriseError(f"too few samples near {point:.3f} V for a local fit")
        offset = volts[used] - point
        root = np.sqrt(weight[used])
        design = np.column_stack([np.ones_like(offset), offset, offset ** 2]) * root[:, None]
        solution, *_ = np.linalg.lstsq(design, values[used] * root, rcond=None)
        results.append(solution[0])
        slopes.append(solution[1])
        bends.append(2 * solution[2])
    if curvature:
        return np.array(results), np.array(slopes), np.array(bends)
    return np.array(results), np.array(slopes)


def fit_rails(volts, freqs, rails, width=0.08):
    """Frequencies on the grid rails from samples along a rail ramp.

    ln f is fitted locally by a weighted quadratic, since the ring's pull-ups
    work near threshold and no low-order polynomial holds over the whole
    span. Up to REACH_MAX beyond the samples the fit is extrapolated; further
    out, where the ring stopped or the regulator could not take the rail,
    ln f continues along its slope at the last rail reached, which is an
    estimate and is reported as such. Returns (frequencies, rms residual of
    ln f, ln-slope at each grid rail, (lowest, highest) rail sampled).
    """
    volts = np.asarray(volts, dtype=float)
    freqs = np.asarray(freqs, dtype=float)
    rails = np.asarray(rails, dtype=float)
    if volts.size < 12 or volts.shape != freqs.shape:
        raise CharacteriseError(f"{volts.size} samples are too few for a rail fit")
    if not (np.all(np.isfinite(volts)) and np.all(np.isfinite(freqs))) or np.any(freqs <= 0):
        raise CharacteriseError("rail fit samples must be finite and frequencies positive")
    low, high = float(volts.min()), float(volts.max())
    if high - low < 0.25:
        raise CharacteriseError(f"samples cover only {low:.3f} to {high:.3f} V")
    logs = np.log(freqs)
    inside = (rails >= low - REACH_MAX) & (rails <= high + REACH_MAX)
    values = np.empty(rails.size)
    slope = np.empty(rails.size)
    values[inside], slope[inside] = local_fit(volts, logs, rails[inside], width)
    for edge, outside in ((low - REACH_MAX, rails < low - REACH_MAX),
                          (high + REACH_MAX, rails > high + REACH_MAX)):
        if outside.any():
            value, rate = local_fit(volts, logs, [edge], width)
            values[outside] = value[0] + rate[0] * (rails[outside] - edge)
            slope[outside] = rate[0]
    at_samples, _ = local_fit(volts, logs, volts, width)
    residual = float(np.sqrt(np.mean((at_samples - logs) ** 2)))
    return np.exp(values), residual, slope, (low, high)


def bank_fractions(codes, periods):
    """Period of every band as a fraction of the bank's span, from a few bands.

    The period is taken as linear in the switched-in capacitance: T(code) =
    T31 + sum of w_i over the bits that are low. Returns the fraction
    (T(code) - T31)/(T0 - T31) for codes 0 to 31 and the largest residual of
    the fit as a fraction of the band-0 period.
    """
    codes = np.asarray(codes, dtype=int)
    periods = np.asarray(periods, dtype=float)
    if codes.size != periods.size or 31 not in codes or 0 not in codes:
        raise CharacteriseError("bank fit needs bands 0 and 31 among its codes")
    low = np.array([[0.0 if (code >> bit) & 1 else 1.0 for bit in range(5)] for code in codes])
    design = np.hstack([np.ones((codes.size, 1)), low])
    if np.linalg.matrix_rank(design) < 6:
        raise CharacteriseError("bank fit needs every bit cleared alone at least once")
    solution, *_ = np.linalg.lstsq(design, periods, rcond=None)
    residual = float(np.max(np.abs(design @ solution - periods)) / np.max(periods))
    every = np.array([[0.0 if (code >> bit) & 1 else 1.0 for bit in range(5)] for code in BANDS])
    model = solution[0] + every @ solution[1:]
    span = model[0] - model[31]
    if span <= 0:
        raise CharacteriseError("band 0 is not slower than band 31")
    return (model - model[31]) / span, residual


def ring_table(p31, p0, fractions):
    """Frequencies (bands, rails) from the band-31 and band-0 periods at each rail."""
    p31 = np.asarray(p31, dtype=float)
    p0 = np.asarray(p0, dtype=float)
    periods = p31[None, :] + np.asarray(fractions)[:, None] * (p0 - p31)[None, :]
    return 1.0 / periods


def pole_from_response(freqs, response):
    """Low-frequency gain and -3 dB frequency of a transfer, interpolated in log f."""
    freqs = np.asarray(freqs, dtype=float)
    magnitude = np.abs(np.asarray(response, dtype=complex))
    if freqs.size < 3 or magnitude.shape != freqs.shape or not np.all(np.isfinite(magnitude)):
        raise CharacteriseError("pole fit needs three or more finite response points")
    gain = magnitude[0]
    below = np.nonzero(magnitude < gain / math.sqrt(2))[0]
    if gain <= 0 or below.size == 0 or below[0] == 0:
        raise CharacteriseError("the response does not fall through -3 dB inside the sweep")
    k = below[0]
    level = gain / math.sqrt(2)
    fraction = (magnitude[k - 1] - level) / (magnitude[k - 1] - magnitude[k])
    pole = math.exp(math.log(freqs[k - 1]) + fraction * (math.log(freqs[k]) - math.log(freqs[k - 1])))
    return gain, pole


def held_range(vctrl, vreg, error):
    """First unbroken run of sweep points with the rail within error of vctrl."""
    vctrl = np.asarray(vctrl, dtype=float)
    held = np.abs(np.asarray(vreg, dtype=float) - vctrl) <= error
    if not held.any():
        raise CharacteriseError("the rail is not held anywhere along the sweep")
    first = int(np.argmax(held))
    last = first
    while last + 1 < held.size and held[last + 1]:
        last += 1
    return float(vctrl[first]), float(vctrl[last])


def pulse_widths(time, value, level):
    """(rise, width) of every whole high pulse of a trace."""
    rises = measure.crossings(time, value, level, "rise")
    falls = measure.crossings(time, value, level, "fall")
    widths = []
    for rise in rises:
        after = falls[falls > rise]
        if after.size:
            widths.append((rise, after[0] - rise))
    return widths


def edge_delay(clock_edges, out_edges, periods):
    """Delay from a clock edge to each output edge, one value for all.

    An output edge may come more than a clock period after the edge that
    caused it, so each window, at its own clock period, gives the delay
    modulo that period. The delay that brings every window together is
    taken. clock_edges and out_edges are lists, one array per window.
    """
    if len(clock_edges) != len(out_edges) or len(clock_edges) != len(periods):
        raise CharacteriseError("edge delay needs clock edges, output edges and a period a window")
    remainders, used = [], []
    for clock, out, period in zip(clock_edges, out_edges, periods):
        clock = np.asarray(clock, dtype=float)
        for edge in np.asarray(out, dtype=float):
            before = clock[clock < edge]
            if before.size:
                remainders.append(edge - before[-1])
                used.append(period)
    if len(remainders) < 2:
        raise CharacteriseError(f"{len(remainders)} output edges with a clock edge before them, "
                                f"2 needed")
    remainders, used = np.array(remainders), np.array(used)
    grid = np.arange(0.0, 4 * used.max(), 1e-12)
    counts = np.round((grid[:, None] - remainders[None, :]) / used[None, :])
    counts = np.maximum(counts, 0)
    cost = np.abs(remainders[None, :] + counts * used[None, :] - grid[:, None])
    worst = cost.max(axis=1)
    best = int(np.argmin(worst))
    if worst[best] > 0.05 * used.min():
        raise CharacteriseError("output edges do not keep one delay from the clock")

    # Another count of whole periods must fit clearly worse, which takes
    # windows of different periods.
    others = worst[np.abs(grid - grid[best]) > 0.5 * used.min()]
    if others.min() < max(4 * worst[best], 0.02 * used.min()):
        raise CharacteriseError("edge delay needs windows whose periods differ enough to "
                                "resolve whole periods")
    return float(np.mean(remainders + counts[best] * used))


def thresholds(sweep, output, level, edge):
    """Input values where output crosses level, in the direction given."""
    return measure.crossings(sweep, output, level, edge) if np.all(np.diff(sweep) > 0) \
        else -measure.crossings(-np.asarray(sweep), output, level, edge)


def fit_filter(freqs, admittance):
    """R, C and C2 of a series R-C with a shunt C2 from its admittance."""
    freqs = np.asarray(freqs, dtype=float)
    admittance = np.asarray(admittance, dtype=complex)
    if freqs.size < 4 or admittance.shape != freqs.shape or not np.all(np.isfinite(admittance)):
        raise CharacteriseError("filter fit needs four or more finite admittance points")
    omega = 2 * math.pi * freqs

    def solve(c2):
        branch = 1.0 / (admittance - 1j * omega * c2)
        resistance = float(np.median(branch.real))
        elastance = float(np.median(-branch.imag * omega))
        model = 1j * omega * c2 + 1.0 / (resistance + 1.0 / (1j * omega / elastance))
        error = float(np.sum(np.abs(model / admittance - 1) ** 2))
        return error, resistance, elastance

    top = float(admittance[-1].imag / omega[-1])
    if not top > 0:
        raise CharacteriseError("filter admittance is not capacitive at the top frequency")
    low, high = 0.5 * top, 1.5 * top
    golden = (math.sqrt(5) - 1) / 2
    for _ in range(100):
        left = high - golden * (high - low)
        right = low + golden * (high - low)
        if solve(left)[0] < solve(right)[0]:
            high = right
        else:
            low = left
    c2 = (low + high) / 2
    error, resistance, elastance = solve(c2)
    if resistance <= 0 or elastance <= 0 or c2 <= 0:
        raise CharacteriseError("filter admittance does not fit a series R-C with shunt C2")
    if error / freqs.size > 1e-3:
        raise CharacteriseError(f"filter fit leaves {math.sqrt(error / freqs.size):.2%} rms")
    return resistance, 1.0 / elastance, c2


def fit_white_flicker(freqs, psd):
    """(white, flicker) of psd = white + flicker/f, fitted in relative error."""
    freqs = np.asarray(freqs, dtype=float)
    psd = np.asarray(psd, dtype=float)
    if freqs.size < 3 or psd.shape != freqs.shape or np.any(psd < 0) \
            or not np.all(np.isfinite(psd)):
        raise CharacteriseError("white and flicker fit needs three or more points, none negative")
    if not np.any(psd > 0):
        return 0.0, 0.0
    design = np.column_stack([np.ones_like(freqs), 1.0 / freqs]) / \
        np.maximum(psd, 1e-12 * psd.max())[:, None]
    solution, *_ = np.linalg.lstsq(design, np.ones_like(freqs), rcond=None)
    return max(float(solution[0]), 0.0), max(float(solution[1]), 0.0)


def kick_sensitivity(edges, kicks, charges, period, before=3.2, after=(1.5, 4.8),
                     alternate=False):
    """Phase moved per unit charge of each kick.

    edges are the ring's zero crossings, spaced by period (a half period
    when both directions are given), and kicks the kick times. The edges
    within before periods ahead of a kick and from after[0] to after[1]
    periods behind it are fitted together by a quadratic in the edge count
    plus a step at the kick, so a slow drift of the rail does not read as a
    phase step. With alternate, a term that changes sign from edge to edge
    takes up halves of unequal length. Returns rad/C of each kick, for a
    phase of 2 pi a period.
    """
    edges = np.asarray(edges, dtype=float)
    if period <= 0 or len(kicks) != len(charges) or len(kicks) == 0:
        raise CharacteriseError("kick fit needs a period and one charge a kick")
    gains = []
    for kick, charge in zip(kicks, charges):
        if charge == 0:
            raise CharacteriseError("a kick of zero charge")
        ahead = edges[(edges > kick - before * period) & (edges < kick)]
        behind = edges[(edges > kick + after[0] * period) & (edges < kick + after[1] * period)]
        if ahead.size < 3 or behind.size < 2:
            raise CharacteriseError(f"too few ring edges around the kick at {kick * 1e9:.2f} ns")
        count_ahead = np.arange(ahead.size, dtype=float)
        skipped = int(round((behind[0] - ahead[-1]) / period)) - 1
        count_behind = ahead.size + skipped + np.arange(behind.size, dtype=float)
        count = np.concatenate([count_ahead, count_behind])
        step = np.concatenate([np.zeros(ahead.size), np.ones(behind.size)])
        columns = [np.ones_like(count), count, count ** 2, step]
        if alternate:
            columns.append((-1.0) ** count)
        design = np.column_stack(columns)
        solution, *_ = np.linalg.lstsq(design, np.concatenate([ahead, behind]), rcond=None)
        gains.append(-2 * math.pi * solution[3] / period / charge)
    return np.array(gains)


def kick_phases(rising, kicks):
    """Phase of each kick as a fraction of the period after the last rising edge."""
    rising = np.asarray(rising, dtype=float)
    phases = []
    for kick in kicks:
        index = np.searchsorted(rising, kick)
        if index == 0 or index >= rising.size:
            raise CharacteriseError(f"no ring period around the kick at {kick * 1e9:.2f} ns")
        phases.append((kick - rising[index - 1]) / (rising[index] - rising[index - 1]))
    return np.array(phases)


def reject_spikes(phases, gains, ratio=6.0):
    """Kicks that disagree with their neighbours in phase, replaced by the
    median of the two on either side.

    A kick that lands on the zero crossing it is read against can shift the
    crossing itself, and reads as a spike many times the ISF. Returns the
    mended gains and the indices replaced.
    """
    phases = np.asarray(phases, dtype=float)
    gains = np.asarray(gains, dtype=float).copy()
    if phases.size < 5 or gains.shape != phases.shape:
        raise CharacteriseError("spike test needs five or more kicks")
    order = np.argsort(phases)
    ordered = gains[order]
    neighbours = np.median(np.stack([np.roll(ordered, shift) for shift in (-2, -1, 1, 2)]),
                           axis=0)
    residual = ordered - neighbours
    scale = np.median(np.abs(residual))
    spikes = np.nonzero((np.abs(residual) > ratio * scale) &
                        (np.abs(residual) > 0.3 * np.median(np.abs(ordered)) * ratio))[0]
    ordered[spikes] = neighbours[spikes]
    gains[order] = ordered
    return gains, order[spikes]


def periodic_interp(phases, values, at):
    order = np.argsort(phases)
    phases = np.asarray(phases)[order]
    values = np.asarray(values)[order]
    wrapped_phase = np.concatenate([phases - 1, phases, phases + 1])
    wrapped_value = np.concatenate([values, values, values])
    return np.interp(np.asarray(at) % 1.0, wrapped_phase, wrapped_value)


def ring_phase_noise(sensitivity, white, flicker, nodes=8):
    """White and flicker coefficients of the ring's one-sided phase noise.

    sensitivity (rad/C) and white (A^2/Hz) are sampled at equal phases over
    one period; flicker holds one row a device of flicker numerators (A^2,
    density flicker/f) at the same phases. Each of the nodes is taken to see
    the same sources shifted in phase. S(f) = white/f^2 + flicker/f^3.
    """
    sensitivity = np.asarray(sensitivity, dtype=float)
    white = np.asarray(white, dtype=float)
    flicker = np.atleast_2d(np.asarray(flicker, dtype=float))
    if sensitivity.ndim != 1 or white.shape != sensitivity.shape \
            or flicker.shape[1] != sensitivity.size:
        raise CharacteriseError("sensitivity and noise must share one phase grid")
    if np.any(white < 0) or np.any(flicker < 0):
        raise CharacteriseError("noise densities must not be negative")
    scale = nodes / (2 * math.pi) ** 2
    white_term = scale * float(np.mean(sensitivity ** 2 * white))
    flicker_term = scale * float(np.sum(np.mean(sensitivity[None, :] * np.sqrt(flicker),
                                                axis=1) ** 2))
    return white_term, flicker_term


# ------------------------------------------------------------------------------
# ngspice files
# ------------------------------------------------------------------------------

def read_raw(path):
    """Vectors of an ngspice ASCII raw file, real or complex, by name."""
    path = Path(path)
    if not path.is_file():
        raise CharacteriseError(f"no raw file {path}")
    lines = path.read_text(errors="replace").splitlines()
    try:
        count = int(next(l for l in lines if l.startswith("No. Variables:")).split(":")[1])
        points = int(next(l for l in lines if l.startswith("No. Points:")).split(":")[1])
        flags = next(l for l in lines if l.startswith("Flags:")).split(":")[1]
        start = lines.index("Variables:") + 1
        values_at = lines.index("Values:") + 1
    except (StopIteration, ValueError, IndexError) as error:
        raise CharacteriseError(f"{path}: not an ngspice ASCII raw file ({error})") from None
    names = [lines[start + k].split()[1] for k in range(count)]
    words = " ".join(lines[values_at:]).split()
    is_complex = "complex" in flags
    per_point = count + 1
    if len(words) != points * per_point:
        raise CharacteriseError(f"{path}: {len(words)} values for {points} points of {count}")
    data = {}
    table = np.array(words, dtype=object).reshape(points, per_point)[:, 1:]
    for column, name in enumerate(names):
        cells = table[:, column]
        try:
            if is_complex:
                pairs = [cell.split(",") for cell in cells]
                data[name] = np.array([complex(float(a), float(b)) for a, b in pairs])
            else:
                data[name] = np.array([float(cell) for cell in cells])
        except ValueError:
            raise CharacteriseError(f"{path}: unreadable value in {name}") from None
    return data


def device_noise(data):
    """Output noise density squared (V^2/Hz) of every device, by top instance."""
    names = [name for name in data if re.match(r"onoise[._][a-z]\.", name)]
    totals = [name for name in names
              if not any(name != other and name.startswith(other)
                         and name[len(other)] in "._" for other in names)]
    groups = {}
    for name in totals:
        instance = re.match(r"onoise[._][a-z]\.([^.]+)", name).group(1)
        groups[instance] = groups.get(instance, 0.0) + data[name].real ** 2
    if not groups:
        raise CharacteriseError("noise run holds no device contributions")
    return groups


def log_values(text):
    values = {}
    for name, value in re.findall(r"^([A-Za-z_]\w*) = (\S+)\s*$", text, re.M):
        try:
            values[name] = float(value)
        except ValueError:
            raise CharacteriseError(f"unreadable value '{value}' for {name}") from None
    return values


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

@dataclass
class Bench:
    corner:  str
    vdd:     float
    temp:    float
    header:  Path
    netlist: Path
    work:    Path
    log:     list = field(default_factory=list)
    runs:    list = field(default_factory=list)
    ring_options: str = ""          # an .options line for the runs that hold the ring
    slots:   "Slots" = None
    rank:    int = 0

    def deck(self, title, temp, body, control):
        return "\n".join([
            f"* tutrin characterisation: {title}",
            f".include {self.header}",
            f".include {self.netlist}",
            f".temp {temp:g}",
            f".param vdd={self.vdd:g}",
            "",
            body,
            "",
            ".options method=trap",
            ".control",
            "set num_threads=1",
            "set wr_singlescale",
            "set wr_vecnames",
            "set filetype=ascii",
            control,
            "quit",
            ".endc",
            ".end",
            "",
        ])

    def simulate(self, name, temp, body, control):
        folder = self.work / name
        folder.mkdir(parents=True, exist_ok=True)
        for old in folder.iterdir():
            if old.is_file():
                old.unlink()
        (folder / "run.sp").write_text(self.deck(name, temp, body, control))
        environment = dict(os.environ, OPENBLAS_NUM_THREADS="1", OMP_NUM_THREADS="1")
        slots = self.slots or Slots(1)
        try:
            with open(folder / "run.log", "w") as log:
                status, cpu = slots.run(self.rank, ["ngspice", "-b", "run.sp"], folder, log,
                                        environment)
        except OSError as error:
            raise CharacteriseError(f"cannot run ngspice: {error}") from None
        self.runs.append((name, cpu))
        text = (folder / "run.log").read_text(errors="replace")
        if status != 0 or re.search(r"^\s*(Error|ERROR|Fatal)\b|Timestep too small|"
                                    r"simulation\(s\) aborted|no such vector|"
                                    r"Undefined parameter|Unable to open", text, re.M):
            raise CharacteriseError(f"ngspice failed in {folder}; see run.log")
        used = {float(value) for value in re.findall(r"Doing analysis at TEMP = (\S+)", text)}
        if not used:
            raise CharacteriseError(f"{folder}: ngspice ran no analysis")
        if any(abs(value - temp) > 0.01 for value in used):
            raise CharacteriseError(f"{folder}: ran at {sorted(used)} C, not {temp:g} C")
        return folder, text

    def note(self, text):
        self.log.append(text)


# ------------------------------------------------------------------------------
# Runs side by side
# ------------------------------------------------------------------------------

JOBS_MOST   = 3                     # default cap; the widest point of the plan is four runs


def charac_jobs():
    """ngspice runs at a time, from $TUTRIN_CHARAC_JOBS or half the cores up to JOBS_MOST."""
    text = os.environ.get("TUTRIN_CHARAC_JOBS", "").strip()
    if not text:
        return max(1, min(JOBS_MOST, (os.cpu_count() or 2) // 2))
    if not text.isdigit() or int(text) < 1:
        raise CharacteriseError(f"TUTRIN_CHARAC_JOBS must be a whole number of 1 or more, "
                                f"not '{text}'")
    return int(text)


class Stopped(Exception):
    """A step left out, or a run ended, because another step failed."""


class Slots:
    """At most jobs ngspice runs at a time, each free slot going to the lowest rank waiting."""

    def __init__(self, jobs):
        if jobs < 1:
            raise CharacteriseError(f"{jobs} runs at a time; 1 or more needed")
        self.jobs = jobs
        self.condition = threading.Condition()
        self.busy = 0
        self.most = 0
        self.waiting = set()
        self.processes = set()
        self.ended = set()
        self.stopped = False

    def run(self, rank, command, folder, output, environment):
        """Exit status and CPU seconds of command, run in folder once a slot is free."""
        with self.condition:
            self.waiting.add(rank)
            try:
                while not self.stopped and (self.busy >= self.jobs or min(self.waiting) != rank):
                    self.condition.wait()
            finally:
                self.waiting.discard(rank)
                self.condition.notify_all()
            if self.stopped:
                raise Stopped
            process = subprocess.Popen(command, cwd=folder, stdout=output,
                                       stderr=subprocess.STDOUT, env=environment)
            self.busy += 1
            self.most = max(self.most, self.busy)
            self.processes.add(process)

        # Wait for the exit without reaping, so that stop() never signals a
        # process id that the system may already have given to another process.
        try:
            os.waitid(os.P_PID, process.pid, os.WEXITED | os.WNOWAIT)
            with self.condition:
                self.processes.discard(process)
            _, status, usage = os.wait4(process.pid, 0)
            process.returncode = os.waitstatus_to_exitcode(status)

            # A failed run stops the rest before its slot is given up, so that no
            # queued run starts in it.
            with self.condition:
                ended = process.pid in self.ended
            if process.returncode != 0 and not ended:
                self.stop()
        finally:
            with self.condition:
                self.busy -= 1
                self.condition.notify_all()
        if self.stopped and (process.returncode == 0 or ended):
            raise Stopped
        return process.returncode, usage.ru_utime + usage.ru_stime

    def stop(self):
        """Ends the runs under way and refuses new ones."""
        with self.condition:
            self.stopped = True
            for process in self.processes:
                self.ended.add(process.pid)
                os.kill(process.pid, signal.SIGTERM)
            self.condition.notify_all()


@dataclass
class Step:
    work:   object
    needs:  tuple
    report: object
    bench:  Bench
    done:   threading.Event = field(default_factory=threading.Event)
    result: object = None
    error:  BaseException = None
    stopped: bool = False


class Plan:
    """Steps of a characterisation, each on a thread of its own.

    A step starts once the steps it needs have finished, and is called with
    its own copy of the bench followed by their results. Steps are ranked in
    the order they are added, which is the order of the runs one at a time:
    a free slot goes to the lowest rank waiting, and run() merges each step's
    notes and runs into the bench and calls its report in that order.
    """

    def __init__(self, bench, jobs):
        self.bench = bench
        self.slots = Slots(jobs)
        self.steps = []

    def add(self, work, *needs, report=None):
        step = Step(work, needs, report,
                    replace(self.bench, log=[], runs=[], slots=self.slots, rank=len(self.steps)))
        self.steps.append(step)
        return step

    def perform(self, step):
        try:
            for need in step.needs:
                need.done.wait()
            failed = any(need.error is not None or need.stopped for need in step.needs)
            if failed or self.slots.stopped:
                step.stopped = True
            else:
                step.result = step.work(step.bench, *(need.result for need in step.needs))
        except Stopped:
            step.stopped = True
        except BaseException as error:
            step.error = error
            self.slots.stop()
        finally:
            step.done.set()

    def run(self):
        """Runs every step; the first failure in rank order is raised."""
        threads = [threading.Thread(target=self.perform, args=(step,), daemon=True)
                   for step in self.steps]
        for thread in threads:
            thread.start()
        try:
            for step in self.steps:
                step.done.wait()
                if step.error is not None or step.stopped:
                    break
                self.bench.log += step.bench.log
                self.bench.runs += step.bench.runs
                if step.report is not None:
                    step.report(step.result)
        except BaseException:
            self.slots.stop()
            for thread in threads:
                thread.join()
            raise
        for thread in threads:
            thread.join()
        for step in self.steps:
            if step.error is not None:
                raise step.error
        if any(step.stopped for step in self.steps):
            raise CharacteriseError("steps were stopped with no failure among them")


def pin(name, level, ohms="1k"):
    return f"V{name} {name}_src 0 {level}\nR{name} {name}_src {name} {ohms}"


def pwl(points):
    return "pwl(" + " ".join(f"{t:.6g} {v:.6g}" for t, v in points) + ")"


def steps(times, values, edge=100e-12):
    points = [(0.0, values[0])]
    for when, old, new in zip(times[1:], values[:-1], values[1:]):
        points += [(when, old), (when + edge, new)]
    return pwl(points)


def band_sources(vdd, times, codes):
    """Band pins through 1 kOhm, stepping to each code at its time."""
    lines = []
    for bit in range(5):
        levels = [vdd if (code >> bit) & 1 else 0.0 for code in codes]
        lines.append(f"Vb{bit} b{bit}_src 0 {steps(times, levels)}\n"
                     f"Rb{bit} b{bit}_src b{bit} 1k")
    return "\n".join(lines)


def release(vdd):
    """Hold released at T_RELEASE."""
    return pwl([(0, vdd), (T_RELEASE, vdd), (T_RELEASE + 100e-12, 0)])


def bias_block(vdd, used):
    """tutrin_bias with every output not in used into its receiving diode."""
    lines = [pin("en", f"{vdd:g}"),
             "xbias vdd 0 en ib_reg ib_cp ib_win ib_dcc tutrin_bias"]
    for port in ("ib_reg", "ib_cp", "ib_win", "ib_dcc"):
        if port not in used:
            lines.append(f"XMD{port} {port} {port} 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 "
                         f"ad=1.16 as=1.16 pd=8.58 ps=8.58 ; receiver diode")
    return "\n".join(lines)


def ring_block(vdd, band, hold, band_source=None, shifters=True, divider=False):
    """Ring on vreg with its shifters and the prescaler as load.

    A held ring in a DC or noise run needs no shifters: they load only its
    switching nodes.
    """
    lines = []
    if band_source is None:
        for bit in range(5):
            lines.append(pin(f"b{bit}", f"{vdd if (band >> bit) & 1 else 0:g}"))
    else:
        lines.append(band_source)
    lines += [
        pin("hold", hold),
        "xring vreg 0 hold b0 b1 b2 b3 b4 p0 n0 p1 n1 p2 n2 p3 n3 tutrin_ring",
    ]
    if not shifters:
        return "\n".join(lines)
    lines += [
        "xls0 vdd 0 vreg p0 n0 div_clk div_clkb tutrin_lvshift",
        "xls1 vdd 0 vreg p1 n1 dum1_p dum1_n tutrin_lvshift",
        "xls2 vdd 0 vreg p2 n2 buf_inp buf_inn tutrin_lvshift",
        "xls3 vdd 0 vreg p3 n3 dum3_p dum3_n tutrin_lvshift",
        "xpre vdd 0 div_clk mc pclk tutrin_prescaler",
        "Cw_div_clk div_clk 0 4f",
        "Cw_pclk pclk 0 5f",
        "Cw_div_clkb div_clkb 0 6f",
        "Cbuf_inp buf_inp 0 15f",
        "Cbuf_inn buf_inn 0 15f",
        "Cw_dum1_p dum1_p 0 6f",
        "Cw_dum1_n dum1_n 0 6f",
        "Cw_dum3_p dum3_p 0 6f",
        "Cw_dum3_n dum3_n 0 6f",
    ]
    if not divider:
        return "\n".join(lines + [pin("mc", "0")])
    lines += [
        pin("s0", "0"), pin("s1", "0"), pin("s2", "0"),
        "xcnt vdd 0 pclk s0 s1 s2 mc div tutrin_counter",
        "Cw_mc mc 0 3f",
        "Cw_div div 0 8f",
        pin("ref", "0"),
        "xpfd vdd 0 ref div up upb dn dnb tutrin_pfd",
        "Cw_up up 0 3f\nCw_upb upb 0 3f\nCw_dn dn 0 3f\nCw_dnb dnb 0 3f",
    ]
    return "\n".join(lines)


def rail_block(vdd, vmid_source):
    """Regulator fed through the loop filter, preset to a bench vmid."""
    return "\n".join([
        f"Vvmid vmid_src 0 {vmid_source}",
        "Rvmid vmid_src vmid 1k noisy=0",
        pin("preset", f"{vdd:g}"),
        pin("presetb", "0"),
        "xlpf 0 vctrl preset presetb vmid tutrin_lpf",
        pin("en_reg", f"{vdd:g}"),
        "xreg vdd 0 en_reg vctrl ib_reg vreg_out tutrin_regulator",
        "Vload vreg_out vreg 0 ; meter of the ring current",
    ])


# ------------------------------------------------------------------------------
# Ring over band and rail
# ------------------------------------------------------------------------------

def ring_schedule(plateau, lag_s=RAMP_LAG):
    """vmid source points, measured spans [(start, stop, code, in plateau)] and stop time.

    The rail ramps up through the loop filter with band 0, which the
    operating point already holds, and down with band 31, so the bank
    switches only once, at the top. vctrl lags the ramped source by about
    RAMP_LAG, so the source steps by twice that at the turn and by that
    much for the pause of the bank run (plateau), which keeps vctrl moving
    on or standing still. The pause sits in the middle of the down ramp.
    """
    lag = RAMP_RATE * lag_s
    ramp_start = T_RELEASE + 20e-9
    first = T_RELEASE + T_START
    climb = (RAMP_TOP + lag - RAMP_FROM) / RAMP_RATE
    turn = ramp_start + climb
    points = [(0.0, RAMP_FROM), (ramp_start, RAMP_FROM), (turn, RAMP_TOP + lag),
              (turn + 1e-9, RAMP_TOP - lag)]
    spans = [(first, turn, 0, False)]
    fall = (RAMP_TOP - RAMP_FROM) / RAMP_RATE
    now, level = turn + 1e-9, RAMP_TOP - lag
    if plateau:
        half = fall / 2
        now += half
        level -= RAMP_RATE * half
        spans.append((turn, now, 31, False))
        points += [(now, level), (now + 1e-9, level + lag)]
        for code in WEIGHT_CODES:
            spans.append((now, now + T_BAND, code, True))
            now += T_BAND
        points += [(now, level + lag), (now + 1e-9, level)]
        start = now
        now += fall - half
        level -= RAMP_RATE * (fall - half)
        spans.append((start, now, 31, False))
    else:
        spans.append((turn, turn + fall, 31, False))
        now += fall
        level -= RAMP_RATE * fall
    points.append((now, level))
    return points, spans, now + 1e-9


def ring_options(bench):
    return f".options {bench.ring_options}" if bench.ring_options else ""


def run_ring(bench, temp, fractions=None, lag_s=RAMP_LAG):
    return analyse_ring(bench, temp, *simulate_ring(bench, temp, fractions is None, lag_s),
                        fractions)


def simulate_ring(bench, temp, plateau, lag_s=RAMP_LAG):
    """Windows and waveform of a ring run; only the bank run pauses its ramp."""
    points, windows, stop = ring_schedule(plateau, lag_s)
    times = [0.0] + [start for start, _, _, _ in windows]
    codes = [windows[0][2]] + [code for _, _, code, _ in windows]
    body = "\n".join([
        f"Vdd vdd 0 {bench.vdd:g}",
        bias_block(bench.vdd, {"ib_reg"}),
        rail_block(bench.vdd, pwl(points)),
        ring_block(bench.vdd, windows[0][2], release(bench.vdd),
                   band_sources(bench.vdd, times, codes)),
        ring_options(bench),
    ])
    saved = "v(vreg) v(vctrl) v(p0) v(n0) i(vload)"
    control = "\n".join([
        f"tran {STEP_RING:.4g} {stop:.6g} 0 {STEP_RING:.4g}",
        f"wrdata wave.txt {saved}",
    ])
    folder, _ = bench.simulate(f"ring_{temp:g}", temp, body, control)
    time, columns = measure.read_wrdata(folder / "wave.txt", saved.split())
    return windows, time, columns


def analyse_ring(bench, temp, windows, time, columns, fractions=None):
    vreg = columns["v(vreg)"]
    difference = columns["v(p0)"] - columns["v(n0)"]
    edges = np.sort(np.concatenate([measure.crossings(time, difference, 0.0, "rise"),
                                    measure.crossings(time, difference, 0.0, "fall")]))
    samples = {}
    currents = []
    previous = None
    for start, stop, code, in_plateau in windows:
        begin = start + (T_BAND_SETTLE if code != previous else 0.0)
        previous = code
        levels, freqs, changes = period_samples(edges, time, vreg, begin, stop)
        if levels.size == 0:
            raise CharacteriseError(f"{temp:g} C: no ring period in band {code} from "
                                    f"{begin * 1e9:.0f} to {stop * 1e9:.0f} ns")
        samples.setdefault((code, in_plateau), []).append((levels, freqs, changes))
        if not in_plateau:
            for left, right in zip(np.arange(begin, stop - 10e-9, 10e-9),
                                   np.arange(begin + 10e-9, stop, 10e-9)):
                currents.append((time_average(time, vreg, left, right),
                                 time_average(time, columns["i(vload)"], left, right)))

    curves, slopes, covered = {}, {}, {}
    for code in (31, 0):
        pieces = samples.get((code, False), []) + samples.get((code, True), [])
        volts = np.concatenate([v for v, _, _ in pieces])
        freqs = np.concatenate([f for _, f, _ in pieces])
        changes = np.concatenate([c for _, _, c in pieces])
        # Periods in which the rail moved too far for the ring's own slope
        # and curvature are not read as settled; near the rail where the ring
        # stops (ss, -40 C) these are the last few, which are left out.
        logs = np.log(freqs)
        _, local_slope, bend = local_fit(volts, logs, volts, 0.08, curvature=True)
        errors = np.abs(changes ** 2 * (local_slope ** 2 + bend) / 24)
        kept = errors <= PAIRING_MAX
        if kept.sum() < 0.8 * kept.size:
            raise CharacteriseError(f"{temp:g} C: band {code} moves its rail too fast for "
                                    f"{(~kept).sum()} of {kept.size} periods")
        if not kept.all():
            bench.note(f"ring {temp:g} C: band {code} leaves out {(~kept).sum()} periods "
                       f"from {volts[~kept].min():.3f} to {volts[~kept].max():.3f} V, where the "
                       f"rail moved too far for the ring's slope")
        volts, freqs, changes = volts[kept], freqs[kept], changes[kept]
        table, residual, slope, reached = fit_rails(volts, freqs, RAILS)
        covered[code] = reached
        if residual > FIT_RMS_MAX:
            raise CharacteriseError(f"{temp:g} C: band {code} leaves {residual:.2%} rms about "
                                    f"its rail fit")
        curves[code], slopes[code] = table, slope
        bench.note(f"ring {temp:g} C: band {code} pairing error up to "
                   f"{pairing_error(changes, local_slope[kept], bend[kept]):.2%}, fit "
                   f"residual {residual:.3%} rms")

        # the first periods after the band changed must already sit on the fit
        logs = np.log(freqs)
        for levels, span, _ in pieces:
            if levels[0] < reached[0] or levels[0] > reached[1]:
                continue
            expected, _ = local_fit(volts, logs, levels[:1], 0.08)
            first = math.log(span[0]) - float(expected[0])
            if abs(first) > SETTLE_MAX:
                raise CharacteriseError(f"{temp:g} C: band {code} at {levels[0]:.3f} V is "
                                        f"{first:.2%} from its fit in its first period")

    if fractions is None:
        fractions, residual_bank = plateau_fractions(samples, curves, slopes)
        bench.note(f"ring {temp:g} C: bank fit residual {residual_bank:.2%}")
    frequencies = ring_table(1.0 / curves[31], 1.0 / curves[0], fractions)
    volts, amps = np.array(currents).T
    order = np.argsort(volts)
    bench.note(f"ring {temp:g} C: band 0 {curves[0][0] / 1e6:.1f} to {curves[0][-1] / 1e6:.1f} MHz, "
               f"band 31 {curves[31][0] / 1e6:.1f} to {curves[31][-1] / 1e6:.1f} MHz over "
               f"{RAILS[0]:.2f} to {RAILS[-1]:.2f} V")
    low = max(reach[0] for reach in covered.values())
    high = min(reach[1] for reach in covered.values())
    if low > RAILS[0] + REACH_MAX or high < RAILS[-1] - REACH_MAX:
        bench.note(f"ring {temp:g} C: sampled from {low:.3f} to {high:.3f} V only; the table "
                   f"continues ln f along its slope beyond")
    top = float(max(np.max(levels) for pieces in samples.values() for levels, _, _ in pieces))
    return {"ring_hz": frequencies, "fractions": fractions,
            "current": (volts[order], amps[order]), "covered": (low, high), "top": top}


def rail_current_table(volts, amps, rails=RAILS, least=8):
    """Ring rail current on the rail grid: a cubic through the 10 ns averages.

    Both ramps' averages are taken together; beyond the rails they reach the
    table holds its end values.
    """
    volts = np.asarray(volts, dtype=float)
    amps = np.asarray(amps, dtype=float)
    if volts.shape != amps.shape or volts.ndim != 1:
        raise CharacteriseError("rail current samples and their rails differ in shape")
    if volts.size < least or not np.all(np.isfinite(volts)) or not np.all(np.isfinite(amps)):
        raise CharacteriseError(f"{volts.size} rail current samples, {least} finite ones needed")
    if np.ptp(volts) < 0.1:
        raise CharacteriseError("the rail current samples span less than 0.1 V")
    centre = float(np.mean(volts))
    fit = np.polyfit(volts - centre, amps, 3)
    table = np.polyval(fit, np.clip(rails, volts.min(), volts.max()) - centre)
    if np.any(table <= 0):
        raise CharacteriseError("the ring's rail current fit falls to zero or below")
    return table


def plateau_fractions(samples, curves, slopes):
    """Bank fractions from the plateau windows, each moved to one rail.

    Each band is moved along a ln-slope between those of bands 31 and 0 in
    proportion to its own fraction, which two passes settle.
    """
    found = {}
    for code in WEIGHT_CODES:
        pieces = samples.get((code, True))
        if not pieces:
            raise CharacteriseError(f"no ring periods in the band {code} window of the bank run")
        levels = np.concatenate([v for v, _, _ in pieces])
        freqs = np.concatenate([f for _, f, _ in pieces])
        found[code] = (float(np.mean(levels)), float(np.mean(np.log(freqs))))
    reference = float(np.mean([level for level, _ in found.values()]))
    slope31 = float(np.interp(reference, RAILS, slopes[31]))
    slope0 = float(np.interp(reference, RAILS, slopes[0]))
    fractions = 1.0 - BANDS / 31.0
    for _ in range(2):
        periods = []
        for code in WEIGHT_CODES:
            level, log_freq = found[code]
            slope = slope31 + fractions[code] * (slope0 - slope31)
            periods.append(math.exp(-(log_freq + slope * (reference - level))))
        fractions, residual = bank_fractions(WEIGHT_CODES, periods)
    return fractions, residual


def run_divider(bench, temp, rail):
    """Ring edge to div edge, N = 16, with the ring on a rail held at rail.

    The divider doubles the cost of a ring run, so it runs here alone for a
    few bands rather than through the ramps. An ideal source holds the rail,
    so the windows need no time for the regulator's recovery.
    """
    start = T_RELEASE + 10e-9
    windows = [(start + index * T_DIVIDER, start + (index + 1) * T_DIVIDER)
               for index in range(len(DIVIDER_CODES))]
    times = [0.0] + [begin for begin, _ in windows[1:]]
    body = "\n".join([
        f"Vdd vdd 0 {bench.vdd:g}",
        f"Vrail vreg 0 {rail:.6f}",
        ring_block(bench.vdd, DIVIDER_CODES[0], release(bench.vdd),
                   band_sources(bench.vdd, times, DIVIDER_CODES), divider=True),
        ring_options(bench),
    ])
    saved = "v(p0) v(n0) v(div)"
    stop = windows[-1][1]
    control = "\n".join([
        f"tran {STEP_RING:.4g} {stop:.6g} 0 {STEP_RING:.4g}",
        f"wrdata wave.txt {saved}",
    ])
    folder, _ = bench.simulate(f"divider_{temp:g}", temp, body, control)
    time, columns = measure.read_wrdata(folder / "wave.txt", saved.split())
    delay = divider_delay(bench, windows, time, columns)
    bench.note(f"divider {temp:g} C: {delay * 1e12:.0f} ps from ring edge to div edge at "
               f"{rail:.3f} V")
    return delay


def divider_delay(bench, windows, time, columns):
    """Ring edge to div edge over the windows of the divider run."""
    clock = measure.crossings(time, columns["v(p0)"] - columns["v(n0)"], 0.0, "rise")
    div = measure.crossings(time, columns["v(div)"], bench.vdd / 2, "rise")
    clocks, outs, periods = [], [], []
    for start, stop in windows:
        # a div edge needs only the ring edge before it, so the whole window
        # counts; the period, which resolves whole periods, is read after settling
        clocks.append(measure.window(clock, start - 20e-9, stop))
        outs.append(measure.window(div, start, stop))
        periods.append(1.0 / window_frequency(clock, start + T_BAND_SETTLE, stop))
    return edge_delay(clocks, outs, periods)


# ------------------------------------------------------------------------------
# Regulator with the ring's mean current
# ------------------------------------------------------------------------------

def load_lines(vdd, vctrl, guess_ohms):
    """Regulator loaded by kit resistors that draw the running ring's mean current.

    A held ring cannot stand in: its hold devices fight the latches and draw
    about twice the running ring's current (7.3 mA against 3.5 mA at tt and
    1.2 V), and a ring left at its DC point draws its crowbar current.
    """
    length = max(5.0, 10 * guess_ohms / 320.0 * 5.73)
    return "\n".join([
        f".param load_length={length:.4f}",
        f"Vdd vdd 0 {vdd:g}",
        rail_block(vdd, f"dc {vctrl:.4f} ac 1"),
        "Vmres vreg rload 0 ; meter of the load",
        "XRload rload 0 0 sky130_fd_pr__res_high_po_5p73 l={load_length} mult=10 ; ring's mean current",
        "Cring vreg 0 2p ; the ring's own rail capacitance, estimate",
    ]), length


def load_passes(length, target):
    """Control lines that set the resistor so that the rail carries target amps."""
    lines = [f"let length = {length:.4f}"]
    for _ in range(3):
        lines += [
            "op",
            "let held = i(vload) - i(vmres)",
            f"let length = length * i(vmres) / ({target:.6g} - held)",
            "alterparam load_length = $&length",
            "reset",
        ]
    lines += ["op", "let load_a = i(vload)", "let vreg_v = v(vreg)", "let vctrl_v = v(vctrl)",
              "echo \"load_a = $&load_a\"", "echo \"vreg_v = $&vreg_v\"",
              "echo \"vctrl_v = $&vctrl_v\""]
    return lines


def checked_load(text, target):
    values = log_values(text)
    for name in ("load_a", "vreg_v", "vctrl_v"):
        if name not in values:
            raise CharacteriseError(f"load run printed no {name}")
    if abs(values["load_a"] - target) > 0.05 * target:
        raise CharacteriseError(f"load {values['load_a'] * 1e3:.2f} mA against "
                                f"{target * 1e3:.2f} mA of the running ring")
    return values


def read_sweep(path, names):
    """Columns of a wrdata file of a DC sweep (first column is the sweep)."""
    path = Path(path)
    if not path.is_file():
        raise CharacteriseError(f"no sweep file {path}")
    lines = path.read_text().splitlines()
    if not lines:
        raise CharacteriseError(f"{path} is empty")
    header = lines[0].split()
    try:
        data = np.loadtxt(lines[1:], ndmin=2)
    except ValueError as error:
        raise CharacteriseError(f"{path}: unreadable data ({error})") from None
    if data.shape[0] < 2 or data.shape[1] != len(header) or not np.all(np.isfinite(data)):
        raise CharacteriseError(f"{path}: {data.shape} values for {len(header)} names")
    columns = {name.lower(): data[:, index] for index, name in enumerate(header)}
    missing = [name for name in names if name.lower() not in columns]
    if missing:
        raise CharacteriseError(f"{path}: no column for {', '.join(missing)}")
    return data[:, 0], {name.lower(): columns[name.lower()] for name in names}


def pump_currents(sweeps, grid):
    """Up and down currents on the vctrl grid, the idle current taken out.

    The current into the bench source is what the pump delivers, so up is
    positive and down negative there; both are returned as magnitudes.
    """
    def on_grid(columns):
        volts = columns["v(vctrl)"]
        if np.any(np.diff(volts) <= 0):
            raise CharacteriseError("vctrl does not rise along the pump sweep")
        if volts[0] > grid[0] or volts[-1] < grid[-1]:
            raise CharacteriseError(f"pump sweep covers {volts[0]:.3f} to {volts[-1]:.3f} V, "
                                    f"not {grid[0]:.2f} to {grid[-1]:.2f} V")
        return np.interp(grid, volts, columns["i(vvmid)"])

    for state, columns in sweeps.items():
        follow = np.interp(grid, columns["v(vctrl)"], columns["v(vreg)"] - columns["v(vctrl)"])
        if np.max(np.abs(follow)) > 0.05:
            raise CharacteriseError(f"pump sweep ({state}): vreg is {np.max(np.abs(follow)) * 1e3:.0f} "
                                    f"mV from vctrl, so the regulator is not following")
    idle = on_grid(sweeps["off"])
    up = on_grid(sweeps["up"]) - idle
    down = on_grid(sweeps["dn"]) - idle
    if np.any(up <= 0) or np.any(down >= 0):
        raise CharacteriseError("pump currents have the wrong sign: up must source into vctrl "
                                "and down must sink")
    return up, -down


PUMP_STATES = {"up": (1, 0, 0, 1), "dn": (0, 1, 1, 0), "off": (0, 1, 0, 1)}   # up upb dn dnb


def pump_lines(vdd, state):
    """Charge pump on vctrl and vreg, its switches held through 1 kOhm."""
    lines = [pin("en_cp", f"{vdd:g}"),
             "xcp vdd 0 en_cp up upb dn dnb vreg ib_cp vctrl tutrin_cp"]
    for name, level in zip(("up", "upb", "dn", "dnb"), PUMP_STATES[state]):
        lines.append(pin(name, f"{vdd * level:g}"))
    return "\n".join(lines)


def run_rail(bench, temp, vctrl, current):
    """Regulator offset, pole and held span with the ring's mean current, and
    the pump's currents over vctrl with vreg from that regulator."""
    body, length = load_lines(bench.vdd, vctrl, vctrl / current)
    body = "\n".join([bias_block(bench.vdd, {"ib_reg", "ib_cp"}), body,
                      pump_lines(bench.vdd, "off"),
                      f".nodeset v(vreg)={vctrl:.4f} v(vctrl)={vctrl:.4f}"])
    # Each DC point costs about 0.15 CPU-s with ngbehavior=hsa in .spiceinit, so
    # the pump-on sweeps step by the pump grid's 40 mV; the idle sweep also
    # finds the held span and keeps 10 mV steps. vctrl trails vmid at the top
    # (ss, 125 C), so both run 160 mV past the table.
    span = f"dc Vvmid {RAILS[0] - 0.06:.3f} {RAILS[-1] + 0.16:.3f}"
    sweeps = {"up": f"{span} 0.04", "dn": f"{span} 0.04", "off": f"{span} 0.01"}
    control = load_passes(length, current) + [
        "ac dec 20 100k 2G",
        "let transfer_re = real(v(vreg)/v(vctrl))",
        "let transfer_im = imag(v(vreg)/v(vctrl))",
        "wrdata transfer.txt transfer_re transfer_im",
    ]
    for state, levels in PUMP_STATES.items():
        for name, level in zip(("up", "upb", "dn", "dnb"), levels):
            control.append(f"alter V{name} dc = {bench.vdd * level:g}")
        control += [sweeps[state], f"wrdata {state}.txt v(vctrl) v(vreg) i(Vvmid)"]
    folder, text = bench.simulate(f"rail_{temp:g}", temp, body, "\n".join(control))
    values = checked_load(text, current)
    freqs, columns = read_sweep(folder / "transfer.txt", ["transfer_re", "transfer_im"])
    response = columns["transfer_re"] + 1j * columns["transfer_im"]
    gain, pole = pole_from_response(freqs, response)
    sweeps = {state: read_sweep(folder / f"{state}.txt", ["v(vctrl)", "v(vreg)", "i(vvmid)"])[1]
              for state in PUMP_STATES}
    low, high = held_range(sweeps["off"]["v(vctrl)"], sweeps["off"]["v(vreg)"], HELD_ERROR)
    up, down = pump_currents(sweeps, PUMP_V)
    offset = values["vreg_v"] - values["vctrl_v"]
    bench.note(f"regulator {temp:g} C: offset {offset * 1e3:.1f} mV, pole {pole / 1e6:.1f} MHz, "
               f"gain {gain:.3f}, held {low:.3f} to {high:.3f} V, "
               f"{current * 1e3:.2f} mA at {vctrl:.3f} V; pump up {up[7] * 1e6:.2f} uA, "
               f"down {down[7] * 1e6:.2f} uA at {PUMP_V[7]:.2f} V")
    return {"offset": offset, "pole": pole, "held": (low, high), "pump": (up, down)}


def run_pfd(bench, vmid, current):
    period = 1 / F_REF
    clock = f"pulse(0 {bench.vdd:g} 5n 100p 100p {period / 2 - 100e-12:.6g} {period:.6g})"
    load, length = load_lines(bench.vdd, vmid, vmid / current)
    body = "\n".join([
        bias_block(bench.vdd, {"ib_reg", "ib_cp"}),
        load,
        f".nodeset v(vreg)={vmid:.4f} v(vctrl)={vmid:.4f}",
        pin("en_cp", f"{bench.vdd:g}"),
        f"Vref ref_src 0 {clock}\nRref ref_src ref 200",
        f"Vdiv div_src 0 {clock}\nRdiv div_src div 200",
        "Cw_ref ref 0 5f",
        "Cw_div div 0 8f",
        "xpfd vdd 0 ref div up upb dn dnb tutrin_pfd",
        "xcp vdd 0 en_cp up upb dn dnb vreg ib_cp vctrl tutrin_cp",
    ])
    stop = 5e-9 + period + 2e-9
    control = "\n".join(load_passes(length, current) +
                        [f"tran 10p {stop:.6g} 0 25p", "wrdata pfd.txt v(up) v(dn) v(ref)"])
    folder, _ = bench.simulate("pfd", bench.temp, body, control)
    time, columns = measure.read_wrdata(folder / "pfd.txt", ["v(up)", "v(dn)", "v(ref)"])
    return reset_delay(time, columns["v(up)"], columns["v(dn)"], bench.vdd / 2)


def reset_delay(time, up, down, level):
    """Mean width of the last up and down pulses for aligned inputs."""
    ups = pulse_widths(time, up, level)
    downs = pulse_widths(time, down, level)
    if len(ups) < 2 or len(downs) < 2:
        raise CharacteriseError(f"{len(ups)} up and {len(downs)} down pulses, two of each needed")
    up_width, down_width = ups[-1][1], downs[-1][1]
    if abs(up_width - down_width) > 0.5 * max(up_width, down_width):
        raise CharacteriseError(f"aligned inputs gave up {up_width * 1e12:.0f} ps and down "
                                f"{down_width * 1e12:.0f} ps")
    return (up_width + down_width) / 2


WINDOW_RATE = 4.5e3                 # V/s through each threshold
WINDOW_SPAN = 0.02                  # of vdd either side of a tap


def window_schedule(vdd):
    """Rail points through the high taps and back, then the low taps and back,
    and the (start, stop) of each slow ramp by comparator and direction."""
    span = WINDOW_SPAN * vdd
    slow = 2 * span / WINDOW_RATE
    low, high = WINDOW[0] * vdd, WINDOW[1] * vdd
    points = [(0.0, 0.667 * vdd), (1e-6, high - span)]
    now = 1e-6
    ramps = {}
    for name, level in (("high", high), ("low", low)):
        if name == "low":
            points.append((now + 1e-6, level + span))
            now += 1e-6
            ramps["low_set"] = (now, now + slow)
            ramps["low_clear"] = (now + slow, now + 2 * slow)
            points += [(now + slow, level - span), (now + 2 * slow, level + span)]
        else:
            ramps["high_set"] = (now, now + slow)
            ramps["high_clear"] = (now + slow, now + 2 * slow)
            points += [(now + slow, level + span), (now + 2 * slow, level - span)]
        now += 2 * slow
    points.append((now + 1e-6, 0.667 * vdd))
    return points, ramps, now + 1e-6


def run_window(bench):
    points, ramps, stop = window_schedule(bench.vdd)
    body = "\n".join([
        f"Vdd vdd 0 {bench.vdd:g}",
        bias_block(bench.vdd, {"ib_win"}),
        pin("en_win", f"{bench.vdd:g}"),
        f"Vrail rail_src 0 {pwl(points)}\nRrail rail_src vreg 1k",
        "xwin vdd 0 en_win ib_win vreg win_hi win_lo vmid tutrin_window",
        "Cw_hi win_hi 0 5f\nCw_lo win_lo 0 5f",
        pin("preset", f"{bench.vdd:g}"),
        pin("presetb", "0"),
        "xlpf 0 vctrl preset presetb vmid tutrin_lpf",
    ])
    control = f"tran 10n {stop:.6g} 0 20n\nwrdata window.txt v(vreg) v(win_hi) v(win_lo) v(vmid)"
    folder, _ = bench.simulate("window", bench.temp, body, control)
    time, columns = measure.read_wrdata(folder / "window.txt",
                                        ["v(vreg)", "v(win_hi)", "v(win_lo)", "v(vmid)"])
    vmid = time_average(time, columns["v(vmid)"], 0.2e-6, 0.9e-6)
    return window_levels(time, columns["v(vreg)"], columns["v(win_hi)"], columns["v(win_lo)"],
                         vmid, ramps, bench.vdd)


def window_levels(time, rail, high, low, vmid, ramps, vdd):
    """[low set, vmid, high set] and the mean hysteresis from slow rail ramps.

    win_hi is set rising through the high tap and cleared falling; win_lo is
    set falling through the low tap and cleared rising. Each must switch
    exactly once inside its own ramp.
    """
    level = vdd / 2
    wanted = {"high_set": (high, "rise"), "high_clear": (high, "fall"),
              "low_set": (low, "rise"), "low_clear": (low, "fall")}
    found = {}
    for name, (trace, edge) in wanted.items():
        start, stop = ramps[name]
        inside = (time >= start) & (time <= stop)
        if inside.sum() < 2:
            raise CharacteriseError(f"no samples in the {name} ramp")
        times = measure.crossings(time[inside], trace[inside], level, edge)
        others = measure.crossings(time[inside], trace[inside], level,
                                   "fall" if edge == "rise" else "rise")
        if times.size != 1 or others.size:
            raise CharacteriseError(f"{name}: the comparator switched {times.size + others.size} "
                                    f"times, once expected")
        found[name] = float(np.interp(times[0], time, rail))
    hysteresis = ((found["high_set"] - found["high_clear"]) +
                  (found["low_clear"] - found["low_set"])) / 2
    if found["high_set"] <= found["high_clear"] or found["low_clear"] <= found["low_set"]:
        raise CharacteriseError("window thresholds show no hysteresis or the wrong sign")
    if not found["low_set"] < vmid < found["high_set"]:
        raise CharacteriseError("vmid lies outside the window")
    return np.array([found["low_set"], vmid, found["high_set"]]), hysteresis


def run_filter(bench, vmid):
    body = "\n".join([
        pin("preset", "0"),
        pin("presetb", f"{bench.vdd:g}"),
        f"Vvmid vmid_src 0 {vmid:.4f}",
        "Rvmid vmid_src vmid 1k noisy=0",
        "Rdc vctrl vmid_src 1G noisy=0 ; DC path only",
        "Iinj 0 vctrl dc 0 ac 1",
        "xlpf 0 vctrl preset presetb vmid tutrin_lpf",
    ])
    control = "\n".join([
        "ac dec 10 10k 300Meg",
        "write filter_ac.raw v(vctrl)",
        f"noise v(vctrl) Iinj dec 4 {NOISE_F[0]:.6g} {NOISE_F[-1]:.6g} 1",
        "setplot previous",
        "write filter_noise.raw",
    ])
    folder, _ = bench.simulate("filter", bench.temp, body, control)
    ac = read_raw(folder / "filter_ac.raw")
    freqs = ac["frequency"].real
    resistance, capacitance, shunt = fit_filter(freqs, 1.0 / ac["v(vctrl)"])
    noise = read_raw(folder / "filter_noise.raw")
    groups = device_noise(noise)
    if "xlpf" not in groups:
        raise CharacteriseError("the filter's noise run holds no tutrin_lpf device")
    omega = 2 * math.pi * noise["frequency"].real
    shunt_z = 1 / (1j * omega * shunt)
    transfer = np.abs(shunt_z / (shunt_z + resistance + 1 / (1j * omega * capacitance)))
    series = groups["xlpf"] / transfer ** 2
    return resistance, capacitance, shunt, on_noise_grid(noise["frequency"].real, series)


def on_noise_grid(freqs, psd):
    freqs = np.asarray(freqs, dtype=float)
    psd = np.asarray(psd, dtype=float)
    if freqs[0] > NOISE_F[0] * 1.001 or freqs[-1] < NOISE_F[-1] * 0.999:
        raise CharacteriseError("noise run does not span the noise grid")
    return np.exp(np.interp(np.log(NOISE_F), np.log(freqs), np.log(np.maximum(psd, 1e-60))))


# ------------------------------------------------------------------------------
# Noise of pump, bias and rail at the window floor
# ------------------------------------------------------------------------------

def run_noise(bench, floor, band, current):
    """Pump and bias current noise at vctrl, rail noise at vreg, at the window floor.

    The pump has both switches on, as it has in lock during the reset pulse.
    """
    body, length = load_lines(bench.vdd, floor, floor / current)
    body = "\n".join([
        bias_block(bench.vdd, {"ib_reg", "ib_cp"}),
        body,
        pin("en_cp", f"{bench.vdd:g}"),
        pin("up", f"{bench.vdd:g}"), pin("upb", "0"),
        pin("dn", f"{bench.vdd:g}"), pin("dnb", "0"),
        "xcp vdd 0 en_cp up upb dn dnb vreg ib_cp vctrl tutrin_cp",
        "Iinj 0 vctrl dc 0 ac 1",
        f".nodeset v(vreg)={floor:.4f} v(vctrl)={floor:.4f}",
    ])
    control = load_passes(length, current) + [
        f"noise v(vctrl) Iinj dec 4 {NOISE_F[0]:.6g} {NOISE_F[-1]:.6g} 1",
        "setplot previous",
        "write vctrl_noise.raw",
        f"noise v(vreg) Iinj dec 4 {NOISE_F[0]:.6g} {NOISE_F[-1]:.6g} 1",
        "setplot previous",
        "write vreg_noise.raw",
    ]
    folder, text = bench.simulate("noise", bench.temp, body, "\n".join(control))
    values = checked_load(text, current)
    at_vctrl = read_raw(folder / "vctrl_noise.raw")
    at_vreg = read_raw(folder / "vreg_noise.raw")
    freqs = at_vctrl["frequency"].real
    transimpedance = (at_vctrl["onoise_spectrum"].real / at_vctrl["inoise_spectrum"].real) ** 2
    groups = device_noise(at_vctrl)
    rail = device_noise(at_vreg)
    for needed, found in (("xcp", groups), ("xbias", groups), ("xreg", rail)):
        if needed not in found:
            raise CharacteriseError(f"noise run holds no {needed} device")
    bench.note(f"noise at a {values['vreg_v']:.3f} V rail with {values['load_a'] * 1e3:.2f} mA")
    return {
        "pump": on_noise_grid(freqs, groups["xcp"] / transimpedance),
        "bias": on_noise_grid(freqs, groups["xbias"] / transimpedance),
        "rail": on_noise_grid(at_vreg["frequency"].real, rail["xreg"] + rail.get("xbias", 0.0)),
    }


# ------------------------------------------------------------------------------
# Ring phase noise: ISF from kicks, device noise at the cycle's bias points
# ------------------------------------------------------------------------------

def run_isf(bench, floor, band, period, step):
    start = T_RELEASE + ISF_SETTLE
    kicks = [start + k * ISF_SPACING * period + (k / ISF_KICKS) * period
             for k in range(ISF_KICKS)]
    charges = [ISF_CHARGE * (1 if k % 2 == 0 else -1) for k in range(ISF_KICKS)]
    points = [(0.0, 0.0)]
    for when, charge in zip(kicks, charges):
        peak = charge / 10e-12
        points += [(when, 0.0), (when + 10e-12, peak), (when + 20e-12, 0.0)]
    stop = kicks[-1] + (ISF_SPACING + 0.5) * period
    body = "\n".join([
        f"Vdd vdd 0 {bench.vdd:g}",
        bias_block(bench.vdd, {"ib_reg"}),
        rail_block(bench.vdd, f"{floor:.4f}"),
        ring_block(bench.vdd, band, release(bench.vdd)),
        f"Ikick 0 p0 {pwl(points)} ; charge kicks",
    ])
    saved = " ".join(f"v({node})" for node in RING_NODES)
    control = "\n".join([
        f"tran {step:.4g} {stop:.6g} 0 {step:.4g}",
        f"wrdata isf.txt v(vreg) i(vload) {saved}",
    ])
    folder, _ = bench.simulate("isf", bench.temp, body, control)
    names = ["v(vreg)", "i(vload)"] + [f"v({node})" for node in RING_NODES]
    time, columns = measure.read_wrdata(folder / "isf.txt", names)
    difference = columns["v(p0)"] - columns["v(n0)"]
    edges = measure.crossings(time, difference, 0.0, "rise")
    both = np.sort(np.concatenate([edges, measure.crossings(time, difference, 0.0, "fall")]))
    clean = measure.window(edges, start - 30 * period, kicks[0] - 0.2 * period)
    if clean.size < 6:
        raise CharacteriseError("too few ring edges before the first kick")
    measured_period = float(np.mean(np.diff(clean[-5:])))

    # both crossings of the differential phase, about half a period apart
    gains = kick_sensitivity(both, kicks, charges, measured_period / 2,
                             before=6.4, after=(3.0, 9.6), alternate=True) / 2
    phases = kick_phases(edges, kicks)
    gains, spikes = reject_spikes(phases, gains)
    if spikes.size:
        bench.note(f"ISF: {spikes.size} kick(s) at phase "
                   f"{', '.join(f'{phases[k]:.3f}' for k in spikes)} replaced by their neighbours")

    # the bias points of one clean cycle, averaged over three
    snapshots = []
    for j in range(SNAPSHOTS):
        values = {}
        for node in ("vreg",) + RING_NODES:
            trace = columns[f"v({node})"]
            samples = [np.interp(clean[-1 - c] + j / SNAPSHOTS * measured_period, time, trace)
                       for c in range(1, 4)]
            values[node] = float(np.mean(samples))
        snapshots.append(values)
    current = time_average(time, columns["i(vload)"], clean[0], clean[-1])
    return {"phases": phases, "gains": gains, "snapshots": snapshots, "period": measured_period,
            "current": current, "charges": np.array(charges)}


def run_ring_noise(bench, band, snapshots):
    body = [f"Vdd vdd 0 {bench.vdd:g}",
            f"Vvreg vreg_src 0 {snapshots[0]['vreg']:.5f}",
            "Rvreg vreg_src vreg 1 noisy=0"]
    for node in RING_NODES:
        body.append(f"V{node} {node}_src 0 {snapshots[0][node]:.5f}")
        body.append(f"Rh{node} {node}_src {node} {HOLD_OHMS:g} noisy=0")
    body.append(ring_block(bench.vdd, band, "0"))
    body.append("Iinj 0 p0 dc 0 ac 1")
    control = []
    for index, values in enumerate(snapshots):
        control.append(f"alter Vvreg dc = {values['vreg']:.5f}")
        for node in RING_NODES:
            control.append(f"alter V{node} dc = {values[node]:.5f}")
        control += [f"noise v(p0) Iinj dec 4 {NOISE_F[0]:.6g} {NOISE_F[-1]:.6g} 1",
                    "setplot previous",
                    f"write snap_{index}.raw"]
    folder, _ = bench.simulate("ring_noise", bench.temp, "\n".join(body), "\n".join(control))
    white, flicker = [], {}
    for index in range(len(snapshots)):
        data = read_raw(folder / f"snap_{index}.raw")
        freqs = data["frequency"].real
        transimpedance = (data["onoise_spectrum"].real / data["inoise_spectrum"].real) ** 2
        devices = ring_devices(data)
        total = sum(devices.values()) / transimpedance
        white.append(fit_white_flicker(freqs, total)[0])
        for name, psd in devices.items():
            flicker.setdefault(name, []).append(fit_white_flicker(freqs, psd / transimpedance)[1])
    return np.array(white), np.array(list(flicker.values()))


def ring_devices(data):
    """Per-device densities squared of the ring's own devices."""
    names = [name for name in data if re.match(r"onoise[._][a-z]\.xring\.", name)]
    totals = [name for name in names
              if not any(name != other and name.startswith(other)
                         and name[len(other)] in "._" for other in names)]
    if not totals:
        raise CharacteriseError("ring noise run holds no ring device")
    return {name: data[name].real ** 2 for name in totals}


# ------------------------------------------------------------------------------
# Whole corner
# ------------------------------------------------------------------------------

def characterise(corner, vdd, temps, header, netlist, work, log=None, noise=True,
                  ring_options="", divider_delay=None, jobs=None):
    """Plant of one corner; temps must hold the corner's temperature first.

    With noise False the ISF and .noise runs are left out, and the plant
    holds no noise: what the closed loop's step response needs, not its jitter.
    ring_options goes on an .options line of the ring and divider runs alone.
    divider_delay, a (seconds, source) pair, takes the place of the divider run.
    jobs, the ngspice runs at a time, defaults to charac_jobs().
    """
    started = time.time()
    temps = [float(t) for t in temps]
    corner_temp = temps[0]
    bench = Bench(corner, float(vdd), corner_temp, Path(header).resolve(),
                  Path(netlist).resolve(), Path(work).resolve(), ring_options=ring_options)
    for path in (bench.header, bench.netlist):
        if not path.is_file():
            raise CharacteriseError(f"no file {path}")
    bench.work.mkdir(parents=True, exist_ok=True)
    say = log or (lambda text: None)
    jobs = charac_jobs() if jobs is None else jobs
    plan = Plan(bench, jobs)

    # window and filter
    window = plan.add(run_window, report=lambda found: say(
        f"window {found[0][0]:.4f} / {found[0][1]:.4f} / {found[0][2]:.4f} V, "
        f"hysteresis {found[1] * 1e3:.1f} mV"))
    loop_filter = plan.add(lambda own, found: run_filter(own, vmid_of(found)), window,
                           report=lambda found: say(
        f"filter R {found[0] / 1e3:.2f} kOhm, C {found[1] * 1e12:.2f} pF, "
        f"C2 {found[2] * 1e12:.3f} pF"))

    # Every ring run starts once the filter is known. Only the analysis of
    # the other temperatures waits for the bank fractions of the corner's own.
    ordered = sorted(set(temps))
    rings, rails = {}, {}
    for temp in [corner_temp] + [t for t in ordered if t != corner_temp]:
        wave = plan.add(partial(ring_wave, temp=temp, plateau=temp == corner_temp), loop_filter)
        banks = () if temp == corner_temp else (rings[corner_temp],)
        rings[temp] = plan.add(partial(ring_analysis, temp=temp), wave, *banks)
        rails[temp] = plan.add(partial(rail_at, temp=temp), rings[temp], window,
                               report=lambda _: say(" / ".join(bench.log[-4:])))

    # noise at the window floor
    if noise:
        isf = plan.add(isf_at_floor, window, rings[corner_temp], report=lambda found: say(
            f"ISF at band {found['band']}, {1 / found['period'] / 1e6:.1f} MHz, "
            f"{found['floor']:.3f} V: peak {np.max(np.abs(found['gains'])):.3g} rad/C over "
            f"{found['gains'].size} kicks"
            + "".join(f"; {line}" for line in bench.log if line.startswith("ISF:"))))
        densities = plan.add(noise_at_floor, isf, loop_filter,
                             report=lambda _: say(bench.log[-1]))
        ring_pn = plan.add(ring_noise_at_floor, isf, report=lambda found: say(
            f"ring phase noise white {found['white']:.3g} rad^2 Hz, flicker "
            f"{found['flicker']:.3g} rad^2 Hz^2 ("
            f"{10 * math.log10((found['white'] / 1e12 + found['flicker'] / 1e18) / 2):.1f} "
            f"dBc/Hz at 1 MHz)"))

    # PFD and divider
    pfd = plan.add(pfd_at_vmid, window, rings[corner_temp])
    if divider_delay is None:
        divider = plan.add(partial(divider_at_vmid, temp=corner_temp), window)
    else:
        divider = plan.add(partial(divider_given, given=divider_delay))
    divider.report = lambda delay: say(f"PFD reset {pfd.result * 1e12:.0f} ps, divider delay "
                                       f"{delay * 1e12:.0f} ps")

    plan.run()
    window_v, hysteresis = window.result
    resistance, capacitance, shunt, _ = loop_filter.result
    rings = {temp: step.result for temp, step in rings.items()}
    rails = {temp: step.result for temp, step in rails.items()}

    temps_axis = np.array(ordered)
    plant = Plant(
        corner=corner, vdd=float(vdd), temps=temps_axis, bands=BANDS, rails=RAILS,
        ring_hz=np.array([rings[t]["ring_hz"] for t in ordered]),
        pump_v=PUMP_V,
        pump_up_a=np.array([rails[t]["pump"][0] for t in ordered]),
        pump_dn_a=np.array([rails[t]["pump"][1] for t in ordered]),
        reg_pole_hz=np.array([rails[t]["pole"] for t in ordered]),
        reg_offset_v=np.array([rails[t]["offset"] for t in ordered]),
        rail_min_v=max([RAILS[0]] + [rails[t]["held"][0] for t in ordered]),
        rail_max_v=min([RAILS[-1]] + [rails[t]["held"][1] for t in ordered]),
        pfd_reset_s=pfd.result, div_delay_s=divider.result,
        r_ohm=resistance, c_f=capacitance, c2_f=shunt,
        window_v=window_v, window_hyst_v=hysteresis,
        noise_f_hz=NOISE_F, noise=densities.result if noise else {},
        ring_pn=ring_pn.result if noise else {},
        source=sources(bench, ordered, rings, noise, divider_delay),
        ring_a=np.array([rail_current_table(*rings[t]["current"]) for t in ordered]),
    )
    cpu = sum(seconds for _, seconds in bench.runs)
    say(f"{len(bench.runs)} ngspice runs, {cpu:.0f} CPU s, {time.time() - started:.0f} s wall, "
        f"up to {plan.slots.most} at a time: " +
        ", ".join(f"{name} {seconds:.0f}" for name, seconds in bench.runs))
    plant.source["cpu_s"] = f"{cpu:.0f}"
    return plant


# ------------------------------------------------------------------------------
# Steps of the plan
# ------------------------------------------------------------------------------

def vmid_of(window):
    return float(window[0][1])


def current_at(ring, vmid):
    """The running ring's mean rail current at vmid."""
    volts, amps = ring["current"]
    return float(np.interp(vmid, volts, amps))


def ring_wave(bench, loop_filter, temp, plateau):
    _, capacitance, shunt, _ = loop_filter
    return simulate_ring(bench, temp, plateau, lag_s=RAMP_LAG * (capacitance + shunt) / LAG_CAP)


def ring_analysis(bench, wave, bank=None, temp=None):
    return analyse_ring(bench, temp, *wave, None if bank is None else bank["fractions"])


def rail_at(bench, ring, window, temp):
    vmid = vmid_of(window)
    return run_rail(bench, temp, vmid, current_at(ring, vmid))


def pfd_at_vmid(bench, window, ring):
    vmid = vmid_of(window)
    return run_pfd(bench, vmid, current_at(ring, vmid))


def divider_at_vmid(bench, window, temp):
    return run_divider(bench, temp, vmid_of(window))


def divider_given(bench, given):
    delay = float(given[0])
    bench.note(f"divider delay {delay * 1e12:.0f} ps taken from {given[1]}")
    return delay


def isf_at_floor(bench, window, ring):
    """ISF of the band nearest ISF_TARGET with the rail at the window floor."""
    floor = float(window[0][0])
    at_floor = np.array([np.interp(floor, RAILS, ring["ring_hz"][b]) for b in BANDS])
    band = int(np.argmin(np.abs(at_floor - ISF_TARGET)))
    isf = run_isf(bench, floor, band, 1 / at_floor[band], STEP_ISF)
    return dict(isf, band=band, floor=floor)


def noise_at_floor(bench, isf, loop_filter):
    densities = run_noise(bench, isf["floor"], isf["band"], isf["current"])
    densities["resistor"] = loop_filter[3]
    return densities


def ring_noise_at_floor(bench, isf):
    """The free ring's phase noise from its ISF and device noise."""
    white_a, flicker_a = run_ring_noise(bench, isf["band"], isf["snapshots"])
    grid = np.arange(SNAPSHOTS) / SNAPSHOTS
    sensitivity = periodic_interp(isf["phases"], isf["gains"], grid)
    white, flicker = ring_phase_noise(sensitivity, white_a, flicker_a)
    return {"white": white, "flicker": flicker, "band": isf["band"], "vreg_v": isf["floor"],
            "f_hz": 1 / isf["period"], "temp_c": bench.temp}


def sources(bench, temps, rings=None, noise=True, divider_delay=None):
    where = "transistor netlist of this run ($SIGNOFF_NETLIST)"
    listed = ", ".join(f"{t:g}" for t in temps)
    return {
        "ring_hz": f"ring_T transients at {listed} C, rail ramped through tutrin_lpf and "
                   f"tutrin_regulator, bands 0 and 31 fitted along the rail, bank fractions "
                   f"from a pause of the ramp at {bench.temp:g} C; {where}",
        "ring_sampled_v": "; ".join(f"{t:g} C: {rings[t]['covered'][0]:.3f} to "
                                    f"{rings[t]['covered'][1]:.3f} V" for t in temps)
        if rings else "",
        "pump": f"rail_T DC sweeps of up, down and idle current at {listed} C, vreg from "
                f"tutrin_regulator; {where}",
        "regulator": f"rail_T operating point, AC run and DC sweep at {listed} C, loaded by "
                     f"kit resistors drawing the running ring's mean current at vmid; the held "
                     f"span is clipped to the ring table's rails; {where}",
        "pfd_reset_s": f"pfd transient, aligned inputs, pump as load; {where}",
        "div_delay_s": f"divider_T run at {bench.temp:g} C, ring on a rail held at vmid, "
                       f"ring edge to div edge in bands "
                       f"{', '.join(str(code) for code in DIVIDER_CODES)}, N = 16; {where}"
                       if divider_delay is None else f"taken from {divider_delay[1]}",
        "filter": f"filter AC run at {bench.temp:g} C; {where}",
        "window": f"window transient, rail ramped through each tap at "
                  f"{WINDOW_RATE / 1e3:g} mV/us both ways, at {bench.temp:g} C; {where}",
        "ring_a": f"ring_T runs at {listed} C, rail current in 10 ns averages over both "
                  f"ramps (bands 0 and 31), a cubic along the rail; {where}",
        "noise": ".noise at the window floor (pump both on, rail with the ring's mean load, "
                 "filter series source); an estimate from device noise" if noise
                 else "not measured in this run",
        "ring_pn": f"ISF from {ISF_KICKS} kicks of {ISF_CHARGE * 1e15:g} fC and .noise at "
                   f"{SNAPSHOTS} bias points of one cycle; an estimate from simulated "
                   f"sensitivities and device noise" if noise else "not measured in this run",
    }


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

CORNER_TEMPS = {"tt": (27.0, 1.8), "ss": (125.0, 1.71), "ff": (-40.0, 1.89)}


def corner_temps(temp):
    return [float(temp)] + [t for t in TEMP_ENDS if abs(t - float(temp)) > 0.01]


def rail_noise_table(path):
    """Lines of the rail, resistor, pump and bias noise of a plant file."""
    plant = Plant.from_json(path)
    lines = [f"# noise of {Path(path).name}: corner {plant.corner}, {plant.ring_pn.get('temp_c')} C, "
             f"rail at the window floor ({plant.window_v[0]:.3f} V)",
             f"# {plant.source.get('noise', '')}",
             f"{'f_hz':>10} {'rail_nv':>9} {'resistor_nv':>12} {'pump_on_pa':>11} {'bias_on_pa':>11}"]
    for index, freq in enumerate(plant.noise_f_hz):
        lines.append(f"{freq:10.3g} {math.sqrt(plant.noise['rail'][index]) * 1e9:9.2f} "
                     f"{math.sqrt(plant.noise['resistor'][index]) * 1e9:12.2f} "
                     f"{math.sqrt(plant.noise['pump'][index]) * 1e12:11.2f} "
                     f"{math.sqrt(plant.noise['bias'][index]) * 1e12:11.3f}")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description="Characterise one corner into a Plant file, "
                                                 "or print the noise of a plant file.")
    parser.add_argument("corner", help="tt, ss or ff, or 'noise' to print a plant's noise")
    parser.add_argument("out", help="the plant file to write (or to read, with 'noise')")
    parser.add_argument("--work", default=None)
    parser.add_argument("--generator", default=None)
    args = parser.parse_args(argv)
    if args.corner == "noise":
        try:
            print("\n".join(rail_noise_table(args.out)))
        except (ValueError, KeyError) as error:
            sys.stderr.write(f"characterise: {error}\n")
            return 1
        return 0
    if args.corner not in CORNER_TEMPS:
        sys.stderr.write(f"characterise: unknown corner {args.corner}\n")
        return 2
    temp, vdd = CORNER_TEMPS[args.corner]
    folder = Path(f"build/signoff/tutrin.sim.model/spec/model/{args.corner}")
    header = os.environ.get("SIGNOFF_HEADER") or folder / "header.spice"
    netlist = os.environ.get("SIGNOFF_NETLIST") or folder / "cells.spice"
    work = Path(args.work or f"build/charac/{args.corner}")
    try:
        plant = characterise(args.corner, vdd, corner_temps(temp), header, netlist, work,
                             log=lambda text: print(f"characterise: {text}", flush=True))
    except (CharacteriseError, measure.MeasureError) as error:
        sys.stderr.write(f"characterise: {error}\n")
        return 1
    plant.to_json(args.out, generator=args.generator or
                  f"python3 -m tutrin.characterise {args.corner} {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
