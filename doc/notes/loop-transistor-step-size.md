# Transistor run figures move with the time step

The transistor run at tt (N = 20, band 26) was run again from the deck of the clean-clone
run of 6a58973 with only the largest time step changed, the reference and its 1 ns step
placed as in that run. The figures of the transistor run are:

| Largest step (ps)          | 80     | 40     | 20     |
|----------------------------|--------|--------|--------|
| count_error (cycle)        | -0.021 | -0.019 | -0.027 |
| static_phase_ps            | 56     | 258    | 495    |
| power_mw                   | 11.96  | 11.94  | 11.93  |
| step response, cycle 1 (ps) | -992  | -977   | -957   |
| step response, cycle 10 (ps) | -5   | 105    | 192    |
| time points                | 27189  | 31596  | 57324  |

The 40 ps run repeats the CI figures (257 ps, -0.018 cycles). Power holds within 0.3%, but
the static phase and the tail of the step response do not converge as the step is halved.
Against the 40 ps run, the 20 ps run's step response leads by 20 ps in the first cycle and
by 88 ps in the tenth, a drift of about 8 ps a cycle. The divided phase error drifts through
the counted cycles as well (R6-3), so the run is not in steady lock, and the size of that
drift depends on the step.

The likely cause is the start. The filter voltages come from the settling run, whose ring is
fitted to the characterisation made with a 40 ps step, and the characterisation notes that a
40 ps step moves the ring's frequency by 0.17% against 20 ps. A transistor ring that runs a
little off the fitted one starts the loop with a frequency error, which the integrating
capacitor takes out with the zero's time constant (R C = 1.04 us, 26 reference cycles), far
longer than the run. This is not yet shown.

So static_phase_ps and model_err_pct from the transistor run hold for its 40 ps step only.
The lock figures of the settling run (lock_pp_ps, freq_err_ppm) were shown to move by less
than 10% when its step was halved; the transistor run's were not, and now are shown not to.
The static_phase and model_transistor_start_offset rows on the pending list carry this. A
fix would start the transistor run from the transistor ring's own frequency at the lock rail
at the run's step, or run it until its drift passes a settling test.

The start was the cause. With the transistor run started from a held filter corrected to
the transistor ring's own frequency (doc/notes/loop-transistor-held-start.md), the 40 and
20 ps runs at tt read static phases of -12.9 and -33.0 ps, model_err_pct 1.90 and 1.84%,
and step responses within 26 ps of each other in every cycle. The static phase still moves
by more than 5 ps with the step, so it is not yet shown converged.

With the held, frequency-corrected start, the widened bank with its pull-ups and 20 counted
cycles, `make loop-step` of commit c9e8389 (schematic, tt) read static phase +2.8 and
-15.5 ps, model_err_pct 1.57 and 1.77% and spur_dbc -86.0 and -82.1 dBc at the bench's own
steps and at half of them. Both runs met the drift test (cycles 30 and 25). The static
phase now moves by 18 ps rather than 200 to 240 ps, but still more than the 5 ps asked,
and model_err_pct moves by 13%, more than the 10% asked. Both rows hold at either step.
The halved run took 1321 CPU-s against 900 s.

The last step was the simulator's tolerance. At the default reltol the held ring moves by
0.2% between 40 and 10 ps steps; the held correction takes up that offset at the run's own
step, so the offset alone does not explain the move, and which part of the default
tolerance's error moved the figures was not isolated. The settling run already used
reltol 1e-4, because the default left its vctrl jumping by 20 uV now and then. The
transistor runs now use reltol 1e-4 as well. With the widened bank at band 24, tt, the held ring reads
504.072 MHz at 40 ps and 504.240 MHz at 10 ps with it (0.033% apart), where the default
reltol gives 503.301 MHz at 40 ps (0.18% from its 10 ps ring) (`make loop-held`,
doc/runs/loop_held.txt, schematic). `make loop-step` of commit 68b0547 at tt with
TUTRIN_RELTOL=1e-4, now the bench's default (schematic, doc/runs/loop_step.txt), read:

| Figure          | 40 ps  | 20 ps  | Move          |
|-----------------|--------|--------|---------------|
| static_phase_ps | -12.3  | -15.7  | 3.4 ps (< 5)  |
| model_err_pct   | 1.761  | 1.722  | 2.2% (< 10%)  |
| spur_dbc        | -76.7  | -84.4  |               |
| held_error_ppm  | -10.5  | -2.8   |               |
| cpu_s           | 1595   | 1621   |               |

Both runs met the drift test at cycle 25. Both figures now hold when the step is halved.
The loop bench's CPU time at tt rose from 900 to 1595 s. The spur figure moves by
7.8 dB between the two steps, far below the -35 dBc limit at either step. It is not shown
converged.
