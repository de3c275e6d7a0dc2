# Transistor run started from a held filter

## Cause

The transistor run started from the settling run's filter voltages, and its figures
measured its own start. The transistor ring at those voltages does not run at the fitted
ring's frequency: at tt (band 26, N = 20) the fit gives 500.05 MHz, while the held
transistor ring reads 500.83, 501.67 and 501.88 MHz at 40, 20 and 10 ps steps with
ngspice's default reltol (doc/runs/loop_held.txt). The rail's recovery from the ring's
release also pulled vctrl and the integrating node away from their start values. The loop
turned these start errors into static phases of 56, 258 and 495 ps at 80, 40 and 20 ps
steps (doc/notes/loop-transistor-step-size.md).

## Fix

The transistor run is now one session of the whole top level behind a package:

1. Both filter nodes are held by bench sources through 1 Ohm, referred to the chip's vss
   (doc/notes/loop-hold-ground-bounce.md). The pump is on from the operating point, and
   the ring's hold is released at 5 ns.
2. The reference is put on the divider's first full count once the first div edge after
   the release is seen.
3. The held ring's frequency is read from clk_p over each reference period. Once two
   periods agree within 100 ppm, the held voltages are moved by (N f_ref - f)/Kvco, with
   Kvco the slope of the ring fitted to the characterisation, until the ring is within
   100 ppm of N f_ref (three moves at most). A 50 ppm limit was tried first and failed at
   ss, where the held ring crept back up by 20 to 50 ppm a period after each move and stood
   at +73 ppm after the third.
4. The reference is moved onto the divider's edges less the settling run's static phase,
   at an instant where both reference trains are low, and the filter is let go 3 ns after
   the next reference edge.
5. The settling run's drift test (phase drift under 0.5 ps and vctrl drift under 2 uV a
   cycle) is applied to the last ten cycles, first after fifteen cycles and then every
   five, up to 60 cycles. The count, the power, the spur and the step response's baseline
   come from those ten cycles, and the phase step follows them. The bench fails when the
   test is not met.

The two short runs that found the divider's first edges are gone, since the held filter
absorbs the pump's pulses while the reference is placed.

## Simulator settings

The transistor run keeps the characterisation's own settings (trap, 40 ps step and step
limit, ngspice's default reltol), which are those of the runs the settling run's ring is
fitted to. They are not converged: the held ring reads 500.83 MHz at 40 ps against
501.88 MHz at 10 ps, 0.21% apart (doc/runs/loop_held.txt). With reltol 1e-4 the held ring
reads 501.71 MHz at 40 ps against 501.89 MHz at 10 ps, 0.036% apart, but the same 280 ns
took 155 to 228 CPU-s against 68 CPU-s at the default, and a closed-loop run at 1e-4 went
about four times slower than one at the default. The frequency move of the held filter
takes the ring's offset out of the start at either setting, so the default was kept for
CPU time. The loop's own figures at the default are compared at two steps below.

## Result

Loop bench at tt through `make loop-step` (schematic, default reltol, run of commit
18bf4d2 with at most 40 cycles). The first move of the held filter was -0.814 mV at a
40 ps step and -1.620 mV at 20 ps, and left the held ring 19 and 37 ppm above 500 MHz.
The table gives the transistor run's figures.

| Largest step (ps)                   | 40                  | 20               |
|-------------------------------------|---------------------|------------------|
| drift test                          | not met by cycle 40 | met at cycle 40  |
| phase drift at the end (ps a cycle) | 0.88                | 0.22             |
| vctrl drift at the end (uV a cycle) | -4.67               | -1.37            |
| held ring at the let-go (ppm)       | +19                 | +37              |
| count_error (cycle)                 | -0.0031             | -0.0015          |
| static_phase_ps                     | -12.9               | -33.0            |
| model_err_pct                       | 1.90                | 1.84             |
| spur_dbc, from the edges            | -67.2               | -67.9            |
| spur_ripple_dbc, from rail and Kvco | -67.7               | -68.1            |
| power_mw                            | 11.94               | 11.93            |
| cpu_s of the whole bench            | 834                 | 1106             |

Halving the step moves model_err_pct by 3%, and the step responses agree within 26 ps in
every cycle. The static phase moves by 20 ps, more than the 5 ps allowed where it is under
50 ps, so it is not yet converged, although it is now far inside the 100 ps row at both
steps. The figures over the counted cycles of the 40 ps run are printed but the bench exits
1 there, so signoff takes no figure from that run.

The phase error stays between +7 and -21 ps from the let-go on, against 260 ps in the run
of commit ab463fd. The drift test fails at 40 ps because vctrl keeps falling by 2 to 5 uV
a cycle while the phase error holds near -13 ps: the loop tracks a slow rise of the
transistor ring's frequency at a fixed rail, about 4 ppm a cycle. The held ring shows the
same creep before the let-go (+14 to +20 ppm a reference period at 245 to 285 ns in
doc/runs/loop_held.txt). The filter alone does not leak (a run of tutrin_lpf let go at
350 ns held its nodes within 0.1 uV over 2 us). The likely source is the bank's unselected
capacitors, whose bottom plates float behind off switches and take their level from
junction currents once the ring starts; this is not shown. At a 40 ps step and the default
reltol the per-cycle vctrl means also scatter by several uV, so the test passes late. The
limit of 60 cycles gives it 2.4 us.

## Figures at each corner

One `signoff sim` of the loop bench at each corner (schematic, 40 ps step, default reltol),
of commits b6bc88b (tt), 00376b2 (ss) and a8e52a3 (ff). These differ from each other only
in the limits on the held ring's error and on the drift test's cycles, and no run reached
the limit that changed. The table gives the transistor run's figures; lock_pp_ps and
freq_err_ppm are still the settling run's.

| Corner, N, band                     | tt, 20, 26   | ss, 20, 31     | ff, 16, 0    |
|-------------------------------------|--------------|----------------|--------------|
| held ring at the let-go (ppm)       | +19          | +73            | -2           |
| drift test                          | met, cycle 55 | not met, cycle 60 | met, cycle 20 |
| lock_pp_ps (settling run)           | 8.24         | 9.18           | 6.41         |
| count_error (cycle)                 | -0.0026      | -0.0019        | -0.0006      |
| static_phase_ps                     | -12.1        | -103.3         | -34.8        |
| model_err_pct                       | 1.53         | 2.65           | 2.25         |
| spur_dbc, from the edges            | -66.6        | -61.7          | -67.7        |
| spur_ripple_dbc, from rail and Kvco | -69.4        | -62.1          | -75.3        |
| power_mw                            | 11.94        | 12.83          | 11.11        |
| cpu_s                               | 774          | 798            | 488          |

The ss run exits 1 (doc/notes/loop-transistor-ring-creep.md). The two spur estimates
agree within 3 dB at tt and ss. At ff the edges read 7.6 dB more than the rail's ripple
and Kvco, so the output's 25 MHz sideband there does not come from the rail alone.

The bench's cpu_s at tt was 544 s in a `signoff sim` of commit 26276df, before this change,
and 774 s after it, 42% more. The held start costs about 390 ns of simulated time, and the
drift test took 55 cycles at tt against the 15 run-in and counted cycles before.
