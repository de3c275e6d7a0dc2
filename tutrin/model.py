# ==============================================================================
# model.py - edge-by-edge loop model and its figures
# ==============================================================================

import copy
import math
from dataclasses import dataclass

import numpy as np
from numba import njit

from tutrin import control
from tutrin.plant import Plant

PRESCALER = 4
MAX_EDGES = 256         # pclk edges kept from one reference period
MAX_PAIRS = 16          # PFD pairs kept from one reference period
NORMALS = 64            # ring noise draws a reference period, reused beyond
NORMALS_BLOCK = 1 << 16
BOLTZMANN = 1.380649e-23


class ModelError(ValueError):
    pass


# ------------------------------------------------------------------------------
# Kernel state
# ------------------------------------------------------------------------------

TIME = 0           # absolute time of the last event
PHASE = 1          # ring phase in cycles since its last rising edge
FREQ = 2           # ring frequency over the interval that starts at TIME
VCTRL = 3
VC = 4             # node between R and C
VREG = 5
UP = 6
DOWN = 7
T_UP = 8           # reference edge of the open PFD pair
T_DOWN = 9         # divider edge of the open PFD pair
T_RESET = 10       # pending PFD reset
T_DIV = 11         # pending divider output edge
COUNT = 12         # ring edges into the divider cycle
RUNNING = 13
SKIP_REF = 14      # next reference edge is already paired
WIN_HI = 15
WIN_LO = 16
STATE_SIZE = 17

# parameters at the head of the blob
P_R, P_C, P_C2, P_RESET, P_DELAY, P_RAIL_MIN, P_RAIL_MAX, P_VMID, \
    P_WIN_LO, P_WIN_HI, P_HYST, P_WHITE = range(12)   # P_WHITE is per Hz^2
N_PARAMS = 12

# integer inputs
I_TEMPS, I_BANDS, I_RAILS, I_PUMP, I_BAND, I_DIVN, I_HOLD, I_PRESET, I_EN_CP, \
    I_REG_ON = range(10)


@njit
def _interp(x, xs, ys):
    if x <= xs[0]:
        return ys[0]
    last = xs.size - 1
    if x >= xs[last]:
        return ys[last]
    index = 1
    while xs[index] < x:
        index += 1
    weight = (x - xs[index - 1]) / (xs[index] - xs[index - 1])
    return ys[index - 1] + weight * (ys[index] - ys[index - 1])


@njit
def _temperature_row(table, first, stride, temps, temp, out):
    """Row of a flat table over temperature, linear between rows, held at the ends.

    Row i starts at table[first + i stride] and holds out.size values.
    """
    last = temps.size - 1
    lower, upper, weight = 0, 0, 0.0
    if temp >= temps[last]:
        lower = upper = last
    elif temp > temps[0]:
        upper = 1
        while temps[upper] < temp:
            upper += 1
        lower = upper - 1
        weight = (temp - temps[lower]) / (temps[upper] - temps[lower])
    for index in range(out.size):
        low = table[first + lower * stride + index]
        high = table[first + upper * stride + index]
        out[index] = low + weight * (high - low)


@njit
def _ring_slope(vreg, rails, curve):
    if vreg <= 0.0:
        return 0.0
    if vreg < rails[0]:
        return curve[0] / rails[0]
    last = rails.size - 1
    if vreg >= rails[last]:
        return 0.0
    index = 1
    while rails[index] < vreg:
        index += 1
    return (curve[index] - curve[index - 1]) / (rails[index] - rails[index - 1])


@njit
def _ring_frequency(vreg, rails, curve):
    # Below the lowest characterised rail the ring slows in proportion to the
    # rail. Only the regulator's start and a stopped regulator reach there.
    if vreg <= 0.0:
        return 0.0
    if vreg < rails[0]:
        return curve[0] * vreg / rails[0]
    return _interp(vreg, rails, curve)


# ------------------------------------------------------------------------------
# Filter and regulator over one interval
# ------------------------------------------------------------------------------

@njit
def _advance_filter(state, dt, current, p, pole, offset, reg_on):
    """Exact response of R, C, C2 and the regulator's pole to a constant current.

    Returns the integral of VREG over the interval.
    """
    r, c, c2 = p[P_R], p[P_C], p[P_C2]
    total = c + c2
    tau = r * c * c2 / total
    charge = c2 * state[VCTRL] + c * state[VC]
    split = state[VCTRL] - state[VC]
    split_end = current * r * c / total
    decay = math.exp(-dt / tau)
    split_new = split_end + (split - split_end) * decay
    charge_new = charge + current * dt
    state[VCTRL] = (charge_new + c * split_new) / total
    state[VC] = (charge_new - c2 * split_new) / total

    # regulator target: level + slope t + swing exp(-t/tau)
    level = (charge + c * split_end) / total + offset
    slope = current / total
    swing = c * (split - split_end) / total
    if not reg_on:
        level, slope, swing = 0.0, 0.0, 0.0
    elif level + swing < p[P_RAIL_MIN] or level + swing > p[P_RAIL_MAX]:
        # the target is clamped where the interval starts, since the
        # intervals between edges are short against the filter's time constants
        level = min(max(level + swing, p[P_RAIL_MIN]), p[P_RAIL_MAX])
        slope, swing = 0.0, 0.0

    omega = 2.0 * math.pi * pole
    if abs(omega * tau - 1.0) < 1e-9:
        omega *= 1.0 + 1e-6
    gain = omega / (omega - 1.0 / tau)
    start = level - slope / omega + swing * gain
    free = state[VREG] - start
    settle = math.exp(-omega * dt)
    state[VREG] = level + slope * dt - slope / omega + swing * gain * decay + free * settle
    return ((level - slope / omega) * dt + slope * dt * dt / 2
            + swing * gain * tau * (1.0 - decay) + free * (1.0 - settle) / omega)


