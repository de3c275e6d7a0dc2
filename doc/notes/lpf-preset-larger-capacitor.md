# lpf: preset from empty capacitors slower with 110 pF

With C raised from 70 to 110 pF for the normalised pump, bench/preset.sp at ss, 1.71 V and
-40 C left vctrl 19.6 mV and the R-C node 35.3 mV below vmid at 1.92 us, where 48 reference
cycles after the regulator's enable end. vmid itself sat 30 mV below its tap, so the window's
vmid buffer is slewing, and wider preset switches would not help. At ff, 1.71 V and 125 C
both nodes were within 1 mV.

Scratch runs of the same deck show the limit: with 12 capacitor units both nodes are within
5 mV of vmid at 2.45 us (2.4 and 4.6 mV), and with 8 or 9 units (73 or 83 pF) at 1.92 us.
The filter keeps 110 pF for the loop's peaking margin. The preset must therefore hold for 64
reference cycles before the search starts, or the vmid buffer must source more current.
