# Bank span narrower than the window the loop works in

## What was seen

The window comparator's thresholds are 0.60 and 0.74 of vdd, so the window
runs from 1.026 to 1.265 V at ss (1.71 V, 125 C) and from 1.134 to 1.399 V at
ff (1.89 V). With the first bank, band 31 at the top of the window ran at
476.5 MHz at ss and 125 C, and band 0 at the floor ran at 432.5 MHz at ff and
125 C. The searched lock point therefore left the window at ss for N = 19 and
20 and at ff for N = 16.

## Cause

Band 31 at the top at ss and band 0 at the floor at ff were 476.5 and
432.5 MHz, a ratio of 1.10, where the window needs 500 / 400 = 1.25. Moving the
fixed capacitor moves both ends together and cannot widen that ratio.

## Fix

The bank was enlarged and the fixed capacitor cut, rather than referring the
window to a voltage that does not follow vdd. The aim was band 31 at 515 MHz
or more at the top less 20 mV and band 0 at 388 MHz or less at the floor plus
20 mV, at both temperature ends of every corner, which leaves 3% of frequency
each way for the layout.

The attempts below were measured with bench/ring_window.sp (the ring bench's
regulator, shifters and prescaler load, rail set through the filter's preset,
a settled rail and four ring periods from the first rise after 250 ns, or
eight for band 31 of the F rows at ss, -40 C) on the schematic through
bench/run_deck.py. The first figure is band 0 at the floor plus 20 mV and the
second is band 31 at the top less 20 mV, in MHz. The fixed capacitor and the
bit-1 tap are given at the nominal MIM value, and switch widths were scaled
with the tap capacitor (0.09 um/fF) in every attempt.

| Attempt | Fixed MIM | Bit-1 tap | Fingers | ss -40 C | ss 125 C | ff -40 C | ff 125 C | tt -40 C | tt 125 C |
|---|---|---|---|---|---|---|---|---|---|
| first bank | 133 fF (8 um) | 17.8 fF (2.83 um) | one | not run | 218.0 / 466.9 | 421.5 / 918.2 | 442.7 / 783.7 | not run | not run |
| F | 133 fF | 17.8 fF | drawn | 104.1 / 489.8 | 225.5 / 492.7 | 442.9 / 968.5 | 459.6 / 825.0 | 250.3 / 715.9 | 327.4 / 644.6 |
| F, small fixed | 60 fF (5.33 um) | 17.8 fF | drawn | 116.5 / 582.1 | 251.1 / 575.8 | 488.6 / 1107.0 | 504.1 / 932.4 | 278.3 / 834.2 | 361.9 / 740.2 |
| F, double bank | 133 fF | 35.5 fF | drawn | not read / 456.3 | 164.3 / 461.9 | 327.2 / 906.7 | 348.0 / 776.5 | 181.4 / 668.4 | 242.9 / 605.5 |
| A | 86 fF (6.41 um) | 31.1 fF (3.79 um) | drawn | 84.3 / 514.8 | 185.6 / 515.5 | 367.5 / 1001.7 | 389.0 / 850.5 | not run | not run |
| B | 70 fF (5.77 um) | 33.7 fF (3.95 um) | drawn | 81.9 / 528.0 | 180.8 / 527.4 | 358.2 / 1019.9 | 379.5 / 864.6 | not run | not run |

The three F rows were fitted to f = k / (C + Cfixed) at each corner, which gave
the capacitance of the ring's own devices, of the bank when in and of the bank
when out. A was sized from that fit to meet both ends exactly and came within
0.3% of it. It misses band 0 at ff, 125 C by 0.3% and band 31 at ss, -40 C by
0.04%. B has the switch widths rounded to 3, 6, 12 and 24 um in the committed
cell. Its MIM area a node is 1.9 times that of the first bank, and the fixed
capacitor went from 133 to 70 fF. The hold devices were then doubled (see the
note "Hold did not stop the ring at a 1.4 V rail, ff, 125 C"), which loads p0
and n0 a little more.

