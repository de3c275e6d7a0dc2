# cp: NMOS-diode replica did not follow the ring

## 1. What was seen

With Icp taken from an NMOS diode and Rb, the loop gain G ran from 227 to 524 A.Hz/V over
corners, both temperature ends and N. The ring's pull-ups work near threshold, so the
ring's intercept VREG - f/Kvco moves from about 0.60 V (ss, 125 C) to 0.95 V (ss, -40 C),
while the NMOS diode's Vgs moved only from 0.43 to 0.58 V.

## 2. Cause and fix

The replica copied the wrong device. It is now a pfet_01v8 diode at the ring's length
(L = 0.15 um) from vreg into Rb, and a matched pfet_01v8 copies half its current into the
sink reference. The diode's current density sets how its Vsg moves with temperature. At
1 to 6 uA/um (W = 5 um at about 19 kOhm) the G R spread was 2.0, with cold G R about 0.55
of hot. At 3 to 15 uA/um (4 x 0.5 um at about 11 kOhm) the spread is 1.32 over tt, ss and
ff, -40 and 125 C, N = 16 and 20 and the lock points from the window floor to the top
(bench/ring_gain.sp and bench/cp.sp, schematic; table in doc/runs/loop_gain.txt).
