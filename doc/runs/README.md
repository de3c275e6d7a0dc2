# Recorded runs

The files in this folder hold what the decks in bench/ printed in runs made
outside CI, failures included. Each file is written by the make target named in
its first line, and `make runs` remakes the whole set. bench/run_deck.py runs a
deck at one corner with signoff's corner header, start-up settings and one
ngspice thread, and the dr3 target runs the loop bench through `signoff sim`. Figures
come from the schematics with junction areas and estimated wire loads, except
where the ring is extracted from its drawing. characterisation.txt,
noise_ss.txt and ring_window.txt use the capacitance-only extraction of the
first drawing (commit cfa0087, with its 20 fF fixed MIM on each ring node).
ring_rc.txt and ring_rc_first_drawing.txt hold the ring alone on both the
capacitance-only and the resistive extraction, and rc_loop.txt uses the
resistive one. ring_hold.txt, ring_start.txt and dr9_ring_start.txt run the
schematic ring with the present hold.

The table lists each file with its target, deck and conditions.

| File | Target | Deck | Conditions |
|---|---|---|---|
| dr3_preset_offset.txt | dr3 | loop bench with both presets moved by +5 and -5 mV | ss |
| loop_full_tt.txt, loop_full_ss.txt, loop_full_ff.txt | loop-full | loop bench, whole transistor loop from the preset | tt, ss, ff |
| loop_step.txt | loop-step | loop bench with its own time steps and with every step halved, side by side; the spur from the output's edges (spur_dbc) beside the one from the rail's ripple and Kvco (spur_ripple_dbc) | tt |
| loop_held.txt | loop-held | loop bench's transistor deck alone, filter held, reference idle: held ring frequency in each reference period at 40, 20 and 10 ps steps, default reltol and 1e-4, and two deck stop times | tt |
| loop_measures.txt | loop-measures | loop bench through `signoff sim` at every corner: settling, tail-fit and step lines and every figure; the present file was put together from the logs of the single transistor run (commit fb355d2) and of the run before it (2f87a53), and `make loop-measures` makes it again | tt, ss, ff |
| dr5_charge_pump.txt | dr5 | bench/cp.sp | tt, ss, ff |
| loop_gain.txt | loopgain | bench/ring_gain.sp and bench/cp.sp, then tutrin.loopgain | tt, ss, ff at -40 and 125 C |
| dr7_preset.txt | dr7 | bench/preset.sp | ss 1.71 V -40 C, ff 1.71 V 125 C |
| dr9_ring_start.txt | dr9 | bench/ring_start.sp, schematic ring | ss 1.71 V -40 C, ff 1.71 V 125 C |
| ring_hold.txt | ring-hold | bench/ring_hold.sp, schematic ring: held and running current, hold state, band-31 and band-0 frequency and p0 - n0 high time on a fixed 1.4 and 1.0 V rail | tt, ss, ff at -40 and 125 C |
| ring_start.txt | ring-start | bench/ring_start.sp, schematic ring | tt, ss, ff at -40 and 125 C |
| ring_rc.txt | ring-rc | bench/ring_band.sp through `signoff sim` on the capacitance-only and the resistive extraction, KLU solver | bench rail of 1.4 V at ss 125 C, band 31; window top at ss -40 and 125 C, band 31; window floor at ff -40 and 125 C, band 0 |
| ring_rc_first_drawing.txt | ring-rc | as ring_rc.txt, on the first drawing with ngspice's default solver and the window top at 0.74 of vdd, kept as the baseline | as ring_rc.txt |
| rc_loop.txt | rc-loop | ring bench and the lock-window plant (rc_plant) through `signoff sim` with the ring as Magic's resistive extraction, KLU on the ring runs; each bench's run names its commit | ss, ff |
| ring_window.txt | ring-window | bench/ring_window.sp, band 0 at the window floor plus 20 mV and band 31 at its top less 20 mV | tt, ss, ff at -40 and 125 C |
| pfd.txt | pfd | bench/pfd.sp | tt, ss, ff |
| window.txt | window | bench/window.sp | tt, ss, ff |
| window_crossings.txt | window-crossings | bench/window.sp with the window's top at 0.80 of vdd; crossings.txt holds the window at an earlier top | ff 1.71 V 125 C, ss 1.89 V -40 C |
| buffer.txt | buffer | bench/buffer.sp | tt, ss, ff |
| bias.txt | bias | bench/bias_start.sp | tt, ss, ff |
| lvshift.txt | lvshift | bench/lvshift_static.sp | tt, ss, ff |
| regulator_stability.txt | regulator-stability | bench/regulator_loop.py stability, with bench/ring_load.sp | tt, ss, ff at -40 and 125 C, 1.71 V |
| regulator_noise.txt | regulator-noise | bench/regulator_loop.py noise, with bench/ring_load.sp | ss 125 C 1.71 V, vctrl at 0.60 of vdd |
| supply_cold.txt | supply-cold | supply bench (tutrin/supplybench.py) | ss 1.71 V -40 C |
| crossings.txt | crossings | regulator bench, bench/bias_start.sp, ring_start.sp, window.sp, pfd.sp | ss 1.71 V -40 C, ff 1.71 V 125 C, ss with low passives, ff with high passives |
| crossings_divider_buffer.txt | crossings-io | divider bench, bench/buffer.sp, lvshift_static.sp, lvshift_duty.sp, cp.sp | ss 1.71 V -40 C, ff 1.71 V 125 C, ss with low passives, ff with high passives |
| characterisation.txt | plants | model bench (tutrin/modelbench.py) through signoff sim | tt, ss, ff |
| noise_ss.txt | plants | noise of tests/cases/plant_ss.json, rail at the window floor | ss |

A corner named alone runs at its own supply and temperature (tt 1.8 V 27 C,
ss 1.71 V 125 C, ff 1.89 V -40 C). dr3 takes about 32 CPU-minutes a run, so
its two runs were not repeated with the other files, and its record keeps the
figures of the earlier run. It was made with the first cut's whole
transistor loop bench, before the two-run form.

In loop_step.txt the halved time step moved the settling run's lock figures
at tt from 9.48 to 3.63 ps pk-pk and from 13.2 to 5.17 ppm, against the loop
bench at tt with its own steps (40 ps in the scan, settling and transistor
runs), and the settling run met its drift test at cycle 100 instead of 80.
The transistor run moved static_phase_ps from -12.3 to -15.7 ps and
model_err_pct from 1.761 to 1.722%, with its drift test met at cycle 25 in
both, and power_mw stayed at 11.92 mW.

The whole transistor loop at tt (make loop-full with LOOP_CORNERS=tt) reached
cycle 40 of its closed loop, with the phase error still drifting by 10 ps a
cycle, before the bench's 45-minute limit stopped it. The ss and ff runs of
that target have not been made.
