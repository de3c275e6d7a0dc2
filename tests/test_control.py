# ==============================================================================
# test_control.py - known answers of the control logic's Python copy
# ==============================================================================

import pytest

from tutrin import control
from tutrin.control import (BAND, CTRL, CTRL_ENABLE, CTRL_MANUAL, CTRL_TRACK, Controller,
                            ControlError, DIVN, ERROR, ERROR_LOL, ERROR_N, ERROR_RANGE, gray,
                            gray_to_binary, search_verdict, window_in_lock)


# ------------------------------------------------------------------------------
# Count arithmetic
# ------------------------------------------------------------------------------

def test_gray_codes_of_known_counts():
    assert [gray(value) for value in (0, 1, 2, 3, 4, 5, 31)] == [0, 1, 3, 2, 6, 7, 16]
    assert gray_to_binary(7) == 5
    assert gray_to_binary(16) == 31


def test_gray_round_trip_and_single_bit_steps():
    for value in range(32):
        assert gray_to_binary(gray(value)) == value
        step = gray(value) ^ gray((value + 1) % 32)
        assert step and step & (step - 1) == 0


@pytest.mark.parametrize("bad", [-1, 32, 1.5, None, True, "3"])
def test_gray_refuses_garbled_codes(bad):
    with pytest.raises(ControlError):
        gray(bad)
    with pytest.raises(ControlError):
        gray_to_binary(bad)


def test_search_verdicts_at_their_edges():
    assert search_verdict(30, 8) is True
    assert search_verdict(31, 8) is None
    assert search_verdict(33, 8) is None
    assert search_verdict(34, 8) is False
    assert search_verdict(0, 16) is True
    assert search_verdict(64, 16) is True
    assert search_verdict(65, 16) is False
    # twice the frequency is dropped at either length
    assert search_verdict(64, 8) is False
    assert search_verdict(128, 16) is False


@pytest.mark.parametrize("total, cycles", [(-1, 8), ("30", 8), (None, 16), (30, 12),
                                           (30, None)])
def test_search_verdict_refuses_garbled_counts(total, cycles):
    with pytest.raises(ControlError):
        search_verdict(total, cycles)


def test_lock_window_is_128_plus_or_minus_one():
    assert [window_in_lock(total) for total in (126, 127, 128, 129, 130)] == \
        [False, True, True, True, False]
    assert not window_in_lock(64)
    assert not window_in_lock(256)
    with pytest.raises(ControlError):
        window_in_lock(-1)
    with pytest.raises(ControlError):
        window_in_lock(None)


# ------------------------------------------------------------------------------
# Sequence on an ideal count source
# ------------------------------------------------------------------------------

class IdealRing:
    """Counts of a ring whose bands are 2.5% apart, locked once the pump runs."""

    def __init__(self, centre=20.2):
        self.centre = centre
        self.phase = 0.0

    def count(self, outputs):
        if outputs.hold:
            return 0
        ratio = 1.0 if outputs.en_cp else 1.025 ** (outputs.band - self.centre)
        self.phase += 4 * ratio
        edges = int(self.phase)
        self.phase -= edges
        return edges


def run(controller, ring, cycles, counts=None):
    outputs, trace = controller.outputs(), []
    for index in range(cycles):
        extra = counts(index) if counts else 0
        outputs = controller.cycle(max(ring.count(outputs) + extra, 0), 0, 0)
        trace.append(outputs)
    return trace


def first(trace, test):
    return next(index + 1 for index, outputs in enumerate(trace) if test(outputs))


def test_start_up_timing_in_reference_cycles():
    controller, ring = Controller(), IdealRing()
    trace = run(controller, ring, 400)
    assert first(trace, lambda out: out.en_bias) == 1
    assert first(trace, lambda out: out.en_reg) == 1 + control.REG_ON
    assert first(trace, lambda out: not out.hold) == 1 + control.RELEASE
    release = first(trace, lambda out: not out.preset)
    locked = first(trace, lambda out: out.locked)
    assert trace[-1].band == 20
    assert trace[-1].flags == 0
    # lock one edge after the second good 32-cycle window closes
    assert locked - release == 2 * control.WINDOW + 1


