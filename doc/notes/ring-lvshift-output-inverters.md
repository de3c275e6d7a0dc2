# Level shifter over its device budget

## What was seen

The first tutrin_lvshift had two mirror shifters followed by two output
inverters, twelve devices against a budget of ten. Its duty cycle was 49 to
54% over the corners (scratch sweep of the cell alone, 1.0 and 1.4 V rails,
0.4 and 1.1 GHz).

## Cause

The inverters were added for drive, but each mirror shifter already swings
its node from 0 to vdd, pulled up through the mirror and down by an input
device.

## Fix

The mirror nodes are the outputs, which leaves eight devices. The mirror was
raised from 1:3 to 1:5 to balance the edges into the prescaler load, and the
duty cycle is 47.7 to 53.1% at every corner from 0.5 to 1 GHz with 18 fF on
outp and 6 fF on outn.
