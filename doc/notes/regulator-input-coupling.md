# vctrl wander blamed on the regulator's input pair

## What was seen

In the first whole-loop run at tt (loop bench, 1.2 V, band 25) the divided
phase error wandered by about 550 ps pk-pk over the last 20 cycles and the
output frequency by 212 ppm. In an open-loop run with the pump off, vctrl
drifted by 3 mV within 200 ns. The wander was put down to the regulator's
input pair (240 um2 a side) coupling the rail's ring ripple into the vctrl
gate, and the pair was cut to 20 um2, which raised the rail noise to 124, 49,
24 and 22 nV/rtHz at 10 kHz, 100 kHz, 1 MHz and 10 MHz.

## Cause

The wander came from device bypass in the simulator, which those decks set,
and not from the pair. The design review (case R4-3) ran the loop deck with
the pump off and the filter floating: vctrl moved by 0.45 to 0.49 mV in
250 ns with bypass on (tt and ss) and by 5 to 9 uV with it off, at the same
CPU time.

The effect was shown once more with the present regulator (240 um2 pair,
240 uA tail) in a scratch deck that was not kept: bias, regulator, ring at
band 15 with its shifters and prescaler, the window's vmid and the loop
filter preset until 300 ns and then left floating, at tt. Over 450 to 700 ns,
vctrl moved as the table below gives.

| Device bypass | vctrl pk-pk | vctrl drift | Mean rail | CPU |
|---|---|---|---|---|
| on  | 21.5 mV | -20.2 mV | 0.848 V | 108 s |
| off | 61 uV   | -26 uV   | 1.200 V | 135 s |

With bypass on, the regulator did not even hold its 1.2 V set point.

## Fix

No deck or script of the regulator, ring, window, PFD or bias sets bypass, and
the large pair is back (regulator-noise-window-floor.md). The loop bench
still sets it and is outside these blocks.
