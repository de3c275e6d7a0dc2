# ==============================================================================
# loopgain.py - loop gain G and G R at the tracker's lock points
# ==============================================================================
"""Usage: python -m tutrin.loopgain FOLDER

FOLDER holds ring_CORNER_TEMP.txt (figures of bench/ring_gain.sp) and
cp_CORNER_TEMP.txt (figures of bench/cp.sp) for each crossing. Prints one row
a lock point and the spread of G R, and exits non-zero on any unreadable run.
"""

import re
import sys
from pathlib import Path

import numpy as np

F_REF = 25e6
WINDOW = (0.60, 0.80)              # window floor and top, fractions of vdd
RATIOS = (16, 20)
SUPPLY = {"tt": 1.8, "ss": 1.71, "ff": 1.89}
SCAN_STEPS = 9
FIGURE = re.compile(r"^([A-Za-z_]\w*) = (\S+)\s*$")


class LoopGainError(ValueError):
    pass


# ------------------------------------------------------------------------------
# Run files
# ------------------------------------------------------------------------------

def read_figures(text):
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if not match:
            continue
        try:
            value = float(match.group(2))
        except ValueError:
            raise LoopGainError(f"unreadable figure line: {line.strip()}") from None
        if not np.isfinite(value):
            raise LoopGainError(f"figure {match.group(1)} is not a number")
        figures[match.group(1)] = value
    return figures


def _figure(figures, name):
    if name not in figures:
        raise LoopGainError(f"figure {name} is missing")
    return figures[name]


def ring_curves(figures):
    """Rail and frequency of band 31 (steps 0 to 8) and band 0 (steps 9 to 17).

    A step whose ring stopped reads 0 MHz and is dropped.
    """
    curves = {}
    for band, first in ((31, 0), (0, SCAN_STEPS)):
        rails, freqs = [], []
        for step in range(first, first + SCAN_STEPS):
            freq = _figure(figures, f"f_mhz_{step}") * 1e6
            rail = _figure(figures, f"vreg_v_{step}")
            if freq > 0:
                rails.append(rail)
                freqs.append(freq)
        if len(rails) < 3:
            raise LoopGainError(f"band {band} ran in fewer than 3 steps")
        order = np.argsort(rails)
        rails, freqs = np.array(rails)[order], np.array(freqs)[order]
        if np.any(np.diff(rails) <= 0) or np.any(np.diff(freqs) <= 0):
            raise LoopGainError(f"band {band}: frequency does not rise with the rail")
        curves[band] = (rails, freqs)
    return curves


def pump_law(figures):
    """Down current (A) against vreg (V) from the icp_ua_at_vreg_MV figures."""
    points = sorted((int(name.rsplit("_", 1)[1]) / 1e3, value * 1e-6)
                    for name, value in figures.items() if name.startswith("icp_ua_at_vreg_"))
    if len(points) < 3:
        raise LoopGainError("fewer than 3 pump current points")
    rails, currents = np.array(points).T
    if np.any(currents <= 0):
        raise LoopGainError("pump current is not positive")
    return rails, currents


# ------------------------------------------------------------------------------
# Ring
# ------------------------------------------------------------------------------

def _log_frequency(curve, rail):
    """ln f and its slope at rail, from a quadratic centred on the nearest step."""
    rails, freqs = curve
    start = int(np.clip(np.argmin(np.abs(rails - rail)) - 1, 0, len(rails) - 3))
    fit = np.polyfit(rails[start:start + 3], np.log(freqs[start:start + 3]), 2)
    return np.polyval(fit, rail), np.polyval(np.polyder(fit), rail)


def band_frequency(curves, band, rail):
    """Frequency and Kvco/f of a band, its period linear in the bank capacitance."""
    log31, slope31 = _log_frequency(curves[31], rail)
    log0, slope0 = _log_frequency(curves[0], rail)
    period31, period0 = np.exp(-log31), np.exp(-log0)
    share = (31 - band) / 31
    period = period31 + (period0 - period31) * share
    dperiod = -period31 * slope31 + (-period0 * slope0 + period31 * slope31) * share
    return 1 / period, -dperiod / period


