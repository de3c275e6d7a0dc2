# CI: six transistor decks at once

The clean-clone .ci/run of commit efe6f28 ran four benches at a time
(SIGNOFF_JOBS from the core count), with the loop bench's lock and step runs
side by side, so the three loop corners put six whole-top transistor decks on
the machine at once, each holding about 1.3 GB. Each took about 80 CPU-s per
reference period of its held phase (13.6 CPU-minutes for about ten periods),
where the same deck took about 27 CPU-s a period with two or three
simulations at once (doc/runs/loop_measures.txt). The slowdown is in CPU time,
not in waiting for a core, so it comes from the memory traffic of the large
decks rather than from the count of cores, and it is well past the 1.8 times
measured for eight small runs at once (doc/notes/ci-cpu-contention.md).

signoff also started the loop bench about 12 minutes into the run, after the
ring, supply and regulator benches, so the loop corners could not start the
chain first.

The run took 2865 s (47.8 minutes) of wall time and ended SIGNOFF FAIL: the
loop bench at tt stopped on its own check that the step run's reference edges
after the step sit 1 ns after the lock run's within 0.1 ps. The two runs'
time axes part after the step and their printed times round apart (0.13 ps
at tt); the edges are now matched to a tenth of the step, and the 0.1 ps
agreement of the phase errors before the step stays. Recomputed from that
run's waves, tt reads model_err_pct 4.55, static_phase_ps -18.47 and spur
windows of -83.7 and -80.8 dBc. The loop bench's CPU time was 3068 s at ss
and 3325 s at ff, about twice the single transistor run's, because the hold
is simulated twice and the decks slowed each other.

Not fixed yet. Running fewer of the whole-top decks at once (the lock and step
runs one after the other when several loop corners run together, or fewer
benches at a time) is the next measurement, at two counts of benches at a
time on a clean clone.