# ------------------------------------------------------------------------------
# One reference period
# ------------------------------------------------------------------------------

@njit
def _pfd_edge(state, which, when, p):
    """Reference (which = UP) or divider (DOWN) edge into the PFD; 1 if ignored."""
    if state[which] > 0.5:
        return 1
    state[which] = 1.0
    state[T_UP if which == UP else T_DOWN] = when
    if state[UP] > 0.5 and state[DOWN] > 0.5:
        state[T_RESET] = when + p[P_RESET]
    return 0


@njit
def _period(state, t_end, temp, blob, ints, normals, out):
    """Advance from the reference edge at state[TIME] to t_end.

    blob holds the parameters, then the plant's tables one after another,
    with their sizes in ints. Returns the number of pclk edges, of completed
    PFD pairs and of ignored PFD edges. out holds the pclk edge times from
    the period's start, then the divider-minus-reference time of each
    completed pair.
    """
    n_temps, n_bands, n_rails, n_pump = ints[I_TEMPS], ints[I_BANDS], ints[I_RAILS], ints[I_PUMP]
    band_index, divn = ints[I_BAND], ints[I_DIVN]
    hold, preset, en_cp, reg_on = ints[I_HOLD], ints[I_PRESET], ints[I_EN_CP], ints[I_REG_ON]
    pclk = out[:MAX_EDGES]
    errors = out[MAX_EDGES:]

    # tables at this temperature
    p = blob[:N_PARAMS]
    at = N_PARAMS
    temps = blob[at:at + n_temps]
    at += n_temps
    rails = blob[at:at + n_rails]
    at += n_rails
    curve = np.empty(n_rails)
    _temperature_row(blob, at + band_index * n_rails, n_bands * n_rails, temps, temp,
                     curve)
    at += n_temps * n_bands * n_rails
    pump_v = blob[at:at + n_pump]
    at += n_pump
    up_curve = np.empty(n_pump)
    _temperature_row(blob, at, n_pump, temps, temp, up_curve)
    at += n_temps * n_pump
    dn_curve = np.empty(n_pump)
    _temperature_row(blob, at, n_pump, temps, temp, dn_curve)
    at += n_temps * n_pump
    pole = _interp(temp, temps, blob[at:at + n_temps])
    at += n_temps
    offset = _interp(temp, temps, blob[at:at + n_temps])

    swallow = divn - PRESCALER * PRESCALER
    start = state[TIME]
    n_pclk = 0
    n_pairs = 0
    ignored = 0
    n_noise = 0

    # reference edge
    if state[SKIP_REF] > 0.5:
        state[SKIP_REF] = 0.0
    else:
        ignored += _pfd_edge(state, UP, start, p)

    # ring hold and release
    if hold:
        state[RUNNING] = 0.0
        state[PHASE] = 0.0
    elif state[RUNNING] < 0.5:
        state[RUNNING] = 1.0
        state[PHASE] = 0.0
    if preset:
        state[VCTRL] = p[P_VMID]
        state[VC] = p[P_VMID]
    state[FREQ] = _ring_frequency(state[VREG], rails, curve) if state[RUNNING] > 0.5 else 0.0

    while True:
        t = state[TIME]
        t_ring = np.inf
        if state[FREQ] > 0.0:
            t_ring = t + (1.0 - state[PHASE]) / state[FREQ]
        t_next = min(t_ring, state[T_DIV], state[T_RESET], t_end)
        step = t_next - t

        # pump, filter and ring phase up to the event
        current = 0.0
        if en_cp and not preset:
            if state[UP] > 0.5:
                current += _interp(state[VCTRL], pump_v, up_curve)
            if state[DOWN] > 0.5:
                current -= _interp(state[VCTRL], pump_v, dn_curve)
        rail = state[VREG]
        area = _advance_filter(state, step, current, p, pole, offset, reg_on)
        if state[FREQ] > 0.0:
            state[PHASE] += state[FREQ] * step \
                + _ring_slope(rail, rails, curve) * (area - rail * step)
        state[TIME] = t_next
        if state[RUNNING] > 0.5:
            state[FREQ] = _ring_frequency(state[VREG], rails, curve)

        # ring edge, placed back to where the phase crossed a whole cycle
        if state[FREQ] > 0.0 and state[PHASE] >= 1.0 - 1e-9:
            t_edge = t_next - (state[PHASE] - 1.0) / state[FREQ]
            state[PHASE] -= 1.0
            if normals.size > 0:
                frequency = state[FREQ]
                sigma = math.sqrt(p[P_WHITE] / (2.0 * frequency))
                state[PHASE] -= sigma * frequency * normals[n_noise % normals.size]
                n_noise += 1
            count = int(state[COUNT]) + 1
            if count <= 5 * swallow:
                edge = count % 5 == 0
            else:
                edge = (count - 5 * swallow) % PRESCALER == 0
            if edge:
                if n_pclk < pclk.size:
                    pclk[n_pclk] = t_edge - start
                n_pclk += 1
            if count >= divn:
                count = 0
                state[T_DIV] = t_edge + p[P_DELAY]
            state[COUNT] = count

        if t_next == t_end:
            break
        if t_next == state[T_RESET]:
            if n_pairs < errors.size:
                errors[n_pairs] = state[T_DOWN] - state[T_UP]
            n_pairs += 1
            state[UP] = 0.0
            state[DOWN] = 0.0
            state[T_RESET] = np.inf
        elif t_next == state[T_DIV]:
            state[T_DIV] = np.inf
            ignored += _pfd_edge(state, DOWN, t_next, p)

    # window comparator on the rail
    if state[VREG] > p[P_WIN_HI]:
        state[WIN_HI] = 1.0
    elif state[VREG] < p[P_WIN_HI] - p[P_HYST]:
        state[WIN_HI] = 0.0
    if state[VREG] < p[P_WIN_LO]:
        state[WIN_LO] = 1.0
    elif state[VREG] > p[P_WIN_LO] + p[P_HYST]:
        state[WIN_LO] = 0.0
    return n_pclk, n_pairs, ignored


