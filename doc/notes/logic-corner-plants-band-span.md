# Lock on the corner plants outside the window

The cold-start lock cases were run on the characterised plants at tt, ss and ff (27 C, N = 16
to 20) with the logic bench. Every case locked, but three left the rail outside the window
after lock: ss at N = 19 (1.259 V) and N = 20 (1.282 V) against a top of 1.266 V, and ff at
N = 16 (1.126 V) against a floor of 1.133 V.

The cause is the span of the band bank, not the logic. At the window centre band 31 runs at
333 MHz at ss and band 0 at 534 MHz at ff, so the search ends on the end band and the loop
pulls the rail the rest of the way. The bank needs more span, or the ring a smaller spread
over process, before these cases can pass. They stay in the bench as failing cases.
