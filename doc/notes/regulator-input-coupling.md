# Regulator input pair coupling the rail into vctrl

In the first whole-loop run at tt (loop bench, 1.2 V, band 25) the divided
phase error wandered by about 550 ps pk-pk over the last 20 cycles and the
output frequency by 212 ppm, with the pump current halved for the measured ring
gain. In an open-loop run with the pump off, vctrl (2.8 pF to ground through
C2, 18 kOhm to the 70 pF node) drifted by 3 mV within 200 ns. The regulator's
NMOS input pair (240 um2 a side, about 1.4 pF of gate capacitance each) couples
the rail's ring ripple through the shared tail into the vctrl gate.

Fix: the pair was cut to 10/1 um, m = 2 (20 um2 a side). In the same
open-loop run vctrl then stayed within 0.3 mV pk-pk after 120 ns. An RC filter
(about 6 kOhm and 1.8 pF) in front of the vctrl gate was tried in the same run
and made the drift worse. rail_min_v, rail_max_v and period_dev_pct were run
again at ss with the small pair and still hold. The flicker noise of the
smaller pair was not measured.