# ------------------------------------------------------------------------------
# Python layer
# ------------------------------------------------------------------------------

@dataclass
class Controls:
    band:   int
    hold:   bool = False
    preset: bool = False
    en_cp:  bool = True
    en_reg: bool = True


@dataclass
class Period:
    pclk_edges_s:   np.ndarray
    pclk_count:     int
    phase_error_s:  float
    phase_errors_s: np.ndarray
    slips:          int
    vctrl:          float
    vreg:           float
    win_hi:         bool
    win_lo:         bool


class Loop:
    """The PLL advanced edge by edge, one reference period a call.

    The loop starts just after a reference edge that the divider met exactly,
    with both filter nodes at vctrl and the rail settled on it. ref_phase_s of
    a call delays the reference edge that ends that period.
    """

    def __init__(self, plant, divn, temp_c, band, vctrl, seed=0, *, f_ref=None,
                 noise=True, vreg=None):
        if not isinstance(plant, Plant):
            raise ModelError("plant must be a Plant")
        plant.check()
        self.plant = plant
        self.divn = self._check_divn(divn)
        self.temp_c = self._check_number("temp_c", temp_c)
        self.f_ref = plant.f_ref if f_ref is None else self._check_number("f_ref", f_ref)
        self.period_s = 1.0 / self.f_ref
        self.cycles = 0
        self._band_index = {int(band): index for index, band in enumerate(plant.bands)}
        self._rng = np.random.default_rng(seed)
        white = self._check_number("ring_pn white", plant.ring_pn.get("white", 0.0)) \
            if noise else 0.0
        if white < 0:
            raise ModelError("ring_pn white must not be negative")
        self._noise = white > 0

        # white FM noise a ring cycle: sigma^2 = white / (2 f^3), with white
        # growing as f^2 from the frequency it was taken at
        taken_at = plant.ring_pn.get("f_hz", self.divn * self.f_ref) if noise else 1.0
        white /= self._check_number("ring_pn f_hz", taken_at) ** 2
        self._empty = np.empty(0)
        self._normals = self._empty
        self._drawn = 0
        self._out = np.empty(MAX_EDGES + MAX_PAIRS)

        # one flat array of parameters and tables keeps the kernel's call short
        window = plant.window_v
        params = [plant.r_ohm, plant.c_f, plant.c2_f, plant.pfd_reset_s, plant.div_delay_s,
                  plant.rail_min_v, plant.rail_max_v, window[1], window[0], window[2],
                  plant.window_hyst_v, white]
        tables = (plant.temps, plant.rails, plant.ring_hz, plant.pump_v, plant.pump_up_a,
                  plant.pump_dn_a, plant.reg_pole_hz, plant.reg_offset_v)
        self._blob = np.concatenate([params] + [table.ravel() for table in tables])
        self._ints = np.zeros(10, dtype=np.int64)
        self._ints[:4] = (plant.temps.size, plant.bands.size, plant.rails.size,
                          plant.pump_v.size)

        # start in step with the reference
        vctrl = self._check_number("vctrl", vctrl)
        state = np.zeros(STATE_SIZE)
        state[VCTRL] = state[VC] = vctrl
        if vreg is None:
            offset = float(np.interp(self.temp_c, plant.temps, plant.reg_offset_v))
            vreg = min(max(vctrl + offset, plant.rail_min_v), plant.rail_max_v)
        state[VREG] = self._check_number("vreg", vreg)
        state[T_RESET] = state[T_DIV] = np.inf
        state[SKIP_REF] = 1.0
        state[RUNNING] = 1.0
        frequency = self.ring_frequency(self._index(band), state[VREG])
        if frequency > 0:
            ahead = self.period_s - plant.div_delay_s
            edges = max(1, min(self.divn, math.ceil(ahead * frequency)))
            first = ahead - (edges - 1) / frequency
            state[PHASE] = 1.0 - first * frequency
            state[COUNT] = self.divn - edges
        self.state = state

    # --------------------------------------------------------------------------
    # Checks
    # --------------------------------------------------------------------------

    @staticmethod
    def _check_number(name, value):
        try:
            value = float(value)
        except (TypeError, ValueError):
            raise ModelError(f"{name} must be a number, got {value!r}") from None
        if not math.isfinite(value):
            raise ModelError(f"{name} must be finite, got {value}")
        return value

    @staticmethod
    def _check_divn(divn):
        try:
            whole = int(divn) == divn and 16 <= divn <= 20
        except (TypeError, ValueError):
            whole = False
        if not whole:
            raise ModelError(f"N must be an integer from 16 to 20, got {divn!r}")
        return int(divn)

    def _index(self, band):
        try:
            return self._band_index[int(band)]
        except (KeyError, TypeError, ValueError):
            raise ModelError(f"band {band!r} was not characterised") from None

    # --------------------------------------------------------------------------
    # Stepping
    # --------------------------------------------------------------------------

    def ring_frequency(self, band_index, vreg):
        curve = ring_curve(self.plant, self.temp_c, int(self.plant.bands[band_index]))
        return float(_ring_frequency(vreg, self.plant.rails, curve))

    def cycle(self, controls, temp_c=None, ref_phase_s=0.0):
        if temp_c is not None:
            self.temp_c = self._check_number("temp_c", temp_c)
        swallow = getattr(controls, "swallow", None)
        if swallow is not None:
            self.divn = self._check_divn(PRESCALER * PRESCALER + int(swallow))
        bias = bool(getattr(controls, "en_bias", True))
        t_end = (self.cycles + 1) * self.period_s + ref_phase_s
        if not t_end > self.state[TIME]:
            raise ModelError("reference edge before the last one; the phase moved by a period")
        normals = self._empty
        if self._noise:
            if self._drawn + NORMALS > self._normals.size:
                self._normals = self._rng.standard_normal(NORMALS_BLOCK)
                self._drawn = 0
            normals = self._normals[self._drawn:self._drawn + NORMALS]
            self._drawn += NORMALS

        ints = self._ints
        ints[I_BAND] = self._index(controls.band)
        ints[I_DIVN] = self.divn
        ints[I_HOLD] = bool(controls.hold)
        ints[I_PRESET] = bool(controls.preset)
        ints[I_EN_CP] = bool(controls.en_cp) and bias
        ints[I_REG_ON] = bool(controls.en_reg) and bias

        n_pclk, n_pairs, slips = _period(self.state, t_end, self.temp_c, self._blob, ints,
                                         normals, self._out)
        self.cycles += 1

        if n_pclk > MAX_EDGES or n_pairs > MAX_PAIRS:
            raise ModelError("more edges in one reference period than the model keeps")
        errors = self._out[MAX_EDGES:MAX_EDGES + n_pairs].copy()
        window = bool(getattr(controls, "en_win", True))
        return Period(pclk_edges_s=self._out[:n_pclk].copy(), pclk_count=n_pclk,
                      phase_error_s=float(errors[-1]) if n_pairs else math.nan,
                      phase_errors_s=errors, slips=slips, vctrl=float(self.state[VCTRL]),
                      vreg=float(self.state[VREG]),
                      win_hi=window and bool(self.state[WIN_HI] > 0.5),
                      win_lo=window and bool(self.state[WIN_LO] > 0.5))

    def copy(self):
        twin = object.__new__(Loop)
        twin.__dict__.update(self.__dict__)
        twin.state = self.state.copy()
        twin._rng = copy.deepcopy(self._rng)
        twin._ints = self._ints.copy()
        twin._out = np.empty(MAX_EDGES + MAX_PAIRS)
        return twin


