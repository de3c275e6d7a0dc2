# Lock on the corner plants outside the window

The cold-start lock cases were run on the characterised plants at tt, ss and ff (27 C, N = 16
to 20) with the logic bench. Every case locked, but in three the window comparator still
flagged the rail after lock. At ss the rail settled at 1.259 V for N = 19, inside the 14 mV
hysteresis below the 1.266 V top, and at 1.282 V for N = 20. At ff it
settled at 1.126 V for N = 16, below the 1.133 V floor.

The cause is the span of the band bank, not the logic. At the window centre band 31 runs at
333 MHz at ss and band 0 at 534 MHz at ff, so the search ends on the end band and the loop
pulls the rail the rest of the way. The bank needs more span, or the ring a smaller spread
over process, before these cases can pass. They stay in the bench as failing cases.
