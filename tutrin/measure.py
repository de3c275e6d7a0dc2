# ==============================================================================
# measure.py - edge, phase and power measurements on waveforms
# ==============================================================================

import math
import warnings
from pathlib import Path

import numpy as np


class MeasureError(ValueError):
    pass


# ------------------------------------------------------------------------------
# Waveform files
# ------------------------------------------------------------------------------

def read_wrdata(path, names):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"no waveform file {path}")
    with open(path) as handle:
        header = handle.readline().split()
        if not header or header[0] != "time":
            raise MeasureError(f"{path}: no 'time' header line")
        try:
            # an empty body is caught by the row count below
            with warnings.catch_warnings():
                warnings.simplefilter("ignore", UserWarning)
                data = np.loadtxt(handle, ndmin=2)
        except ValueError as error:
            raise MeasureError(f"{path}: unreadable data ({error})") from None
    if data.shape[0] < 2 or data.shape[1] != len(header):
        raise MeasureError(f"{path}: {data.shape[0]} rows of {data.shape[1]} columns "
                           f"for {len(header)} names")
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: values that are not numbers")
    columns = {name.lower(): data[:, index] for index, name in enumerate(header)}
    missing = [name for name in names if name.lower() not in columns]
    if missing:
        raise MeasureError(f"{path}: no column for {', '.join(missing)}")
    return columns["time"], {name: columns[name.lower()] for name in names}


def _check_trace(time, value):
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape or time.size < 2:
        raise MeasureError("time and value must be 1-D arrays of one length, 2 or more")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise MeasureError("trace holds values that are not numbers")
    step = np.diff(time)
    if np.any(step < 0):
        raise MeasureError("time goes backwards")
    if np.all(step == 0):
        raise MeasureError("time does not increase")

    # ngspice repeats a time point at breakpoints: keep the later sample
    keep = np.append(step > 0, True)
    return time[keep], value[keep]


def _check_edges(edges, what):
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1:
        raise MeasureError(f"{what} edges must be a 1-D array")
    if not np.all(np.isfinite(edges)):
        raise MeasureError(f"{what} edges hold values that are not numbers")
    if np.any(np.diff(edges) <= 0):
        raise MeasureError(f"{what} edges are not in order")
    return edges


def _check_cycles(cycles):
    if isinstance(cycles, bool) or not isinstance(cycles, (int, np.integer)) or cycles < 2:
        raise MeasureError(f"cycles must be a whole number of 2 or more, not {cycles!r}")


# ------------------------------------------------------------------------------
# Edges
# ------------------------------------------------------------------------------

