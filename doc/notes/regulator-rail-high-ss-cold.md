# Rail top not reached at -40 C with a low bias current

## What was seen

The regulator bench at ss, 1.71 V, -40 C (make crossings) held 1.0 and 1.2 V
but not 1.4 or 1.48 V with band 31 running. At 1.4 V the error was -72 mV at
182 to 206 ns and -51 mV at 206 to 230 ns, and at 1.48 V the rail stayed at
1.353 V. The 0.92 V point was still settling (14.6 then 3.6 mV). The supply
bench at the same crossing saw the rail drop from 1.40 to 1.10 V when the ring
was released at band 31 and recover at about 1 mV/ns, reaching 1.40 V only
after about 280 ns. With ff devices and high passives (1.89 V, -40 C) the
regulator bench failed the same way: the rail stayed at 1.348 V for 1.4 V and
1.347 V for 1.48 V, while 0.92 to 1.2 V were held within 0.4 mV.

## Cause

At that crossing the ring draws 5.5 mA at 1.43 V, and the pass device has
0.31 V across it with the threshold of a cold ss device. The likely cause,
not yet confirmed by an operating-point run, is that the 1:5 mirror diode
(XMP10) takes the current of XMN9 and holds the pass gate too high. The bias
cell gives only 6.6 uA at both failing crossings (10.0 to 10.4 uA at tt,
ss and ff, 17 uA with ss devices and low passives), because its current
follows the resistor's corner and the temperature. Both failing cases are
cold with a high or typical resistor, and the rail stops near 1.35 V whatever
the set point, so the output stage's drive appears to scale with the bias.

## Fix

Not made. A stronger second stage or a 1:10 mirror would let the gate go
lower, at some cost in phase margin, and then every rail and supply figure
must be run again. The rail range rows are met at tt, ss and ff.
