# ==============================================================================
# supplybench.py - ring period under supply ripple at the lock points
# ==============================================================================
"""Signoff command bench `supply`: period_dev_pct at one corner."""

import os
import re
import resource
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

from tutrin import measure

ROOT = Path(__file__).resolve().parent.parent
F_REF = 25e6
RATIOS = (16, 20)
RIPPLE = 5e-3           # peak, 10 mV pk-pk
RIPPLE_HZ = 10e6
VMID = 0.667            # search rail, share of vdd
FLOOR = 0.60            # window floor, share of vdd
RAIL_MIN = 0.92         # regulator's own limits
RAIL_MAX = 1.56

T_RELEASE = 40e-9       # hold released
T_SWEEP_START = 200e-9  # first band window of the sweep
T_SWEEP_WINDOW = 26e-9  # one band of the sweep, 4 periods at 220 MHz
T_SWEEP_SKIP = 8e-9     # band change settling inside a window
T_FIT = 200e-9          # ripple fit starts
T_STOP = 400e-9         # two ripple periods
LATE = 200e-9           # later fit window for a rail still settling
STEP = "40p"            # 50 steps a cycle at 500 MHz
SWEEP_STEP = "50p"
LOCK_TOLERANCE = 0.01   # lock point frequency against N x f_ref
SETTLE_MV = 1.0         # rail drift allowed between the fit's two halves
KVCO_GUESS = 2.0        # Kvco/f in 1/V, first guess without a ring law
THRESHOLD_SPAN = 100.0  # threshold sought down to this far below the lowest rail, V
ROOT_STEPS = 60         # bisection steps, below 1e-16 of the bracket


class BenchError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Measurements
# ------------------------------------------------------------------------------

def ripple_fit(edges, omega=2 * np.pi * RIPPLE_HZ):
    """Peak period change at omega, in % of the mean period.

    A constant, a linear drift and a sine and cosine at omega are fitted to the
    period sequence by least squares, so that slow settling does not enter.
    Returns (peak %, drift over the window in % of the period).
    """
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or edges.size < 8:
        raise measure.MeasureError(f"{edges.size} edges are too few for a ripple fit")
    if not np.all(np.isfinite(edges)) or np.any(np.diff(edges) <= 0):
        raise measure.MeasureError("edges are not finite and in order")
    period = np.diff(edges)
    middle = (edges[1:] + edges[:-1]) / 2
    span = middle[-1] - middle[0]
    if span * omega < 2 * np.pi:
        raise measure.MeasureError("the edges span less than one ripple period")
    scaled = (middle - middle.mean()) / span
    basis = np.column_stack([np.ones_like(middle), scaled,
                             np.sin(omega * middle), np.cos(omega * middle)])
    solution, *_ = np.linalg.lstsq(basis, period, rcond=None)
    mean_period = period.mean()
    peak = np.hypot(solution[2], solution[3])
    return 100 * peak / mean_period, 100 * solution[1] / mean_period


def sine_amplitude(time, value, start, stop, omega=2 * np.pi * RIPPLE_HZ):
    """Peak amplitude at omega of a trace over [start, stop], on a uniform grid.

    A constant and a linear drift are fitted with the sine and cosine.
    """
    time, value = np.asarray(time, dtype=float), np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape or time.size < 8:
        raise measure.MeasureError("trace too short for a sine fit")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise measure.MeasureError("trace holds values that are not numbers")
    if not (time[0] <= start < stop <= time[-1]) or (stop - start) * omega < 2 * np.pi:
        raise measure.MeasureError("fit window outside the trace or under one period")
    grid = np.linspace(start, stop, 4001)
    sample = np.interp(grid, time, value)
    scaled = (grid - grid.mean()) / (stop - start)
    basis = np.column_stack([np.ones_like(grid), scaled, np.sin(omega * grid),
                             np.cos(omega * grid)])
    solution, *_ = np.linalg.lstsq(basis, sample, rcond=None)
    return float(np.hypot(solution[2], solution[3]))


def search_band(frequencies, target):
    """Band left by the binary search from b4 down.

    A bit is kept while the band it gives counts at or below the target plus
    half a count: 64 prescaler edges in 16 reference cycles at the target.
    """
    frequencies = np.asarray(frequencies, dtype=float)
    if frequencies.shape != (32,) or not np.all(np.isfinite(frequencies)) \
            or np.any(frequencies <= 0):
        raise measure.MeasureError("the search needs 32 positive band frequencies")
    if target <= 0:
        raise measure.MeasureError("target must be positive")
    band = 0
    for bit in range(4, -1, -1):
        trial = band | (1 << bit)
        if 64 * frequencies[trial] / target <= 64.5:
            band = trial
    return band


