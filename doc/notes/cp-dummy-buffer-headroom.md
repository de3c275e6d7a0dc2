# cp: dummy buffer out of headroom at high vctrl

## 1. What was seen

The first pump used a five-transistor OTA (NMOS pair, PMOS mirror load at L = 1 um) as the
dummy buffer. In a scratch deck of the detector and pump at tt with vctrl held at 1.4 V, the
dummy node idled at 1.30 V and the charge per locked cycle was -1.78 fC, about 120 ps of
static phase. At 1.2 V the same deck gave 0.3 fC.

## 2. Cause and fix

The kit's pfet_01v8 has a threshold near 1.0 V at long channel, so the mirror diode took
1.26 V at 10 uA and left the input device in triode for any input above about 1.25 V. The
buffer lost its gain, and the up source's drain node jumped by the full dummy error each
time it was steered onto vctrl. The buffer is now two stages: a long-channel NMOS pair with
minimum-length PMOS loads (lowest threshold in this kit) and a PMOS common-source output
against a 20 uA sink, with a 0.5 pF Miller capacitor. The idle error is now 12 to 21 mV
and the locked charge is within 0.3 fC at every corner (bench/cp.sp).
