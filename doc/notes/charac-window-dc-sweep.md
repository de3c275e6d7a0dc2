# Characterisation: window thresholds from DC sweeps

## What was seen

The first window run swept the rail by DC analysis, up and then down in 0.25 mV
steps. At tt it matched the window bench, but at ss (125 C, 1.71 V) win_hi changed
state five times between 1.252 and 1.264 V on the way up, and win_lo six times,
so no threshold could be read. The run also took about 100 s of CPU, each point
needing gmin stepping.

## Cause

Inside the hysteresis band both comparator states are DC solutions, and Newton
iteration from the previous point does not always keep the one the sweep came from.

## Fix

The rail is ramped in a transient at 4.5 mV/us through each tap (0.02 of vdd
either side) and back, as in the window bench, and each comparator must switch
exactly once in each ramp. At ss the run gives 1.0275 and 1.2657 V with 14.0 mV of
hysteresis in 3.3 s of CPU.
