# ==============================================================================
# model.py - edge-by-edge loop model and its figures
# ==============================================================================

import copy
import math
from dataclasses import dataclass

import numpy as np
from numba import njit

from tutrin.plant import Plant, PlantError

PRESCALER = 4
MAX_EDGES = 256         # pclk edges kept from one reference period
MAX_PAIRS = 16          # PFD pairs kept from one reference period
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

# parameters
P_R, P_C, P_C2, P_RESET, P_DELAY, P_RAIL_MIN, P_RAIL_MAX, P_VMID, \
    P_WIN_LO, P_WIN_HI, P_HYST, P_WHITE = range(12)


@njit(cache=True)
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


@njit(cache=True)
def _temperature_row(table, temps, temp, out):
    """Row of a table over temperature, linear between rows, held at the ends."""
    last = temps.size - 1
    if temp <= temps[0]:
        out[:] = table[0]
    elif temp >= temps[last]:
        out[:] = table[last]
    else:
        index = 1
        while temps[index] < temp:
            index += 1
        weight = (temp - temps[index - 1]) / (temps[index] - temps[index - 1])
        out[:] = table[index - 1] + weight * (table[index] - table[index - 1])


@njit(cache=True)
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

@njit(cache=True)
def _advance_filter(state, dt, current, p, pole, offset, reg_on):
    """Exact response of R, C, C2 and the regulator's pole to a constant current."""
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
    state[VREG] = (level + slope * dt - slope / omega + swing * gain * decay
                   + free * math.exp(-omega * dt))


# ------------------------------------------------------------------------------
# One reference period
# ------------------------------------------------------------------------------

@njit(cache=True)
def _pfd_edge(state, which, when, p):
    """Reference (which = UP) or divider (DOWN) edge into the PFD; 1 if ignored."""
    if state[which] > 0.5:
        return 1
    state[which] = 1.0
    state[T_UP if which == UP else T_DOWN] = when
    if state[UP] > 0.5 and state[DOWN] > 0.5:
        state[T_RESET] = when + p[P_RESET]
    return 0


@njit(cache=True)
def _period(state, t_end, p, temp, band_index, temps, rails, ring_hz, pump_v, pump_up,
            pump_dn, reg_pole, reg_offset, divn, hold, preset, en_cp, reg_on, normals,
            pclk, errors):
    """Advance from the reference edge at state[TIME] to t_end.

    Returns the number of pclk edges, of completed PFD pairs and of ignored
    PFD edges. pclk holds edge times from the period's start, errors the
    divider-minus-reference time of each completed pair.
    """
    curve = np.empty(rails.size)
    _temperature_row(ring_hz[:, band_index, :], temps, temp, curve)
    up_curve = np.empty(pump_v.size)
    dn_curve = np.empty(pump_v.size)
    _temperature_row(pump_up, temps, temp, up_curve)
    _temperature_row(pump_dn, temps, temp, dn_curve)
    pole = _interp(temp, temps, reg_pole)
    offset = _interp(temp, temps, reg_offset)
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

        # pump and filter up to the event
        current = 0.0
        if en_cp and not preset:
            if state[UP] > 0.5:
                current += _interp(state[VCTRL], pump_v, up_curve)
            if state[DOWN] > 0.5:
                current -= _interp(state[VCTRL], pump_v, dn_curve)
        _advance_filter(state, t_next - t, current, p, pole, offset, reg_on)
        state[PHASE] += state[FREQ] * (t_next - t)
        state[TIME] = t_next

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
        else:
            # ring edge, with the white part of its period noise
            state[PHASE] = 0.0
            if normals.size > 0:
                frequency = state[FREQ]
                sigma = math.sqrt(p[P_WHITE] / (2.0 * frequency ** 3))
                state[PHASE] = -sigma * frequency * normals[n_noise % normals.size]
                n_noise += 1
            count = int(state[COUNT]) + 1
            if count <= 5 * swallow:
                edge = count % 5 == 0
            else:
                edge = (count - 5 * swallow) % PRESCALER == 0
            if edge:
                if n_pclk < pclk.size:
                    pclk[n_pclk] = t_next - start
                n_pclk += 1
            if count >= divn:
                count = 0
                state[T_DIV] = t_next + p[P_DELAY]
            state[COUNT] = count

        if state[RUNNING] > 0.5:
            state[FREQ] = _ring_frequency(state[VREG], rails, curve)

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
        white = float(plant.ring_pn.get("white", 0.0)) if noise else 0.0
        if not math.isfinite(white) or white < 0:
            raise ModelError("ring_pn white must be a non-negative number")
        self._noise = white > 0
        self._empty = np.empty(0)
        self._pclk = np.empty(MAX_EDGES)
        self._errors = np.empty(MAX_PAIRS)
        window = plant.window_v
        self.params = np.array([plant.r_ohm, plant.c_f, plant.c2_f, plant.pfd_reset_s,
                                plant.div_delay_s, plant.rail_min_v, plant.rail_max_v,
                                window[1], window[0], window[2], plant.window_hyst_v, white])
        self._tables = (plant.temps, plant.rails, plant.ring_hz, plant.pump_v,
                        plant.pump_up_a, plant.pump_dn_a, plant.reg_pole_hz,
                        plant.reg_offset_v)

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
            lead = self.period_s - plant.div_delay_s
            edges = max(1, min(self.divn, math.ceil(lead * frequency)))
            first = lead - (edges - 1) / frequency
            state[PHASE] = min(max(1.0 - first * frequency, 0.0), 1.0)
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
        if int(divn) != divn or not 16 <= divn <= 20:
            raise ModelError(f"N must be an integer from 16 to 20, got {divn}")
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
        curve = np.empty(self.plant.rails.size)
        _temperature_row(self.plant.ring_hz[:, band_index, :], self.plant.temps,
                         self.temp_c, curve)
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
        normals = self._rng.standard_normal(64) if self._noise else self._empty

        n_pclk, n_pairs, slips = _period(
            self.state, t_end, self.params, self.temp_c, self._index(controls.band),
            *self._tables, self.divn, bool(controls.hold), bool(controls.preset),
            bool(controls.en_cp) and bias, bool(controls.en_reg) and bias, normals,
            self._pclk, self._errors)
        self.cycles += 1

        if n_pclk > MAX_EDGES or n_pairs > MAX_PAIRS:
            raise ModelError("more edges in one reference period than the model keeps")
        errors = self._errors[:n_pairs].copy()
        window = bool(getattr(controls, "en_win", True))
        return Period(pclk_edges_s=self._pclk[:n_pclk].copy(), pclk_count=n_pclk,
                      phase_error_s=float(errors[-1]) if n_pairs else math.nan,
                      phase_errors_s=errors, slips=slips, vctrl=float(self.state[VCTRL]),
                      vreg=float(self.state[VREG]),
                      win_hi=window and self.state[WIN_HI] > 0.5,
                      win_lo=window and self.state[WIN_LO] > 0.5)

    def copy(self):
        twin = object.__new__(Loop)
        twin.__dict__.update(self.__dict__)
        twin.state = self.state.copy()
        twin._rng = copy.deepcopy(self._rng)
        twin._pclk = np.empty(MAX_EDGES)
        twin._errors = np.empty(MAX_PAIRS)
        return twin