# ------------------------------------------------------------------------------
# Operating point and linear loop
# ------------------------------------------------------------------------------

@dataclass
class OperatingPoint:
    divn:       int
    temp_c:     float
    band:       int
    vreg:       float
    vctrl:      float
    icp_a:      float
    kvco_hz_v:  float
    pole_hz:    float
    f_ref:      float

    @property
    def g(self):
        """Loop gain Icp Kvco / N, in A Hz/V."""
        return self.icp_a * self.kvco_hz_v / self.divn


def ring_curve(plant, temp_c, band):
    """Ring frequency over plant.rails for one band and temperature."""
    index = np.nonzero(plant.bands == band)[0]
    if index.size == 0:
        raise ModelError(f"band {band} was not characterised")
    curve = np.empty(plant.rails.size)
    _temperature_row(plant.ring_hz.ravel(), index[0] * plant.rails.size,
                     plant.bands.size * plant.rails.size, plant.temps, float(temp_c), curve)
    return curve


def lock_rail(plant, divn, temp_c, band, f_ref=None):
    """VREG at which the band runs at N f_ref, or None outside the rails."""
    target = divn * (plant.f_ref if f_ref is None else f_ref)
    curve = ring_curve(plant, temp_c, band)
    if np.any(np.diff(curve) <= 0):
        raise ModelError(f"ring frequency does not rise with VREG in band {band}")
    if not curve[0] <= target <= curve[-1]:
        return None
    return float(np.interp(target, curve, plant.rails))


def operating_point(plant, divn, temp_c, band, vreg=None):
    """Small-signal loop quantities of the band locked at N f_ref, or at vreg.

    The point's f_ref is the reference at which the loop locks there.
    """
    if vreg is None:
        vreg = lock_rail(plant, divn, temp_c, band)
        if vreg is None:
            raise ModelError(f"band {band} cannot reach N = {divn} at {temp_c} C")
    curve = ring_curve(plant, temp_c, band)
    span = 1e-3
    kvco = (np.interp(vreg + span, plant.rails, curve)
            - np.interp(vreg - span, plant.rails, curve)) / (2 * span)
    offset = float(np.interp(temp_c, plant.temps, plant.reg_offset_v))
    vctrl = vreg - offset
    up = np.interp(vctrl, plant.pump_v, _row(plant.pump_up_a, plant, temp_c))
    down = np.interp(vctrl, plant.pump_v, _row(plant.pump_dn_a, plant, temp_c))
    # a VREG away from the lock point is reached by moving the reference
    f_ref = float(np.interp(vreg, plant.rails, curve)) / divn
    point = OperatingPoint(divn=int(divn), temp_c=float(temp_c), band=int(band),
                           vreg=float(vreg), vctrl=float(vctrl), icp_a=float(up + down) / 2,
                           kvco_hz_v=float(kvco),
                           pole_hz=float(np.interp(temp_c, plant.temps, plant.reg_pole_hz)),
                           f_ref=f_ref)
    if not point.icp_a > 0 or not point.kvco_hz_v > 0:
        raise ModelError(f"no loop gain at band {band}, {temp_c} C: Icp {point.icp_a:.3g} A, "
                         f"Kvco {point.kvco_hz_v:.3g} Hz/V")
    return point


def _row(table, plant, temp_c):
    out = np.empty(table.shape[1])
    _temperature_row(table.ravel(), 0, table.shape[1], plant.temps, float(temp_c), out)
    return out


