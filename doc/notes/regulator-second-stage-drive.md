# Second stage unable to pull the pass gate down at ss

With the second-stage device at W = 4 um, L = 1 um, the operating point at ss, 125 C,
1.71 V and a 1.4 V rail with a 280 Ohm load (scratch deck ac.sp) left the OTA output at
1.66 V, against its rail, and the pass gate at 0.73 V. The rail sat 41 mV low and the
loop gain at DC was 0 dB.

The second-stage device is now W = 4 um, L = 0.5 um with four fingers, and the mirror
ratio was cut from 1:20 to 1:10. The same case now holds the rail 4 mV low.
