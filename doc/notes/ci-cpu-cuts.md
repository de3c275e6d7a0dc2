# CI CPU time: cuts to the characterisation, supply and ring benches

Two clean-clone .ci/runs of the same benches had taken 139 and 152 CPU-minutes against a
budget of 150, so the budget needed real cuts, not a lucky run. Four were built, each
measured on its own bench before it went in.

| Cut | Where | Measured saving |
|---|---|---|
| Divider delay from a 160 ns run of its own at vmid, so the counter and PFD leave the corner-temperature ring ramp | characterisation (model bench, loop bench, model fault: seven runs a CI) | ring run at tt 225 to 107 CPU-s, new divider run 30 to 50 CPU-s (doc/notes/charac-divider-run.md) |
| Pump-on DC sweeps of the regulator run in 40 mV steps, the idle sweep kept at 10 mV | characterisation, every rail run (fifteen a CI) | rail run at tt 32 to 8.5 CPU-s |
| First set point of each lock point from a ring law fitted to the fixed points, which now run first | supply bench | ff: five ripple runs to two (134 CPU-s of runs) |
| The 1.35 V band-0 period taken inside the 1.35 V run's own settling stretch, not in a probe run | ring bench | 13 to 15% a run |

The rail runs were slow for a reason worth knowing: with ngbehavior=hsa, which the
.spiceinit that signoff writes sets, every point of a DC sweep takes about 0.15 CPU-s on
this circuit, against about 0.02 CPU-s without it, and a 79-point sweep of the regulator
took 31 of the run's 32 CPU-s. The figures agree within 0.3 mV either way. Transients are
not slowed.

Two levers were tried and dropped. KLU (.options klu) made a 150 ns piece of the transistor
loop 17% faster but the rail run's DC sweeps 60% slower, and a whole transistor run at tt
took 460 CPU-s against 447 without it, at another machine load. A larger time step in the
settling run (80 ps, not 40) took 158 CPU-s against 328 in the CI run of 6a58973 but moved
freq_err_ppm by 12% at tt (14.26 against 12.74 ppm), more than the 10% that halving the
step may move a lock figure, so the step stays at 40 ps. A larger step in the transistor
run saved only 14% of its time points and moved its figures far more
(doc/notes/loop-transistor-step-size.md).

The clean-clone .ci/run of cb9a4df, with these cuts, stopped on a loop bench failure at tt
(doc/notes/loop-transistor-start-operating-point.md), so it gave no whole figure. Its other
benches took, against the run of 6a58973: loop 970 and 1029 CPU-s at ss and ff (1152 and
1207), model 685, 520 and 491 at tt, ss and ff (628, 457 and 545), ring 1476 in all (1348),
supply 1123 (1115). The same decks take 10 to 30% more or less CPU time from one run to the
next on this machine, so single benches do not show the cuts clearly. The rail runs show
them best: 4 to 30 CPU-s against 8 to 46.

The clean-clone .ci/run of ab463fd, with the loop bench mended, took 130 CPU-minutes by its
times line (128.3 user, 1.3 system) and ended SIGNOFF OPEN with 450 pytest tests passed and
the four faults caught. Its bench table against the run of 6a58973 (s): loop 3286 (3520),
model 1246 (1631), ring 958 (1348), supply 821 (1115), model fault 432 (480), divider 312
(303), divider fault 336 (328), regulator 162 (173). The unchanged divider and regulator
benches sit within 7% of the earlier run, so the cuts gave about 1300 CPU-s. Run to run,
the same decks took up to 30% more CPU time in the run of cb9a4df, which would put this
run near 150, so the margin is real but not wide.
