# Bias mirror sized for a 0.7 V threshold

The first bias cell used W = 4 um, L = 2 um p-channel mirrors. In a DC sweep of the
beta multiplier at tt, 27 C and 1.8 V (scratch deck bias_op.sp) the mirror gate sat at
0.14 to 0.5 V, so the mirrors needed a source-gate voltage of 1.3 to 1.66 V for 10 to
27 uA. A plain device sweep showed pfet_01v8 at L = 2 um passing 10 uA only at 1.4 V,
because its threshold is near 1 V at long length.

The mirrors were changed to W = 10 um, L = 1 um. The gate now sits at 0.62 V at tt and
0.47 V at ss and -40 C, which leaves the output devices in saturation into a 0.75 V
diode at 1.71 V.