def filter_impedance(plant, s):
    """Impedance of R in series with C, all across C2."""
    series = plant.r_ohm + 1 / (s * plant.c_f)
    return series / (1 + s * plant.c2_f * series)


def open_loop(plant, point, freqs_hz):
    """Open-loop gain L(j 2 pi f) = G Z(s) P(s) / s, divided phase in and out."""
    s = 2j * np.pi * np.asarray(freqs_hz, dtype=float)
    regulator = 1 / (1 + s / (2 * np.pi * point.pole_hz))
    return point.g * filter_impedance(plant, s) * regulator / s


def linear_response(plant, point, freqs_hz):
    loop_gain = open_loop(plant, point, freqs_hz)
    return loop_gain / (1 + loop_gain)


# ------------------------------------------------------------------------------
# Bandwidth and peaking
# ------------------------------------------------------------------------------

def bandwidth_peaking(freqs_hz, response):
    """-3 dB frequency above the peak, in Hz, and peaking in dB of |H| over 1."""
    freqs_hz = np.asarray(freqs_hz, dtype=float)
    gain = np.abs(np.asarray(response))
    if freqs_hz.ndim != 1 or gain.shape != freqs_hz.shape or freqs_hz.size < 3:
        raise ModelError("response must be one value a frequency")
    if not (np.all(np.isfinite(gain)) and np.all(np.isfinite(freqs_hz))):
        raise ModelError("response holds values that are not finite")
    if np.any(np.diff(freqs_hz) <= 0):
        raise ModelError("frequencies must rise")
    if abs(gain[0] - 1) > 0.05:
        raise ModelError(f"|H| is {gain[0]:.3f} at {freqs_hz[0]:.3g} Hz, not 1")
    top = int(np.argmax(gain))
    peaking = max(0.0, 20 * math.log10(gain[top]))
    below = np.nonzero(gain[top:] < 1 / math.sqrt(2))[0]
    if below.size == 0:
        raise ModelError("|H| does not fall by 3 dB within the frequencies given")
    index = top + int(below[0])
    level = 20 * np.log10(gain[index - 1:index + 1]) + 10 * math.log10(2)
    logs = np.log(freqs_hz[index - 1:index + 1])
    crossing = logs[0] + (logs[1] - logs[0]) * level[0] / (level[0] - level[1])
    return float(math.exp(crossing)), peaking


def response_frequencies(f_ref, points=600):
    return np.geomspace(1e4, f_ref / 2, points)


# ------------------------------------------------------------------------------
# Response of the model to a reference phase step
# ------------------------------------------------------------------------------

def _settled_loop(plant, divn, temp_c, band, vctrl, settle, f_ref=None):
    loop = Loop(plant, divn, temp_c, band, vctrl, noise=False, f_ref=f_ref)
    controls = Controls(band=band)
    for _ in range(settle):
        loop.cycle(controls)
    return loop, controls


def _paired_errors(loop, controls, cycles, step_s):
    errors = np.empty(cycles)
    for index in range(cycles):
        period = loop.cycle(controls, ref_phase_s=step_s)
        if period.phase_errors_s.size != 1 or period.slips:
            raise ModelError(f"loop out of lock {index} cycles after a {step_s:.3g} s step")
        errors[index] = period.phase_error_s
    return errors


def step_response(plant, divn, temp_c, band, vctrl, step_s, cycles, settle=400):
    """Divided phase error after a reference phase step, less its value before.

    Element k belongs to the k-th reference edge after the step, element 0
    to the first edge that the step delays. A positive step delays the
    reference, so the error starts near -step_s.
    """
    step_s = Loop._check_number("step_s", step_s)
    if int(cycles) < 1:
        raise ModelError("cycles must be 1 or more")
    loop, controls = _settled_loop(plant, divn, temp_c, band, vctrl, settle)
    before = loop.cycle(controls).phase_error_s
    if not math.isfinite(before):
        raise ModelError("loop not in lock before the step")
    loop.cycle(controls, ref_phase_s=step_s)
    return _paired_errors(loop, controls, int(cycles), step_s) - before


COMPARED_CYCLES = 20    # reference cycles of the step responses compared, past the step's own


def model_err_pct(model_series, transistor_series, cycles=None):
    """Disagreement of two step responses, in percent.

    Both series are divided phase error less its value before the step,
    element 0 at the first delayed reference edge. Element 0 is the step
    itself, which both hold by construction, so it is left out: the rms
    difference over elements 1 to cycles (all that both series hold, when
    not given) is taken as a percentage of the transistor series' own rms
    over the same elements. At least COMPARED_CYCLES are compared, so the
    overshoot is included.
    """
    series = []
    for name, values in (("model", model_series), ("transistor", transistor_series)):
        values = np.asarray(values, dtype=float)
        if values.ndim != 1:
            raise ModelError(f"{name} series must be one value a cycle")
        if not np.all(np.isfinite(values)):
            raise ModelError(f"{name} series holds values that are not finite")
        series.append(values)
    shorter = min(series[0].size, series[1].size) - 1
    length = shorter if cycles is None else int(cycles)
    if length < COMPARED_CYCLES or length > shorter:
        raise ModelError(f"step responses of {series[0].size} and {series[1].size} cycles "
                         f"cannot be compared over cycles 1 to {length}, "
                         f"{COMPARED_CYCLES} or more")
    model, transistor = (values[1:length + 1] for values in series)
    scale = math.sqrt(float(np.mean(transistor ** 2)))
    if scale == 0:
        raise ModelError("transistor series holds no response after the step")
    return 100 * math.sqrt(float(np.mean((model - transistor) ** 2))) / scale


