# Rail noise at the window floor with the restored input pair

## What was seen

With the input pair restored to 240 um2 (W = 10 um, L = 2 um, twelve fingers)
and a 120 uA tail, the recorded .noise run at ss, 125 C, 1.71 V, with vctrl at
the window's floor (1.026 V) and the ring's load there, gave 44, 20, 13.9 and
12.4 nV/rtHz at 10 kHz, 100 kHz, 1 MHz and 10 MHz. Scaled from the 12 nV/rtHz
that the jitter budget turns into 7.8 ps at the floor, that is about 9 ps
against the rail's 6 ps.

## Cause

An integrated run from 300 kHz to 3 MHz put 12.9 uV of the 22.4 uV on each
input device, mostly channel thermal noise, then 7.4 uV on each fold source
(XMP3, XMP4). Flicker noise of the pair was 5 uV each. The pair was too weakly
driven for its thermal noise, not too small for its flicker noise.

## Fix

The tail is 240 uA and the fold sources carry 140 uA each. The pair keeps its
240 um2 but at L = 1 um and 24 fingers, which puts it deeper into weak
inversion. The same run now gives 36.8, 15.5, 9.28 and 8.32 nV/rtHz, about
6.0 ps by the same scaling. The first-stage gain rose, and the phase margin
fell to 51.8 degrees at ff, -40 C, 1.4 V, so the compensation capacitor went
from 12 to 24 pF and the zero resistor from 1.4 to 0.53 kOhm. The smallest
margin over tt, ss and ff at -40 and 125 C, 1.0 and 1.4 V is now 60.2 degrees
(doc/runs/regulator_stability.txt).

The cascode current was later tripled so that the first stage slews at a
low bias (regulator-rail-high-ss-cold.md). The same run then gave 39.0, 16.5,
9.77 and 8.49 nV/rtHz, and the smallest margin 57.0 degrees.
