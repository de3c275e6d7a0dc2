# Transistor run: filter hold on board ground

The first transistor run with the package model and the held filter held both filter
nodes through 1 Ohm from sources on board ground. At tt (band 26, N = 20, 40 ps step,
reltol 1e-4, run from the end of a settling run) the chip's vss rang by about +/-1 mV at
the ring's frequency, and the 110 pF capacitor, far stiffer than 1 Ohm at 500 MHz, took
that ringing across itself. When the holds were let go, the capacitor kept the voltage of
that instant, 0.25 mV above its mean. The ring then ran fast, the divided phase error fell
to -190 ps within ten cycles, and the integrating node took it out over the zero's time
constant. The drift test failed through cycle 25 (4.9 ps a cycle).

Fix: the hold sources are referred to the chip's vss, as the filter's capacitors are. In
a run with the holds on vss, from the same start at ngspice's default reltol, the phase
error stayed between +7 and -21 ps from the let-go on, and the integrating node moved by
less than 0.05 mV in 30 cycles.