def model_response(plant, point, step_s=5e-12, cycles=512, settle=200, freqs_hz=None):
    """Closed-loop divided-phase response H(f) measured on the model.

    A stepped and an unstepped copy of one settled loop are run, so that
    what is left of the settling cancels, and their difference is turned
    into H by its impulse response.
    """
    loop, controls = _settled_loop(plant, point.divn, point.temp_c, point.band, point.vctrl,
                                   settle, point.f_ref)
    twin = loop.copy()
    stepped = _paired_errors(loop, controls, cycles, step_s)
    still = _paired_errors(twin, controls, cycles, 0.0)
    moved = np.ones(cycles)
    moved[0] = 0.0
    divider = (stepped - still) / step_s + moved
    if abs(divider[-1] - 1) > 1e-3:
        raise ModelError(f"step response not settled after {cycles} cycles "
                         f"({divider[-1]:.4f} of the step)")
    impulse = np.diff(divider, prepend=0.0)
    if freqs_hz is None:
        freqs_hz = response_frequencies(point.f_ref)
    omega = 2 * np.pi * np.asarray(freqs_hz) / point.f_ref
    response = np.exp(-1j * np.outer(omega, np.arange(cycles))) @ impulse
    return np.asarray(freqs_hz), response


# ------------------------------------------------------------------------------
# Jitter by source
# ------------------------------------------------------------------------------

JITTER_BAND_HZ = (1e4, 1e8)
NOISE_SOURCES = ("rail", "resistor", "pump", "bias")


def _noise_on(plant, name, freqs_hz):
    """PSD of one source on freqs_hz, power law between points, held above the top."""
    grid = plant.noise_f_hz
    if freqs_hz[0] < grid[0] * (1 - 1e-9):
        raise ModelError(f"noise is characterised from {grid[0]:.3g} Hz, "
                         f"above {freqs_hz[0]:.3g} Hz")
    values = np.maximum(plant.noise[name], 1e-300)
    return np.exp(np.interp(np.log(freqs_hz), np.log(grid), np.log(values)))


def _ring_noise(plant, point, freqs_hz):
    pn = plant.ring_pn
    for key in ("white", "flicker"):
        if key not in pn:
            raise ModelError(f"ring_pn has no {key!r} term")
    terms = {key: Loop._check_number(f"ring_pn {key}", pn[key]) for key in pn}
    if terms["white"] < 0 or terms["flicker"] < 0:
        raise ModelError("ring_pn terms must not be negative")
    scale = 1.0
    if "f_hz" in terms:
        scale = (point.divn * point.f_ref / terms["f_hz"]) ** 2
    return scale * (terms["white"] / freqs_hz ** 2 + terms["flicker"] / freqs_hz ** 3)


def jitter_by_source(plant, point, on_time_s, points=4000):
    """rms output jitter in seconds from each noise source, and their total.

    Each source's phase PSD at the output is integrated over the jitter
    band through the linear loop at the operating point. on_time_s is how
    long the pump conducts in each reference period when locked. The pump's
    and the bias's densities are taken with the pump on, so both are scaled
    by that share of the period.
    """
    unknown = set(plant.noise) - set(NOISE_SOURCES)
    if unknown:
        raise ModelError(f"unknown noise sources {sorted(unknown)}")
    for name in ("rail", "pump"):
        if name not in plant.noise:
            raise ModelError(f"no {name} noise in the plant")
    on_time_s = Loop._check_number("on_time_s", on_time_s)
    if not 0 < on_time_s < 1 / point.f_ref:
        raise ModelError(f"pump on-time {on_time_s:.3g} s is outside one reference period")

    freqs = np.geomspace(*JITTER_BAND_HZ, points)
    s = 2j * np.pi * freqs
    error = 1 / (1 + open_loop(plant, point, freqs))
    regulator = 1 / (1 + s / (2 * np.pi * point.pole_hz))
    to_phase = np.abs(point.kvco_hz_v / freqs * error) ** 2
    to_rail = to_phase * np.abs(regulator) ** 2

    # vctrl per volt in series with R, and per ampere into vctrl
    series = plant.r_ohm + 1 / (s * plant.c_f)
    from_resistor = np.abs(1 / (1 + s * plant.c2_f * series)) ** 2
    from_current = np.abs(filter_impedance(plant, s)) ** 2

    if "resistor" in plant.noise:
        resistor = _noise_on(plant, "resistor", freqs)
    else:
        resistor = np.full(freqs.size, 4 * BOLTZMANN * (point.temp_c + 273.15) * plant.r_ohm)
    spectra = {
        "ring": _ring_noise(plant, point, freqs) * np.abs(error) ** 2,
        "rail": _noise_on(plant, "rail", freqs) * to_phase,
        "resistor": resistor * from_resistor * to_rail,
        "pump": _noise_on(plant, "pump", freqs) * on_time_s * point.f_ref
        * from_current * to_rail,
    }
    if "bias" in plant.noise:
        spectra["bias"] = _noise_on(plant, "bias", freqs) * on_time_s * point.f_ref \
            * from_current * to_rail

    radians = 2 * np.pi * point.divn * point.f_ref
    result = {}
    for name, spectrum in spectra.items():
        area = float(np.sum((spectrum[1:] + spectrum[:-1]) * np.diff(freqs)) / 2)
        result[name] = math.sqrt(area) / radians
    result["total"] = math.sqrt(sum(value ** 2 for value in result.values()))
    return result


# ------------------------------------------------------------------------------
# Operating points the tracker allows
# ------------------------------------------------------------------------------

