# Preset switches too weak at ss and -40 C

With a 4 um pfet_01v8 and a 2 um nfet_01v8 in the R-C node switch, bench/preset.sp at ss, 1.71 V
and -40 C left the R-C node 49.9 mV and vctrl 16.4 mV below vmid 1.92 us after enable. At a
vmid of 1.14 V the PMOS has little overdrive, because its threshold is close to 1.1 V at that
corner, and the NMOS is off above about 0.9 V with its source that high.

The PMOS was widened (now two 30 um devices in series, about 1.4 kOhm at 1.14 V) and the NMOS
became a 4 um nfet_01v8_lvt, which carries the ramp up to about 0.9 V. The same run now ends
0.73 mV (node) and 0.32 mV (vctrl) from vmid. A scratch run with 10% extra capacitance on the
node was still within 1 mV at 1.92 us and reached the 5 mV band near 1.5 us.
