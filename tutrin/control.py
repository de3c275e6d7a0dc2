# ==============================================================================
# control.py - reference-cycle copy of the control logic
# ==============================================================================
"""Python copy of rtl/tutrin_ctrl.sv, equal to it at every reference edge.

Controller.cycle() is one rising edge of the reference clock. Its pclk_count
is the number of prescaler edges in the reference cycle that the edge ends,
and win_hi, win_lo are the comparator levels during that cycle. Register
writes given by write() take effect at the next edge, as reg_we does.
"""

from dataclasses import dataclass

# ------------------------------------------------------------------------------
# Registers and fields
# ------------------------------------------------------------------------------

CTRL, DIVN, BAND, STATUS, ERROR = range(5)

CTRL_ENABLE, CTRL_TRACK, CTRL_MANUAL = 0x01, 0x02, 0x04
ERROR_LOL, ERROR_RANGE, ERROR_NOCLK, ERROR_N = 0x01, 0x02, 0x04, 0x08
STATUS_LOCKED, STATUS_TRACKING, STATUS_SEARCHED, STATUS_HIGH, STATUS_LOW = \
    0x01, 0x02, 0x04, 0x08, 0x10

N_MIN, N_MAX, N_RESET = 16, 20, 20

# ------------------------------------------------------------------------------
# Timing, in reference cycles
# ------------------------------------------------------------------------------

REG_ON = 13
RELEASE = 48
REG_OFF = 8
TIMEOUT = 512

SKIP = 4
SHORT, SHORT_KEEP, SHORT_DROP = 8, 30, 34
LONG, LONG_KEEP = 16, 64

WINDOW, IN_BAND, SLACK = 32, 128, 1
DRIFT_MAX = 3
PERSIST, HOLD_OFF = 4, 128

COUNT_BITS = 5
COUNT_MASK = (1 << COUNT_BITS) - 1

OFF, POWER, SEARCH, ACQUIRE, LOCKED, RECOVER, HALT = range(7)
STATE_NAMES = ("OFF", "POWER", "SEARCH", "ACQUIRE", "LOCKED", "RECOVER", "HALT")


class ControlError(ValueError):
    pass


# ------------------------------------------------------------------------------
# Arithmetic shared with the RTL
# ------------------------------------------------------------------------------

def gray(value):
    """Gray code of a COUNT_BITS-wide count."""
    value = _count(value)
    return value ^ (value >> 1)


def gray_to_binary(code):
    """Inverse of gray()."""
    code = _count(code)
    value = 0
    for bit in reversed(range(COUNT_BITS)):
        value |= (((value >> (bit + 1)) ^ (code >> bit)) & 1) << bit
    return value


def search_verdict(total, cycles):
    """Band search on a count of `cycles` reference cycles.

    Returns True to keep the bit, False to drop it, None when the short count
    cannot decide and the count goes on to LONG cycles.
    """
    if isinstance(total, bool) or not isinstance(total, int) or total < 0:
        raise ControlError(f"count must be a non-negative integer, got {total!r}")
    if cycles == SHORT:
        if total <= SHORT_KEEP:
            return True
        if total >= SHORT_DROP:
            return False
        return None
    if cycles == LONG:
        return total <= LONG_KEEP
    raise ControlError(f"the search counts {SHORT} or {LONG} cycles, not {cycles!r}")


def window_in_lock(total):
    """A lock window counts IN_BAND plus or minus SLACK."""
    if isinstance(total, bool) or not isinstance(total, int) or total < 0:
        raise ControlError(f"count must be a non-negative integer, got {total!r}")
    return IN_BAND - SLACK <= total <= IN_BAND + SLACK


def _count(value):
    if isinstance(value, bool) or not isinstance(value, int) or not 0 <= value <= COUNT_MASK:
        raise ControlError(f"count code must be an integer from 0 to {COUNT_MASK}, got {value!r}")
    return value


def _level(value, name):
    if value not in (0, 1, False, True):
        raise ControlError(f"{name} must be 0 or 1, got {value!r}")
    return int(value)


# ------------------------------------------------------------------------------
# Pins after an edge
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Outputs:
    en_bias:  int
    en_reg:   int
    en_cp:    int
    en_win:   int
    hold:     int
    preset:   int
    band:     int
    swallow:  int
    locked:   int
    tracking: int
    flags:    int


# ------------------------------------------------------------------------------
# Controller
# ------------------------------------------------------------------------------

