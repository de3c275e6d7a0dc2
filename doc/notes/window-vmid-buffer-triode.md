# vmid buffer input pair in triode

The first vmid buffer used 3/1 um PMOS diode loads at 10 uA. The pfet_01v8 needs about 1.3 V of
source-gate voltage there, so the NMOS input pair drains sat at 0.5 V with 0.08 V across the pair.
bench/window.sp at tt gave an offset of -5.4 mV and an output resistance of 3.5 kOhm (1.65 kOhm
with the earlier 2/0.5 um loads), against a few millivolts and 3 kOhm.

The diode loads were widened to 10/0.5 um, which lifts the pair drains by about 0.3 V, the tail
was raised to 30 uA with 4x output mirrors, and the sourcing mirror was made 5% wider than the
sinking one to cancel the drain-voltage difference between the mirrors. The same bench now gives
-0.49 mV and 879 ohm at tt, +0.22 mV and 1.03 kOhm at ss, and -1.18 mV and 782 ohm at ff.
