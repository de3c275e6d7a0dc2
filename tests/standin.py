# ==============================================================================
# standin.py - small tracker standing in for the control logic
# ==============================================================================

from dataclasses import dataclass

from tutrin.control import DIVN


@dataclass
class Outputs:
    en_bias:  bool
    en_reg:   bool
    en_cp:    bool
    en_win:   bool
    hold:     bool
    preset:   bool
    band:     int
    swallow:  int
    locked:   bool
    tracking: bool
    flags:    int = 0


class StandInController:
    """Fixed start band, count-based lock and one-band tracking steps."""

    RELEASE = 50
    CLOSE = 60
    LOCK_RUN = 64
    FLAG_RUN = 4
    HOLD_OFF = 128

    def __init__(self, band, lock_after=None):
        self.swallow = 4
        self.band = band
        self.lock_after = lock_after
        self.cycles = 0
        self.good = 0
        self.locked = False
        self.flag_run = 0
        self.wait = 0

    def write(self, address, data):
        if address == DIVN:
            self.swallow = data - 16

    def read(self, address):
        return 0

    def cycle(self, pclk_count, win_hi, win_lo):
        self.cycles += 1
        closed = self.cycles >= self.CLOSE

        # lock on a run of right counts
        if self.lock_after is not None:
            self.locked = self.cycles >= self.lock_after
        elif closed:
            self.good = self.good + 1 if pclk_count == 4 else 0
            self.locked = self.locked or self.good >= self.LOCK_RUN

        # one band a step while a window flag is held
        if self.locked and self.wait == 0:
            flag = 1 if win_hi else -1 if win_lo else 0
            self.flag_run = self.flag_run + 1 if flag else 0
            if self.flag_run >= self.FLAG_RUN:
                self.band = min(max(self.band + flag, 0), 31)
                self.flag_run = 0
                self.wait = self.HOLD_OFF
        elif self.wait:
            self.wait -= 1

        return Outputs(en_bias=True, en_reg=True, en_cp=closed, en_win=True,
                       hold=self.cycles < self.RELEASE, preset=not closed, band=self.band,
                       swallow=self.swallow, locked=self.locked, tracking=self.locked)