class Controller:

    def __init__(self):
        self.reset()

    def reset(self):
        # pclk domain and synchronisers
        self.count = 0
        self.meta = 0
        self.sampled = 0
        self.previous = 0
        self.window_meta = (0, 0)
        self.window = (0, 0)

        # registers
        self.enable, self.track_en, self.manual = 1, 1, 0
        self.divn = N_RESET
        self.errors = 0
        self.pending = None

        # band search
        self.busy = 0
        self.position = 0
        self.tick = 0
        self.total = 0
        self.trial = 0
        self.finished = 0
        self.dead = 0

        # lock detection
        self.lock_tick = 0
        self.lock_total = 0
        self.previous_good = 0
        self.drift = 0
        self.lock_locked = 0
        self.lock_lost = 0
        self.lock_dead = 0

        # tracker
        self.high_run = 0
        self.low_run = 0
        self.wait_count = 0

        # sequencer
        self.state = OFF
        self.timer = 0
        self.band_held = 0
        self.struck = 0
        self.searched = 0
        self.pins = dict(en_bias=0, en_win=0, en_reg=0, en_cp=0, hold=1, preset=1)

    # --------------------------------------------------------------------------
    # Register port
    # --------------------------------------------------------------------------

    def write(self, addr, data):
        if not isinstance(addr, int) or not 0 <= addr <= 7:
            raise ControlError(f"register address must be 0 to 7, got {addr!r}")
        if not isinstance(data, int) or not 0 <= data <= 0xFF:
            raise ControlError(f"register data must be 0 to 255, got {data!r}")
        self.pending = (addr, data)

    def read(self, addr):
        if not isinstance(addr, int) or not 0 <= addr <= 7:
            raise ControlError(f"register address must be 0 to 7, got {addr!r}")
        if addr == CTRL:
            return self.enable | self.track_en << 1 | self.manual << 2
        if addr == DIVN:
            return self.divn
        if addr == BAND:
            return self.band
        if addr == STATUS:
            high, low = self.window
            return ((STATUS_LOCKED if self.locked else 0)
                    | (STATUS_TRACKING if self.tracking else 0)
                    | (STATUS_SEARCHED if self.searched else 0)
                    | (STATUS_HIGH if high else 0) | (STATUS_LOW if low else 0))
        if addr == ERROR:
            return self.errors
        return 0

    @property
    def band(self):
        return self.trial if self.state == SEARCH else self.band_held

    @property
    def locked(self):
        return int(self.state == LOCKED)

    @property
    def tracking(self):
        return int(self.state == LOCKED and self.track_en)

    @property
    def state_name(self):
        return STATE_NAMES[self.state]

    def outputs(self):
        return Outputs(band=self.band, swallow=(self.divn - N_MIN) & 7, locked=self.locked,
                       tracking=self.tracking, flags=self.errors, **self.pins)

    # --------------------------------------------------------------------------
    # One reference edge
    # --------------------------------------------------------------------------

    def cycle(self, pclk_count, win_hi, win_lo):
        if isinstance(pclk_count, bool) or not isinstance(pclk_count, int) or pclk_count < 0:
            raise ControlError(f"pclk_count must be a non-negative integer, got {pclk_count!r}")
        win_hi = _level(win_hi, "win_hi")
        win_lo = _level(win_lo, "win_lo")

        # prescaler edges of the cycle just ended, in the pclk domain
        self.count = (self.count + pclk_count) & COUNT_MASK
        pulses = (self.sampled - self.previous) & COUNT_MASK

        # register port
        addr, data = self.pending if self.pending else (None, 0)
        self.pending = None
        write_ctrl = addr == CTRL
        write_divn = addr == DIVN
        write_error = addr == ERROR
        n_valid = N_MIN <= data <= N_MAX
        band_load = addr == BAND and bool(self.manual)
        restart = (write_divn and n_valid) or band_load or (
            write_ctrl and bool(data & CTRL_ENABLE)
            and (not self.enable or bool(data & CTRL_MANUAL) != bool(self.manual)))
        band_value = data & 31

        # band search, combinational part
        counting = self.busy and self.tick >= SKIP
        search_sum = self.total + pulses
        short_end = counting and self.tick == SKIP + SHORT - 1
        long_end = counting and self.tick == SKIP + LONG - 1
        stopped = short_end and search_sum == 0
        short_done = short_end and (search_sum <= SHORT_KEEP or search_sum >= SHORT_DROP)
        decide = not stopped and (short_done or long_end)
        keep = search_sum <= (SHORT_KEEP if short_done else LONG_KEEP)

        # lock detection, combinational part
        lock_sum = self.lock_total + pulses
        window_end = self.lock_tick == WINDOW - 1
        good = IN_BAND - SLACK <= lock_sum <= IN_BAND + SLACK
        drift_next = self.drift + pulses - 4
        drifted = abs(drift_next) >= DRIFT_MAX

        # tracker, combinational part
        high, low = self.window
        active = self.state == LOCKED and self.track_en
        band_now = self.band
        high_ready = high and self.high_run == PERSIST - 1
        low_ready = low and self.low_run == PERSIST - 1
        waiting = self.wait_count != 0
        step_up = active and not waiting and high_ready and band_now != 31
        step_down = active and not waiting and low_ready and band_now != 0

        # sequencer, next state
        state, timer = self.state, self.timer
        band_next, struck, searched = self.band_held, self.struck, self.searched
        start = set_lol = set_range = set_noclk = False

        def stopped_ring():
            nonlocal state, timer, struck, set_noclk
            if self.struck:
                state, set_noclk = HALT, True
            else:
                state, timer, struck = RECOVER, 0, 1

        if not self.enable:
            state, timer, struck, searched = OFF, 0, 0, 0
        elif restart:
            state, struck, searched = POWER, 0, 0
            timer = 0 if self.state == OFF else REG_ON
        elif self.state == OFF:
            state, timer = POWER, 0
        elif self.state == POWER:
            timer = self.timer + 1
            if self.timer == RELEASE - 1:
                timer = 0
                if self.manual:
                    state = ACQUIRE
                else:
                    state, start = SEARCH, True
        elif self.state == SEARCH:
            if self.dead:
                stopped_ring()
            elif self.finished:
                state, timer, band_next, searched = ACQUIRE, 0, self.trial, 1
        elif self.state == ACQUIRE:
            timer = self.timer + 1
            if self.lock_dead:
                stopped_ring()
            elif self.lock_locked:
                state, struck = LOCKED, 0
            elif self.timer == TIMEOUT - 1:
                state, set_range = HALT, True
        elif self.state == LOCKED:
            if self.lock_lost:
                state, timer, searched, set_lol = POWER, REG_ON, 0, True
            elif step_up:
                band_next = (self.band_held + 1) & 31
            elif step_down:
                band_next = (self.band_held - 1) & 31
        elif self.state == RECOVER:
            timer = self.timer + 1
            if self.timer == REG_OFF - 1:
                state, timer = POWER, REG_ON
        if band_load:
            band_next = band_value
        abort = self.state != SEARCH

        # ----------------------------------------------------------------------
        # Edge: every register takes its next value
        # ----------------------------------------------------------------------

        # synchronisers
        self.previous = self.sampled
        self.sampled = gray_to_binary(gray(self.meta))
        self.meta = self.count
        self.window = self.window_meta
        self.window_meta = (win_hi, win_lo)

        # registers
        if write_ctrl:
            self.enable = int(bool(data & CTRL_ENABLE))
            self.track_en = int(bool(data & CTRL_TRACK))
            self.manual = int(bool(data & CTRL_MANUAL))
        if write_divn and n_valid:
            self.divn = data
        # a flag set in the same cycle as its clear stays set
        cleared = data if write_error else 0
        self.errors = (self.errors & ~cleared & 0x0F
                       | (ERROR_LOL if set_lol else 0)
                       | (ERROR_RANGE if set_range else 0)
                       | (ERROR_NOCLK if set_noclk else 0)
                       | (ERROR_N if write_divn and not n_valid else 0))

        # band search
        if start:
            self.busy, self.position, self.tick, self.total = 1, 4, 0, 0
            self.trial, self.finished, self.dead = 0b10000, 0, 0
        elif abort:
            self.busy, self.finished, self.dead = 0, 0, 0
        elif self.busy:
            tick, total = self.tick + 1, search_sum if counting else self.total
            if stopped:
                self.busy, self.dead = 0, 1
            elif decide:
                tick, total = 0, 0
                trial = self.trial if keep else self.trial & ~(1 << self.position)
                if self.position == 0:
                    self.busy, self.finished = 0, 1
                else:
                    trial |= 1 << (self.position - 1)
                    self.position -= 1
                self.trial = trial
            self.tick, self.total = tick & 31, total

        # lock detection
        run = self.state in (ACQUIRE, LOCKED)
        if not run:
            self.lock_tick = self.lock_total = self.previous_good = self.drift = 0
            self.lock_locked = self.lock_lost = self.lock_dead = 0
        elif self.lock_locked:
            self.lock_lost = int(drifted)
            self.drift = 0 if drifted else drift_next
            if drifted:
                self.lock_locked = 0
        else:
            self.lock_lost = 0
            self.lock_tick = (self.lock_tick + 1) & 31
            if window_end:
                self.lock_total = 0
                self.lock_dead = int(lock_sum == 0)
                if good and self.previous_good:
                    self.lock_locked, self.drift = 1, 0
                self.previous_good = int(good)
            else:
                self.lock_total = lock_sum
                self.lock_dead = 0

        # tracker
        if not active:
            self.high_run = self.low_run = self.wait_count = 0
        elif step_up or step_down:
            self.high_run = self.low_run = 0
            self.wait_count = HOLD_OFF - 1
        elif waiting:
            self.high_run = self.low_run = 0
            self.wait_count -= 1
        else:
            self.high_run = (self.high_run if high_ready else self.high_run + 1) if high else 0
            self.low_run = (self.low_run if low_ready else self.low_run + 1) if low else 0

        # sequencer and pins
        self.state, self.timer = state, timer & 0x3FF
        self.band_held, self.struck, self.searched = band_next, struck, searched
        running = state in (SEARCH, ACQUIRE, LOCKED)
        self.pins = dict(
            en_bias=int(state != OFF),
            en_win=int(state != OFF),
            en_reg=int(state in (SEARCH, ACQUIRE, LOCKED, HALT)
                       or (state == POWER and timer >= REG_ON)),
            en_cp=int(state in (ACQUIRE, LOCKED)),
            hold=int(not running),
            preset=int(state not in (ACQUIRE, LOCKED)),
        )
        return self.outputs()
