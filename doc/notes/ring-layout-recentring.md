# Re-centring the drawn ring

The extracted ring carries 80 to 92 fF of wiring on each ring node (Magic,
capacitance only), against the 10 fF that the schematic estimated. With the
schematic's 70 fF fixed MIM kept, the ring ran about 8% slower than the
schematic, and the bank's span shrank with the larger fixed capacitance.
Each attempt below changed only the fixed MIM, in the schematic and in the
layout script together, and was run with `signoff sim` (ring bench at ss and
ff, model bench at ss and ff) on the extracted ring.

| Attempt | Fixed MIM | ring_alone, ss, 125 C | band_step, ss | lock_window ss / ff | jitter, ss |
|---|---|---|---|---|---|
| 0 | 5.77 um side, 70 fF | 587.4 MHz | 3.69% | -7.4 mV / not run | 8.64 ps |
| 1 | none | 687.7 MHz | 4.34% | 60.7 / 70.2 mV | 10.29 ps |
| 2 | 3.2 um side, 20 fF | 650.8 MHz | 4.13% | 42.6 / 81.7 mV | 9.72 ps |

Attempt 0 missed lock_window at ss: for N = 20 at 125 C band 31 needs 1.273 V
against a window top of 1.266 V. The ring is too slow at ss, and the span
left by 150 fF of fixed load no longer reaches both window edges with margin.

Attempt 1 first stopped in the model bench's characterisation (unequal half
periods, see the note on that). With whole periods it met every row of the
model bench at ss and ff, but the largest band step at ss, -40 C, 1.0 V rose
to 4.34% against 4.5%, and jitter at ss rose by 1.7 ps, mostly in the
resistor and rail terms.

Attempt 2 is kept. It keeps lock_window at twice its limit on the slow side,
the band step 8% inside its limit, and jitter 35% inside its limit. The
largest step is the top one (band 30 to 31) at 1.0 V and ss, -40 C, where the
loop never works; the bank steps grow towards band 31 because its capacitors
are equal steps of a shrinking total.
