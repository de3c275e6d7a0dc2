# Supply ripple at the cold window floor

## What was seen

The supply testbench at ss, 1.71 V, -40 C gave the figures below. The two
lock points pass, while band 31 at the window's floor and band 0 at 1.0 V
read above 0.1%.

| Point | Rail | Frequency | Rail ripple, peak | Period change, peak |
|---|---|---|---|---|
| N = 16, band 31 | 1.208 V | 400.2 MHz | 0.174 mV | 0.065% |
| N = 20, band 31 | 1.277 V | 499.6 MHz | 0.207 mV | 0.056% |
| band 0 | 1.000 V | 51.8 MHz | 0.116 mV | 0.161% |
| band 31 | 1.400 V | 652.6 MHz | 0.287 mV | 0.047% |
| band 31, window floor | 1.026 V | 112.2 MHz | 0.125 mV | 0.154% |

## Cause

At that crossing the ring's intercept is near 0.91 V, and the ring bench reads
Kvco/f of 12.7 per volt at 1.0 V. The rail passes 0.116 to 0.125 mV of the
5 mV ripple (about -32 dB), above the 0.1 mV (-34 dB) that the floor needs,
and even 0.1 mV would give about 0.12% there. Neither point is one that the
loop holds at this crossing, since band 31 needs 1.21 V for 400 MHz.

## Fix

Not made. The bench keeps both points and prints the worst, so the crossing
stands as a miss.
