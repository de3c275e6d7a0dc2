# High comparator loses its hysteresis at ss, -40 C

## What was seen

bench/window.sp with its bias from tutrin_bias, at ss, 1.71 V, -40 C
(make crossings), gave win_hi rising and falling at the same rail, 1.2661 V,
so hyst_hi_mv read -0.017 against 10 to 20 mV. The low comparator kept
18.8 mV. The same deck with the former ideal 10 uA source gave 16.0 mV at
that crossing.

## Cause

tutrin_bias gives 6.6 uA a port at that crossing (16 uA at ff, 125 C), so the
comparator's tail and the 2.5 uA sink on hix run at about two thirds of their
design current. The mechanism inside the high comparator was not traced in
this cut.

## Fix

Not made. The case stays open: the high comparator must keep 10 to 20 mV of
hysteresis with 6.6 to 16 uA of bias.
