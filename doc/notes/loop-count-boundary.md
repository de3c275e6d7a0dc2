# Transistor run: output count flipping at a reference edge

The transistor runs at tt and ss reported a count error of -1 in ten
reference cycles. An output edge sat within 40 ps of a reference edge, and
the phase wander of the first cycles moved it across, so the half-open count
of clk_p edges read 19 in one period and 21 in the next.

Fix: the output cycles are counted by interpolating the edge index at the
first and last reference edge, and the count is right when it lies within
0.5 of 10 N. The same ss run then read -0.17.
