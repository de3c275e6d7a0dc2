# Fold current sources out of saturation

With the fold sources (XMP3, XMP4) and their diode at L = 2 um, the diode could not carry
its 30 uA and vbp fell to 0.48 V at tt, 1.8 V (scratch deck ac.sp). After moving them to
L = 1 um, the cascode gate diode (W = 1 um, L = 1 um) and the cascode's body effect left
the fold nodes at 1.51 to 1.60 V, so the sources had 4 to 95 mV of margin above their
saturation voltage.

The sources are now W = 10 um, L = 1 um, eight fingers, the cascodes carry their body on
their own source, and the cascode diode is W = 1.5 um, L = 1 um. The smallest margin of
the sources and cascodes is 110 mV, at ss, 125 C, 1.71 V with a 1.4 V rail and 5 mA.
