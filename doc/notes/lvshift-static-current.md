# Level shifter static current

## What was seen

The cell's comment gave the mirror's static current as about 40 uA at a 1.2 V
rail. bench/lvshift_static.sp holds one tutrin_lvshift with inp at the ring
level and inn at 0 V, each through 200 Ohm, and 18 fF and 6 fF on outp and
outn. It reads the supply current from operating points at ring levels of 1.0,
1.2 and 1.4 V. The run is `make lvshift`, recorded in doc/runs/lvshift.txt
(schematic, one run at each corner's own supply and temperature).

| Corner | 1.0 V in (uA) | 1.2 V in (uA) | 1.4 V in (uA) |
|---|---|---|---|
| tt, 1.8 V, 27 C | 94 | 130 | 142 |
| ss, 1.71 V, 125 C | 70 | 100 | 111 |
| ff, 1.89 V, -40 C | 126 | 161 | 171 |

## Cause

The 40 uA figure does not follow from the present sizes. The input device
(XMNA, 1 um low-Vt) pulls the diode node down to about 0.22 V at tt, so it
works in triode and the 1 um diode-connected pull-up sees about 1.6 V of gate
drive. The current is set by those two devices alone.

## Fix

The comment in the cell is to give about 130 uA at a 1.2 V rail (tt). One of
the two inputs is high for most of every ring cycle, so each of the four
shifters of the top level is expected to draw about this much all the time,
about 0.5 mA or 0.9 mW at tt. That share was not measured in the loop.
