# ring_alone: no analysis-time line

The clean-clone .ci/run of commit a3777ec passed both sign-off runs and then
exited 2. `python3 -m tutrin.cputime` found no 'Total analysis time' line in
the ring_alone run logs, and it fails on a deck log without one, because that
line is what shows that the deck ran to its end.

Fix: bench/ring_alone.sp ends its control block with `rusage time`, as the
other decks do. The run of commit ab0b3f0 listed its six runs at 33 s.
