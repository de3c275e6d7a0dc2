# Characterisation: the ramp outran the redesigned filter and regulator

## What was seen

With the redesigned pump, regulator and filter (C of 110 to 123 pF), the model
bench failed at two corners. At tt only two div edges fell inside the settled
parts of the bank run's windows, one short of what the divider delay needed. At
ss the rail ramp reached 1.38 V at 125 C and 1.28 V at -40 C: vctrl turned at
1.405 V instead of 1.52 V, and at -40 C the rail trailed vctrl by 130 mV at the
turn while the regulator held 1.56 V in its DC sweep.

## Cause

The ramp stepped its source by a fixed 80 ns of lag, measured with the first
filter's 73 pF. The larger filter lags by about 1.6 times that. At ss and -40 C
the regulator follows a 2 mV/ns ramp only by slewing.

## Fix

The lag is scaled by the filter capacitance that the filter run measures, and
the divider delay takes div edges from the whole of each bank window. The held
span comes from the DC sweep alone. At ss and -40 C the ring is still sampled
only up to about 1.29 V, and the table above it continues ln f along its slope;
a slower ramp at that corner is not built.
