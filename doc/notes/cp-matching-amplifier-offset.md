# cp: matching amplifier left its replica 146 mV off vctrl

The matching amplifier's pair had a fixed 10 uA tail while its diode side carried only the
quarter of Icp that the up source needs (1 to 2 uA). The pair therefore sat far from balance,
and at ss and 125 C its Vgs difference put the replica midpoint 146 mV above vctrl. A 20 mV
vctrl step moved the up current by 16% for about 100 ns.

The tail is now a copy of half of Icp from the sink reference, so the pair carries Icp/4 on
each side exactly when the up source matches the sink, and the systematic offset is gone.
bench/cp.sp gives up/down mismatch of 0.46% (tt), 0.64% (ss) and 0.84% (ff) over vctrl
1.0 to 1.4 V, compared at equal vctrl with vreg following vctrl (schematic). The midpoint
still sits 19 to 52 mV below vctrl, because the loop's finite gain carries the replica's
drain-voltage differences. In a scratch run with vreg held at 1.2 V, a 20 mV vctrl step
moved the up current by 7.7% (ss) and 9.1% (tt) after 20 ns, 5% after 50 ns and under
0.3% after 100 ns.
