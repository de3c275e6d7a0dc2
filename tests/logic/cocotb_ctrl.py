# ==============================================================================
# cocotb_ctrl.py - self-checking cases of the control logic around the model
# ==============================================================================

import cocotb

from harness import BenchError, ClosedLoop, load_plant, ring_hz, step_volts
from tutrin.control import (BAND, CTRL, CTRL_ENABLE, CTRL_MANUAL, CTRL_TRACK, DIVN, ERROR,
                            ERROR_LOL, ERROR_N, ERROR_NOCLK, ERROR_RANGE)

PLANTS = ("example", "tt", "ss", "ff")
ROOM_C = 27.0
LOCK_WITHIN = 400          # cycles from reset release to lock, with margin
TIMEOUT_WITHIN = 720       # release at about 150, then the 512-cycle timeout
QUIET_AFTER_ERROR = 2000


def locked(pins):
    return pins["locked"] == 1


def searching(pins):
    return pins["hold"] == 0 and pins["preset"] == 1


async def cold_start(dut, plant, divn=20, *, temp_c=ROOM_C, f_ref=None, control=None,
                     band=None):
    bench = ClosedLoop(dut, plant, temp_c=temp_c, f_ref=f_ref)
    await bench.start()
    if control is not None:
        bench.write(CTRL, control)
    if band is not None:
        bench.write(BAND, band)
    if divn != 20:
        bench.write(DIVN, divn)
    return bench


async def lock_from_cold(dut, plant, divn=20, **keywords):
    bench = await cold_start(dut, plant, divn, **keywords)
    at = await bench.run(LOCK_WITHIN, until=locked)
    if at is None:
        raise BenchError(f"N = {divn}: no lock within {LOCK_WITHIN} cycles, flags "
                         f"{bench.pins['flags']:#x}, band {bench.pins['band']}, "
                         f"vreg {bench.period.vreg:.4f} V; first differences from the copy "
                         f"{bench.mismatches[:3]}")
    return bench, at


async def hold_lock(bench, cycles, flags=0):
    for _ in range(cycles):
        pins = await bench.step()
        if not locked(pins) or pins["flags"] != flags:
            raise BenchError(f"cycle {bench.cycles - 1}: lock not held (locked "
                             f"{pins['locked']}, flags {pins['flags']:#x})")


def log(dut, text):
    dut._log.info(text)


# ------------------------------------------------------------------------------
# Lock from a cold start
# ------------------------------------------------------------------------------

@cocotb.test()
@cocotb.parametrize(plant=PLANTS, divn=(16, 17, 18, 19, 20))
async def lock_after_cold_start(dut, plant, divn):
    model = load_plant(plant)
    bench, at = await lock_from_cold(dut, model, divn)
    log(dut, f"cold start {plant} N = {divn}: lock at cycle {at + 1}, "
             f"{(at + 1) / model.f_ref * 1e6:.2f} us, band {bench.pins['band']}")
    await hold_lock(bench, 300)
    # Beyond the window the band must be the end one it points past; there the
    # band is held and lock is kept.
    band = bench.pins["band"]
    if (bench.period.win_hi and band != 31) or (bench.period.win_lo and band != 0):
        raise BenchError(f"rail {bench.period.vreg:.4f} V outside the window at band {band}")
    if bench.pins["swallow"] != divn - 16:
        raise BenchError(f"s = {bench.pins['swallow']} for N = {divn}")
    bench.check_twin()


@cocotb.test()
async def search_sweep_in_tenths_of_a_band(dut):
    model = load_plant("example")
    vmid, base = float(model.window_v[1]), 20
    low, high = ring_hz(model, base, vmid, ROOM_C), ring_hz(model, base + 1, vmid, ROOM_C)
    misses = []
    for tenth in range(10):
        target = low * (high / low) ** (tenth / 10)
        bench, at = await lock_from_cold(dut, model, 20, f_ref=target / 20)
        await bench.run(400)
        band, vreg = bench.pins["band"], bench.period.vreg
        step = step_volts(model, band, vreg, ROOM_C)
        log(dut, f"target {target / 1e6:.2f} MHz: band {band}, vreg - vmid "
                 f"{(vreg - vmid) * 1e3:+.2f} mV, one step {step * 1e3:.2f} mV")
        if not locked(bench.pins) or abs(vreg - vmid) > step or band not in (base, base + 1):
            misses.append((tenth, band, round((vreg - vmid) * 1e3, 2)))
        bench.check_twin()
    if misses:
        raise BenchError(f"ended more than one step from vmid (tenth, band, mV): {misses}")


# ------------------------------------------------------------------------------
# Ends of the bank
# ------------------------------------------------------------------------------

