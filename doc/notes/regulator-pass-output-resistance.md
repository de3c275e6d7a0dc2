# Supply rejection limited by the pass device's output resistance

With a minimum-length pass device (400 um, L = 0.15 um) the supply gain at 10 MHz was
-11 dB at tt, 1.8 V, 1.2 V and 300 Ohm (scratch deck ac.sp). The gate follows vdd exactly
through the mirror diode, so the ripple enters through the channel. The device's output
resistance at 4 mA was 255 Ohm, against a rail impedance of about 200 Ohm at 10 MHz.

The pass device is now 1000 um at L = 0.25 um (a 700 um device at that length showed
840 Ohm at 4 mA in a device sweep), the mirror ratio is 1:10
to keep the gate pole high, and the loop crosses over at 60 MHz. The supply gain at
10 MHz is -25 dB at tt and -28.6 dB at ff with a 1.0 V rail, but only -15 dB at ss,
125 C and a 1.4 V rail, where 0.31 V of drop puts the pass device at the edge of triode.
The -26 dB target is not met at tt or at the top of the rail range.

The pass device is now 2000 um at L = 0.35 um behind a 1:5 mirror. The supply
gain was not run again as an AC figure. The supply testbench fits the rail's
10 MHz ripple at each of its points instead (regulator-supply-lock-points.md).
