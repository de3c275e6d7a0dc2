# Settling run: reference placed before the rail had settled

The first settling run at tt placed the reference after 90 ns. The regulator
leaves its held operating point at t = 0 and the rail was still 84 mV above
its set point then, so the divider ran fast while the reference was being
placed. The first comparison was 3.9 ns late instead of 1 ns, and the loop
needed over 100 cycles to settle.

Fix: the reference is placed after 300 ns, when the rail was within 1 mV of
the predicted lock point and vctrl within 0.1 mV of its preset. The settling
run is cheap enough (about 0.06 s of CPU a simulated ns) for the extra time.
