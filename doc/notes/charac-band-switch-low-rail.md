# Characterisation: band changes settle slowly at a low rail

## What was seen

With bands 31 and 0 alternating in 20 ns windows along the rail ramp (tt,
27 C), band 0 read 8.9%, 4.6% and 1.4% below its fitted curve at 0.88, 0.92
and 0.94 V, and its frequency was still falling inside each window. Above
0.98 V every window sat within 0.1% of the fit from its first period.

## Cause

A bank capacitor switches in when its select inverter lifts the switch gate to
the rail. At a 0.9 V rail that pull-up is slow, so the capacitors come in over
tens of nanoseconds.

## Fix

The rail ramps up with band 0, which the operating point already holds, and
down with band 31, so the bank switches only at the top of the ramp. The bank
run for the bands in between pauses the ramp near vmid, where a band change
settles within the 6 ns that each window leaves.
