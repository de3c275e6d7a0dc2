# Recorded runs

The files in this folder are generated: each one is written by the make target
of the same name from the decks in bench/ (for example `make dr7` writes
dr7_preset.txt), and holds the figures that the decks printed at each corner.
They are the recorded results of runs made outside CI, failures included. The
whole set is remade by `make runs`.

| File | Target | Deck | Corners |
|---|---|---|---|
| dr3_preset_offset.txt | dr3 | loop bench with the preset moved by +5 and -5 mV | ss |
| loop_full_tt.txt, loop_full_ss.txt, loop_full_ff.txt | loop-full | loop bench, whole transistor loop from the preset | tt, ss, ff |
| loop_step.txt | loop-step | loop bench with every time step halved, stopped by hand after its settling run | tt |
| dr5_charge_pump.txt | dr5 | bench/cp.sp | tt, ss, ff |
| dr7_preset.txt | dr7 | bench/preset.sp | ss 1.71 V -40 C, ff 1.71 V 125 C |
| dr9_ring_start.txt | dr9 | bench/ring_start.sp | ss 1.71 V -40 C, ff 1.71 V 125 C |
| pfd.txt | pfd | bench/pfd.sp | tt, ss, ff |
| window.txt | window | bench/window.sp | tt, ss, ff |
| buffer.txt | buffer | bench/buffer.sp | tt, ss, ff |
| bias.txt | bias | bench/bias_start.sp | tt, ss, ff |
| characterisation.txt | plants | model bench (tutrin/modelbench.py) through signoff sim | tt, ss, ff |
| noise_ss.txt | plants | noise of tests/cases/plant_ss.json, rail at the window floor | ss |

The halved time step moved the settling run's lock figures at tt from
5.54 to 5.90 ps pk-pk and from 7.64 to 7.88 ppm (6.5% and 3.1%), against the
loop bench at tt with its own steps (40 ps in the scan, settling and
transistor runs). Both runs settled at cycle 100. The half-step transistor
run was not completed, so power_mw and static_phase_ps were not compared.

The whole transistor loop at tt (make loop-full with LOOP_CORNERS=tt) reached
cycle 40 of its closed loop, with the phase error still drifting by 10 ps a
cycle, before the bench's 45-minute limit stopped it. The ss and ff runs of
that target have not been made.
