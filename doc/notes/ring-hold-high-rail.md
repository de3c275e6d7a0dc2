# Hold did not stop the ring at a 1.4 V rail, ff, 125 C

## What was seen

A scratch copy of bench/ring_start.sp with a 1.4 V rail, hold released at
20 ns and asserted again at 200 ns, at ff, 1.71 V and 125 C, left clk swinging
by 1.54 V from 300 to 400 ns once the drawn fingers and the enlarged bank were
in. The first bank's ring stopped in the same deck (4.6 mV of clk swing), and
at a 1.2 V rail the new ring stopped too (17 mV).

## Cause

XMHP and XMHN must overpower the forward inverters of stage 0, and they had
little margin at the highest rail. With the first bank the ring stopped with
p0 at 1.03 V rather than low. With nf given, the kit's models bin the 120 um
p-channel device by its 6 um fingers, and it carries about 2.5% more than as
one finger. The cause was not traced further.

## Fix

XMHP is 40 um (8 fingers) and XMHN 60 um (12 fingers). The same deck then
reads 3.9 mV of clk swing with hold asserted at ff, 1.71 V, 125 C and a 1.4 V
rail.
