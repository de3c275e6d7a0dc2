# Supply testbench by sine fit

bench/supply.sp now fits the cycle-by-cycle period sequence of ring phase 0 instead of
taking its largest deviation. The supply carries a 5 mV peak, 10 MHz sine from time zero,
the ring is released at 80 ns and the fit runs over the edges from 420 to 720 ns, three
ripple periods. A constant, a linear drift and a 10 MHz sine and cosine are fitted by
least squares. The constant and drift are first projected out of the other terms, and
the remaining 2 x 2 normal equations are solved directly. The figure is 100 times the
fitted peak amplitude over the mean period, the worst of three runs.

The three runs are listed in the table below.

| Set point | Band |
|---|---|
| 1.0 V | 31 |
| 1.2 V | 16 |
| 1.4 V | 0 |

The first version, fitted from 200 to 500 ns, read 5.3% at tt because the rail was
still settling from start-up in the window, and its last two edge measures ran past the
end of the run at 1.0 V. From 300 to 600 ns it read 0.138% at tt, and 0.157% with no
ripple at all, because the period at 1.4 V still fell from 1986 to 1885 ps over the
first 40 periods. After that the sequence was flat within 0.1 ps, so the time-step error
is small against the figure. The window now starts at 420 ns, and the edge count stops
three estimated periods short of the end. The time step is 30 ps.

The method was checked at tt with scratch copies of the testbench that change only the
ripple. The table below gives the fitted figure for each set point.

| Ripple (peak) | 1.0 V | 1.2 V | 1.4 V |
|---|---|---|---|
| 0 | 0.0002% | 0.0004% | 0.0026% |
| 5 mV | 0.0338% | 0.0243% | 0.0252% |
| 10 mV | 0.0674% | 0.0487% | 0.0514% |

bench/supply.sp has since been replaced by the command bench
tutrin/supplybench.py, which runs at the loop's lock points
(regulator-supply-lock-points.md). The sine fit is kept there.