@cocotb.test()
@cocotb.parametrize(end=("band_0", "band_31"))
async def lock_held_at_end_band_with_flag(dut, end):
    model = load_plant("example")
    band, divn, rail = (0, 16, 1.00) if end == "band_0" else (31, 20, 1.40)
    target = ring_hz(model, band, rail, ROOM_C)
    bench, at = await lock_from_cold(dut, model, divn, f_ref=target / divn)
    await bench.run(200)
    await hold_lock(bench, 600)
    flag = bench.period.win_lo if band == 0 else bench.period.win_hi
    if bench.pins["band"] != band or not flag:
        raise BenchError(f"band {bench.pins['band']}, rail {bench.period.vreg:.4f} V, "
                         f"window flag {flag}")
    bench.check_twin()


@cocotb.test()
@cocotb.parametrize(end=("high", "low"), tracking=(True, False))
async def unreachable_reference_sets_err_range(dut, end, tracking):
    model = load_plant("example")
    if end == "high":
        divn, target = 20, ring_hz(model, 31, model.rail_max_v, ROOM_C) * 1.08
    else:
        divn, target = 16, ring_hz(model, 0, model.rail_min_v, ROOM_C) / 1.08
    control = CTRL_ENABLE | (CTRL_TRACK if tracking else 0)
    bench = await cold_start(dut, model, divn, f_ref=target / divn, control=control)
    at = await bench.run(TIMEOUT_WITHIN, until=lambda pins: pins["flags"] & ERROR_RANGE)
    if at is None:
        raise BenchError(f"no err_range within {TIMEOUT_WITHIN} cycles")
    band = bench.pins["band"]
    for _ in range(QUIET_AFTER_ERROR):
        pins = await bench.step()
        if searching(pins) or pins["en_cp"] or not pins["preset"] or pins["band"] != band:
            raise BenchError(f"cycle {bench.cycles - 1}: the loop moved after err_range")
        if pins["flags"] != ERROR_RANGE:
            raise BenchError(f"flags {pins['flags']:#x} after err_range")
    log(dut, f"err_range at cycle {at}, band {band}")
    bench.check_twin()


@cocotb.test()
async def timeout_in_manual_mode_until_n_is_written(dut):
    model = load_plant("example")
    target = ring_hz(model, 31, model.rail_max_v, ROOM_C) * 1.08
    bench = await cold_start(dut, model, 20, f_ref=target / 20,
                             control=CTRL_ENABLE | CTRL_MANUAL, band=31)
    at = await bench.run(TIMEOUT_WITHIN, until=lambda pins: pins["flags"] & ERROR_RANGE)
    if at is None or bench.pins["band"] != 31 or bench.register("searched", "sequencer"):
        raise BenchError(f"manual band 31: no err_range within {TIMEOUT_WITHIN} cycles")
    await bench.run(100)
    if bench.pins["en_cp"] or not bench.pins["preset"]:
        raise BenchError("the loop moved after err_range in manual mode")
    bench.write(DIVN, 20)
    released = await bench.run(60, until=lambda pins: pins["en_cp"] == 1)
    if released is None or bench.pins["flags"] != ERROR_RANGE:
        raise BenchError("writing N did not start the sequence again")
    bench.check_twin()


@cocotb.test()
async def timeout_in_manual_mode_until_band_is_written(dut):
    model = load_plant("example")
    bench, _ = await lock_from_cold(dut, model, 20)
    band = bench.pins["band"]
    target = ring_hz(model, band, bench.vmid, ROOM_C)
    if ring_hz(model, 0, model.rail_max_v, ROOM_C) >= target:
        raise BenchError(f"band 0 reaches the lock of band {band}, so it is no wrong band")
    bench.write(CTRL, CTRL_ENABLE | CTRL_MANUAL)
    bench.write(BAND, 0)
    at = await bench.run(TIMEOUT_WITHIN, until=lambda pins: pins["flags"] & ERROR_RANGE)
    if at is None or bench.pins["band"] != 0:
        raise BenchError(f"manual band 0: no err_range within {TIMEOUT_WITHIN} cycles")
    await bench.run(100)
    if bench.pins["en_cp"] or not bench.pins["preset"]:
        raise BenchError("the loop moved after err_range in manual mode")

    bench.write(BAND, band)
    released = await bench.run(60, until=lambda pins: pins["en_cp"] == 1)
    if released is None or bench.pins["band"] != band:
        raise BenchError("writing the band did not start the sequence again")
    relocked = await bench.run(LOCK_WITHIN, until=locked)
    if relocked is None or bench.pins["band"] != band or bench.pins["flags"] != ERROR_RANGE:
        raise BenchError(f"no lock on band {band} after the write (band "
                         f"{bench.pins['band']}, flags {bench.pins['flags']:#x})")
    log(dut, f"err_range at cycle {at}, lock on band {band} at cycle {relocked}")
    await hold_lock(bench, 100, ERROR_RANGE)
    bench.check_twin()