def search_band(plant, divn, temp_c):
    """Band whose frequency at vmid is nearest N f_ref, as the search ends."""
    vmid = plant.window_v[1]
    errors = [abs(ring_curve_at(plant, temp_c, band, vmid) - divn * plant.f_ref)
              for band in plant.bands]
    return int(plant.bands[int(np.argmin(errors))])


def ring_curve_at(plant, temp_c, band, vreg):
    return float(np.interp(vreg, plant.rails, ring_curve(plant, temp_c, band)))


def allowed_points(plant, divn, temp_c):
    """Lock points of every band the tracker can hold at N and temp_c.

    A band is held while its locked VREG lies in the window. The slowest and
    fastest bands are also held beyond it, out to the regulator's limits.
    """
    floor, top = plant.window_v[0], plant.window_v[2]
    slowest, fastest = int(plant.bands[0]), int(plant.bands[-1])
    points = {}
    for band in plant.bands.astype(int):
        vreg = lock_rail(plant, divn, temp_c, band)
        if vreg is None:
            continue
        inside = floor <= vreg <= top
        low_end = band == slowest and plant.rail_min_v <= vreg < floor
        high_end = band == fastest and top < vreg <= plant.rail_max_v
        if inside or low_end or high_end:
            points[int(band)] = vreg
    if not points:
        raise ModelError(f"no band locks N = {divn} at {temp_c} C within the tracker's range")
    return points


def tracker_cases(plant, divn, temp_c):
    """The lowest, the searched and the highest VREG the tracker allows."""
    points = allowed_points(plant, divn, temp_c)
    lowest = min(points, key=points.get)
    highest = max(points, key=points.get)
    searched = search_band(plant, divn, temp_c)
    if searched not in points:
        raise ModelError(f"the search's band {searched} does not hold N = {divn} "
                         f"at {temp_c} C")
    cases = {"floor": lowest, "search": searched, "top": highest}
    return {label: operating_point(plant, divn, temp_c, band, points[band])
            for label, band in cases.items()}


def loop_case(plant, point, label=""):
    """Bandwidth and peaking of one operating point, from the model and the formula."""
    freqs, response = model_response(plant, point)
    bandwidth, peaking = bandwidth_peaking(freqs, response)
    linear_bw, linear_peaking = bandwidth_peaking(freqs, linear_response(plant, point, freqs))
    return {"case": label, "divn": point.divn, "temp_c": point.temp_c, "band": point.band,
            "vreg_v": point.vreg, "icp_ua": point.icp_a * 1e6,
            "kvco_ghz_v": point.kvco_hz_v * 1e-9, "g": point.g,
            "bw_mhz": bandwidth * 1e-6, "peaking_db": peaking,
            "linear_bw_mhz": linear_bw * 1e-6, "linear_peaking_db": linear_peaking}


def pump_on_time(plant, point, settle=400):
    """Time the pump conducts each reference period once settled in lock."""
    loop, controls = _settled_loop(plant, point.divn, point.temp_c, point.band, point.vctrl,
                                   settle, point.f_ref)
    error = loop.cycle(controls).phase_error_s
    if not math.isfinite(error):
        raise ModelError("loop not in lock at the jitter's operating point")
    return plant.pfd_reset_s + abs(error)


# ------------------------------------------------------------------------------
# Controller-driven runs: cold start and temperature ramp
# ------------------------------------------------------------------------------

def _reset_controls(plant):
    return Controls(band=int(plant.bands[-1]), hold=True, preset=True, en_cp=False,
                    en_reg=False)


def _start(plant, divn, temp_c, controller_factory):
    controller = controller_factory()
    controller.write(control.DIVN, int(divn))
    loop = Loop(plant, divn, temp_c, int(plant.bands[-1]), plant.window_v[1], vreg=0.0)
    return loop, controller, _reset_controls(plant)


def _run_to_lock(loop, controller, controls, limit):
    for index in range(limit):
        period = loop.cycle(controls)
        controls = controller.cycle(period.pclk_count, period.win_hi, period.win_lo)
        if controls.locked:
            return index + 1, controls
    raise ModelError(f"no lock within {limit} reference cycles of reset")


def lock_band(plant, divn, temp_c, controller_factory, limit=5000):
    """Band the controller holds in the cycle it first declares lock after reset.

    The tracker acts only once lock is declared, so this is the band that the
    search ended on.
    """
    loop, controller, controls = _start(plant, divn, temp_c, controller_factory)
    _, controls = _run_to_lock(loop, controller, controls, limit)
    return int(controls.band)


def window_case(plant, divn, temp_c, controller_factory):
    """Searched band, its locked VREG and that VREG's margin inside the window, in mV.

    The margin is the distance to the nearer of the floor and top thresholds,
    negative outside them.
    """
    if not isinstance(plant, Plant):
        raise ModelError("plant must be a Plant")
    plant.check()
    floor, top = float(plant.window_v[0]), float(plant.window_v[2])
    if not floor < top:
        raise ModelError(f"window floor {floor} V is not below its top {top} V")
    band = lock_band(plant, divn, temp_c, controller_factory)
    vreg = lock_rail(plant, divn, temp_c, band)
    if vreg is None or not plant.rail_min_v <= vreg <= plant.rail_max_v:
        raise ModelError(f"the searched band {band} cannot hold N = {divn} at {temp_c} C "
                         f"within the regulator's range")
    margin = min(vreg - floor, top - vreg)
    return {"case": "window", "divn": int(divn), "temp_c": float(temp_c), "band": band,
            "vreg_v": vreg, "margin_mv": margin * 1e3}


def cold_start(plant, divn, temp_c, controller_factory, limit=5000):
    """Time from reset to the end of the cycle in which lock is first declared, in s."""
    loop, controller, controls = _start(plant, divn, temp_c, controller_factory)
    cycles, _ = _run_to_lock(loop, controller, controls, limit)
    return cycles / loop.f_ref


