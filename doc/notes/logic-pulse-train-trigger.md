# Logic bench: pclk trains missing in every other period

## What was seen

With the first harness, the first cold start ran the search to band 31 and
never locked, and the later cases ended in err_noclk.

## Cause

Two pulse trains take turns so that the last pulse of one period may run past
the next reference edge. The harness set the trigger of each train to the
period's parity instead of toggling it, so the even train's trigger was
written 0 over 0 and never fired.

## Fix

Each trigger is toggled from its own last value. The RTL and its Python copy
have been compared on every cycle of every case since, and a lost pclk edge
now shows as a difference between them.
