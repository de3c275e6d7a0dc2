# Logic bench: temperature ramp with no band step

## What was seen

The first example plant shifted the ring's threshold by 0.8 mV/K. Its lock
point at band 20 then lies between 1.12 V (125 C) and 1.25 V (-40 C), inside
the window (1.08 to 1.33 V), so the tracker made no step on the ramp and both
ramp cases failed.

## Fix

The example plant now shifts the threshold by 1.9 mV/K, close to the spread of
the ring's intercept at ss (0.60 V hot, 0.91 V cold). The rail then leaves the
window at both ends. The ramp is slowed to about 8 mV of rail in one hold-off
and persistence (132 cycles), against a band step of about 12 mV. A faster
ramp outruns the tracker, which can make one step a hold-off.
