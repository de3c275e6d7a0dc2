# Divider: TSPC output dip

## 1. Observation

With the first sizing of tutrin_prescaler (precharge and output stages both
0.84 um NMOS), a scratch transient at ff, 1.89 V and -40 C, 1 GHz in and N = 17,
showed the high outputs of the flip-flops dipping at the rising clock edge
by 0.80 V on q1 and q3 and by 0.38 V on q2b. The division ratio was still
right, but a larger dip on q2b would pass through the output driver as a
false clock edge for the counter.

## 2. Cause and fix

When the clock rises with the precharged node still high, the output stage
conducts until the precharge stage has pulled its node low. The dip is set by
the ratio of the two pull-downs. The precharge stage NMOS were widened to
1 um and the output stage NMOS cut to 0.42 um (0.64 um on q2b, which carries
the heavier load). The same run then showed dips of 0.32 V on q1, 0.31 V on
q3 and 0.25 V on q2b, and 0.23 V or less at ss, 1.71 V and 125 C. The loaded
toggle limit stayed at 2.8 GHz or more at every corner.
