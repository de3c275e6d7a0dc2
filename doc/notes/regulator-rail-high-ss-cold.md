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

A transient of the 1.48 V point at ss, 1.71 V, -40 C, with the operating
point of every regulator node and the drain currents of the first stage
printed from 0 to 500 ns (scratch deck, schematic), showed a slewing first
stage, not a limit of the output stage. The rail reached 1.48 V at about
400 ns and then held it with the pass gate at 0.457 V, so the 1:5 mirror
diode (XMP10) does not hold the gate too high at that crossing.

When the ring is released, vctrl - vreg exceeds the pair's linear range. The
tail (24 units of bias) is larger than each fold source (14 units), so the
vctrl side starves its fold node (fl fell to 0.45 to 0.6 V) and the vreg side
takes the rest of the tail. out1 is then charged through the 24 pF
compensation capacitor with only twice the cascode current, 2 x 14 - 24 = 4
units of bias. tutrin_bias gives 6.6 uA a port at both failing crossings, so
out1 rose at about 0.7 mV/ns (17 uA measured in XMP6) and needed 0.19 V to
reach the drive of a 5.5 mA load.

## Fix

The cascode current is tripled at the same current density: the fold
sources are 18 units (XMP3, XMP4 at m = 18), the cascodes six fingers and the
n-channel mirror three, so the slew current is 12 units of bias. XMN9 is
twice as long and twice as wide, which keeps its gate voltage and reduces its
flicker noise. At the same crossing the 1.48 V point settles within 75 ns of
the ring's release.

The supply bench at the same crossing (signoff sim, ss, -40 C, run outside
make supply-cold) now finds the rail settled from 200 ns at band 31 and
1.4 V, where it moved 21.7 mV between the halves of the fit before. The
rail's 10 MHz ripple there fell from 0.287 to 0.218 mV peak and at the two
lock points from 0.174 and 0.207 to 0.153 and 0.170 mV. At the window floor
it stays at 0.126 mV and at band 0 and 1.0 V it reads 0.121 mV (0.116 mV
before), so period_dev_pct is 0.168% against 0.161% before, still above
0.1% (regulator-supply-floor-cold.md).

The regulator bench now holds 0.92 to 1.48 V at tt, ss and ff and with ff
devices and high passives at -40 C, and 1.0 to 1.48 V at ss, 1.71 V, -40 C.
The cost is in the table below (make regulator-noise, make
regulator-stability, schematic).

| Figure | Before | After |
|---|---|---|
| Rail noise at 10 kHz | 36.8 nV/rtHz | 39.0 nV/rtHz |
| Rail noise at 100 kHz | 15.5 nV/rtHz | 16.5 nV/rtHz |
| Rail noise at 1 MHz | 9.28 nV/rtHz | 9.77 nV/rtHz |
| Rail noise at 10 MHz | 8.32 nV/rtHz | 8.49 nV/rtHz |
| Smallest phase margin | 60.2 deg | 57.0 deg (ff, -40 C, 1.4 V) |

The noise rise comes from the fold sources and the n-channel mirror, which
carry more current at the same density. A variant with a 280 uA tail, 200 uA
fold sources and 28 pF of compensation brought the noise to 37.9, 15.9, 9.25
and 7.90 nV/rtHz but left 54.7 degrees at tt, -40 C, 1.4 V, and was dropped.

## Still open

At ss, 1.71 V, -40 C the 0.92 V point still does not settle within the bench's
window (-2.1 then 0.3 mV, before this change 14.6 then 3.6 mV). Releasing the
held ring drops the load from 3.8 to 0.4 mA there, the rail overshoots to
1.02 V, and the lightly loaded loop takes about 250 ns to return. rail_min_v
then comes from the 1.0 V point, which reads 1.00012 V (0.99984 V before).
