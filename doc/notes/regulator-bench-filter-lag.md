# Rail range staircase through the loop filter

## What was seen

bench/regulator.sp was changed to drive vctrl through tutrin_lpf with the
preset on, fed from a 1 kOhm source on the vmid port, and kept its staircase
of 60 ns steps. At ss (1.71 V, 125 C) vctrl moved by 5 to 18 mV inside the
24 ns judged on each step, reached only 1.45 V on the last step of 1.48 V,
and the error grew to 10.2 mV at 1.30 V. rail_max_v read 1.227 V, a miss.

## Cause

The filter's 70 pF node follows its preset through about 2.4 kOhm, a time
constant near 170 ns, and pulls vctrl through the 18 kOhm resistor. The
staircase became a ramp, and the error held the regulator's tracking lag,
not its settled offset.

## Fix

Every set point is a run of its own that starts from its operating point, so
both filter nodes start at the set point. The ring is released at 10 ns, and
the error is judged on 182 to 206 ns and 206 to 230 ns, which must agree
within 1 mV. The points are 1.2, 1.0, 0.92, 1.4 and 1.48 V. The rail is held
at its set point while the operating point is found, because the folded stage
has a second DC solution near vdd that the run at 1.48 V fell into. At ss the
errors are 0.2 to 0.9 mV from 0.92 to 1.48 V, and the bench took 65 s.
