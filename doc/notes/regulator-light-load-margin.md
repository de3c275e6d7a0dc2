# Phase margin below 55 degrees at light and resistive loads

The crossover of the loop follows the pass current, because the output stage is a fixed
1:5 mirror and its gain rises with the load. With 12 pF of compensation and a 1.4 kOhm
zero resistor (scratch deck ac.sp), the margin is 44 to 103 degrees over 0.5 to 5 mA
with loads whose small-signal conductance is four times I/V, and 37 to 57 degrees with
plain resistors. The lowest cases are 0.5 mA at ff, 125 C, 1.71 V (44 degrees) and
2 mA at ff, -40 C (52 degrees). At 5 mA and 125 C the resistor gain of the loop stays
low between the compensation zero and the rail pole, which leaves a shelf in the
closed-loop response, so the -3 dB bandwidth falls to 8 to 16 MHz at a 1.0 and 1.2 V
rail although the crossover is 22 to 29 MHz.

A 48 pF capacitor and a 0.9 kOhm resistor held at least 55 degrees at every light load
but settled too slowly on the ring (regulator-ring-load-settling.md). The running ring
draws at least 1.5 mA at 8.7 mS (tt, 1.0 V), well above the lightest case. This is not
fixed. A bleed on the rail or an output stage whose gain does not follow the load
current would be needed.

The running ring is the regulator's only load in the loop. bench/ring_load.sp
measured it on a fixed rail at 0.66 to 7.7 mA and 6.4 to 17.8 mS over tt, ss
and ff at -40 and 125 C, at 1.03 and 1.43 V. With that load as a conductance
carrying its mean current, the loop gain broken at the rail input of the pair
(bench/regulator_loop.py stability) has at least 60.2 degrees of margin
(doc/runs/regulator_stability.txt). Loads lighter than the running ring were
not run again.
After the cascode current was tripled (regulator-rail-high-ss-cold.md), the
same runs give at least 57.0 degrees.
