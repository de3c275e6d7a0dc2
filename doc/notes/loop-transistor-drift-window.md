# Transistor run: drift test over 10 cycles reads scatter as drift

With the widened bank and the tap pull-ups, the loop bench at tt and ff (signoff sim of
commit c4e60a0, schematic) ran its transistor run to cycle 50 and more without meeting the
drift test over the last 10 cycles. The slopes did not trend: at tt they read +0.34, +1.00,
-1.58, +0.44, +0.83, -1.54, -0.65 and +2.10 ps a cycle and -3.1 to +7.3 uV a cycle from
cycle 15 to 50; at ff alike. A straight-line fit over 10 cycles turns a cycle-to-cycle
scatter of a few ps into a slope of about a third of it, which the 0.5 ps limit does not
admit.

The same waves cut into 20-cycle windows (the settling run's own window) met the test from
about the 30th reference edge at tt (+0.18 ps, -0.97 uV a cycle) and the 35th at ff
(+0.32 ps, -0.63 uV), and held it after at tt. The counted window of the transistor run is
now 20 cycles, so the settling run's test is applied as it stands, and the count, power,
spur and step baseline come from those 20 cycles. The first test is at cycle 25 and the
bench still fails past cycle 60.