def solve_rail(points, target):
    """Set point that gives the target, by log-linear interpolation of two points."""
    (v0, f0), (v1, f1) = points
    if min(f0, f1) <= 0 or v0 == v1:
        raise measure.MeasureError("two distinct points with positive frequencies needed")
    slope = np.log(f1 / f0) / (v1 - v0)
    if slope <= 0:
        raise measure.MeasureError("frequency does not rise with the rail")
    return v1 + np.log(target / f1) / slope


def worst_point(results):
    """Name and value of the largest deviation."""
    if not results:
        raise measure.MeasureError("no points")
    for name, value in results.items():
        if not np.isfinite(value):
            raise measure.MeasureError(f"{name} is not a number")
    name = max(results, key=results.get)
    return name, results[name]


# ------------------------------------------------------------------------------
# Ring law
# ------------------------------------------------------------------------------

def _root(function, low, high):
    """Bisection for a sign change of function in [low, high], or None."""
    low_positive = function(low) > 0
    if (function(high) > 0) == low_positive:
        return None
    for _ in range(ROOT_STEPS):
        middle = (low + high) / 2
        if (function(middle) > 0) == low_positive:
            low = middle
        else:
            high = middle
    return (low + high) / 2


def ring_law(points, exponent=None):
    """Exponent, threshold and scale of f = K (V - Vt)^a / V through (rail, f) points.

    The ring's frequency is its drive current, which goes as (V - Vt)^a, over
    the charge it swings, which goes as V. Without the 1/V the law missed band 0
    at ff by nearly 3% at N = 16. Three points fix all three values. With two,
    the exponent is given and the threshold is solved.
    """
    count = 3 if exponent is None else 2
    try:
        points = np.array(points, dtype=float)
    except (TypeError, ValueError):
        raise measure.MeasureError("ring law points are not (rail, frequency) pairs") from None
    if points.shape != (count, 2) or not np.all(np.isfinite(points)) or np.any(points <= 0):
        raise measure.MeasureError(f"the ring law needs {count} positive (rail, frequency) points")
    if exponent is not None and not (np.isfinite(exponent) and exponent > 0):
        raise measure.MeasureError("the ring law's exponent must be positive")
    rails, frequencies = points[np.argsort(points[:, 0])].T
    if np.any(np.diff(rails) <= 0) or np.any(np.diff(frequencies) <= 0):
        raise measure.MeasureError("frequency does not rise with the rail")
    log_drive = np.log(frequencies * rails)

    def rise(threshold, first):
        return np.log((rails[first + 1] - threshold) / (rails[first] - threshold))

    def exponent_between(threshold, first):
        return (log_drive[first + 1] - log_drive[first]) / rise(threshold, first)

    low, high = rails[0] - THRESHOLD_SPAN, rails[0] - 1e-6
    if exponent is None:
        threshold = _root(lambda vt: exponent_between(vt, 0) - exponent_between(vt, 1), low, high)
    else:
        threshold = _root(lambda vt: exponent * rise(vt, 0) - (log_drive[1] - log_drive[0]),
                          low, high)
    if threshold is None:
        raise measure.MeasureError("the rail points do not bend like a ring's curve")
    if exponent is None:
        exponent = exponent_between(threshold, 0)
    scale = np.exp(log_drive[0]) / (rails[0] - threshold) ** exponent
    return float(exponent), float(threshold), float(scale)


def law_frequency(law, rail):
    """Frequency of a ring law at a rail, zero at or below its threshold."""
    exponent, threshold, scale = law
    if rail <= threshold:
        return 0.0
    return scale * (rail - threshold) ** exponent / rail


def bank_share(frequencies, band):
    """Place of a band between band 31 (0) and band 0 (1) by period at the search rail."""
    frequencies = np.asarray(frequencies, dtype=float)
    if frequencies.shape != (32,) or not np.all(np.isfinite(frequencies)) \
            or np.any(frequencies <= 0):
        raise measure.MeasureError("the bank needs 32 positive band frequencies")
    if frequencies[0] >= frequencies[31]:
        raise measure.MeasureError("band 0 is not slower than band 31")
    periods = 1 / frequencies
    return float((periods[band] - periods[31]) / (periods[0] - periods[31]))


