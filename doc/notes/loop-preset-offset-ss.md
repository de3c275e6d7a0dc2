# Loop at ss with the preset moved by 5 mV

The DR-3 run (make dr3, loop bench at ss, N = 20, band 31) with both filter
presets moved from the predicted locked vctrl by +5 mV and by -5 mV ended at
148 ps and 261 ps pk-pk and 184 ppm and 337 ppm over the last 20 of its 100
closed-loop cycles, against 75 ps and 62 ppm with the unmoved preset. A 5 mV
error is about 3.6 MHz at the 0.72 GHz/V found there, and the slow
integral-path settling that it starts is not over after 4.1 us.

Not fixed yet. The run was cut from 6 us to 4.1 us to hold the loop bench near
30 CPU-minutes a corner, which is why the preset must be predicted within 2 mV
(it was within 1.8 mV at every corner). The case stays on the pending list.
