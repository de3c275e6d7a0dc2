# Ring bench steps wrong at the first bands with the regulator

## What was seen

The first run of bench/ring.sp with tutrin_regulator (signoff, tt, -40 C)
printed steps of 3 to 6% for bands 0 to 4 at the 1.4 V rail and a largest
step of 6.2%. The mean rail in those windows was up to 1.49 V. With an ideal
rail the same deck gave 1.5%.

## Cause

When hold is released the ring draws about 6 mA at once, and the rail
overshoots to 1.51 V and settles within 1 mV only after about 150 ns
(tt, -40 C, 1.4 V). The first window was eight band-0 periods, 15 ns at the
1.4 V rail.

## Fix

The first window is 200 ns plus four band-0 periods. The largest step at tt is
then 1.59% at -40 C and 1.37% at 125 C.
