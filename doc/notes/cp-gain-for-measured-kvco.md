# Pump current halved for the measured ring gain

The loop was planned at Kvco = 0.5 GHz/V and Icp = 11 uA (loop gain
G = Icp Kvco/N near 300 A.Hz/V). The first ring measures 1.0 to 1.2 GHz/V at
tt, 27 C, 1.2 V and band 25 (loop bench vctrl scan and open-loop runs), which
with the first pump's 11.4 uA gives G near 630 at N = 20. A linear model of the
loop (R = 18 kOhm, C = 70 pF, C2 = 2.8 pF, half-period PFD delay, 30 MHz
regulator pole) then gives 46 deg of phase margin, 3.0 MHz of bandwidth and
2.2 dB of peaking at tt, and about 27 deg at ff with N = 16, outside the
bandwidth and peaking rows.

Fix: Rb doubled to about 103 kOhm (l = 220 um), so Icp is about 6 uA at 1.2 V
and G returns near 310 at tt. The law keeps its form, Icp = (VREG - VGS)/Rb,
with Rb in the filter resistor's material. The lower Kvco that the plan
assumed would need a ring with less rail sensitivity, which is left to the
ring's next cut.
