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

The table gives the CPU time of the whole loop bench at each corner (the
bench's own cpu_s figure, ngspice children included) from the runs made with
the cells of this tree, with six to ten single-thread simulations sharing the
8-core machine. The closed-loop run alone took 1603 s at tt.

| Corner | N | CPU s, design runs | CPU s, clean-clone .ci/run |
|---|---|---|---|
| tt | 20 | 2085 | 1984 |
| ss | 20 | 2030 | 1858 |
| ff | 16 | 2243 | 2077 |

The clean-clone run is the one whose figures the README gives; its whole
`make test` took about 47 minutes and 153 CPU-minutes. Every corner is at or
over the 30 minutes (1800 s) past which the specification allows its two-run
form. That form is not built, so the whole transistor loop is run at
every corner, and the item stays on the pending list.