def band_rail(target, share, fast, slow):
    """Rail at which a band runs at the target, held to the regulator's limits.

    fast and slow are the ring laws of bands 31 and 0. The band's period lies
    share of the way from band 31's to band 0's, as the period is linear in
    the bank capacitance.
    """
    if not (np.isfinite(target) and target > 0 and np.isfinite(share)):
        raise measure.MeasureError("target must be positive and the share a number")

    def excess(rail):
        fast_frequency, slow_frequency = law_frequency(fast, rail), law_frequency(slow, rail)
        if min(fast_frequency, slow_frequency) <= 0:
            return -target
        period = 1 / fast_frequency + share * (1 / slow_frequency - 1 / fast_frequency)
        return 1 / period - target

    if excess(RAIL_MIN) >= 0:
        return RAIL_MIN
    if excess(RAIL_MAX) <= 0:
        return RAIL_MAX
    return _root(excess, RAIL_MIN, RAIL_MAX)


def fit_laws(vset0, frequencies, fixed):
    """Ring laws of bands 31 and 0 from the sweep and the fixed points."""

    def rail_point(name):
        return fixed[name]["vset_v"], fixed[name]["mhz"] * 1e6

    fast = ring_law([rail_point("band31_floor"), (vset0, frequencies[31]),
                     rail_point("band31_1v4")])
    slow = ring_law([rail_point("band0_1v0"), (vset0, frequencies[0])], fast[0])
    return fast, slow


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