def lock_rail(curves, band, target):
    low = max(curves[31][0][0], curves[0][0][0])
    high = min(curves[31][0][-1], curves[0][0][-1])
    rails = np.linspace(low, high, 400)
    freqs = np.array([band_frequency(curves, band, rail)[0] for rail in rails])
    if target < freqs[0] or target > freqs[-1]:
        return None
    return float(np.interp(target, freqs, rails))


def lock_points(curves, vdd):
    """Lowest and highest rail the tracker holds for each N, with the band there.

    Inside the window the band is the fastest (lowest rail) or slowest (highest
    rail) that locks; beyond it the band is pinned at 31 or 0.
    """
    floor, top = WINDOW[0] * vdd, WINDOW[1] * vdd
    points = []
    for ratio in RATIOS:
        target = ratio * F_REF
        rails = {band: lock_rail(curves, band, target) for band in range(32)}
        inside = [band for band, rail in rails.items() if rail is not None and floor <= rail <= top]
        for end in ("floor", "top"):
            if inside:
                band = max(inside) if end == "floor" else min(inside)
            elif rails[31] is not None and rails[31] > top:
                band = 31
            elif rails[0] is not None and rails[0] < floor:
                band = 0
            else:
                raise LoopGainError(f"N = {ratio}: no band locks within the scanned rail")
            rail = rails[band]
            points.append({"ratio": ratio, "end": end, "band": band, "vreg": rail,
                           "kvco_per_f": band_frequency(curves, band, rail)[1]})
    return points


# ------------------------------------------------------------------------------
# Loop gain
# ------------------------------------------------------------------------------

def loop_gain(points, pump, resistance):
    rails, currents = pump
    rows = []
    for point in points:
        if not rails[0] <= point["vreg"] <= rails[-1]:
            raise LoopGainError(f"lock rail {point['vreg']:.3f} V is outside the pump run")
        current = float(np.interp(point["vreg"], rails, currents))
        gain = current * point["kvco_per_f"] * F_REF
        rows.append(dict(point, icp=current, gain=gain, gain_r=gain * resistance))
    return rows


def spread(values):
    values = np.asarray(values, dtype=float)
    if values.size == 0 or np.any(values <= 0) or not np.all(np.isfinite(values)):
        raise LoopGainError("spread needs positive values")
    return float(values.max() / values.min())


def crossing(folder, corner, temp):
    ring = folder / f"ring_{corner}_{temp}.txt"
    pump = folder / f"cp_{corner}_{temp}.txt"
    for path in (ring, pump):
        if not path.is_file():
            raise LoopGainError(f"no run file {path}")
    pump_figures = read_figures(pump.read_text())
    points = lock_points(ring_curves(read_figures(ring.read_text())), SUPPLY[corner])
    resistance = _figure(pump_figures, "r_filter_ohm")
    return loop_gain(points, pump_law(pump_figures), resistance), resistance


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1:
        sys.stderr.write(__doc__)
        return 2
    folder = Path(argv[0])
    table = []
    try:
        for corner in ("tt", "ss", "ff"):
            for temp in (-40, 125):
                rows, resistance = crossing(folder, corner, temp)
                table += [dict(row, corner=corner, temp=temp, r=resistance) for row in rows]
        total = spread([row["gain_r"] for row in table])
    except LoopGainError as error:
        sys.stderr.write(f"loopgain: {error}\n")
        return 1
    print(f"{'corner':6} {'temp':>5} {'N':>3} {'end':5} {'band':>4} {'VREG V':>7} "
          f"{'Kvco/f 1/V':>10} {'Icp uA':>7} {'G A.Hz/V':>9} {'R kOhm':>7} {'G R MHz':>8}")
    for row in table:
        print(f"{row['corner']:6} {row['temp']:>5} {row['ratio']:>3} {row['end']:5} "
              f"{row['band']:>4} {row['vreg']:7.3f} {row['kvco_per_f']:10.2f} "
              f"{row['icp'] * 1e6:7.2f} {row['gain']:9.0f} {row['r'] / 1e3:7.2f} "
              f"{row['gain_r'] / 1e6:8.2f}")
    print(f"gain_r_spread = {total:.4g}")
    print(f"icp_min_ua = {min(row['icp'] for row in table) * 1e6:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