# ------------------------------------------------------------------------------
# Loss of lock
# ------------------------------------------------------------------------------

async def pinned_lock(dut, model, rail):
    target = ring_hz(model, 31, rail, ROOM_C)
    bench, at = await lock_from_cold(dut, model, 20, f_ref=target / 20)
    await bench.run(200)
    if not locked(bench.pins) or bench.pins["band"] != 31:
        raise BenchError("no settled lock at band 31")
    return bench, at


@cocotb.test()
@cocotb.parametrize(error_pct=(1, 2))
async def lasting_frequency_error_sets_lol(dut, error_pct):
    model = load_plant("example")
    # locked 10 mV below the regulator's limit, so the error lasts from the change
    bench, _ = await pinned_lock(dut, model, model.rail_max_v - 0.010)
    ceiling = ring_hz(model, 31, model.rail_max_v, ROOM_C)
    bench.set_reference(ceiling * (1 + error_pct / 100) / 20)
    change = bench.cycles
    at = await bench.run(400, until=lambda pins: pins["flags"] & ERROR_LOL)
    if at is None:
        raise BenchError(f"a lasting {error_pct}% error did not set lol in 400 cycles")
    log(dut, f"{error_pct}% error: lol {at - change} cycles after the change")
    bench.check_twin()


@cocotb.test()
async def slip_across_two_windows_sets_lol(dut):
    model = load_plant("example")
    bench, at = await pinned_lock(dut, model, 1.47)
    nominal = 1 / bench.nominal_s

    # a 12% fast reference for ten cycles, five on each side of a boundary
    # of the 32-cycle windows counted from lock
    boundary = at + 1 + 32 * ((bench.cycles - at) // 32 + 2)
    await bench.run(max(boundary - 5 - bench.cycles, 0))
    bench.set_reference(nominal * 1.12)
    await bench.run(10)
    bench.set_reference(nominal)
    found = await bench.run(100, until=lambda pins: pins["flags"] & ERROR_LOL)
    if found is None and not bench.pins["flags"] & ERROR_LOL:
        raise BenchError("a slip split over two windows did not set lol")
    bench.check_twin()


# ------------------------------------------------------------------------------
# Stopped ring
# ------------------------------------------------------------------------------

@cocotb.test()
@cocotb.parametrize(recovers=(False, True))
async def stopped_ring_recovery(dut, recovers):
    model = load_plant("example")
    bench = await cold_start(dut, model)
    bench.dead_ring = True
    regulator_was_on, cycled_with_hold, cycled = False, True, 0
    for _ in range(LOCK_WITHIN + 200):
        pins = await bench.step()
        if regulator_was_on and not pins["en_reg"]:
            cycled += 1
            cycled_with_hold &= pins["hold"] == 1
            if recovers:
                bench.dead_ring = False
        if not pins["en_reg"] and bench.cycles > 20:
            cycled_with_hold &= pins["hold"] == 1
        regulator_was_on = bool(pins["en_reg"])
        if pins["flags"] & ERROR_NOCLK or locked(pins):
            break
    if cycled != 1 or not cycled_with_hold:
        raise BenchError(f"regulator cycled {cycled} times, hold held throughout: "
                         f"{cycled_with_hold}")
    if recovers:
        if not locked(bench.pins) or bench.pins["flags"]:
            raise BenchError(f"no lock after recovery, flags {bench.pins['flags']:#x}")
    else:
        if bench.pins["flags"] != ERROR_NOCLK:
            raise BenchError(f"flags {bench.pins['flags']:#x}, expected err_noclk alone")
        for _ in range(500):
            pins = await bench.step()
            if searching(pins) or not pins["hold"]:
                raise BenchError("the ring was released after err_noclk")
    bench.check_twin()


# ------------------------------------------------------------------------------
# Register port
# ------------------------------------------------------------------------------

@cocotb.test()
async def n_out_of_range_is_refused(dut):
    model = load_plant("example")
    bench, _ = await lock_from_cold(dut, model, 20)
    for value in (21, 15, 0x90, 0):
        bench.write(DIVN, value)
        await bench.run(3)
        if bench.register("divn") != 20 or bench.pins["swallow"] != 4:
            raise BenchError(f"N = {value} was taken")
        if not bench.pins["flags"] & ERROR_N or not locked(bench.pins):
            raise BenchError(f"N = {value}: err_n {bench.pins['flags'] & ERROR_N}, "
                             f"locked {bench.pins['locked']}")
        bench.write(ERROR, ERROR_LOL | ERROR_RANGE | ERROR_NOCLK)
        await bench.run(2)
        if not bench.pins["flags"] & ERROR_N:
            raise BenchError("err_n cleared by a write without its bit")
        bench.write(ERROR, ERROR_N)
        await bench.run(2)
        if bench.pins["flags"]:
            raise BenchError("err_n not cleared by writing 1 to it")
    await hold_lock(bench, 100)
    bench.check_twin()


@cocotb.test()
async def n_written_while_locked_restarts(dut):
    model = load_plant("example")
    bench, _ = await lock_from_cold(dut, model, 20)
    await bench.run(50)
    bench.write(DIVN, 18)
    await bench.run(2)
    if bench.pins["locked"] or not bench.pins["preset"]:
        raise BenchError("writing N did not restart the sequence")
    seen_search = False
    for _ in range(LOCK_WITHIN):
        pins = await bench.step()
        seen_search |= searching(pins)
        if locked(pins):
            break
    if not seen_search or not locked(bench.pins) or bench.pins["swallow"] != 2:
        raise BenchError(f"no new search and lock at N = 18 (search {seen_search})")
    await hold_lock(bench, 200)
    bench.check_twin()


@cocotb.test()
async def manual_band_skips_the_search(dut):
    model = load_plant("example")
    bench, _ = await lock_from_cold(dut, model, 20)
    band = bench.pins["band"]
    bench.write(CTRL, CTRL_ENABLE | CTRL_MANUAL)
    bench.write(BAND, band)
    await bench.run(3)
    if locked(bench.pins) or not bench.pins["preset"]:
        raise BenchError("entering manual mode did not restart the sequence")
    seen_search = False
    for _ in range(LOCK_WITHIN):
        pins = await bench.step()
        seen_search |= searching(pins)
        if locked(pins):
            break
    if seen_search or not locked(bench.pins) or bench.pins["band"] != band:
        raise BenchError(f"manual band: search {seen_search}, locked {bench.pins['locked']}")
    if bench.register("searched", "sequencer") or bench.register("manual") != 1:
        raise BenchError("search_done or manual wrong in manual mode")
    bench.check_twin()


# ------------------------------------------------------------------------------
# Reset in the middle of a sequence
# ------------------------------------------------------------------------------

async def reset_and_relock(bench, cycles=3):
    await bench.assert_reset()
    await bench.run(cycles)
    pins = bench.pins
    if (pins["en_bias"], pins["en_cp"], pins["hold"], pins["preset"], pins["locked"]) \
            != (0, 0, 1, 1, 0):
        raise BenchError(f"pins not at their reset values: {pins}")
    await bench.release()
    at = await bench.run(LOCK_WITHIN, until=locked)
    if at is None or bench.pins["flags"]:
        raise BenchError(f"no clean lock after reset (flags {bench.pins['flags']:#x})")


@cocotb.test()
async def reset_during_search(dut):
    model = load_plant("example")
    bench = await cold_start(dut, model)
    await bench.run(80)
    if not searching(bench.pins):
        raise BenchError("not searching at cycle 80")
    await reset_and_relock(bench)
    await hold_lock(bench, 100)
    bench.check_twin()


@cocotb.test()
async def reset_during_tracking(dut):
    model = load_plant("example")
    bench, _ = await lock_from_cold(dut, model, 20)
    band = bench.pins["band"]
    for cycle in range(3000):
        bench.temp_c = ROOM_C + 98.0 * min(cycle / 3000, 1.0)
        await bench.step()
        if bench.pins["band"] != band:
            break
    if bench.pins["band"] == band:
        raise BenchError("the tracker made no step on the ramp")
    await bench.run(20)
    await reset_and_relock(bench)
    await hold_lock(bench, 100)
    bench.check_twin()


# ------------------------------------------------------------------------------
# RTL against its Python copy on a temperature ramp
# ------------------------------------------------------------------------------

@cocotb.test()
async def copy_equals_rtl_on_temperature_ramp(dut):
    model = load_plant("example")
    bench, _ = await lock_from_cold(dut, model, 20)
    # Slow enough for one band step in each hold-off: about 8 mV of rail in
    # 132 cycles, against a step near 12 mV.
    legs = ((ROOM_C, 125.0, 3100), (125.0, -40.0, 5200), (-40.0, ROOM_C, 2100))
    steps_up = steps_down = 0
    for start, stop, cycles in legs:
        for cycle in range(cycles):
            bench.temp_c = start + (stop - start) * (cycle + 1) / cycles
            before = bench.pins["band"]
            pins = await bench.step()
            steps_up += pins["band"] > before
            steps_down += pins["band"] < before
            if not locked(pins) or pins["flags"]:
                raise BenchError(f"lock lost on the ramp at {bench.temp_c:.1f} C, "
                                 f"flags {pins['flags']:#x}")
    log(dut, f"ramp: {steps_up} steps up, {steps_down} down, "
             f"{bench.cycles} cycles compared")
    if steps_up < 2 or steps_down < 2:
        raise BenchError(f"the ramp made {steps_up} steps up and {steps_down} down")
    bench.check_twin()
