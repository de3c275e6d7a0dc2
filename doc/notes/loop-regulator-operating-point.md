# Loop bench: regulator operating point with the rail near vdd

The first whole-loop runs at tt and ff started with vreg at 1.60 V and 178 mA
from vdd at t = 0, after which the rail fell to 0.72 V and took about 250 ns to
recover (loop bench band scan, tt). The DC solution had the folded-cascode
first stage of tutrin_regulator on its unstable branch, with the pass device
fully on against the held ring. The transient leaves that point, so it is not
a latch, but the ring band scan and the divider timing were spoilt. A
.nodeset of vreg at the set point moved the solution at some set points and
not at others.

Fix: the loop bench holds vreg at its set point with .ic while the operating
point is found, and releases it at t = 0. The sequencer enables the bias and
the regulator long before the ring is released, so the silicon does not start
from a DC solution.
