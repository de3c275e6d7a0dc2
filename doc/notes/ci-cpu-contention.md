# CI CPU time: simulations that share the machine

The second clean-clone .ci/run of the first corner-complete cut took 179
CPU-minutes by its closing `times` line, against a budget of 150, with
signoff running as many simulations at once as the machine has cores (8).
The bench table of that run summed to 10640 s.

Cause, measured on this machine (8 virtual CPUs, one thread each, ngspice 45)
by running copies of one recorded deck at once and reading each copy's user
time from /usr/bin/time:

| Deck | Copies at once | User time of each copy |
|---|---|---|
| characterisation ring run at 27 C, tt (940 ns with the bank pause and divider) | 1 | 136 s |
| the same | 4 | 216 to 221 s |
| the same | 8 | 241 to 264 s |
| characterisation ring run at 125 C, tt (no pause, no divider) | 1 | 85.6 s |
| the same, beside one other ring run | 2 | 90.2 s |

A simulation's CPU time grows with the number run beside it: 1.05 times
with two, 1.6 times with four and 1.8 times with eight. The virtual CPUs
share the host's cores and memory, so eight at once buy wall time at the
price of CPU time. Most of the 179 minutes was this contention, not work:
the same work run two at a time is near 105 CPU-minutes.

Fix: `make signoff` runs signoff with two jobs (SIGNOFF_JOBS, default 2), as
a two-core machine would. The loop bench's own ring scan, which repeated the
ring measurement of its characterisation, was also removed: the settling
run's ring is now fitted to the characterised ring table, rail current and
divider delay, and the loop bench's characterisation leaves out the ISF and
noise runs, which only the jitter row uses.

Result: the clean-clone .ci/run of commit 9356c8d (with the transistor run's
five run-in cycles, doc/notes/loop-transistor-start-partial-count.md) took
139 CPU-minutes by its times line (137.7 user, 1.3 system) and 76 minutes of
wall time, and ended SIGNOFF OPEN. Its bench table: loop 1034 to 1139 s a
corner, model 402 to 620 s, ring 163 to 263 s a run, supply 276 to 433 s.

A second clean-clone .ci/run, of commit 6a58973 (names and docs changed
only), took 152 CPU-minutes (151.0 user, 1.4 system) over the same benches:
every bench took 8 to 10% more CPU time than in the first (loop 3520 s against
3228 s, model 1631 s against 1515 s). The run-to-run spread of this machine
is larger than the 11 minutes of margin, so the budget is not yet met with
certainty and stays on the pending list. Levers not yet built: the supply
bench's first guess of the lock rail at ff (three runs for N = 16 where tt
needs one), and the transistor run's two start runs, which simulate the first
50 to 90 ns again.