def deck(vdd, bands, vset, ripple, stop, step=STEP):
    """Bias, regulator, filter preset, ring and shifters at one set point.

    bands is a list of (time, band) steps.
    """
    lines = [
        "* tutrin supply bench run",
        f".include {os.environ['SIGNOFF_HEADER']}",
        f".include {os.environ['SIGNOFF_NETLIST']}",
        "",
        f"Vdd vdd 0 sin({vdd} {ripple:.6g} {RIPPLE_HZ:.6g} 0 0)",
        f"Ven en_src 0 {vdd}",
        "Ren en_src en 1k",
        f"Vhold hold_src 0 pwl(0 {vdd} {T_RELEASE:.4g} {vdd} {T_RELEASE + 0.1e-9:.4g} 0)",
        "Rhold hold_src hold 1k",
        "",
        "* set point through the filter's preset, 1 kOhm like the vmid buffer",
        f"Vset vset_src 0 {vset:.6f}",
        "Rset vset_src vmid 1k",
        f"Vpre pre_src 0 {vdd}",
        "Rpre pre_src preset 1k",
        "Vpreb preb_src 0 0",
        "Rpreb preb_src presetb 1k",
        "Xlpf 0 vctrl preset presetb vmid tutrin_lpf",
        # The folded stage has a second DC solution with the rail near vdd.
        # The rail is held at the set point while the operating point is
        # found, and released at t = 0.
        f".ic v(vreg)={vset:.6f}",
        "Cw_vctrl vctrl 0 10f",
        "Cw_vmid vmid 0 10f",
        "",
        "Xbias vdd 0 en ib_reg ib_cp ib_win ib_dcc tutrin_bias",
        "XDCP  ib_cp  ib_cp  0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58",
        "XDWIN ib_win ib_win 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58",
        "XDDCC ib_dcc ib_dcc 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58",
        "Xreg vdd 0 en vctrl ib_reg vreg tutrin_regulator",
        "Xring vreg 0 hold b0 b1 b2 b3 b4 p0 n0 p1 n1 p2 n2 p3 n3 tutrin_ring",
        "Xls0 vdd 0 vreg p0 n0 clk clkb tutrin_lvshift",
        "Xls1 vdd 0 vreg p1 n1 d1p d1n tutrin_lvshift",
        "Xls2 vdd 0 vreg p2 n2 bufp bufn tutrin_lvshift",
        "Xls3 vdd 0 vreg p3 n3 d3p d3n tutrin_lvshift",
        "Xpre vdd 0 clk mc pclk tutrin_prescaler",
        "Vmc mc_src 0 0",
        "Rmc mc_src mc 1k",
        "Cw_clk clk 0 4f",
        "Cw_pclk pclk 0 5f",
        "Cw_clkb clkb 0 6f",
        "Cbufp bufp 0 15f",
        "Cbufn bufn 0 15f",
        "Cw_d1p d1p 0 6f",
        "Cw_d1n d1n 0 6f",
        "Cw_d3p d3p 0 6f",
        "Cw_d3n d3n 0 6f",
        "",
    ]
    times = [t for t, _ in bands]
    for bit in range(5):
        levels = [vdd if (band >> bit) & 1 else 0.0 for _, band in bands]
        points = [f"0 {levels[0]:.4g}"]
        for when, old, new in zip(times[1:], levels[:-1], levels[1:]):
            points.append(f"{when:.6g} {old:.4g} {when + 100e-12:.6g} {new:.4g}")
        lines.append(f"Vb{bit} b{bit}_src 0 pwl({' '.join(points)})")
        lines.append(f"Rb{bit} b{bit}_src b{bit} 1k")
    lines += [
        "",
        ".options method=trap",
        ".save v(p0) v(n0) v(vreg)",
        f".tran {step} {stop:.6g} 0 {step}",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "run",
        "let ring = v(p0) - v(n0)",
        "wrdata wave.txt ring v(vreg)",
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
    return measure.read_wrdata(folder / "wave.txt", ["ring", "v(vreg)"])


# ------------------------------------------------------------------------------
# Steps
# ------------------------------------------------------------------------------

def sweep(work, vdd):
    """Frequency and rail of every band at the search rail."""
    vset = VMID * vdd
    bands = [(0.0, 0)] + [(T_SWEEP_START + band * T_SWEEP_WINDOW, band) for band in range(1, 32)]
    stop = T_SWEEP_START + 32 * T_SWEEP_WINDOW
    time_axis, columns = simulate(work / "sweep", deck(vdd, bands, vset, 0.0, stop, SWEEP_STEP))
    edges = measure.crossings(time_axis, columns["ring"], 0.0, "rise")
    frequencies, rails = [], []
    for band in range(32):
        start = T_SWEEP_START + band * T_SWEEP_WINDOW + T_SWEEP_SKIP
        stop = T_SWEEP_START + (band + 1) * T_SWEEP_WINDOW
        inside = measure.window(edges, start, stop)
        frequencies.append(measure.mean_frequency(inside))
        rails.append(measure.mean_value(time_axis, columns["v(vreg)"], inside[0], inside[-1]))
    return vset, np.array(frequencies), np.array(rails)


def ripple_point(work, name, vdd, band, vset):
    """Ripple figure, mean frequency and rail at one band and set point.

    A point whose rail still moves in the fit window is run once more with
    the window 200 ns later. Near the top of the rail at ss and -40 C the pass
    device has little drive left and the rail takes about 280 ns to recover
    from the ring's release.
    """
    for delay in (0.0, LATE):
        fit, stop = T_FIT + delay, T_STOP + delay
        folder = work / (name if delay == 0 else f"{name}_late")
        time_axis, columns = simulate(folder, deck(vdd, [(0.0, band)], vset, RIPPLE, stop))
        edges = measure.window(measure.crossings(time_axis, columns["ring"], 0.0, "rise"),
                               fit, stop)
        deviation, drift = ripple_fit(edges)
        half = (fit + stop) / 2
        rail_first = measure.mean_value(time_axis, columns["v(vreg)"], fit, half)
        rail_last = measure.mean_value(time_axis, columns["v(vreg)"], half, stop)
        if abs(rail_last - rail_first) <= SETTLE_MV * 1e-3:
            break
        print(f"{name}: rail moved {1e3 * (rail_last - rail_first):.2f} mV between the "
              f"halves of the fit from {fit * 1e9:.0f} ns")
    else:
        raise BenchError(f"{name}: rail not settled")
    ripple = sine_amplitude(time_axis, columns["v(vreg)"], fit, stop)
    return {"dev_pct": deviation, "drift_pct": drift, "mhz": measure.mean_frequency(edges) / 1e6,
            "rail_ripple_mv": 1e3 * ripple,
            "rail_v": (rail_first + rail_last) / 2, "band": band, "vset_v": vset,
            "runs": 2 if delay else 1}


def lock_point(work, vdd, ratio, vset0, frequencies, laws=None):
    """Ripple run at the band and set point the loop holds for N = ratio.

    The first set point comes from the ring laws (fast, slow) of bands 31 and 0,
    or from a Kvco/f of KVCO_GUESS without them. Secant steps follow if it misses.
    """
    target = ratio * F_REF
    band = search_band(frequencies, target)
    if laws:
        vset = band_rail(target, bank_share(frequencies, band), *laws)
    else:
        vset = vset0 + np.log(target / frequencies[band]) / KVCO_GUESS
    first = float(np.clip(vset, RAIL_MIN, RAIL_MAX))
    points = [(vset0, frequencies[band])]
    runs = 0
    for attempt in range(5):
        vset = float(np.clip(vset, RAIL_MIN, RAIL_MAX))
        result = ripple_point(work, f"n{ratio}_{attempt}", vdd, band, vset)
        runs += result["runs"]
        locked = abs(result["mhz"] * 1e6 / target - 1) <= LOCK_TOLERANCE
        pinned = vset in (RAIL_MIN, RAIL_MAX) and (vset == RAIL_MIN) == (result["mhz"] * 1e6 > target)
        if locked or pinned:
            return dict(result, runs=runs, first_v=first)
        points = [points[-1], (vset, result["mhz"] * 1e6)]
        vset = solve_rail(points, target)
    raise BenchError(f"N = {ratio}: no set point within {LOCK_TOLERANCE:.1%} of the target")


def run(work, vdd, log):
    vset0, frequencies, rails = sweep(work, vdd)
    for band in range(32):
        log(f"sweep band {band:2d}: {frequencies[band] / 1e6:8.2f} MHz, rail {rails[band]:.4f} V")

    # fixed points
    fixed = {"band0_1v0": ripple_point(work, "band0_1v0", vdd, 0, 1.0),
             "band31_1v4": ripple_point(work, "band31_1v4", vdd, 31, 1.4),
             "band31_floor": ripple_point(work, "band31_floor", vdd, 31, FLOOR * vdd)}

    # ring laws for the first set points
    try:
        laws = fit_laws(vset0, frequencies, fixed)
        for band, (exponent, threshold, _) in zip((31, 0), laws):
            log(f"ring law band {band:2d}: exponent {exponent:.3f}, threshold {threshold:.4f} V")
    except measure.MeasureError as error:
        laws = None
        log(f"no ring law ({error}), first set points from Kvco/f = {KVCO_GUESS} per volt")

    # lock points
    points = {}
    for ratio in RATIOS:
        result = lock_point(work, vdd, ratio, vset0, frequencies, laws)
        plural = "" if result["runs"] == 1 else "s"
        log(f"n{ratio}: band {result['band']}, first set point {result['first_v']:.4f} V, "
            f"{result['runs']} ripple run{plural}")
        points[f"n{ratio}"] = result
    points.update(fixed)
    return points


def child_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def main():
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD"):
        if not os.environ.get(name):
            sys.stderr.write(f"supplybench: {name} is not set\n")
            return 2
    vdd = float(os.environ["SIGNOFF_VDD"])
    work = Path(os.environ["SIGNOFF_DIR"])
    started = time.process_time()
    try:
        points = run(work, vdd, print)
        for name, result in points.items():
            print(f"{name}: band {result['band']}, set {result['vset_v']:.4f} V, "
                  f"rail {result['rail_v']:.4f} V, {result['mhz']:.2f} MHz, "
                  f"ripple {result['dev_pct']:.4f} %, drift {result['drift_pct']:.4f} %, "
                  f"rail ripple {result['rail_ripple_mv']:.4f} mV peak")
            print(measure.format_figure(f"rail_ripple_{name}_mv", result["rail_ripple_mv"]))
            print(measure.format_figure(f"dev_{name}_pct", result["dev_pct"]))
            print(measure.format_figure(f"rail_{name}_v", result["rail_v"]))
            print(measure.format_figure(f"mhz_{name}", result["mhz"]))
        worst_name, worst = worst_point({name: r["dev_pct"] for name, r in points.items()})
        print(f"worst point: {worst_name}")
        print(measure.format_figure("period_dev_pct", worst))
    except (BenchError, measure.MeasureError) as error:
        sys.stderr.write(f"supplybench: {error}\n")
        return 1
    print(measure.format_figure("cpu_s", time.process_time() - started + child_cpu()))
    return 0


if __name__ == "__main__":
    sys.exit(main())
