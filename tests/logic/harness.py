# ==============================================================================
# harness.py - RTL, edge model and Python copy in one loop
# ==============================================================================

import math
from pathlib import Path
from types import SimpleNamespace

from cocotb.triggers import ReadOnly, RisingEdge, Timer

from tutrin.control import Controller, ERROR
from tutrin.model import Loop
from tutrin.plant import Plant

ROOT = Path(__file__).resolve().parents[2]
CASES = ROOT / "tests" / "cases"

EDGES = 32
FIELD_BITS = 20
PULSE_PS = 1000
PINS = ("en_bias", "en_reg", "en_cp", "en_win", "hold", "preset", "band", "swallow",
        "locked", "tracking", "flags")


class BenchError(AssertionError):
    pass


def load_plant(name):
    return Plant.from_json(CASES / f"plant_{name}.json")


# ------------------------------------------------------------------------------
# Plant arithmetic for targets and checks
# ------------------------------------------------------------------------------

def ring_hz(plant, band, vreg, temp_c):
    return plant.ring_frequency(temp_c, band, vreg)


def rail_for(plant, band, frequency, temp_c):
    """VREG at which `band` runs at `frequency`, by bisection over the rail table."""
    low, high = float(plant.rails[0]), float(plant.rails[-1])
    if not ring_hz(plant, band, low, temp_c) <= frequency <= ring_hz(plant, band, high, temp_c):
        raise BenchError(f"band {band} cannot reach {frequency / 1e6:.1f} MHz")
    for _ in range(60):
        middle = 0.5 * (low + high)
        if ring_hz(plant, band, middle, temp_c) < frequency:
            low = middle
        else:
            high = middle
    return 0.5 * (low + high)


def step_volts(plant, band, vreg, temp_c):
    """Rail change worth one band step at `band`, in the direction of vreg from vmid."""
    vmid = float(plant.window_v[1])
    neighbour = band + 1 if vreg >= vmid else band - 1
    if not 0 <= neighbour <= 31:
        return math.inf
    target = ring_hz(plant, neighbour, vmid, temp_c)
    return abs(rail_for(plant, band, target, temp_c) - vmid)


# ------------------------------------------------------------------------------
# Closed loop
# ------------------------------------------------------------------------------