The committed cell's figures, from `make ring-window` (doc/runs/ring_window.txt,
schematic, measured from the second rise after 250 ns), are given below in MHz.

| Corner | Band 0 at floor + 20 mV, -40 C | Band 31 at top - 20 mV, -40 C | Band 0 at floor + 20 mV, 125 C | Band 31 at top - 20 mV, 125 C |
|---|---|---|---|---|
| tt, 1.8 V | 198.8 | 758.1 | 265.2 | 678.7 |
| ss, 1.71 V | 81.6 | 524.6 | 180.1 | 524.4 |
| ff, 1.89 V | 356.8 | 1014.4 | 378.6 | 860.3 |

The worst cases are band 31 at 524.4 MHz (ss, 125 C) and band 0 at 378.6 MHz
(ff, 125 C), 1.8% and 2.4% beyond the 515 and 388 MHz aimed at. With every
time step halved these two read 524.6 and 378.8 MHz.
The bottom-plate pull-ups added to the taps later lowered band 31 at the top by
0.33% at ss, 125 C (to 522.7 MHz) and by up to 0.6% elsewhere, and left band 0
at the floor unchanged (see the note "Off bank taps crept for microseconds").

## Drawn fingers

The wide devices now have fingers of 3.6 to 6 um with shared inner drains, and
nf is given to ngspice, which the kit's BSIM4 models accept. With the sizes of
the first bank unchanged, the fingers raised band 31 at the top by 5.5% at
ss, 125 C (466.9 to 492.7 MHz) and band 0 at the floor by 3.8% at ff, 125 C
(442.7 to 459.6 MHz). Part of the rise comes from the finger width, because the
models are binned by the width of one finger: a 120 um p-channel device as
20 fingers carries 2.5% more current than as one. Taken as capacitance alone,
the 5.5% at ss, 125 C is about 31 fF a node on the fit's 570 fF, and the drive
change accounts for nearly half of it.

## Band step

The fast end's step is set by the span, because a binary bank of 31 equal
steps in capacitance gives a step at band 31 of about (span - 1) / 31. The
ring bench (`signoff sim signoff/tutrin.toml ring` at each corner and
temperature end, schematic, committed cell) gave the figures below.

| Corner | range_low (MHz) | range_high (MHz) | band_overlap (%) | band_step (%) |
|---|---|---|---|---|
| tt, -40 C | 96.9 | 877.6 | 337.3 | 3.24 |
| tt, 125 C | 210.3 | 750.0 | 89.4 | 2.70 |
| ss, -40 C | 46.9 | 741.8 | 609.9 | 3.89 |
| ss, 125 C | 158.5 | 644.9 | 101.2 | 3.26 |
| ff, -40 C | 178.5 | 1039.2 | 203.5 | 2.91 |
| ff, 125 C | 280.1 | 875.6 | 78.8 | 2.45 |

The largest steps are at the 1.0 V rail and the fast end. At ss, -40 C, where
the ring runs near its threshold (band 31 at about 100 MHz at 1.0 V), they
reach 3.3 to 3.9% from band 27 up. The step into band 31 at 1.0 V is 3.26% at
ss, 125 C and 3.24% at tt, -40 C, and the largest step at the 1.4 V rail is
3.41% (ss, -40 C). The plan's 3% is therefore not met at ss or at tt, -40 C,
and the span was given priority. The locked limit of 4.5% holds. A smaller
bit 0 would not help at every corner, because bit 0 reads heavy at ss but not
at ff.

## Start and hold

`make dr9` (doc/runs/dr9_ring_start.txt, schematic) counts 58 cycles from the
free start, 58 from the kicked start and 59 from hold at ss, 1.71 V, -40 C, and
102 in each case at ff, 1.71 V, 125 C, so the ring still starts without hold.
With hold asserted again at 200 ns and a 1.4 V rail, clk swings by 0.04 mV at
ss, 1.71 V, -40 C, 3.9 mV at ff, 1.71 V, 125 C and 0.13 mV at ff, 1.89 V,
-40 C (scratch copy of bench/ring_start.sp).