# A band within 0.37 of a step below the target is kept whatever the count's
# phase; closer to the next band, the count may keep either.
@pytest.mark.parametrize("centre, band", [(-3.0, 0), (0.0, 0), (9.2, 9), (15.1, 15),
                                          (16.0, 16), (31.0, 31), (40.0, 31)])
def test_search_ends_on_the_band_below_the_target(centre, band):
    controller = Controller()
    trace = run(controller, IdealRing(centre), 250)
    assert trace[-1].band == band


def locked_controller():
    controller, ring = Controller(), IdealRing()
    run(controller, ring, 300)
    assert controller.locked
    return controller, ring


@pytest.mark.parametrize("sign", [1, -1])
def test_lasting_one_percent_error_sets_lol_either_way(sign):
    controller, ring = locked_controller()
    trace = run(controller, ring, 200, counts=lambda index: sign if index % 25 == 24 else 0)
    lost = first(trace, lambda out: out.flags & ERROR_LOL)
    assert 75 <= lost <= 80
    assert not trace[lost].locked


def test_slip_split_over_two_windows_sets_lol():
    controller, ring = locked_controller()
    trace = run(controller, ring, 100, counts=lambda index: 2 if index in (30, 33) else 0)
    # the second half arrives at cycle 34 and takes three cycles to the flag
    assert first(trace, lambda out: out.flags & ERROR_LOL) == 34 + 3


def test_counts_that_alternate_keep_lock():
    controller, ring = locked_controller()
    trace = run(controller, ring, 500,
                counts=lambda index: (1 if index % 2 else -1) * (index % 7 == 0 or index % 7 == 1))
    assert all(out.locked and not out.flags for out in trace)


def test_n_out_of_range_is_refused_and_flagged():
    controller, ring = locked_controller()
    controller.write(DIVN, 21)
    run(controller, ring, 2)
    assert controller.read(DIVN) == 20
    assert controller.read(ERROR) == ERROR_N
    assert controller.locked
    controller.write(ERROR, ERROR_N)
    run(controller, ring, 1)
    assert controller.read(ERROR) == 0


class NarrowRing(IdealRing):
    """A ring whose pump pulls in only from the band nearest the target."""

    def count(self, outputs):
        if outputs.hold:
            return 0
        pulled = outputs.en_cp and abs(outputs.band - self.centre) < 1
        ratio = 1.0 if pulled else 1.025 ** (outputs.band - self.centre)
        self.phase += 4 * ratio
        edges = int(self.phase)
        self.phase -= edges
        return edges


def parked_in_manual_mode(band):
    controller, ring = Controller(), NarrowRing()
    controller.write(CTRL, CTRL_ENABLE | CTRL_TRACK | CTRL_MANUAL)
    run(controller, ring, 1)
    controller.write(BAND, band)
    trace = run(controller, ring, 700)
    assert trace[-1].flags == ERROR_RANGE
    assert not trace[-1].en_cp and trace[-1].preset and trace[-1].band == band
    return controller, ring


@pytest.mark.parametrize("wrong, right", [(5, 20), (31, 20)])
def test_band_written_in_manual_mode_restarts_after_err_range(wrong, right):
    controller, ring = parked_in_manual_mode(wrong)
    assert controller.state_name == "HALT"
    controller.write(BAND, right)
    trace = run(controller, ring, 2)
    assert controller.state_name == "POWER"
    assert trace[-1].band == right
    trace = run(controller, ring, 300)
    assert trace[-1].locked and trace[-1].band == right
    # the flag stays until it is cleared
    assert trace[-1].flags == ERROR_RANGE


def test_band_written_in_automatic_mode_neither_loads_nor_restarts():
    controller, ring = locked_controller()
    band = controller.band
    controller.write(BAND, band - 3)
    trace = run(controller, ring, 50)
    assert all(out.locked and out.band == band for out in trace)


@pytest.mark.parametrize("arguments", [(-1, 0, 0), (2.5, 0, 0), (None, 0, 0), (4, 2, 0),
                                       (4, 0, None)])
def test_cycle_refuses_garbled_inputs(arguments):
    with pytest.raises(ControlError):
        Controller().cycle(*arguments)


@pytest.mark.parametrize("addr, data", [(8, 0), (-1, 0), (1, 256), (1, -1), (1, 2.0)])
def test_register_port_refuses_garbled_access(addr, data):
    with pytest.raises(ControlError):
        Controller().write(addr, data)
