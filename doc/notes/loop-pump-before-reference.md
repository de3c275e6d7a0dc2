# Loop start: pump enabled before the first reference edge

The first behavioural loop run (bench/loop_behavioural.sp, tt) pulled vctrl from
1.20 V down to 1.03 V in the first 120 ns and took over 2 us to come back. The
divider's first edge reached the PFD 41 ns before the first reference edge, so
the PFD held DN for the whole of that time with the pump running.

Fix: the pump is enabled 2 ns after the first reference edge, once that edge
has reset the PFD. The first comparison is then the intended 1 ns reference
delay. The transistor loop bench starts the same way (en_cp rises at the first
reference edge plus 2 ns).
