# High comparator loses its hysteresis at ss, -40 C

## What was seen

bench/window.sp with its bias from tutrin_bias, at ss, 1.71 V, -40 C
(make crossings), gave win_hi rising and falling at the same rail, 1.2661 V,
so hyst_hi_mv read -0.017 against 10 to 20 mV. The low comparator kept
18.8 mV. The same deck with the former ideal 10 uA source gave 16.0 mV at
that crossing.

## Cause

A transient of the same deck with refhi, hix, hy and win_hi saved (scratch
deck, schematic) showed win_hi chattering between 6.89 and 7.26 us while
the rail rose by 1.6 mV. hix sat at 0.78 to 0.85 V, on the threshold of the
output NOR, for about 0.8 us, because the second stage runs on 1.6 uA there.
XMHR2 took its gate from hix and stayed off until hix fell well below that
threshold, while XMHR1 was already turning off with the rising win_hi. refhi
floated, and the rising win_hi kicked it up through the gate overlap of
XMHR1 by 1 to 4 mV, which moved the threshold away from the rail. The bench
found the first fall of win_hi inside the chatter, so the hysteresis read
zero. In the low comparator the same kick raises reflo, the direction of its
hysteresis, so it switched cleanly.

## Fix

XMHR2 now takes its gate from an inverter on win_hi (XMHI1, XMHI2), so both
tap switches change together with full swing and their gate kicks cancel.