def crossings(time, value, level, edge="rise"):
    """Times at which the trace crosses level, linearly interpolated."""
    time, value = _check_trace(time, value)
    if edge not in ("rise", "fall"):
        raise MeasureError(f"edge must be 'rise' or 'fall', not {edge!r}")
    above = value >= level
    if edge == "rise":
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    v0, v1 = value[index], value[index + 1]
    t0, t1 = time[index], time[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def window(edges, start, stop):
    edges = _check_edges(edges, "windowed")
    if not (math.isfinite(start) and math.isfinite(stop) and start < stop):
        raise MeasureError(f"window from {start!r} to {stop!r} is empty or not a number")
    return edges[(edges >= start) & (edges <= stop)]


# ------------------------------------------------------------------------------
# Divided phase error at the PFD
# ------------------------------------------------------------------------------

def phase_errors(ref_edges, div_edges, period):
    """Nearest divider edge less each reference edge, positive when div lags."""
    ref_edges = _check_edges(ref_edges, "reference")
    div_edges = _check_edges(div_edges, "divider")
    if ref_edges.size == 0 or div_edges.size == 0:
        raise MeasureError("no reference or divider edges")
    if not (math.isfinite(period) and period > 0):
        raise MeasureError("period must be positive")
    nearest = np.searchsorted(div_edges, ref_edges)
    errors = []
    for ref, index in zip(ref_edges, nearest):
        candidates = div_edges[max(index - 1, 0):index + 1]
        error = candidates[np.argmin(np.abs(candidates - ref))] - ref
        if abs(error) > period / 2:
            raise MeasureError(f"no divider edge within half a period of {ref:.4e} s")
        errors.append(error)
    return np.array(errors)


def lock_figures(ref_edges, div_edges, period, cycles=20):
    """pk-pk and mean divided phase error over the last cycles reference edges."""
    _check_cycles(cycles)
    ref_edges = _check_edges(ref_edges, "reference")
    if ref_edges.size < cycles:
        raise MeasureError(f"{ref_edges.size} reference edges, {cycles} needed")
    errors = phase_errors(ref_edges[-cycles:], div_edges, period)
    return {"pk_pk": float(errors.max() - errors.min()), "mean": float(errors.mean()),
            "errors": errors}


# ------------------------------------------------------------------------------
# Exponential tail of a settling series
# ------------------------------------------------------------------------------

def _check_series(values, least):
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size < least:
        raise MeasureError(f"a series of {least} values or more is needed, not {values.shape}")
    if not np.all(np.isfinite(values)):
        raise MeasureError("series holds values that are not numbers")
    return values


def exponential_fit(values, taus, first=0):
    """End value, amplitudes and rms residual of a + sum b_i exp(-k / tau_i) fitted to values.

    values[j] belongs to sample k = first + j and the taus are in samples,
    so the amplitudes are referred to sample 0 of a longer series.
    """
    values = _check_series(values, len(taus) + 3)
    taus = [float(tau) for tau in taus]
    if not all(math.isfinite(tau) and tau > 0 for tau in taus):
        raise MeasureError(f"time constants must be positive, not {taus!r}")
    offsets = np.arange(values.size)
    basis = np.column_stack([np.ones(values.size)] + [np.exp(-offsets / tau) for tau in taus])
    fit = np.linalg.lstsq(basis, values, rcond=None)[0]
    residual = values - basis @ fit
    return {"end": float(fit[0]), "taus": taus,
            "amplitudes": [float(amplitude * math.exp(first / tau))
                           for amplitude, tau in zip(fit[1:], taus)],
            "residual": math.sqrt(float(np.mean(residual ** 2)))}


def time_constant(values, shortest=2.0, longest=500.0, points=600, others=(), clamp=False):
    """Time constant in samples of the exponential that, with others, fits values best.

    tau is searched on a log grid from shortest to longest, then refined about
    the best point. A best fit at either end of the grid (a line, or no tail
    left) is refused, or with clamp taken as it is.
    """
    values = _check_series(values, len(others) + 8)
    if not 0 < shortest < longest:
        raise MeasureError(f"time constant range {shortest!r} to {longest!r} is empty")
    others = tuple(others)
    grid = np.geomspace(shortest, longest, points)
    errors = [exponential_fit(values, (tau,) + others)["residual"] for tau in grid]
    best = int(np.argmin(errors))
    if best in (0, points - 1):
        if clamp:
            return float(grid[best])
        raise MeasureError(f"the best time constant lies at the end of {shortest:g} to "
                           f"{longest:g} samples")
    fine = np.geomspace(grid[best - 1], grid[best + 1], 41)
    errors = [exponential_fit(values, (tau,) + others)["residual"] for tau in fine]
    return float(fine[int(np.argmin(errors))])


# ------------------------------------------------------------------------------
# Output frequency
# ------------------------------------------------------------------------------

def mean_frequency(edges):
    """Mean frequency over whole periods between the first and last edge."""
    edges = _check_edges(edges, "clock")
    if edges.size < 3:
        raise MeasureError(f"{edges.size} edges are too few for a frequency")
    return (edges.size - 1) / (edges[-1] - edges[0])


def frequency_error_ppm(out_edges, ref_edges, ratio, cycles=20):
    """Output frequency over the last cycles reference periods against ratio x f_ref."""
    _check_cycles(cycles)
    if not (math.isfinite(ratio) and ratio > 0):
        raise MeasureError(f"ratio must be positive, not {ratio!r}")
    ref_edges = _check_edges(ref_edges, "reference")
    if ref_edges.size < cycles + 1:
        raise MeasureError(f"{ref_edges.size} reference edges, {cycles + 1} needed")
    last = ref_edges[-(cycles + 1):]
    f_ref = mean_frequency(last)
    f_out = mean_frequency(window(out_edges, last[0], last[-1]))
    return (f_out / (ratio * f_ref) - 1.0) * 1e6


# ------------------------------------------------------------------------------
# Power
# ------------------------------------------------------------------------------

def mean_value(time, value, start, stop):
    """Time average of a trace over [start, stop]."""
    time, value = _check_trace(time, value)
    if not (time[0] <= start < stop <= time[-1]):
        raise MeasureError("averaging window is outside the trace")
    grid = np.linspace(start, stop, 20001)
    return float(np.trapezoid(np.interp(grid, time, value), grid) / (stop - start))


def mean_power(time, current, volts, start, stop):
    """Mean power drawn from a supply over [start, stop], current flowing into the circuit."""
    if not math.isfinite(volts):
        raise MeasureError(f"supply of {volts!r} V is not a number")
    return volts * mean_value(time, current, start, stop)


def format_figure(name, value):
    if not math.isfinite(value):
        raise MeasureError(f"{name} is not a number")
    return f"{name} = {value:.6g}"


# ------------------------------------------------------------------------------
# Reference spur
# ------------------------------------------------------------------------------

SPUR_FLOOR_DBC = -300.0


def _check_spur_window(start, f_ref, cycles):
    if isinstance(cycles, bool) or not isinstance(cycles, (int, np.integer)) or cycles < 10:
        raise MeasureError(f"cycles must be a whole number of 10 or more, not {cycles!r}")
    if not (math.isfinite(f_ref) and f_ref > 0):
        raise MeasureError(f"reference frequency must be positive, not {f_ref!r}")
    if not math.isfinite(start):
        raise MeasureError(f"window start {start!r} is not a number")
    return start + cycles / f_ref


def _sideband_dbc(index):
    if not math.isfinite(index):
        raise MeasureError("modulation index is not a number")
    if index <= 0:
        return SPUR_FLOOR_DBC
    return max(20 * math.log10(index / 2), SPUR_FLOOR_DBC)


def reference_spur_dbc(edges, start, f_ref, cycles, tails_s=()):
    """Sideband at f_ref offset of a clock, in dBc, from its rising-edge times.

    The edges in [start, start + cycles / f_ref) are numbered k = 0..K-1 and fitted by
    least squares to t_k = a + b k + c cos(2 pi f_ref t_k) + d sin(2 pi f_ref t_k). The line
    and the sinusoid are fitted together, because a line removed first leaks into the f_ref
    term. The phase modulation index is 2 pi hypot(c, d) / b, and each sideband is half of
    it for a small index. A figure below -300 dBc, an exactly clean clock included, reads
    -300 dBc. For each time constant tau of tails_s a term exp(-(t_k - start) / tau)
    joins the fit, so that a loop still settling with it does not leak into the f_ref term.
    """
    stop = _check_spur_window(start, f_ref, cycles)
    for tau in tails_s:
        if not (math.isfinite(tau) and tau > 0):
            raise MeasureError(f"tail time constant must be positive, not {tau!r}")
    edges = _check_edges(edges, "clock")
    inside = edges[(edges >= start) & (edges < stop)]
    if inside.size < 4 * cycles:
        raise MeasureError(f"{inside.size} clock edges in {cycles} reference cycles, "
                           f"{4 * cycles} needed")

    # Every period, and the gap at each end of the window, must be within half of the
    # mean period. A longer gap is a missing edge, and a shorter one an extra edge.
    periods = np.diff(inside)
    period = periods.mean()
    if inside[0] - start > 1.5 * period or stop - inside[-1] > 1.5 * period:
        raise MeasureError("clock edges do not span the spur window")
    if periods.min() < period / 2 or periods.max() > 1.5 * period:
        raise MeasureError("a clock period is off the mean by half or more")

    # joint fit in units of the mean period, so the columns are alike in size
    count = np.arange(inside.size)
    angle = 2 * np.pi * f_ref * inside
    columns = [np.ones(inside.size), count / inside.size, np.cos(angle), np.sin(angle)]
    columns += [np.exp(-(inside - start) / tau) for tau in tails_s]
    basis = np.column_stack(columns)
    fit = np.linalg.lstsq(basis, (inside - inside[0]) / period, rcond=None)[0]
    slope = fit[1] / inside.size
    if not slope > 0:
        raise MeasureError("fitted clock period is not positive")
    return _sideband_dbc(2 * np.pi * math.hypot(fit[2], fit[3]) / slope)


def ripple_spur_dbc(time, value, kvco_hz_per_v, f_ref, start, cycles):
    """Sideband at f_ref offset of a clock, in dBc, from its rail's ripple and Kvco.

    The trace is interpolated onto a uniform grid over [start, start + cycles / f_ref),
    so that the simulator's uneven steps do not weight the fit, and a mean, cosine and
    sine at f_ref are fitted to it by least squares. The ripple amplitude V makes a
    frequency deviation kvco V and an FM index kvco V / f_ref, and each sideband is half
    of that index. A figure below -300 dBc, an exactly flat rail included, reads -300 dBc.
    """
    stop = _check_spur_window(start, f_ref, cycles)
    time, value = _check_trace(time, value)
    if not (math.isfinite(kvco_hz_per_v) and kvco_hz_per_v > 0):
        raise MeasureError(f"kvco must be positive, not {kvco_hz_per_v!r}")
    if not (time[0] <= start and stop <= time[-1]):
        raise MeasureError("ripple window is outside the trace")

    # Linear interpolation across a step of 1/16 cycle loses 0.1 dB of a sine,
    # so a coarser trace is refused rather than read low.
    first = np.searchsorted(time, start, side="right") - 1
    last = np.searchsorted(time, stop, side="left")
    if np.diff(time[first:last + 1]).max() > 1 / (16 * f_ref):
        raise MeasureError("trace steps are too long to resolve the reference ripple")

    # grid twice as dense as the trace, 64 points a cycle at least
    per_cycle = max(64, -(-2 * (last - first) // cycles))
    points = per_cycle * cycles
    grid = start + np.arange(points) * ((stop - start) / points)
    angle = 2 * np.pi * f_ref * grid
    basis = np.column_stack([np.ones(points), np.cos(angle), np.sin(angle)])
    fit = np.linalg.lstsq(basis, np.interp(grid, time, value), rcond=None)[0]
    return _sideband_dbc(kvco_hz_per_v * math.hypot(fit[1], fit[2]) / f_ref)
