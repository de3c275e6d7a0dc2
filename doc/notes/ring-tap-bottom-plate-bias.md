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
was still rising by 21 to 47 ppm a 40 ns window at 1 us, when it sat 517 ppm
below the ring that had started in band 31. The frequency in a band therefore
depended on how the band had been reached.

## Cause

The bottom plate (x) of an off tap had no DC path other than the off switch.
With the ring running, x swings by about 0.85 of the ring node's swing around a
level near 0.4 V, so the switch's drain junction is forward-biased for part of
each cycle (x of bit 4 reached -0.19 V). That level is set by the balance of the
junction's forward current against the switch's subthreshold and leakage
currents, which are small, so it took microseconds to settle after each start
and band change.

## Fix

Each tap now has a p-channel pull-up (XMB) from x to vreg, gated by the select
line, so it is on exactly when the switch is off and off when the switch is on.
Every pull-up is 0.42 um wide, and the lengths fall as the capacitor grows. The
on-resistance was read from an operating point of one device at ss, 125 C,
with the source at 1.245 V, 50 mV across it and the gate at 0 V. The table
gives the committed sizes.

| Bit | MIM | Pull-up length | On-resistance | Product with MIM | Ratio to MIM reactance at 500 MHz |
|---|---|---|---|---|---|
| 0, 1 | 34 fF | 4 um | 416 kOhm | 14 ns | 44 |
| 2 | 67.5 fF | 2 um | 224 kOhm | 15 ns | 47 |
| 3 | 135 fF | 1 um | 105 kOhm | 14 ns | 45 |
| 4 | 270 fF | 0.5 um | 50 kOhm | 14 ns | 42 |

At -40 C and a 1.026 V rail the same devices read 0.67 to 4.4 MOhm, so the
settling time at ss and -40 C is 9 to 18 times longer. With the ring running at
ss, 125 C and a 1.245 V rail, x of bit 4 now swings from 0.37 to 1.50 V. The
switch's junction stays reverse-biased, which also lowers the off
capacitance, and the pull-up's own drain junction is forward-biased by at most
0.26 V at the top of the swing.

## Attempts

Three other sizings were simulated, each on the schematic.

| Sizing | Held ring, band 31, ss 125 C | Result |
|---|---|---|
| Width scaled, 0.42 to 1.68 um at 1 and 2 um | 521.20 MHz | band 31 0.55% below the first bank, from the wider gates on x |
| Half the committed lengths | 524.53 MHz | settled within 100 ns of a band change, but the characterisation's first period after a band change read 0.42% from its fit at ss, 125 C (limit 0.4%) |
| Twice the committed lengths | not run | the same first period read 0.74% from its fit at ss, 125 C |
| Committed | 522.33 MHz | the characterisation passed at tt, ss and ff |

The characterisation figures come from tutrin.characterise run alone (noise
left out) with the loop bench's ss cell netlist and its lengths scaled, and
with the same header for tt and ff.

## Results

The held-ring figures come from the two scratch copies described above,
before and after the change, on the schematic. The frequency was fitted to the
clk rises in each window.

| Case | Before | After |
|---|---|---|
| Band 31 from the start, move per 40 ns window, 300 ns to 1 us | +8 to +62 ppm | -15 to +15 ppm, no trend |
| Same, move per 160 ns window from 340 ns | +124, +169, +123, +95 ppm | +7.4, +2.6, +0.8 ppm |
| Same, 300 to 980 ns in all | +560 ppm | -2 ppm |
| Band 0 to 31 at 400 ns, move per 40 ns window from 620 ns | +21 to +82 ppm | -15 to +13 ppm, no trend |
| Band 31 at 980 ns, after the change against from the start | -517 ppm | +12 ppm |

After the band change the ring was within 70 ppm of its final frequency in the
window from 140 to 180 ns after the change and within 20 ppm from 180 ns, and
the rail took part of that time to recover. The 40 ns windows show a pattern
of about +/-12 ppm that repeats every four windows and averages out over
160 ns. With every time step halved (run at half the committed lengths) the
pattern and the window-to-window moves were unchanged, and the held ring read
524.70 against 524.53 MHz. The remaining 160 ns moves follow the last 10 uV of the rail's
settling.

