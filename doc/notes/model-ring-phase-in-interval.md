# Model: ring frequency held over an interval

The first kernel of the edge model held the ring frequency found at the start
of each interval between events until the next event. A pump pulse begins at
a PFD event, so the rail it moves only changed the ring at the following
event, a ring edge or the PFD reset, and the frequency change of a pulse
shorter than a ring period landed after the pulse. With the synthetic plant of
tests/test_model.py (G = 500 and 1000 A Hz/V, N = 20), the closed-loop
bandwidth came out 2.162 and 4.058 MHz.

The ring phase is now advanced by the integral of the ring frequency over each
interval, linear in VREG about the interval's start, using the closed-form
integral of the rail. A ring edge is placed back to where the phase crossed a
whole cycle. The same cases now give 2.144 and 4.042 MHz, and the first-order
step response of tests/test_model.py (each pump pulse takes a quarter of the
error away) holds to 0.2%.
