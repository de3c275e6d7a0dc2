# Bench CPU time read from ngspice's analysis time

## What was seen

The CPU table of a signoff run summed the 'Total analysis time' line that each
deck prints with `rusage time`. For the divider bench at tt it read 13.4 s,
while the same run.sp under /usr/bin/time took 134 s of user CPU and 137 s of
wall time. A run with no such line added nothing and the table still passed.

## Cause

ngspice resets its analysis statistics with every `reset`, so the line gives
only the last transient of a deck that loops over cases. The divider deck runs
ten of them.

## Fix

A deck run is now timed from the creation of its run.log to its last write,
which bounds the CPU time of a one-thread ngspice run from above. signoff
writes run.log.cmd before a run waits for a free core, so that file cannot
mark the start. The analysis line is still required, as the sign that the deck
ran to its end. A command bench gives its own cpu_s figure, and a run with
neither fails the table.
