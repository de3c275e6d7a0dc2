# Characterisation: a held ring is no load for the regulator

## What was seen

The first regulator and pump runs loaded the regulator with the ring held by its
hold input. At tt and 1.2 V that ring drew 7.3 mA against the running ring's
3.5 mA, so no resistor beside it could bring the load to the running current,
and at 125 C the pump's DC sweep found no operating point (gmin and source
stepping failed) and ran for over 300 s before it was stopped.

## Cause

Hold pulls p0 low and n0 high against the forward inverters and the latch of
stage 0, so the held ring carries a fighting current that the running ring
does not have.

## Fix

DC, AC and noise runs load the regulator with kit resistors (ten res_high_po_5p73
in parallel) whose length is set in three operating-point passes to draw the
running ring's mean current, taken from the ring's own transient run, plus 2 pF
for the ring's rail capacitance. The pump sweeps run in the same deck.
