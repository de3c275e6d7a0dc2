# Off bank taps crept for microseconds

## What was seen

The loop bench's transistor run at ss missed its drift test because the ring's
frequency kept rising in lock (see the note "Transistor run: drift test not met
at ss"). A held ring at band 31 showed the same creep without the loop. In a
scratch copy of bench/ring_window.sp at ss, 1.71 V, 125 C (band 31, rail set to
1.245 V through the filter's preset, 1.04 us, 16 ps largest step, schematic),
the ring rose by 95 to 169 ppm in every 160 ns window from 340 ns to 1 us, and
by 614 ppm from 260 to 980 ns. A second copy switched from band 0 to band 31 at
400 ns. There the ring rose by 182 ppm in the first window after the change and
was still rising by 21 to 47 ppm a window at 1 us, when it sat 517 ppm below the
ring that had started in band 31. The frequency in a band therefore depended on
how the band had been reached.

## Cause

The bottom plate (x) of an off tap had no DC path other than the off switch.
With the ring running, x swings by about 0.85 of the ring node's swing around a
level near 0.4 V, so the switch's drain junction is forward-biased for part of
each cycle (x reached -0.2 V on bit 4). That level is set by the balance of the
junction's forward current against the switch's subthreshold and leakage
currents, which are small, so it took microseconds to settle after each start
and band change.

## Fix

Each tap now has a p-channel pull-up (XMB) from x to vreg, gated by the select
line, so it is on exactly when the switch is off and off when the switch is on.
Every pull-up is 0.42 um wide, and the lengths are 2, 1, 0.5 and 0.25 um for
bits 0 and 1, 2, 3 and 4, so the on-resistance falls as the capacitor grows.
The pull-up's resistance was read from an operating point of one device at ss
with 50 mV across it and the gate at 0 V.

| Bit | MIM | Pull-up length | On-resistance, ss 125 C, 1.245 V | Product with MIM | Ratio to MIM reactance at 500 MHz |
|---|---|---|---|---|---|
| 0, 1 | 34 fF | 2 um | 224 kOhm | 7.6 ns | 24 |
| 2 | 67.5 fF | 1 um | 105 kOhm | 7.1 ns | 22 |
| 3 | 135 fF | 0.5 um | 50 kOhm | 6.8 ns | 21 |
| 4 | 270 fF | 0.25 um | 28 kOhm | 7.5 ns | 24 |

At -40 C and a 1.026 V rail the same devices read 0.2 to 2.1 MOhm, so the
settling time at ss and -40 C is 7 to 18 times longer. With the ring running at
ss, 125 C and a 1.245 V rail, x of bit 4 now swings from 0.42 to 1.53 V (before,
-0.19 to 0.94 V). The switch's junction stays reverse-biased, which also lowers
the off capacitance, and the pull-up's own drain junction is forward-biased by
at most 0.29 V at the top of the swing.

A first attempt scaled the width instead (0.42 to 1.68 um at lengths of 1 and
2 um). It settled as fast, but the wider gates loaded the off taps, and band 31
fell by 0.55% (524.10 to 521.20 MHz in the held-ring copy). Keeping every
device at the minimum width makes the channel that x sees the same for every
bit, and band 31 then rose by 0.09% instead.

## Results

The held-ring figures come from the two scratch copies described above,
before and after the change, on the schematic. The frequency was fitted to the
clk rises in each window.

| Case | Before | After |
|---|---|---|
| Band 31 from the start, move per 40 ns window, 300 ns to 1 us | +8 to +62 ppm | -17 to +14 ppm, no trend |
| Same, move per 160 ns window from 340 ns | +124, +169, +123, +95 ppm | +7.4, +3.7, +1.3 ppm |
| Same, 300 to 980 ns in all | +560 ppm | -2 ppm |
| Band 0 to 31 at 400 ns, 460 to 500 ns against 940 to 980 ns | -853 ppm | +40 ppm, with the rail recovering |
| Same, move per 40 ns window from 540 ns | +21 to +127 ppm | -12 to +14 ppm, no trend |
| Band 31 at 980 ns, after the change against from the start | -517 ppm | 0 ppm |

With the pull-ups, the 40 ns windows show a pattern of about +/-12 ppm that
repeats every four windows. It is the same with every time step halved, and it
averages out over 160 ns. The remaining 160 ns moves follow the last 10 uV of
the rail's settling. With every step halved the held ring read 524.70 MHz
against 524.53 MHz (0.03%), and the window-to-window moves were unchanged.

`make ring-window` (doc/runs/ring_window.txt, schematic) gave band 31 at the
window top less 20 mV at 526.1 MHz (ss, -40 C) and 524.9 MHz (ss, 125 C),
against 524.6 and 524.4 MHz before, and band 0 at the floor plus 20 mV at
378.6 MHz (ff, 125 C), unchanged. Every corner and temperature end stays
within the 515 and 388 MHz aimed at.

The ring bench (`signoff sim signoff/tutrin.toml ring`, schematic) gave the
figures below, with the earlier figures of the note "Bank span narrower than
the window the loop works in" in parentheses.

| Corner | range_low (MHz) | range_high (MHz) | band_overlap (%) | band_step (%) |
|---|---|---|---|---|
| ss, -40 C | 46.9 (46.9) | 744.1 (741.8) | 611.8 (609.9) | 3.71 (3.89) |
| ss, 125 C | 158.4 (158.5) | 647.2 (644.9) | 101.5 (101.2) | 3.16 (3.26) |

At ss the largest step at the 1.0 V rail is the step into band 31 (3.71% at
-40 C, 3.16% at 125 C), and the largest at the 1.4 V rail is the step into
band 30 (3.33% and 2.89%).

`make dr9` (doc/runs/dr9_ring_start.txt, schematic) counts 58, 58 and 59 cycles
from the free, kicked and held starts at ss, 1.71 V, -40 C, and 101, 101 and
102 at ff, 1.71 V, 125 C, so the ring still starts without hold. In a scratch
copy of bench/ring_start.sp with a 1.4 V rail and hold asserted again at
200 ns, clk swung by 0.08 mV from 250 to 300 ns at ss, 1.71 V, -40 C and by
0.27 mV at ff, 1.89 V, -40 C. At ff, 1.71 V, 125 C it swung by 13.3 mV from 250
to 300 ns and by 3.5 mV from 280 to 300 ns, against 13.2 and 3.6 mV for the
same copy with the ring before the change, so hold still stops the ring.
