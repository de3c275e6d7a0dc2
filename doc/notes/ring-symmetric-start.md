# Ring rests at its symmetric operating point without hold

## What was seen

bench/ring_start.sp (scratch copy with an ideal rail) at ss, 1.71 V and -40 C,
with hold tied low, gave no cycles in 300 ns. Every ring node sat at 0.522 V,
the operating point of the ring, with p and n equal to 1e-7 of the rail. At ff,
1.71 V and 125 C the same deck started by itself. The latch was then 0.3 of the
forward inverters, and 0.5 behaved the same.

## Cause

The operating point of a pseudo-differential ring is symmetric, so a
transient started from it carries no differential signal to grow unless
something unbalances the two sides. At ss and -40 C nothing in the deck does.

## Fix

The latch was raised to 0.6 of the forward inverters, which made the operating
point unstable in the sizing deck, and the fixed node capacitor was cut from
190 to 128 fF to restore the frequency. With an ideal rail the full deck still
rested at the operating point at ss and -40 C, but a 1 fC kick into p0 started
it in the differential mode, so the point is unstable and noise will start
it. With tutrin_regulator in the deck the ring starts by itself at both
crossings. The deck keeps the kicked start as a third case, and hold stays the
specified start.
