# Ring bench: a fast band's window starts on a disturbed period

Each band window of the ring bench measures two ring periods from two band-0 periods after
the band changes, and judges the window settled on the rail alone (two rail means within
1 mV, within 20 mV of the set point). At tt, -40 C and 1.4 V, window 26 read one period at
1.405 ns against a settled 1.3605 ns: the ring had not yet settled from the band switch. A
run of the old deck with only the 1.35 V probe's step limit moved from 100 to 99 ps moved
step_max_pct from 1.59 to 2.89 and overlap_min_pct by 4.2 points, because whether the
disturbed crossing falls inside the measurement depends on shifts of about 60 ps.

The rows are still met by a wide margin (band_step at most 4.5%, band_overlap at least 1%),
but the 1.4 V figures carry an error of a few percent in single bands. A longer lead-in
within the same window (three band-0 periods leave room for two periods of the fastest
band), and a check that the two measured periods agree, would fix it. Neither is built; the
item is on the pending list as ring_bench_window_start.
