# Divider: bench run time

## 1. Observation

The first form of the ratio check (a 20 ps step limit, 7.2 div periods per
case, ten cases) took 3 min 48 s of CPU at tt without the level shifter,
over the 4 min a corner that the divider bench may use once the shifter is
added.

## 2. Cause and fix

The step limit, not the clock edges, set the number of time points. The bench
now limits the step to 1/20 of the input period and runs 5.6 div periods per
case, which leaves three checked periods after the first div edge. The whole
bench, shifter included, then took 142 s of CPU at tt (ngspice alone, on the
shared machine).
