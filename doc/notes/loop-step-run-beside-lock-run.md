# Loop bench: step run beside the lock run

With the run-in raised to 15 cycles, 20 counted cycles and 21 cycles after
the step, the transistor run held the hold, the run-in, the counted cycles and
the step in one simulation of about 67 reference periods, 1678 to 1802 CPU-s a
corner (doc/runs/loop_measures.txt). That run was the longest chain of CI.

The transistor stage is now two simulations of the same deck, run side by side
with one ngspice thread each. The lock run gives the count, power, static
phase and spur. The step run is the same simulation up to 5 cycles after the
let-go, where it delays the reference by 1 ns, and follows the step for 21
cycles. The step response is the step run's divided phase error less the lock
run's, cycle by cycle, and the bench fails when the two differ by more than
0.1 ps over the 5 cycles before the step.

`signoff sim signoff/tutrin.toml loop --corner ss -j 1` on commit 65cba85,
with two other loop corners sharing the machine until they were stopped, gave
the figures below beside those of the single run (commit fb355d2). The held
ring read the same in both runs at every period, and the agreement test
passed.

| Figure | Single run | Lock and step runs |
|---|---|---|
| model_err_pct | 6.36 | 6.29 |
| static_phase_ps | -53.14 | -53.14 |
| spur_dbc, first and second window | -91.5, -90.6 | -91.5, -90.6 |
| step_correction_pct | | 108.4 |
| cpu_s, whole bench | 1982 | 2119 |

The step run is about 38 reference periods and the lock run about 46, so the
transistor stage's chain falls by about 20 periods, while the bench's CPU time
rises by the repeated hold. tt and ff were not run with the split before the
clean-clone CI run.
