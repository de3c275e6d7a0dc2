# Model: the searched lock point leaves the window at ss and ff

The lock_window figure (window_margin_mv, at least 20 mV) was taken with the edge model
and the control logic's Python copy on the committed plants of ss and ff, which were
characterised from the schematics before the last regulator and window changes. At both
corners the search ends on an end band at every N, and the locked VREG of that band lies
too close to a threshold or beyond it.

The following table lists the cases under 20 mV, from the model on those plants.

| Corner | N  | Temperature | Band | VREG    | Margin   |
|--------|----|-------------|------|---------|----------|
| ss     | 19 | -40 C       | 31   | 1.260 V | 6.1 mV   |
| ss     | 20 | -40 C       | 31   | 1.278 V | -12.1 mV |
| ss     | 19 | 125 C       | 31   | 1.258 V | 7.9 mV   |
| ss     | 20 | 125 C       | 31   | 1.292 V | -26.5 mV |
| ff     | 16 | -40 C       | 0    | 1.138 V | 4.5 mV   |
| ff     | 16 | 125 C       | 0    | 1.096 V | -37.5 mV |
| ff     | 17 | 125 C       | 0    | 1.130 V | -3.2 mV  |

The figure is therefore -26.5 mV at ss and -37.5 mV at ff. At tt the model bench run of
the present schematics (signoff sim at tt) gave 117.4 mV, with every searched band inside
the window. The ss and ff benches were not run on the present schematics.

The cause is the bank's span, as described under R7-1 of the design review. The window's
taps follow vdd, so the slow corner needs band 31 above the window top at 1.71 V and the
fast corner needs band 0 below the floor at 1.89 V. The fix lies in the ring: a wider bank
before it is drawn, or a window referred to a voltage that does not follow vdd. No change
was attempted in the model, whose figure reports the miss as it is.
