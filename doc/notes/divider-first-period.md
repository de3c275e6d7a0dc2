# Divider: first period after the operating point

## 1. Observation

A scratch frequency sweep of prescaler and counter at ss, 1.71 V and -40 C,
1.05 GHz in, counted one wrong ratio at N = 17. The first div period after
the start of the transient was 18 input cycles, and every later period was 17.

## 2. Cause and fix

The transient starts from the operating point, where the swallow counter holds
an arbitrary count until the program counter first loads it at the end of a
frame. The first frame can therefore swallow the wrong number of pulses. This
is the expected start-up of a divider without reset, and the sweep had counted
from the first div edge. The divider bench and the sweeps now check the three
periods between div rises 2 and 5. Six random start states (every counter
latch and TSPC node set high or low with .ic) at ss and -40 C, N = 17 and 19,
all gave the right ratio from the second period on.
