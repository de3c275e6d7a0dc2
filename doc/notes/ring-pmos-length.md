# Ring stalls at a 1.0 V rail with long p-channel devices

## What was seen

The first sizing used L = 0.3 um for every device in the ring stage, as the
flicker-noise rule suggests. In the sizing sweep (scratch deck at tt, 27 C,
band 0, 1.2 V rail) the ring ran at 62 MHz with 150 uA from the rail, and at a
1.0 V rail no band oscillated within the run.

## Cause

pfet_01v8 has a strong length dependence of its threshold. At L = 0.3 um and
-40 C its |Vt| is about 0.9 V, so with 1.0 V of gate drive it carries about
0.2 uA/um (tt) and 0.1 uA/um (ss), against 15 and 5 uA/um at L = 0.15 um.
The pull-up of every node was nearly off.

## Fix

The p-channel devices of the stage, the latch and the select inverters are at
L = 0.15 um and about ten times the width of the pull-down. The n-channel
devices are nfet_01v8_lvt at L = 0.25 um, 1.67 times the minimum of 0.15 um
rather than twice it, so a longer length for flicker noise is kept where it
costs little speed. The gain per volt of the ring
stays high (about 0.9 GHz/V at 1.2 V) because both device types work close to
threshold over the 1.0 to 1.4 V rail.
