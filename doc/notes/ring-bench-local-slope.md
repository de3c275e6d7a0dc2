# Ring bench read its fastest band high

## What was seen

The ring bench at ss, 125 C printed f_high_mhz of 585 MHz in the clean-clone
run and 581.6 MHz with the restored regulator pair, while a settled run of
band 31 at 1.4 V gives about 573 MHz. The same run printed the rail of the
1.4 V probe as 1.4127 V.

## Cause

The probe that set the regulator's offset averaged the rail from 60 to 160 ns,
inside the overshoot that follows the release of hold, so the band windows ran
about 13 mV away from the set point. Each band was then moved to 1.4 V along
the slope between its 1.0 and 1.4 V points, which is steeper than the local
slope at 1.4 V because the ring works near its threshold. vctrl also came from
an ideal source.

## Fix

vctrl reaches the regulator through the loop filter's preset, and each rail's
run starts from its operating point, so the rail sits at the set point within
a fraction of a millivolt. Bands 0, 15, 16 and 31 are also run at 1.05 and
1.35 V, and every band is moved to 1.0 and 1.4 V along the local slope,
interpolated between those four bands. Each window averages the rail over two
whole ring periods, and a window whose two periods differ by more than 1 mV,
or whose rail lies more than 20 mV from the set point, fails all four figures.
The first version sized the 1.0 V windows from the 1.05 V period, and at ss,
-40 C band 0 ran slower than its window, because the ring's intercept is near
0.91 V there. The band-0 period is now taken at 1.0 and 1.35 V, by a probe
run at 1.0 V and inside the settling stretch of the 1.35 V run. At ss, 125 C
the bench reads 576 MHz, with a largest rail drift in a window of 0.41 mV.
