# Input pair headroom at a 1.71 V supply

A five-transistor OTA with a p-channel mirror load could not be used, because the mirror
diode needs 1.0 to 1.2 V of source-gate voltage (pfet_01v8 threshold near 1 V). Its drain
sits near 0.5 V at 1.71 V, below the source of an n-channel pair whose gate is at 1.0 V.
The first stage was changed to a symmetric OTA with mirrors on both rails.

The same limit remains at the top of the rail range. At ff and -40 C with vdd = 1.71 V
and vctrl = 1.4 V, the pair drains sit at 0.545 V and its sources at 0.515 V (scratch
operating point, 150 Ohm load), so the pair is in triode and the error grows to 44 mV.
bench/regulator.sp at ff, -40 C and 1.71 V held the rail only up to 1.25 V; at tt and
1.71 V the same DC check gives -19 mV at 1.4 V. Lower current density in the p-channel
mirrors (20 uA tail, six-finger mirrors) halves the error but costs noise, and does not
remove it. A folded input stage, whose pair drains sit a saturation voltage below vdd,
is the fix that is still to be made.

The input stage is now folded: the n-channel pair drains into p-channel cascodes whose
sources sit about 0.3 V below vdd. bench/regulator.sp at 1.71 V holds the rail within
3 mV from 0.92 to 1.48 V at tt, ss and ff.
