# Logic bench: temperature ramp with no band step

## What was seen

The first example plant shifted the ring's threshold by 0.8 mV/K. On a ramp
from 27 to 125 and down to -40 C the rail moved from 1.12 to 1.25 V, inside
the window (1.08 to 1.33 V), so the tracker made no step and the ramp cases
had nothing to compare.

## Fix

The example plant now shifts the threshold by 1.9 mV/K, close to the spread of
the ring's intercept at ss (0.60 V hot, 0.91 V cold). The rail then leaves the
window at both ends. The ramp is slowed to about 8 mV of rail in one hold-off
and persistence (132 cycles), against a band step of about 12 mV. A faster
ramp outruns the tracker, which can make one step a hold-off.
