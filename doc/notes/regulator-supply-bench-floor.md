# Supply testbench resolution and run time

bench/supply.sp at tt and 1.8 V (run through run_deck.py) printed period_dev_pct of
0.073, 0.064 and 0.118% at rails of 1.0, 1.2 and 1.4 V, but the same cycle-by-cycle
measure over the segment without ripple (period_floor_pct) gave 0.043, 0.066 and 0.155%.
Two effects make the floor. The ring period still settles after start-up, by about 4%
at 255 ns and 0.01% at 400 ns at 1.0 V, and the edge times carry the time-step error of
a 10 ps maximum step. The ripple figure is therefore an upper bound, not a measurement
of the ripple alone. The run also took 497 s of CPU for the three set points, about twice
its budget.

The intended fix is to fit a 10 MHz sinusoid to the period sequence over a whole number
of ripple periods, which rejects the random part of the floor, and to start the ring from
a preset rail so that the settling segment can be shortened. Neither change has been made.

Both changes have since been made, and regulator-supply-bench-fit.md describes the fit.

bench/supply.sp has since been replaced by the command bench
tutrin/supplybench.py, which runs at the loop's lock points
(regulator-supply-lock-points.md). The sine fit is kept there.