`make ring-window` (doc/runs/ring_window.txt, schematic) gave band 31 at the
window top less 20 mV at 524.9 MHz (ss, -40 C) and 522.7 MHz (ss, 125 C),
against 524.6 and 524.4 MHz before, and band 0 at the floor plus 20 mV at
378.6 MHz (ff, 125 C), unchanged. Both ends stay within the 515 and 388 MHz
aimed at, at every corner and temperature end.

The ring bench (`signoff sim signoff/tutrin.toml ring`, schematic) gave the
figures below, with the earlier figures of the note "Bank span narrower than
the window the loop works in" in parentheses.

| Corner | range_low (MHz) | range_high (MHz) | band_overlap (%) | band_step (%) |
|---|---|---|---|---|
| ss, -40 C | 46.9 (46.9) | 742.7 (741.8) | 610.5 (609.9) | 3.92 (3.89) |
| ss, 125 C | 158.4 (158.5) | 645.9 (644.9) | 101.3 (101.2) | 3.07 (3.26) |
| ff, -40 C | no figures (178.5) | no figures (1039.2) | no figures (203.5) | no figures (2.91) |
| ff, 125 C | 280.1 (280.1) | 874.5 (875.6) | 78.8 (78.8) | 2.46 (2.45) |

At ss the largest step is the step into band 31 at the 1.0 V rail (3.92% at
-40 C, 3.07% at 125 C). At the 1.4 V rail it is 3.27% (into band 31, -40 C)
and 2.86% (into band 29, 125 C). The bench was not run at tt.

At ff, -40 C the bench reads no figures, because the rail in the window of
band 16 at 1.4 V drifts by 1.18 mV between its two periods, against the
bench's 1 mV (1.13 mV at half the committed lengths). That window follows the
step from band 15, where every bit changes, and is read from about 8 ns after
the change. An off tap's bottom plate now sits near 1 V, so a tap turned on
moves about twice the charge it did before, and a tap turned off now draws
charge from vreg. That is the likely cause, but it was not confirmed, and the
failure is not yet mended. Because -40 C is the ff corner's own temperature,
the ring bench fails at ff in `signoff run`.

`make dr9` (doc/runs/dr9_ring_start.txt, schematic) counts 58, 58 and 59 cycles
from the free, kicked and held starts at ss, 1.71 V, -40 C, and 101 in each
case at ff, 1.71 V, 125 C, so the ring still starts without hold. In a scratch
copy of bench/ring_start.sp with a 1.4 V rail and hold asserted again at
200 ns, clk swung by 0.08 mV from 250 to 300 ns at ss, 1.71 V, -40 C, and by
0.27 mV at ff, 1.89 V, -40 C. At ff, 1.71 V, 125 C it swung by 13.3 mV from
250 to 300 ns and by 3.6 mV from 280 to 300 ns, against 13.2 and 3.6 mV with
the ring before the change, so hold still stops the ring.

## Loop bench at ss

The loop bench at ss (`signoff sim signoff/tutrin.toml loop --corner ss`,
schematic, committed lengths) met every row and exited 0. The transistor run's
drift test was met at cycle 20, with a phase drift of -0.066 ps and a vctrl
drift of +0.44 uV a cycle (-0.34 ps and -1.13 uV at half the committed
lengths, where the characterisation failed and model_agreement was not
measured). The held ring sat 92 ppm and then -6 ppm from 500 MHz after the
last move of the held filter. The figures printed are count_error -0.00015,
static_phase_ps -41.1, model_err_pct 2.59, spur_dbc -76.3 (-77.9 from the
rail's ripple), power_mw 11.15 and cpu_s 993. Before the change the same bench
printed static_phase_ps -103.3 and missed the drift test (see the note
"Transistor run: drift test not met at ss"). The bench was not run at tt or
ff with the pull-ups.
