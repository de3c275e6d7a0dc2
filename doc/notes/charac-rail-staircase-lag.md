# Characterisation: rail staircase through the filter never settled

## What was seen

The first ring run of the characterisation stepped the vmid source through
the loop filter's preset switches in eight 80 mV steps, with 40 ns of settling
and two 24 ns band windows a step (tt, 27 C). At 1.48 V vctrl had reached only
1.436 V 60 ns after the step, and the rail moved 5.2 mV inside one band window
at 1.16 V, which the run's own drift limit rejected.

## Cause

vctrl follows the 70 pF node of the filter, which the preset charges through
about 2.4 kOhm (source and switch). Its lag behind a ramped source is about
80 ns, and a step settles with a time constant of the same order.

## Fix

The rail is ramped, and each ring period is paired with the mean rail over
that period, so the ring's frequency is read against the rail it really has.
The source steps by the measured lag at the turn of the ramp and for the pause
of the bank run, where vctrl then stands nearly still.
