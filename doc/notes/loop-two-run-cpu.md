# Loop bench CPU time in the two-run form

The whole transistor loop bench took 31 to 37 CPU-minutes a corner, over the
30 minutes past which the two-run form is to be used. The two-run form was
built, and its CPU time was read from the bench's own cumulative figures
(cpu_charac_s, cpu_scan_s, cpu_settled_s, cpu_s, ngspice children included),
with six to eight single-thread simulations sharing the 8-core machine.

| Corner | Run | Characterisation | Scan | Settling run | Transistor run | Whole bench |
|---|---|---|---|---|---|---|
| tt | signoff sim, 4 run-in cycles | 414 s | about 130 s | about 310 s | 620 s | 1477 s |
| ss | signoff sim, older characterisation (failed), 6 run-in cycles | 126 s | 166 s | 304 s | 559 s | 1155 s |
| ff | signoff sim, older characterisation (failed), 6 run-in cycles | 513 s | 298 s | 248 s | 638 s | 1697 s |

The transistor run (every block as transistors, about 1.1 us) and the
characterisation at the corner's own temperature take most of the time. At tt
the bench is near 25 CPU-minutes, above the 20 minutes a corner that the CI
budget allows. Not fixed yet: the run-in cycles of the transistor run could be
shortened once its start from the divider's partial first count is removed.

Since then the scan was removed (the settling run's ring is fitted to the
characterisation, doc/notes/ci-cpu-contention.md) and the start from the
partial count was removed, with five run-in cycles
(doc/notes/loop-transistor-start-partial-count.md).
