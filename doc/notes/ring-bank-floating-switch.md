# Band steps move with temperature when the bank switch floats

## What was seen

The first bank put each bit as a series pair across p and n of a stage with
one nfet_01v8 between the two bottom plates. In bench/ring.sp (scratch copy
with an ideal rail) the largest step was 1.5% at tt and 27 C but 3.1% at ss
and 125 C. The carry steps (15 to 16, 23 to 24) were 2.5 to 3.1% hot and near
0% at 27 C, so the bit weights depended on temperature and on the order in
which the bits had been switched.

## Cause

Both plates of the switch float. Their DC level is set by junction leakage and
by the charge left from the last time the bit was off, so the gate drive of an
ON switch, and at 125 C the leakage of an OFF switch, change the weight of the
bit. The effect was largest for bit 0, whose weight fell to about half at
125 C.

## Fix

Every capacitor is switched to vss, so an ON switch has its source at vss and
the full rail on its gate. To keep within 80 devices, bit 0 loads only stages
0 and 2, with twice the capacitor. Bits 2 to 4 are 6% over binary to make up
for the parasitics of the smaller taps. The largest step is then 1.4 to 1.5%
at both 27 and 125 C.
