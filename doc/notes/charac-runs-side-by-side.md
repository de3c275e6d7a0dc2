# Characterisation runs side by side

The characterisation ran its ngspice runs one after another, so its wall time was the sum of
every run, although most of them need only the window and the filter. Its steps now run as
soon as the results they need are in, each ngspice run with one thread and a folder of its
own, at most TUTRIN_CHARAC_JOBS at a time. The default is half the cores, at most 3, so a
two-core machine runs one at a time. A free slot goes to the waiting run that comes first in
the one-at-a-time order, and the notes, log lines and run list are merged in that order.

The dependencies are listed in the following table.

| Run | Needs |
|---|---|
| window | nothing |
| filter | vmid (window) |
| ring at each temperature | filter capacitance, for the ramp lag |
| rail at each temperature | vmid, and the ring's current at vmid at that temperature |
| ISF | window floor, and the corner temperature's ring table for the band |
| noise and ring noise | ISF run |
| PFD | vmid, and the corner temperature's ring current |
| divider | vmid |

The other temperatures' ring runs do not depend on the bank fractions. Their decks leave out
the bank pause whatever the fractions are, so they start beside the corner temperature's run,
and only their analysis waits for its fractions. The divider run starts beside the filter run.

Each run's CPU time is read from its own exit (wait4), because runs side by side share the
process's child totals. When a run or an analysis fails, the runs under way are ended, queued
runs are not started, and the first failure in the one-at-a-time order is raised.

## Timing at ss

The characterisation was timed at ss by a driver outside the project that calls
tutrin.characterise.characterise with the header and netlist left by `signoff sim
signoff/tutrin.toml model --corner ss -j 1`, and with signoff's start-up settings in a
.spiceinit. The loop bench's call is one temperature (125 C) with noise off, and the model
bench's call is 125 and -40 C with noise. Other simulations shared the 8-CPU machine (load
average 3.4 to 5.9), so CPU times move by up to 30% from run to run.

The measured times are given in the following table.

| Call | Code | Runs at once | Wall (s) | CPU (s) | Load average |
|---|---|---|---|---|---|
| loop bench | 2f87a53, one at a time | 1 | 151 | 150 | 5.8 |
| loop bench | 56cc65d, TUTRIN_CHARAC_JOBS=1 | 1 | 107 | 107 | 3.4 |
| loop bench | cc61f4f, TUTRIN_CHARAC_JOBS=3 | up to 2 | 94 | 118 | 5.9 |
| model bench | 2f87a53 under signoff sim | 1 | 241 | 234 (runs) | 5.3 |
| model bench | 2f87a53, one at a time | 1 | 284 | 283 | 5.0 |
| model bench | 56cc65d, TUTRIN_CHARAC_JOBS=1 | 1 | 224 | 225 | 3.5 |
| model bench | cc61f4f, TUTRIN_CHARAC_JOBS=3 | up to 3 | 124 | 227 | 4.5 |

The parallel wall times match the longest chains of the runs. For the loop bench's call this
is window, filter, ring and rail (about 92 s of runs), and the divider and PFD runs leave the
chain, which saves 12 to 38% of the characterisation. For the model bench's call the chain is
window, filter, ring at 125 C, ISF and ring noise (about 118 s), about half the sum of the runs.
The ring run at the corner's temperature alone is 65 to 93 s of every chain. At ss the loop
bench's characterisation is 2 to 3 minutes of its corner, so the corner's chain shortens by
about 1 minute.

More runs at once cost CPU time on this machine: with signoff running two benches at once and
each characterisation three runs, up to six simulations share the 8 CPUs. The model bench's
call at 3 at a time took 227 CPU-s against 225 one at a time, within the spread of the machine.
A CI run with these defaults was not made.

## Equality of the plants

Each plant was written to JSON and compared field by field at full floating-point precision,
leaving out the generator line and the CPU time in source. The plants made with 3 runs at a
time and with 1 run at a time are equal to those of the sequential code of 2f87a53, for the
loop bench's call and the model bench's call. Every log line but the closing summary is equal
too. The driver's plant of 2f87a53 is equal to the plant that the signoff model bench wrote,
so the driver ran the same decks with the same settings.

Not run: the loop and model benches whole under signoff with the new code, and the other
corners.
