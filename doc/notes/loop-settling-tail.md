# Loop bench figures read from a moving tail

## What was seen

At ss the settling run still moved -0.48 ps a cycle at cycle 80, where its
drift test (0.5 ps a cycle) passed, and handed the transistor run a static
phase of -4.5 ps where a fit of its tail ended near -18.6 ps. The transistor
run then read -44.5 ps over its counted cycles and -49.7 ps over the last 20
of 65, and its spur moved from -69.8 to -86.4 dBc between 20-cycle windows.
lock_pp_ps, freq_err_ppm and static_phase_ps moved between two runs of the
same commit.

## Cause

Both runs settle with the loop's slowest time constant, close to the zero's
R C: 19.6, 30.0 and 14.2 cycles at tt, ss and ff fitted on the settling run,
against 21.1, 30.4 and 14.2 cycles from the edge model's step response. The
settling run's drift test stopped it about one time constant early.

The transistor run's own static phase is not the settling run's (-53 ps
against -18 ps at ss, with the same pump). The reference is placed on the
settling run's phase, so the let-go is a phase step of about 35 ps, which the
loop takes out with its faster modes (2 to 6 cycles) and then its slow one.
The reference spur follows that transient: in 10-cycle windows of the
transistor run at ss (commit 2f87a53) it read -68.7, -70.9, -76.3, -79.9 and
-82.5 dBc from cycles 1, 6, 11, 16 and 21, with or without the slow tail
taken out of the edge times. A 30-cycle tail of 20 ps alone leaks only to
about -116 dBc in a 10-cycle window, so the spread was the loop's own
transient and not the fit.

## Fix

- The settling run now runs until the phase error drifts by less than
  0.05 ps a cycle over 20 cycles (cycle limit 300 as before). It met the test
  at cycles 140, 140 and 120 at tt, ss and ff.
- Its slowest time constant is fitted on every cycle from cycle 30 to its
  end, and the model's is printed beside it.
- The transistor run fits every cycle from 6 to the step with
  a + b exp(-k / tau) + c exp(-k / fast), tau from the settling run and fast
  free, and static_phase_ps is a. The residual, the fast time constant and
  the old mean over the counted cycles are printed beside it. The fitted tail
  is the step response's baseline.
- The count, power and spur windows start at cycle 16 instead of 6, after
  the let-go's transient. spur_dbc is the worse of two 10-cycle windows,
  cycles 16 to 25 and 26 to 35, each fitted with the slow tail, and both are
  printed.

## Results

The loop bench at each corner on commit fb355d2 (doc/runs/loop_measures.txt)
read static phases of -18.5, -53.1 and +1.0 ps with fit residuals of 0.38,
0.23 and 0.25 ps, and spur windows of -83.7 and -80.8 dBc at tt, -91.5 and
-90.6 dBc at ss, and -92.2 and -89.0 dBc at ff. The ff pair is 3.15 dB apart,
just outside 3 dB. Ten-cycle windows slid by 5 cycles through the ss and ff
runs read -89 to -97 dBc in no order, so near -90 dBc the figure is at the
floor that the simulation resolves in 10 cycles. Windows of 20 cycles would
average that floor down, at the cost of 20 more transistor cycles (about
500 CPU-s a corner), which was not done.

The transistor run is up to 21 cycles longer than before (up to 10 more before the
step, 11 more after it), and its CPU time rose from 1294, 1238 and 1198 s to
1802, 1678 and 1768 s at tt, ss and ff. The longer settling run added 80,
78 and 69 s.
