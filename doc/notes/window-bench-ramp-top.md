# Window bench ramp left below the raised top

When the window's top tap moved from 0.78 to 0.80 of vdd (commit ad91c94),
bench/window.sp was changed to read the new tap, but its slow ramp still ran
from 0.768 to 0.788 of vdd and back, below the 0.80 trip point. win_hi then
never rose, so the bench could not have measured the top's trip point or its
hysteresis; doc/runs/window.txt still held figures from the 0.74 top, which
hid the slip.

Fix: the ramp now runs from 0.788 to 0.808 of vdd and back at the same
4.5 mV/us, and `make window` and `make window-crossings` were run again. At
tt, 1.8 V win_hi rises at 1.4387 V against its 1.4400 V tap, with 14.1 mV of
hysteresis (doc/runs/window.txt).
