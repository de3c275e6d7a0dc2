# Band step out of order at a cold 1.0 V rail

## What was seen

bench/ring.sp (scratch copy with an ideal rail) at tt and -40 C gave a step of
-1.1% from band 11 to 12 at the 1.0 V rail, followed by 2.75% and 2.0%, so
the count was not monotonic there. Every other corner was monotonic.

## Cause

The select inverters had a 1 um p-channel device. At a 1.0 V rail and -40 C it
carries a few microamperes, so a switch turned on at a band change was still
rising after the two periods the bench skips.

## Fix

The p-channel device of each select inverter is 4 um, which charges the 140 fF
of bit-4 switch gates in about 10 ns at that corner. The same run then gave
steps of 0.7 to 1.6% with the count monotonic.
