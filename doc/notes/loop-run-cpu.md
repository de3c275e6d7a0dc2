# Loop bench CPU time

The first transistor loop deck (tutrin_top with every block, 406 MOSFETs, tt)
ran at 0.51 s of CPU a simulated nanosecond with a 25 ps step limit, so a 6 us
loop would have taken about 52 minutes. ngspice spent about 3 us a device a
Newton iteration at 4.6 iterations a time point, and 17% of the time points
were rejected.

Fix: a 40 ps step limit (50 points a 500 MHz cycle), device bypass for the
blocks that sit still, and a closed-loop run of 100 reference cycles after the
first reference edge (about 4.2 us in all). The characterisation steps were
shortened to 100 to 120 ns. KLU, a looser abstol and trtol = 10 gave no clear
gain in a 150 ns comparison and were not taken.
