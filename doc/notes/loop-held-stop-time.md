# Held ring against the deck's stop time

## What was seen

The held ring of the transistor run's deck had read 501.13 MHz with a
4.885 us stop and 503.20 MHz with 5.885 us, the deck otherwise the same. The
loop bench's decks gave `.tran step stop` with no largest step, so that step
was left to ngspice's default, which is the step or the stop time over 50
depending on the version and its options.

## Fix

Every transient that the loop bench writes now gives its largest step, equal
to its step (40 ps at the bench's own scale), and `make loop-held` runs the
held ring at the transistor run's own stop (5.325 us) and 1 us later. The
held ring's deck stops where the transistor run's does unless another stop
is given.

## Results

`make loop-held` (doc/runs/loop_held.txt, tt, band 26, filter at the tt
settling run's end) read the same held ring at both stops in every case. The
table gives the last reference period.

| reltol  | Step  | 5.325 us stop | 6.325 us stop |
|---------|-------|---------------|---------------|
| 1e-4    | 40 ps | 502.902 MHz   | 502.902 MHz   |
| 1e-4    | 20 ps | 502.878 MHz   | 502.878 MHz   |
| default | 40 ps | 501.972 MHz   | 501.972 MHz   |
| default | 20 ps | 502.807 MHz   | 502.807 MHz   |

At the bench's reltol of 1e-4 the 40 and 20 ps steps are 0.005% apart. The
same deck without the largest step (a scratch copy of commit fb355d2 with the
old `.tran` line, reltol 1e-4, 40 ps) also read 502.902 MHz at both stops, and
the waveforms of the loop bench before and after the change hold no step
longer than 40 ps. So with this ngspice (ngspice-45) the default already
limited the step to 40 ps, and the earlier 0.4% move was not reproduced here.
Its cause was not found. The explicit largest step keeps the decks from
depending on the default.
