# Rail noise above 20 nV/rtHz

A .noise run of the regulator alone (scratch deck noise.sp, closed loop, 300 Ohm load)
gives 49 nV/rtHz at 100 kHz, 23 nV/rtHz at 1 MHz and 17 nV/rtHz at 10 MHz at tt, 1.8 V,
1.2 V. At ss, 125 C, 1.71 V and 1.4 V it gives 62, 31 and 22 nV/rtHz. At 100 kHz the
flicker noise of the n-channel mirror (W = 4 um, L = 1 um, two fingers) and of the input
pair dominates. The thermal floor comes from the six first-stage devices at 60 uA of tail
current.

Longer mirror devices (L = 4 um) and a longer input pair brought 100 kHz down to 29 nV/rtHz
at tt, but moved the mirror pole low enough to drop the phase margin below 50 degrees at
ff and -40 C. The 20 nV/rtHz target is not met. Meeting it needs a larger and quieter
first stage (about four times the tail current with long-channel mirrors) with the mirror
pole kept above the crossover, which the folded input stage would also allow.

These figures were taken with a pair smaller than the present one and at
another rail. The recorded run at the window's floor and the changes that
followed it are in regulator-noise-window-floor.md.