class ClosedLoop:
    """The RTL drives the model once a reference period; the copy runs beside it."""

    def __init__(self, dut, plant, *, temp_c=27.0, f_ref=None, seed=1, twin=True):
        self.dut = dut
        self.plant = plant
        self.temp_c = temp_c
        self.f_ref = plant.f_ref if f_ref is None else f_ref
        self.nominal_s = 1.0 / self.f_ref
        self.loop = Loop(plant, 20, temp_c, 0, float(plant.window_v[1]), seed,
                         f_ref=self.f_ref, noise=False, vreg=0.0)
        self.twin = Controller() if twin else None
        self.reference_s = self.nominal_s
        self.offset_s = 0.0
        self.last_end_s = 0.0
        self.dead_ring = False
        self.queued = []
        self.writing = None
        self.in_reset = True
        self.reset_cycle = False
        self.parity = 0
        self.toggles = [int(dut.go_even.value), int(dut.go_odd.value)]
        self.count = 0
        self.window = (0, 0)
        self.cycles = 0
        self.pins = None
        self.period = None
        self.mismatches = []

    # --------------------------------------------------------------------------
    # Pins
    # --------------------------------------------------------------------------

    def read_pins(self):
        dut, regs = self.dut, self.dut.ctrl.regs
        values = {}
        for name in ("en_bias", "en_reg", "en_cp", "en_win", "hold", "preset", "presetb",
                     "locked"):
            values[name] = _logic(getattr(dut, name), name)
        values["band"] = _logic(dut.b, "b")
        values["swallow"] = _logic(dut.s, "s")
        values["tracking"] = values["locked"] & _logic(regs.track_en, "track_en")
        values["flags"] = (_logic(regs.lol, "lol") | _logic(regs.err_range, "err_range") << 1
                           | _logic(regs.err_noclk, "err_noclk") << 2
                           | _logic(regs.err_n, "err_n") << 3)
        if values["presetb"] != 1 - values["preset"]:
            raise BenchError(f"cycle {self.cycles}: presetb is not the inverse of preset")
        return values

    def register(self, name, block="regs"):
        return _logic(getattr(getattr(self.dut.ctrl, block), name), name)

    # --------------------------------------------------------------------------
    # Control of the run
    # --------------------------------------------------------------------------

    def write(self, addr, data):
        self.queued.append((addr, data))

    def set_reference(self, f_ref):
        """Reference frequency from the next period on."""
        self.reference_s = 1.0 / f_ref

    async def start(self, cycles=2):
        dut = self.dut
        dut.reset.value = 1
        dut.reg_we.value = 0
        dut.reg_addr.value = ERROR
        dut.win_hi.value = 0
        dut.win_lo.value = 0
        dut.edge_count.value = 0
        dut.period_ps.value = round(self.nominal_s * 1e12)
        for _ in range(cycles):
            await RisingEdge(dut.clk_ref)
        await Timer(1, "ps")
        self.in_reset = True
        self.reset_cycle = True
        await self.release()

    async def assert_reset(self):
        """Reset from just after the next edge; the model keeps running."""
        self.reset_cycle = True

    async def release(self):
        self.reset_cycle = False

    # --------------------------------------------------------------------------
    # One reference period
    # --------------------------------------------------------------------------

    async def step(self):
        dut = self.dut
        await RisingEdge(dut.clk_ref)
        await ReadOnly()
        pins = self.read_pins()

        # copy of the logic at the same edge
        if self.twin is not None:
            if self.in_reset:
                expected = self.twin.outputs()
            else:
                if self.writing is not None:
                    self.twin.write(*self.writing)
                expected = self.twin.cycle(self.count, *self.window)
            for name in PINS:
                if getattr(expected, name) != pins[name]:
                    self.mismatches.append((self.cycles, name, pins[name],
                                            getattr(expected, name)))

        await Timer(1, "ps")

        # reset asserted or released just after this edge
        if self.reset_cycle != self.in_reset:
            dut.reset.value = int(self.reset_cycle)
            self.in_reset = self.reset_cycle
            if self.in_reset and self.twin is not None:
                self.twin.reset()

        # register port for the next edge
        self.writing = self.queued.pop(0) if self.queued and not self.in_reset else None
        if self.writing is not None:
            dut.reg_addr.value, dut.reg_wdata.value = self.writing
            dut.reg_we.value = 1
        else:
            dut.reg_addr.value = ERROR
            dut.reg_we.value = 0

        # the model through one period on the RTL's pins
        self.offset_s += self.reference_s - self.nominal_s
        controls = SimpleNamespace(**pins)
        period = self.loop.cycle(controls, temp_c=self.temp_c, ref_phase_s=self.offset_s)
        end_s = self.loop.cycles * self.nominal_s + self.offset_s
        length_ps = round((end_s - self.last_end_s) * 1e12)
        self.last_end_s = end_s
        edges = [] if self.dead_ring else list(period.pclk_edges_s)
        self.drive_edges(edges, length_ps)
        self.count = 0 if self.in_reset else len(edges)
        self.window = (int(period.win_hi), int(period.win_lo))
        dut.win_hi.value, dut.win_lo.value = self.window
        self.pins, self.period = pins, period
        self.cycles += 1
        return pins

    def drive_edges(self, edges, length_ps):
        if len(edges) > EDGES:
            raise BenchError(f"{len(edges)} pclk edges in one period, the harness takes {EDGES}")
        word, last = 0, None
        for index, edge in enumerate(edges):
            # Counted from the write, 1 ps after the edge, and kept 1 ps clear
            # of both reference edges so that no pclk edge races the sampling.
            at = min(max(round(edge * 1e12) - 1, 1), length_ps - 3)
            if last is not None and at - last < PULSE_PS + 1:
                raise BenchError(f"cycle {self.cycles}: pclk edges {at - last} ps apart")
            word |= at << (FIELD_BITS * index)
            last = at
        self.dut.period_ps.value = length_ps
        self.dut.edge_ps.value = word
        self.dut.edge_count.value = len(edges)
        self.parity ^= 1
        self.toggles[self.parity] ^= 1
        target = self.dut.go_odd if self.parity else self.dut.go_even
        target.value = self.toggles[self.parity]

    # --------------------------------------------------------------------------
    # Runs
    # --------------------------------------------------------------------------

    async def run(self, cycles, until=None):
        """Up to `cycles` periods; returns the cycle at which until(pins) held, or None."""
        for _ in range(cycles):
            pins = await self.step()
            if until is not None and until(pins):
                return self.cycles - 1
        return None

    def check_twin(self):
        if self.twin is None:
            return
        if self.mismatches:
            first = self.mismatches[:5]
            raise BenchError(f"RTL and copy differ in {len(self.mismatches)} places, "
                             f"first (cycle, pin, rtl, copy): {first}")

    @property
    def vmid(self):
        return float(self.plant.window_v[1])


def _logic(handle, name):
    text = str(handle.value)
    if not text or any(bit not in "01" for bit in text):
        raise BenchError(f"{name} is unknown ({text})")
    return int(text, 2)
