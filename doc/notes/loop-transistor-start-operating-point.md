# Transistor run: the divider's state at the operating point

A clean-clone .ci/run of commit cb9a4df failed the loop bench at tt: "1 div edges within
66 ns, 2 needed". The transistor run starts with two short runs that find the divider's
first and second edges after the ring is released, and the second places a reference edge
on the first. The first run had div low at its operating point and found the first edge at
5.83 ns. The second had div high at its operating point, so div fell at about 10 ns and
rose only at 34.17 ns, and the reference edge placed at 5.83 ns met no div edge.

Cause: the counter's latches have no reset, so their state at the operating point is
whichever solution the DC solver reaches. The first run's deck had one reference source
and the second's two in series, for the partial-count edge, so the two DC problems differed
and could settle the counter differently. In the clean-clone run of 6a58973 they happened
to agree. The filter voltages that start the run had moved by a few microvolts with the
new divider delay, which was enough.

Fix: every run of the transistor start carries the partial-count source, idle at 1 s in
the first, so the three decks share one DC problem and one operating point. In a loop bench
run at tt (signoff sim, schematic) all three then start with div high; the first div edge
comes at 34.96 ns in the first run and 34.95 ns in the second, and the second at 75.89 ns.

The transistor run is now a single session (doc/notes/loop-transistor-held-start.md), so
the question of matching operating points between its decks no longer arises.
