# CPU time with the extracted ring

The clean-clone .ci/run of commit a3777ec, the first with the extracted ring
in every bench, summed 10068 s (168 CPU-minutes) over the benches of
signoff/tutrin.toml by `python3 -m tutrin.cputime`, above its 150 CPU-minute
budget, against 7262 s in the
clean-clone run of commit 7171763 on the schematic ring. Deck benches are
counted by wall time of their one ngspice thread, command benches by their
own cpu_s figure.

| Bench, all runs | 7171763, schematic ring (s) | a3777ec, extracted ring (s) | ab0b3f0, extracted ring (s) |
|---|---|---|---|
| loop | 4019 | 5332 | 3821 |
| ring | 797 | 1711 | 1102 |
| model | 913 | 1122 | 696 |
| supply | 748 | 954 | 595 |
| regulator | 200 | 252 | 148 |
| divider | 188 | 214 | 136 |
| logic | 18 | 23 | 15 |
| planted faults | 379 | 461 | 316 |
| whole run | 7262 | 10068 | 6828 |

The drawn ring's own configuration, signoff/tutrin_ring.toml, adds about 45 s
of ring_alone runs and a few seconds of DRC, LVS and extraction.

Part of the rise is the machine's. While the run of a3777ec was going, the
ring bench at ss, -40 C of commit 7171763 took 252 s of user time alone
(bench/run_deck.py), against 144 s in that commit's own clean-clone run. On
the same day the present ring bench took 292 s on the ring's schematic and
325 s on the extracted ring, so the extraction adds about 11% to that bench,
and the present schematic (20 fF fixed MIM, no wire estimates) about 16% over
the old one.

Magic's netlist with a device a finger took five times the time of the
merged one on ring_alone (doc/notes/ring-extracted-fingers.md), which is why
the benches simulate the merged netlist.

The clean-clone run of commit ab0b3f0, whose decks differ from a3777ec's
only by ring_alone's `rusage time` line, took 6828 s over its benches and
116 CPU-minutes by its closing times line (115.1 user, 0.8 system), with the
same figures. The two runs on one day differ by a factor of 1.47, so the
budget is met on this machine only when it runs at its usual speed. No CPU
cut is made.
