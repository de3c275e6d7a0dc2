# Model: jitter over the limit on the first characterised plants

The model's figures were run on the plants that the model bench characterised
at tt, ss and ff from the first-cut regulator, pump and filter (the plants
committed with the characterisation, tests/cases/plant_{tt,ss,ff}.json). The
jitter at the window's floor is 20.0, 17.8 and 17.3 ps, against 15 ps at ss.
The rail term is 16.7, 14.4 and 14.6 ps of it, from a rail density of about
120, 47, 22 and 21 nV/rtHz at 10 kHz, 100 kHz, 1 MHz and 10 MHz, the figures
of the small input pair in the design review's R4-2. The resistor adds 8 to
10 ps and the ring 1.5 to 3.4 ps. N = 16 is the worse of the two N at every
corner, because its floor case sits lower on the rail (ss: 1.158 V against
1.292 V), where Kvco/f is larger (1.90 against 1.45 per volt).

Not fixed in the model, which only reports it. The regulator with the larger
input pair has landed since, and the plants have not been characterised
again with it, so its effect on this figure was not run.