def temperature_ramp(plant, divn, controller_factory, cold_c=-40.0, hot_c=125.0,
                     ramp_s=2e-3, settle=256, limit=5000):
    """Peak divided phase error and cycle slips from cold to hot and back, in lock.

    The loop starts from reset at cold_c with the controller, is let settle
    for settle cycles after lock, then ramps linearly each way in ramp_s.
    """
    loop, controller, controls = _start(plant, divn, cold_c, controller_factory)
    _, controls = _run_to_lock(loop, controller, controls, limit)
    for _ in range(settle):
        period = loop.cycle(controls)
        controls = controller.cycle(period.pclk_count, period.win_hi, period.win_lo)

    steps = int(round(ramp_s * loop.f_ref))
    up = np.linspace(cold_c, hot_c, steps + 1)[1:]
    temps = np.concatenate([up, up[::-1][1:], [cold_c]])
    peak = 0.0
    slips = 0
    unlocked = 0
    missing = 0
    bands = [int(controls.band)]
    for temp in temps.tolist():
        period = loop.cycle(controls, temp_c=temp)
        if period.phase_errors_s.size:
            peak = max(peak, *(abs(error) for error in period.phase_errors_s.tolist()))
        else:
            missing += 1
        slips += period.slips
        controls = controller.cycle(period.pclk_count, period.win_hi, period.win_lo)
        unlocked += not controls.locked
        if int(controls.band) != bands[-1]:
            bands.append(int(controls.band))
    return {"phase_s": peak, "slips": slips, "unpaired_cycles": missing,
            "unlocked_cycles": unlocked, "band_steps": len(bands) - 1, "bands": bands}


# ------------------------------------------------------------------------------
# Model bench figures
# ------------------------------------------------------------------------------

BANDWIDTH_DIVN = (16, 17, 18, 19, 20)
JITTER_DIVN = (16, 20)
RAMP_DIVN = (16, 20)
WINDOW_DIVN = (16, 17, 18, 19, 20)
RAMP_S = 2e-3
TEMPERATURE_ENDS = (-40.0, 125.0)


def n_spread(cases):
    """Largest bandwidth difference between N = 16 and N = 20 at one temperature
    and case, in percent of the smaller."""
    by_key = {(case["temp_c"], case["case"], case["divn"]): case["bw_mhz"] for case in cases}
    spreads = [100 * abs(low - by_key[temp, label, 20]) / min(low, by_key[temp, label, 20])
               for (temp, label, divn), low in by_key.items()
               if divn == 16 and (temp, label, 20) in by_key]
    if not spreads:
        raise ModelError("no case at both N = 16 and N = 20")
    return max(spreads)


def window_margin(plant, controller_factory):
    """Least window margin of the searched lock point in mV, and the cases behind it."""
    cases = [window_case(plant, divn, temp, controller_factory)
             for temp in TEMPERATURE_ENDS for divn in WINDOW_DIVN]
    return min(case["margin_mv"] for case in cases), cases


def figures(plant, controller_factory=control.Controller, temp_c=None):
    """Figures of the model bench, with the loop cases behind them under "cases"
    and the searched lock points under "window_cases".

    controller_factory() returns a controller out of reset, enabled and
    tracking, whose N is then written through its register port. Jitter and
    cold start are taken at temp_c, by default the temperature at which the
    ring's noise was characterised. Every other entry is a number.
    """
    if temp_c is None:
        if "temp_c" not in plant.ring_pn:
            raise ModelError("no temperature given and none in ring_pn")
        temp_c = plant.ring_pn["temp_c"]
    temp_c = Loop._check_number("temp_c", temp_c)
    result = {}

    # bandwidth and peaking
    cases = []
    for temp in TEMPERATURE_ENDS:
        for divn in BANDWIDTH_DIVN:
            for label, point in tracker_cases(plant, divn, temp).items():
                cases.append(loop_case(plant, point, label))
    result["bw_min_mhz"] = min(case["bw_mhz"] for case in cases)
    result["bw_max_mhz"] = max(case["bw_mhz"] for case in cases)
    result["peaking_db"] = max(case["peaking_db"] for case in cases)
    result["bw_n_spread_pct"] = n_spread(cases)
    result["bw_linear_dev_pct"] = max(100 * abs(case["bw_mhz"] / case["linear_bw_mhz"] - 1)
                                      for case in cases)

    # jitter at the window's floor
    worst = None
    for divn in JITTER_DIVN:
        point = tracker_cases(plant, divn, temp_c)["floor"]
        sources = jitter_by_source(plant, point, pump_on_time(plant, point))
        if worst is None or sources["total"] > worst["total"]:
            worst = dict(sources, divn=divn)
    result["jitter_divn"] = worst.pop("divn")
    result["jitter_ps"] = worst.pop("total") * 1e12
    for name, value in worst.items():
        result[f"jitter_{name}_ps"] = value * 1e12

    # temperature ramp and cold start
    ramps = [temperature_ramp(plant, divn, controller_factory, ramp_s=RAMP_S)
             for divn in RAMP_DIVN]
    result["ramp_phase_ns"] = max(ramp["phase_s"] for ramp in ramps) * 1e9
    result["ramp_slips"] = sum(ramp["slips"] for ramp in ramps)
    result["ramp_band_steps"] = sum(ramp["band_steps"] for ramp in ramps)
    result["cold_start_us"] = max(cold_start(plant, divn, temp_c, controller_factory)
                                  for divn in RAMP_DIVN) * 1e6

    # searched lock point in the window
    result["window_margin_mv"], window_cases = window_margin(plant, controller_factory)
    result["cases"] = cases
    result["window_cases"] = window_cases
    return result
